.subckt loads outp outn vss
cloadp outp vss 50f
cloadn outn vss 50f
.ends loads
