.subckt logic vdd vss
* clock
vclock clock vss pulse(0 {vdd} 0 30p 30p 1.57n 3.2n)
rclock clock drive 50

* tapered inverter chain
xstage1 stage1 drive vdd vss sg13g2_inv_4
xstage2 stage2 stage1 vdd vss sg13g2_inv_16
xstage3_1 stage3 stage2 vdd vss sg13g2_inv_16
xstage3_2 stage3 stage2 vdd vss sg13g2_inv_16
xstage3_3 stage3 stage2 vdd vss sg13g2_inv_16
xstage3_4 stage3 stage2 vdd vss sg13g2_inv_16
xstage3_5 stage3 stage2 vdd vss sg13g2_inv_16
xstage3_6 stage3 stage2 vdd vss sg13g2_inv_16
xstage4_1 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_2 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_3 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_4 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_5 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_6 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_7 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_8 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_9 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_10 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_11 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_12 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_13 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_14 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_15 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_16 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_17 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_18 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_19 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_20 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_21 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_22 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_23 stage4 stage3 vdd vss sg13g2_inv_16
xstage4_24 stage4 stage3 vdd vss sg13g2_inv_16

* serializer clock net
cwire stage4 vss 6p
.ends logic
