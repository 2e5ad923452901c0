* liarra_core: sensor pair and translinear divider, the block that is drawn

.subckt liarra_core VG1 VG2 ITAIL IOUT VDD VSS
xsensor VG1 VG2 ID1 ID2 VDD VSS liarra_sensor
xdivider ID1 ID2 ITAIL IOUT VDD VSS liarra_divider

* sensor drains to the divider diodes, estimated
xwire_id1 ID1 VSS cparasitic c=10f
xwire_id2 ID2 VSS cparasitic c=10f
.ends liarra_core
