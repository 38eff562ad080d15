* patra top level

.subckt patra IN OUTP OUTN VDD VSS
xcore IN DP DN VBN VBB VBT VBC VDD VSS patra_core
xbuffer DP DN OUTP OUTN VBL VDD VSS patra_buffer
xbias VBN VBL VBB VBT VBC VDD VSS patra_bias
.ends patra
