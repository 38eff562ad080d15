v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=IN dir=in}
L 4 -80 -60 -60 -60 {}
T {IN} -55 -66 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=IND dir=inout}
L 4 60 -20 80 -20 {}
T {IND} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=DP dir=out}
L 4 60 -60 80 -60 {}
T {DP} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=DN dir=out}
L 4 60 -40 80 -40 {}
T {DN} 55 -46 0 1 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VBN dir=in}
L 4 -80 -40 -60 -40 {}
T {VBN} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VBB dir=in}
L 4 -80 -20 -60 -20 {}
T {VBB} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBT dir=in}
L 4 -80 0 -60 0 {}
T {VBT} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VBC dir=in}
L 4 -80 20 -60 20 {}
T {VBC} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=HOLD dir=in}
L 4 -80 40 -60 40 {}
T {HOLD} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=EN dir=in}
L 4 -80 60 -60 60 {}
T {EN} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=BWLO dir=in}
L 4 -80 80 -60 80 {}
T {BWLO} -55 66 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
T {VDD} 5 -78 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 80 0 100 {}
T {VSS} 5 64 0 0 0.2 0.2 {}
T {@symname} -30 85 0 0 0.2 0.2 {}
T {@name} -30 -100 0 0 0.2 0.2 {}
