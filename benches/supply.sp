.subckt supply source rail vss
rsupply source rail 3.5

* the last logic stage charges its load within about one time constant (0.3 ns), so the ripple follows the charge of each edge more than the strength of the drivers
crail rail vss 90p
.ends supply
