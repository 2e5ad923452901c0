* liarra_analog: ladder, core and ring oscillator

.subckt liarra_analog IREF COARSE1 COARSE0 FINE3 FINE2 FINE1 FINE0 EN CLKOUT VDD VSS
xladder IREF COARSE1 COARSE0 FINE3 FINE2 FINE1 FINE0 VG1 VG2 VCAS ITAIL VDD VSS liarra_ladder
xcore VG1 VG2 VCAS ITAIL IOUT VDD VSS liarra_core
xcco IOUT EN CLKOUT VDD VSS liarra_cco

* routing between the blocks, estimated
xwire_vg1 VG1 VSS cparasitic c=5f
xwire_vg2 VG2 VSS cparasitic c=5f
xwire_vcas VCAS VSS cparasitic c=5f
xwire_itail ITAIL VSS cparasitic c=5f
xwire_iout IOUT VSS cparasitic c=5f
xwire_en EN VSS cparasitic c=10f
.ends liarra_analog
