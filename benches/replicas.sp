* an extracted core renumbers its devices by finger, so their operating points can't be read by name
* each replica copies one signal device and sees exactly its terminal voltages, with no mismatch of its own
.subckt replica drain gate source w=1u l=1u ng=1
edrain d 0 drain 0 1
egate g 0 gate 0 1
esource s 0 source 0 1
xm d g s 0 sg13_lv_nmos w={w} l={l} ng={ng} mm_ok=0
.ends replica

.subckt core_replicas in in_d vbn vbt vbc dp dn ro_s ro_d cg_s cg_d bo_s bo_d bc_s bc_d bg_s bg_d sp sn ft_s ft_d
xm1a ro_s cg_s in replica w=30u l=0.13u ng=6
xm1b ro_d cg_d in_d replica w=30u l=0.13u ng=6
xm2a bc_s bg_s 0 replica w=60u l=0.3u ng=12
xm2b bc_d bg_d 0 replica w=60u l=0.3u ng=12
xm8a bo_s vbc bc_s replica w=30u l=0.13u ng=6
xm8b bo_d vbc bc_d replica w=30u l=0.13u ng=6
xm5a in vbn ft_s replica w=160u l=1.0u ng=16
xm5b in_d vbn ft_d replica w=160u l=1.0u ng=16
xm3a dp ro_s sp replica w=60u l=0.4u ng=6
xm3b dn ro_d sn replica w=60u l=0.4u ng=6
xm4a sp vbt ft_s replica w=150u l=1.0u ng=16
xm4b sn vbt ft_d replica w=150u l=1.0u ng=16
.ends core_replicas
