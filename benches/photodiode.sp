.subckt photodiode cathode anode
cdiode cathode anode 0.24p
.ends photodiode
