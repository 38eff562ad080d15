* mode pins as the configuration registers drive them, each from a kit inverter
* whose input is the register's inverted level

.subckt mode_drivers ocen bwlo pd ocen_b bwlo_b pd_b vdd vss
xocen ocen ocen_b vdd vss sg13g2_inv_1
xbwlo bwlo bwlo_b vdd vss sg13g2_inv_1
xpd pd pd_b vdd vss sg13g2_inv_1
.ends mode_drivers

* static levels, 1 for high
.subckt mode_pins ocen bwlo pd vdd vss ocen_level=0 bwlo_level=0 pd_level=0
vocen_b ocen_b vss {vdd*(1 - ocen_level)}
vbwlo_b bwlo_b vss {vdd*(1 - bwlo_level)}
vpd_b pd_b vss {vdd*(1 - pd_level)}
xdrivers ocen bwlo pd ocen_b bwlo_b pd_b vdd vss mode_drivers
.ends mode_pins
