v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {source followers} -20 -260 0 0 0.4 0.4 {}
T {wire loads} 420 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=DP}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=DN}
C {opin.sym} -260 -160 0 0 {name=p3 lab=OUTP}
C {opin.sym} -260 -140 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=VBL}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M6A l=0.3u w=90u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide for vgs under 0.5 V and a small offset} 40 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=DP}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=OUTP}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M7A l=0.5u w=44u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 x m8 on vbl, 0.38 ma} 40 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=VBL}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M6B l=0.3u w=90u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=DN}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M7B l=0.5u w=44u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=OUTN}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=VBL}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 450 -100 0 0 {name=CW1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 450 -130 0 0 {name=l17 lab=OUTP}
C {lab_pin.sym} 450 -70 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 550 -100 0 0 {name=CW2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 550 -130 0 0 {name=l19 lab=OUTN}
C {lab_pin.sym} 550 -70 0 0 {name=l20 lab=VSS}
