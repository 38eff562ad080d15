v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -530 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -600 -500 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -600 -470 0 0 {name=p4 lab=VBL}
C {devices/opin.sym} -600 -440 0 0 {name=p5 lab=VBB}
C {devices/opin.sym} -600 -410 0 0 {name=p6 lab=VBT}
C {devices/opin.sym} -600 -380 0 0 {name=p7 lab=VBC}
C {devices/opin.sym} -600 -350 0 0 {name=p8 lab=HOLD}
C {devices/opin.sym} -600 -320 0 0 {name=p10 lab=EN}
C {devices/ipin.sym} -600 -290 0 0 {name=p9 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M4 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {diode, wide for headroom at 1.08 v} -60 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -400 0 0 {name=M3 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 240 -370 0 1 {name=l5 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 240 -430 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l7 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {equal to m4, long l for the ratio} 160 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -400 0 0 {name=M5 l=2u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -370 0 1 {name=l9 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 460 -430 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l11 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {2.25 x m4, 45 ua to the vbn diodes} 380 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -400 0 0 {name=M6 l=2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -370 0 1 {name=l13 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 680 -430 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l15 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 680 -400 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {1.5 x m4, 30 ua to the vbl diodes} 600 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M10 l=0.5u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l17 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l18 sig_type=std_logic lab=d10}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l19 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {8 x m9, holds vds of m2 at that of m1} -60 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -250 0 0 {name=M9 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 -280 0 1 {name=l21 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 240 -220 0 1 {name=l22 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 200 -250 0 0 {name=l23 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 240 -250 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {cascode diode, sets the gate of m10} 160 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2 l=0.5u w=640u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l25 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l26 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l27 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {8 x m1, weak inversion} -60 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -100 0 0 {name=M1 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 -130 0 1 {name=l29 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 240 -70 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l31 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {unit, gm/id near 30 /v at tt} 160 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 20 60 0 0 {name=RREF w=0.5e-6 l=236e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l33 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 20 90 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {3.2 k, 20 ua at tt, rsil like the loads} -40 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -100 0 0 {name=M7 l=1.0u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -130 0 1 {name=l35 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 460 -70 0 1 {name=l36 sig_type=std_logic lab=ft}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l37 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {1/8 of each sink m5, the same 10 um fingers} 380 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -100 0 0 {name=M8 l=0.5u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -130 0 1 {name=l39 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 680 -70 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l41 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 680 -100 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {1/10 of each buffer sink, one 4.4 um finger} 600 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 60 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 30 0 1 {name=l43 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 460 90 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {0.6 pf decoupling} 400 105 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 60 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 30 0 1 {name=l45 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 680 90 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {0.6 pf decoupling} 620 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -400 0 0 {name=M11 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l47 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l49 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 900 -400 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {weak pull-up, 0.3 ua, off in power-down} 820 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -100 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l51 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l53 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {pulls x down once vbn is up} 820 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -250 0 0 {name=M13 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -280 0 1 {name=l55 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 900 -220 0 1 {name=l56 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 860 -250 0 0 {name=l57 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 900 -250 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {feeds m9 and m1 while the bias is dead} 820 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=M14 l=2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l59 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l61 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {1.5 x m4, 30 ua down the booster stack} 1040 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=M15 l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l63 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l65 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {1/6 of each booster m2, the same 5 um fingers} 1040 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 60 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l67 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {0.6 pf decoupling} 1060 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -250 0 0 {name=M16 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 -280 0 1 {name=l69 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1340 -220 0 1 {name=l70 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1300 -250 0 0 {name=l71 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1340 -250 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {half the density of m8, 30 mv off m2's vds for 30 mv more on m14 when slow and cold} 1260 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1540 -250 0 0 {name=RN w=0.5e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1540 -280 0 1 {name=l73 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1540 -220 0 1 {name=l74 sig_type=std_logic lab=VBN}
T {about 40 kohm, lifts the drain of m7 by 0.12 v toward the sinks} 1480 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -100 0 0 {name=M17 l=1.0u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -130 0 1 {name=l75 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1560 -70 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l77 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1560 -100 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {shift current for rn} 1480 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -400 0 0 {name=M21 l=2u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -370 0 1 {name=l79 sig_type=std_logic lab=dt}
C {devices/lab_pin.sym} 1780 -430 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 -400 0 0 {name=l81 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1780 -400 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {2.25 x m4, 45 ua to the vbt diodes} 1700 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -100 0 0 {name=M18 l=1.0u w=18.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -130 0 1 {name=l83 sig_type=std_logic lab=dt}
C {devices/lab_pin.sym} 1780 -70 0 1 {name=l84 sig_type=std_logic lab=ft}
C {devices/lab_pin.sym} 1740 -100 0 0 {name=l85 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1780 -100 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {1/8 of each tail m4, the same 9.375 um fingers} 1700 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1980 -250 0 0 {name=RT w=0.5e-6 l=24e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1980 -280 0 1 {name=l87 sig_type=std_logic lab=dt}
C {devices/lab_pin.sym} 1980 -220 0 1 {name=l88 sig_type=std_logic lab=VBT}
T {about 65 kohm, lifts the drain of m18 by 0.21 v toward the tails} 1920 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -100 0 0 {name=M19 l=1.0u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 -130 0 1 {name=l89 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2000 -70 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 -100 0 0 {name=l91 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2000 -100 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {shift current for rt} 1920 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 -250 0 0 {name=RL w=0.5e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 -280 0 1 {name=l93 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 2200 -220 0 1 {name=l94 sig_type=std_logic lab=VBL}
T {about 55 kohm, lifts the drain of m8 by 0.15 v toward the outputs} 2140 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -100 0 0 {name=M20 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l95 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l97 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {shift current for rl} 2140 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 60 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 30 0 1 {name=l99 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1760 90 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {0.6 pf decoupling} 1700 105 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 60 0 0 {name=C5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l101 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {0.6 pf decoupling} 1260 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 330 0 1 {name=l201 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -380 270 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 300 0 0 {name=l203 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -380 300 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {pd inverted for mpg, ms and the en buffer} -460 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 500 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 470 0 1 {name=l205 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -380 530 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -420 500 0 0 {name=l207 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -380 500 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {inverter pull-down} -460 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 300 0 0 {name=MPG l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -160 330 0 1 {name=l209 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -160 270 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 300 0 0 {name=l211 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -160 300 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {pulls pg to vdd, every pmos copy off} -240 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 500 0 0 {name=MDX l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -160 470 0 1 {name=l213 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -160 530 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 500 0 0 {name=l215 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -160 500 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {holds x low, so m13 stays off} -240 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 700 0 0 {name=MDV l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -160 670 0 1 {name=l217 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} -160 730 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 700 0 0 {name=l219 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -160 700 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {turns m9 and m10 off, so m2 leaks only through the stack} -240 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 700 0 0 {name=MS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 670 0 1 {name=l221 sig_type=std_logic lab=d10}
C {devices/lab_pin.sym} 60 730 0 1 {name=l222 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 20 700 0 0 {name=l223 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 60 700 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {opens the path of m10 in power-down, under 10 mv of drop in use} -20 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 500 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 470 0 1 {name=l225 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 60 530 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l227 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 60 500 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {off rail for vbn} -20 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 500 0 0 {name=MDL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 470 0 1 {name=l229 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 280 530 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 500 0 0 {name=l231 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 280 500 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {off rail for vbl} 200 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 500 0 0 {name=MDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 1 {name=l233 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 500 530 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 500 0 0 {name=l235 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 500 500 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {off rail for vbb and the booster gates} 420 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=MDT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 1 {name=l237 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 720 530 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 500 0 0 {name=l239 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 720 500 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {off rail for vbt} 640 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 500 0 0 {name=MDC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 470 0 1 {name=l241 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 940 530 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 500 0 0 {name=l243 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 940 500 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {off rail for vbc} 860 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 300 0 0 {name=MT1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 330 0 1 {name=l245 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 1160 270 0 1 {name=l246 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l247 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1160 300 0 1 {name=l248 sig_type=std_logic lab=VDD}
T {1/80 of m4, so the timer starts only once the bias is up} 1080 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 500 0 0 {name=MT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 470 0 1 {name=l249 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 1160 530 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l251 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1160 500 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {clears the timer in power-down} 1080 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 500 0 0 {name=CT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 470 0 1 {name=l253 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 1360 530 0 1 {name=l254 sig_type=std_logic lab=VSS}
T {0.6 pf, hold near 1 us after pd falls} 1300 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MR1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l255 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l257 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l258 sig_type=std_logic lab=VSS}
T {diode for the current of cr} 1740 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CR model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l259 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l260 sig_type=std_logic lab=r}
T {0.5 pf, senses a rising supply} 1740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 500 0 0 {name=MR2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 470 0 1 {name=l261 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 2040 530 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 500 0 0 {name=l263 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 2040 500 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {10 x mr1, holds the timer clear until a slow supply ramp has ended} 1960 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 300 0 0 {name=MH2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l265 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l266 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 300 0 0 {name=l267 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 1600 300 0 1 {name=l268 sig_type=std_logic lab=VDD}
T {hold high while th is low} 1520 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 500 0 0 {name=MH1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 470 0 1 {name=l269 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1600 530 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 500 0 0 {name=l271 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 1600 500 0 1 {name=l272 sig_type=std_logic lab=VSS}
T {long, so the slow edge of th draws little} 1520 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 300 0 0 {name=MI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -600 330 0 1 {name=l273 sig_type=std_logic lab=pde}
C {devices/lab_pin.sym} -600 270 0 1 {name=l274 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -640 300 0 0 {name=l275 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -600 300 0 1 {name=l276 sig_type=std_logic lab=VDD}
T {en buffer, first stage} -680 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 500 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -600 470 0 1 {name=l277 sig_type=std_logic lab=pde}
C {devices/lab_pin.sym} -600 530 0 1 {name=l278 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -640 500 0 0 {name=l279 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -600 500 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {en buffer, first stage} -680 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 300 0 0 {name=ME2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -820 330 0 1 {name=l281 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -820 270 0 1 {name=l282 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -860 300 0 0 {name=l283 sig_type=std_logic lab=pde}
C {devices/lab_pin.sym} -820 300 0 1 {name=l284 sig_type=std_logic lab=VDD}
T {drives about 0.6 pf of footer gates high within 1 ns of pd falling} -900 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 500 0 0 {name=ME1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -820 470 0 1 {name=l285 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -820 530 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -860 500 0 0 {name=l287 sig_type=std_logic lab=pde}
C {devices/lab_pin.sym} -820 500 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {holds the footers off in power-down} -900 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 700 0 0 {name=MFN l=0.13u w=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 670 0 1 {name=l289 sig_type=std_logic lab=ft}
C {devices/lab_pin.sym} 280 730 0 1 {name=l290 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 700 0 0 {name=l291 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 280 700 0 1 {name=l292 sig_type=std_logic lab=VSS}
T {1/8 of a core footer under m7 and m18, so their sources sit at the footers' drop} 200 745 0 0 0.2 0.2 {}
