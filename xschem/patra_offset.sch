v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -500 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} -600 -470 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -600 -440 0 0 {name=p3 lab=OCEN}
C {devices/ipin.sym} -600 -410 0 0 {name=p4 lab=PD}
C {devices/ipin.sym} -600 -380 0 0 {name=p5 lab=VBN}
C {devices/iopin.sym} -600 -350 0 0 {name=p6 lab=IN}
C {devices/iopin.sym} -600 -320 0 0 {name=p7 lab=IND}
C {devices/iopin.sym} -600 -290 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCA l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MCB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=IND}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
