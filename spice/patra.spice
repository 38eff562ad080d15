* patra top level

.subckt patra IN OUTP OUTN OCEN BWLO PD VDD VSS
xcore IN IND DP DN VBN VBB VBT VBC HOLD EN BWLO VDD VSS patra_core
xbuffer DP DN OUTP OUTN VBL VDD VSS patra_buffer
xbias VBN VBL VBB VBT VBC HOLD EN PD VDD VSS patra_bias
xoffset OUTP OUTN OCEN PD VBN IN IND VDD VSS patra_offset
.ends patra
