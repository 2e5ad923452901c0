* liarra_core: sensor pair and translinear divider, the block that is drawn

.subckt liarra_core VG1 VG2 VCAS ITAIL IOUT VDD VSS
xsensor VG1 VG2 VCAS ID1 ID2 VDD VSS liarra_sensor
xdivider ID1 ID2 ITAIL IOUT VDD VSS liarra_divider
.ends liarra_core
