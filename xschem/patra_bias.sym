v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 100 60 100 {}
L 4 -60 -60 -60 100 {}
L 4 60 -60 60 100 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VBN dir=out}
L 4 60 -40 80 -40 {}
T {VBN} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VBL dir=out}
L 4 60 -20 80 -20 {}
T {VBL} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VBB dir=out}
L 4 60 0 80 0 {}
T {VBB} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VBT dir=out}
L 4 60 20 80 20 {}
T {VBT} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=VBC dir=out}
L 4 60 40 80 40 {}
T {VBC} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=HOLD dir=out}
L 4 60 60 80 60 {}
T {HOLD} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=EN dir=out}
L 4 60 80 80 80 {}
T {EN} 55 74 0 1 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=PD dir=in}
L 4 -80 60 -60 60 {}
T {PD} -55 54 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} 5 -58 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 100 0 120 {}
T {VSS} 5 84 0 0 0.2 0.2 {}
T {@symname} -30 105 0 0 0.2 0.2 {}
T {@name} -30 -80 0 0 0.2 0.2 {}
