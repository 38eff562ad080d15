v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {signal rgc} -420 -560 0 0 0.4 0.4 {}
T {dummy rgc} 380 -560 0 0 0.4 0.4 {}
T {degenerated pair} 1180 -560 0 0 0.4 0.4 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=IN}
C {opin.sym} -560 -480 0 0 {name=p2 lab=DP}
C {opin.sym} -560 -460 0 0 {name=p3 lab=DN}
C {ipin.sym} -600 -440 0 0 {name=p4 lab=VBN}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p7 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p8 lab=VBB}
C {ipin.sym} -600 -340 0 0 {name=p9 lab=VBT}
C {ipin.sym} -600 -320 0 0 {name=p10 lab=VBC}
C {iopin.sym} -600 -300 0 0 {name=p11 lab=IND}
C {ipin.sym} -600 -280 0 0 {name=p12 lab=HOLD}
C {ipin.sym} -600 -260 0 0 {name=p13 lab=EN}
C {ipin.sym} -600 -240 0 0 {name=p14 lab=BWLO}
C {sg13g2_pr/rsil.sym} 0 -400 0 0 {name=R2A w=1e-6 l=150e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {1.05 kohm, 0.21 v drop, loop gain near 2.4} 20 -420 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=bo_s}
C {sg13g2_pr/rsil.sym} 0 -250 0 0 {name=RGA w=2e-6 l=7.3e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {30 ohm, loop injection point} 20 -270 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -280 0 0 {name=l3 lab=bo_s}
C {lab_pin.sym} 0 -220 0 0 {name=l4 lab=cg_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2A l=0.3u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6 x m15, 0.18 ma, cascoded so that its vds is that of m15} 40 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=bc_s}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=bg_s}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=CCA1 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
T {2.2 pf in two 27 um units, ten times the 0.19 pf gate load of m2a with miller} -320 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} -200 -130 0 0 {name=l9 lab=IN}
C {lab_pin.sym} -200 -70 0 0 {name=l10 lab=bg_s}
C {sg13g2_pr/rhigh.sym} -400 -100 0 0 {name=RBA w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {200 kohm, corner near 0.3 mhz} -520 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} -400 -130 0 0 {name=l11 lab=VBB}
C {lab_pin.sym} -400 -70 0 0 {name=l12 lab=bg_s}
C {sg13g2_pr/rsil.sym} 200 -400 0 0 {name=R1A w=1e-6 l=99e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {700 ohm, equal to R3A} 220 -420 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -430 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 200 -370 0 0 {name=l14 lab=ro_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M1A l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide for low vgs at the slow cold trough} 240 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -130 0 0 {name=l15 lab=ro_s}
C {lab_pin.sym} 180 -100 0 0 {name=l16 lab=cg_s}
C {lab_pin.sym} 220 -70 0 0 {name=l17 lab=IN}
C {lab_pin.sym} 220 -100 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M5A l=1.0u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 x m7 on vbn, 160 um2 and long, its mismatch dominates the offset} 240 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 70 0 0 {name=l19 lab=IN}
C {lab_pin.sym} 180 100 0 0 {name=l20 lab=VBN}
C {lab_pin.sym} 220 130 0 0 {name=l21 lab=ft_s}
C {lab_pin.sym} 220 100 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/rsil.sym} 800 -400 0 0 {name=R2B w=1e-6 l=150e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -430 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 800 -370 0 0 {name=l24 lab=bo_d}
C {sg13g2_pr/rsil.sym} 800 -250 0 0 {name=RGB w=2e-6 l=7.3e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -280 0 0 {name=l25 lab=bo_d}
C {lab_pin.sym} 800 -220 0 0 {name=l26 lab=cg_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M2B l=0.3u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l27 lab=bc_d}
C {lab_pin.sym} 780 -100 0 0 {name=l28 lab=bg_d}
C {lab_pin.sym} 820 -70 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 820 -100 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=CCB1 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l31 lab=IND}
C {lab_pin.sym} 600 -70 0 0 {name=l32 lab=bg_d}
C {sg13g2_pr/rhigh.sym} 400 -100 0 0 {name=RBB w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 0 {name=l33 lab=VBB}
C {lab_pin.sym} 400 -70 0 0 {name=l34 lab=bg_d}
C {sg13g2_pr/rsil.sym} 1000 -400 0 0 {name=R1B w=1e-6 l=99e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -430 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1000 -370 0 0 {name=l36 lab=ro_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M1B l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l37 lab=ro_d}
C {lab_pin.sym} 980 -100 0 0 {name=l38 lab=cg_d}
C {lab_pin.sym} 1020 -70 0 0 {name=l39 lab=IND}
C {lab_pin.sym} 1020 -100 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M5B l=1.0u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l41 lab=IND}
C {lab_pin.sym} 980 100 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 1020 130 0 0 {name=l43 lab=ft_d}
C {lab_pin.sym} 1020 100 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=CD model=cap_cmim w=12.6e-6 l=12.6e-6 m=1 spiceprefix=X}
T {0.24 pF, equal to the photodiode} 680 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 70 0 0 {name=l45 lab=IND}
C {lab_pin.sym} 800 130 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/rsil.sym} 1200 -400 0 0 {name=R3A w=1e-6 l=99e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {700 ohm, I4 R3 near I1 R1} 1220 -420 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 -430 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1200 -370 0 0 {name=l48 lab=DP}
C {sg13g2_pr/rsil.sym} 1600 -400 0 0 {name=R3B w=1e-6 l=99e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -430 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1600 -370 0 0 {name=l50 lab=DN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M3A l=0.4u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {l 0.4 um, since the 2 nm length mismatch is not area scaled} 1240 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -130 0 0 {name=l51 lab=DP}
C {lab_pin.sym} 1180 -100 0 0 {name=l52 lab=ro_s}
C {lab_pin.sym} 1220 -70 0 0 {name=l53 lab=sp}
C {lab_pin.sym} 1220 -100 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M3B l=0.4u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l55 lab=DN}
C {lab_pin.sym} 1580 -100 0 0 {name=l56 lab=ro_d}
C {lab_pin.sym} 1620 -70 0 0 {name=l57 lab=sn}
C {lab_pin.sym} 1620 -100 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M4A l=1.0u w=150u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 x m18 on vbt, 0.35 ma} 1240 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 70 0 0 {name=l59 lab=sp}
C {lab_pin.sym} 1180 100 0 0 {name=l60 lab=VBT}
C {lab_pin.sym} 1220 130 0 0 {name=l61 lab=ft_s}
C {lab_pin.sym} 1220 100 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M4B l=1.0u w=150u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l63 lab=sn}
C {lab_pin.sym} 1580 100 0 0 {name=l64 lab=VBT}
C {lab_pin.sym} 1620 130 0 0 {name=l65 lab=ft_d}
C {lab_pin.sym} 1620 100 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/rsil.sym} 1400 -100 1 0 {name=RS w=1e-6 l=46e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {330 ohm, pair gain near 1.9} 1340 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1430 -100 0 0 {name=l67 lab=sp}
C {lab_pin.sym} 1370 -100 0 0 {name=l68 lab=sn}
C {sg13g2_pr/cap_cmim.sym} 1400 40 0 0 {name=CS1 model=cap_cmim w=15e-6 l=19.3e-6 m=1 spiceprefix=X}
T {two mirrored halves, 0.87 pF, zero just under the extracted ro pole} 1300 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 10 0 0 {name=l69 lab=sp}
C {lab_pin.sym} 1400 70 0 0 {name=l70 lab=sn}
C {sg13g2_pr/cap_cmim.sym} 1480 40 0 0 {name=CS2 model=cap_cmim w=15e-6 l=19.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 10 0 0 {name=l71 lab=sn}
C {lab_pin.sym} 1480 70 0 0 {name=l72 lab=sp}
C {sg13g2_pr/cap_cmim.sym} -120 -100 0 0 {name=CCA2 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 -130 0 0 {name=l73 lab=IN}
C {lab_pin.sym} -120 -70 0 0 {name=l74 lab=bg_s}
C {sg13g2_pr/cap_cmim.sym} 680 -100 0 0 {name=CCB2 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 -130 0 0 {name=l75 lab=IND}
C {lab_pin.sym} 680 -70 0 0 {name=l76 lab=bg_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -180 0 0 {name=M8A l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6 x m16, holds the drain of m2a at vbb} 140 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -210 0 0 {name=l77 lab=bo_s}
C {lab_pin.sym} 80 -180 0 0 {name=l78 lab=VBC}
C {lab_pin.sym} 120 -150 0 0 {name=l79 lab=bc_s}
C {lab_pin.sym} 120 -180 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -180 0 0 {name=M8B l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -210 0 0 {name=l81 lab=bo_d}
C {lab_pin.sym} 880 -180 0 0 {name=l82 lab=VBC}
C {lab_pin.sym} 920 -150 0 0 {name=l83 lab=bc_d}
C {lab_pin.sym} 920 -180 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MHA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold switch across rba, 4 kohm at slow cold, time constant near 30 ns} -360 120 0 0 0.15 0.15 {}
C {lab_pin.sym} -380 70 0 0 {name=l200 lab=VBB}
C {lab_pin.sym} -420 100 0 0 {name=l201 lab=HOLD}
C {lab_pin.sym} -380 130 0 0 {name=l202 lab=bg_s}
C {lab_pin.sym} -380 100 0 0 {name=l203 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MHB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l204 lab=VBB}
C {lab_pin.sym} 380 100 0 0 {name=l205 lab=HOLD}
C {lab_pin.sym} 420 130 0 0 {name=l206 lab=bg_d}
C {lab_pin.sym} 420 100 0 0 {name=l207 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MFA l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {footer of m5a and m4a, off in power-down so their leakage stops, 2 mv at 0.4 ma} 240 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 270 0 0 {name=l208 lab=ft_s}
C {lab_pin.sym} 180 300 0 0 {name=l209 lab=EN}
C {lab_pin.sym} 220 330 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 220 300 0 0 {name=l211 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MFB l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l212 lab=ft_d}
C {lab_pin.sym} 980 300 0 0 {name=l213 lab=EN}
C {lab_pin.sym} 1020 330 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1020 300 0 0 {name=l215 lab=VSS}
T {low range} 1780 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -400 0 0 {name=CLA model=cap_cmim w=7.55e-6 l=7.55e-6 m=1 spiceprefix=X}
T {86 ff on each rgc output, low range 0.46 to 0.78 ghz extracted, 0.56 to 0.94 ghz on the schematic without the wiring on ro} 1820 -420 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 -430 0 0 {name=l300 lab=ro_s}
C {lab_pin.sym} 1800 -370 0 0 {name=l301 lab=rl_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -300 0 0 {name=MLA l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {at the bottom plate, so no signal swing; its drain junction and the wiring on ro cost 4 % of the full range at slow hot} 1820 -280 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 -330 0 0 {name=l302 lab=rl_s}
C {lab_pin.sym} 1760 -300 0 0 {name=l303 lab=BWLO}
C {lab_pin.sym} 1800 -270 0 0 {name=l304 lab=VSS}
C {lab_pin.sym} 1800 -300 0 0 {name=l305 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 -400 0 0 {name=CLB model=cap_cmim w=7.55e-6 l=7.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -430 0 0 {name=l306 lab=ro_d}
C {lab_pin.sym} 2200 -370 0 0 {name=l307 lab=rl_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -300 0 0 {name=MLB l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 -330 0 0 {name=l308 lab=rl_d}
C {lab_pin.sym} 2160 -300 0 0 {name=l309 lab=BWLO}
C {lab_pin.sym} 2200 -270 0 0 {name=l310 lab=VSS}
C {lab_pin.sym} 2200 -300 0 0 {name=l311 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -60 0 0 {name=MRSA l=1.0u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bypass of rs in two halves with drain and source swapped, so sp and sn carry the same junctions, about 2.2 db more pair gain, long so that its resistance rises at the slow hot end and narrows the corner spread} 2040 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -90 0 0 {name=l314 lab=sn}
C {lab_pin.sym} 2020 -30 0 0 {name=l315 lab=sp}
C {lab_pin.sym} 1980 -60 0 0 {name=l316 lab=BWLO}
C {lab_pin.sym} 2020 -60 0 0 {name=l317 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MRSB l=1.0u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l318 lab=sp}
C {lab_pin.sym} 2020 130 0 0 {name=l319 lab=sn}
C {lab_pin.sym} 1980 100 0 0 {name=l320 lab=BWLO}
C {lab_pin.sym} 2020 100 0 0 {name=l321 lab=VSS}
