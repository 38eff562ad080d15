* single-ended RGC, the signal side of patra_core without the pair
* every size is copied from the signal side of xschem/patra_core.sch, so the supply paths match

.subckt rgc_single in out vbn vbb vdd vss
* R1A, 700 ohm load
xr1 vdd out vss rsil w=1e-6 l=99e-6 m=1 b=0
* M1A, common gate
xm1 out cg in vss sg13_lv_nmos w=30u l=0.13u ng=6 m=1
* M5A, input sink on vbn
xm5 in vbn vss vss sg13_lv_nmos w=160u l=1.0u ng=16 m=1

* R2A, 1.05 kohm booster load
xr2 vdd bo vss rsil w=1e-6 l=150e-6 m=1 b=0
* RGA, 30 ohm from the booster to the common gate
xrg bo cg vss rsil w=2e-6 l=7.3e-6 m=1 b=0
* M2A, booster
xm2 bo bg vss vss sg13_lv_nmos w=60u l=0.3u ng=12 m=1
* CCA1 and CCA2, two 27 um units coupling the input to the booster gate
xcc1 in bg cap_cmim w=27e-6 l=27e-6 m=1
xcc2 in bg cap_cmim w=27e-6 l=27e-6 m=1
* RBA, 200 kohm from vbb to the booster gate
xrb vbb bg vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
.ends rgc_single
