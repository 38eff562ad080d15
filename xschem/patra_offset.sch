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
T {enable} -420 -360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -320 -200 0 0 {name=l2 lab=OCEN}
C {lab_pin.sym} -280 -170 0 0 {name=l3 lab=ocen_b}
C {lab_pin.sym} -280 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -200 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter, nor and inverter give en = ocen and not pd} -100 -155 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 -230 0 0 {name=l5 lab=ocen_b}
C {lab_pin.sym} -60 -200 0 0 {name=l6 lab=OCEN}
C {lab_pin.sym} -20 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -20 -200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -200 0 0 {name=MO1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 200 -200 0 0 {name=l10 lab=PD}
C {lab_pin.sym} 240 -170 0 0 {name=l11 lab=nor_m}
C {lab_pin.sym} 240 -200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=MO2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l13 lab=nor_m}
C {lab_pin.sym} 460 -200 0 0 {name=l14 lab=ocen_b}
C {lab_pin.sym} 500 -170 0 0 {name=l15 lab=en}
C {lab_pin.sym} 500 -200 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -200 0 0 {name=MO1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -230 0 0 {name=l17 lab=en}
C {lab_pin.sym} 720 -200 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 760 -170 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 760 -200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MO2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l21 lab=en}
C {lab_pin.sym} 980 -200 0 0 {name=l22 lab=ocen_b}
C {lab_pin.sym} 1020 -170 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 -200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -200 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1240 -200 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1280 -170 0 0 {name=l27 lab=en_b}
C {lab_pin.sym} 1280 -200 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -200 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -230 0 0 {name=l29 lab=en_b}
C {lab_pin.sym} 1500 -200 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1540 -170 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1540 -200 0 0 {name=l32 lab=VSS}
T {bias} -420 40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=MB l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one 10/1 um finger of m5 on vbn, 22 ua} -360 245 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 170 0 0 {name=l33 lab=bias_d}
C {lab_pin.sym} -320 200 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} -280 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -280 200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 200 0 0 {name=MEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens the bias while the loop is off} -100 245 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 170 0 0 {name=l37 lab=pb}
C {lab_pin.sym} -60 200 0 0 {name=l38 lab=en}
C {lab_pin.sym} -20 230 0 0 {name=l39 lab=bias_d}
C {lab_pin.sym} -20 200 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 200 0 0 {name=MPB l=2u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode, 1 um fingers} 160 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 200 200 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 240 230 0 0 {name=l43 lab=pb}
C {lab_pin.sym} 240 200 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the pmos mirror off} 420 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 460 200 0 0 {name=l46 lab=en}
C {lab_pin.sym} 500 230 0 0 {name=l47 lab=pb}
C {lab_pin.sym} 500 200 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 200 0 0 {name=MPT l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 0.3 ua tail, so gm1 is a few us} 680 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 170 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 720 200 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 760 230 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 760 200 0 0 {name=l52 lab=VDD}
T {sense low-pass} -420 440 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} -300 600 0 0 {name=RLPP w=0.5e-6 l=37e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {100 kohm, keeps the sense off the outputs} -360 645 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 570 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} -300 630 0 0 {name=l54 lab=sense_p}
C {sg13g2_pr/rhigh.sym} -40 600 0 0 {name=RLPN w=0.5e-6 l=37e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 570 0 0 {name=l55 lab=OUTN}
C {lab_pin.sym} -40 630 0 0 {name=l56 lab=sense_n}
C {sg13g2_pr/cap_cmim.sym} 220 600 0 0 {name=CLPP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {0.15 pf, sense pole near 10 mhz} 160 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 570 0 0 {name=l57 lab=sense_p}
C {lab_pin.sym} 220 630 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 600 0 0 {name=CLPN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l59 lab=sense_n}
C {lab_pin.sym} 480 630 0 0 {name=l60 lab=VSS}
T {integrator} -420 840 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1000 0 0 {name=M1A l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos for the 0.44 to 0.68 v common mode, 40 um2 for offset} -360 1045 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 970 0 0 {name=l61 lab=tail}
C {lab_pin.sym} -320 1000 0 0 {name=l62 lab=sense_n}
C {lab_pin.sym} -280 1030 0 0 {name=l63 lab=ld}
C {lab_pin.sym} -280 1000 0 0 {name=l64 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 1000 0 0 {name=M1B l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 970 0 0 {name=l65 lab=tail}
C {lab_pin.sym} -60 1000 0 0 {name=l66 lab=sense_p}
C {lab_pin.sym} -20 1030 0 0 {name=l67 lab=int_x}
C {lab_pin.sym} -20 1000 0 0 {name=l68 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1000 0 0 {name=M2A l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long, low gm, adds little offset} 160 1045 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 970 0 0 {name=l69 lab=ld}
C {lab_pin.sym} 200 1000 0 0 {name=l70 lab=ld}
C {lab_pin.sym} 240 1030 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 240 1000 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1000 0 0 {name=M2B l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l73 lab=int_x}
C {lab_pin.sym} 460 1000 0 0 {name=l74 lab=ld}
C {lab_pin.sym} 500 1030 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 500 1000 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1000 0 0 {name=M3 l=2u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {m2b's length cut to 2 um at 12 x its width, so int_x rests at ld's level} 680 1045 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 970 0 0 {name=l77 lab=int_y}
C {lab_pin.sym} 720 1000 0 0 {name=l78 lab=int_x}
C {lab_pin.sym} 760 1030 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 760 1000 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MP2 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 fingers, 5.6 ua, so m3's and its own noise stays small at int_y} 940 1045 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 970 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l82 lab=pb}
C {lab_pin.sym} 1020 1030 0 0 {name=l83 lab=int_y}
C {lab_pin.sym} 1020 1000 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1000 0 0 {name=MYD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parks int_y at vss, so mv is off} 1200 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=MXD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds int_x low while parked, so m3 is off and ci starts from a known charge} 1200 1245 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1170 0 0 {name=l137 lab=int_x}
C {lab_pin.sym} 1240 1200 0 0 {name=l138 lab=en_b}
C {lab_pin.sym} 1280 1230 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1280 1200 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 1280 970 0 0 {name=l85 lab=int_y}
C {lab_pin.sym} 1240 1000 0 0 {name=l86 lab=en_b}
C {lab_pin.sym} 1280 1030 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1280 1000 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1520 1000 0 0 {name=CI model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
T {0.73 pf miller, loop corner 196 to 582 khz over the corners} 1460 1045 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 970 0 0 {name=l89 lab=int_y}
C {lab_pin.sym} 1520 1030 0 0 {name=l90 lab=int_z}
C {sg13g2_pr/rhigh.sym} 1780 1000 0 0 {name=RZ w=0.5e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {about 80 kohm, past 1/gm of m3, so the zero is in the left half plane} 1720 1045 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 970 0 0 {name=l91 lab=int_z}
C {lab_pin.sym} 1780 1030 0 0 {name=l92 lab=int_x}
T {voltage to current} -420 1240 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} -300 1400 0 0 {name=RY w=0.5e-6 l=3.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {10 kohm, loop injection point} -360 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 1370 0 0 {name=l93 lab=int_y}
C {lab_pin.sym} -300 1430 0 0 {name=l94 lab=mv_g}
C {sg13g2_pr/rhigh.sym} -40 1400 0 0 {name=RV w=1e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {about 8 kohm, linearises mv} -100 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} -40 1370 0 0 {name=l95 lab=mv_s}
C {lab_pin.sym} -40 1430 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1400 0 0 {name=MV l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos on vss, because int_y is held against vss and a source on vdd turned its ripple into correction current} 160 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 1370 0 0 {name=l97 lab=mv_d}
C {lab_pin.sym} 200 1400 0 0 {name=l98 lab=mv_g}
C {lab_pin.sym} 240 1430 0 0 {name=l99 lab=mv_s}
C {lab_pin.sym} 240 1400 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1400 0 0 {name=MPD l=2u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode at mpb's density, 4 to 25 ua} 680 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 1370 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 720 1400 0 0 {name=l142 lab=mv_d}
C {lab_pin.sym} 760 1430 0 0 {name=l143 lab=mv_d}
C {lab_pin.sym} 760 1400 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MPC l=2u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds mdb from vdd as mpa feeds mda, so ripple reaches both sinks alike} 940 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 1370 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 980 1400 0 0 {name=l146 lab=mv_d}
C {lab_pin.sym} 1020 1430 0 0 {name=l147 lab=dg_b}
C {lab_pin.sym} 1020 1400 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1400 0 0 {name=MPW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the converter's mirror off} 1200 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1370 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1240 1400 0 0 {name=l150 lab=en}
C {lab_pin.sym} 1280 1430 0 0 {name=l151 lab=mv_d}
C {lab_pin.sym} 1280 1400 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1400 0 0 {name=MPA l=2u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fixed 4.3 ua into mda, 38 ua in mca} 420 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 1370 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 460 1400 0 0 {name=l102 lab=pb}
C {lab_pin.sym} 500 1430 0 0 {name=l103 lab=dg_a}
C {lab_pin.sym} 500 1400 0 0 {name=l104 lab=VDD}
T {correction sinks} -420 1640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1800 0 0 {name=MDA l=3u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1/6.8 of mca and 1/6 of mcb, so mca carries about 30 ua at the slow corners, 25 ua of correction and some to spare} -360 1845 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 1770 0 0 {name=l105 lab=dg_a}
C {lab_pin.sym} -320 1800 0 0 {name=l106 lab=dg_a}
C {lab_pin.sym} -280 1830 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} -280 1800 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 1800 0 0 {name=MDB l=1.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1770 0 0 {name=l109 lab=dg_b}
C {lab_pin.sym} -60 1800 0 0 {name=l110 lab=dg_b}
C {lab_pin.sym} -20 1830 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/rhigh.sym} 220 1800 0 0 {name=RFA w=0.5e-6 l=7.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {20 kohm, kept low because its noise passes below the gate pole} 160 1845 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1770 0 0 {name=l113 lab=dg_a}
C {lab_pin.sym} 220 1830 0 0 {name=l114 lab=sg_a}
C {sg13g2_pr/rhigh.sym} 480 1800 0 0 {name=RFB w=0.5e-6 l=7.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1770 0 0 {name=l115 lab=dg_b}
C {lab_pin.sym} 480 1830 0 0 {name=l116 lab=sg_b}
C {sg13g2_pr/cap_cmim.sym} 740 1800 0 0 {name=CFA model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
T {1.5 pf, gate pole near 3 mhz keeps the integrator's and the diodes' noise off the sinks} 680 1845 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1770 0 0 {name=l117 lab=sg_a}
C {lab_pin.sym} 740 1830 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 1800 0 0 {name=CFB model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l119 lab=sg_b}
C {lab_pin.sym} 1000 1830 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1800 0 0 {name=MGA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull the sink gates to vss while the loop is off} 1200 1845 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1770 0 0 {name=l121 lab=sg_a}
C {lab_pin.sym} 1240 1800 0 0 {name=l122 lab=en_b}
C {lab_pin.sym} 1280 1830 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1280 1800 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1800 0 0 {name=MGB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1770 0 0 {name=l125 lab=sg_b}
C {lab_pin.sym} 1500 1800 0 0 {name=l126 lab=en_b}
C {lab_pin.sym} 1540 1830 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1540 1800 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1800 0 0 {name=MCA l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {both 30 um wide for equal load on each input, mcb 30/1.5 um has 0.24 v vdsat at 130 ua, mca 30/3 um has less gm and noise} 1720 1845 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 1770 0 0 {name=l129 lab=IN}
C {lab_pin.sym} 1760 1800 0 0 {name=l130 lab=sg_a}
C {lab_pin.sym} 1800 1830 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1800 1800 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1800 0 0 {name=MCB l=1.5u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1770 0 0 {name=l133 lab=IND}
C {lab_pin.sym} 2020 1800 0 0 {name=l134 lab=sg_b}
C {lab_pin.sym} 2060 1830 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2060 1800 0 0 {name=l136 lab=VSS}
