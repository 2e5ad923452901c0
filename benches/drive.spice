* liarra_drive: the bench's reference current and trim pins

.subckt liarra_drive IREF COARSE1 COARSE0 FINE3 FINE2 FINE1 FINE0 VDD VSS
+ coarse=3 fine=6 iref=100n

* reference with a finite output impedance
iref VDD IREF {iref}
rref VDD IREF 1.5G

* static pins through a pad's source resistance
vcoarse1 coarse1_source VSS {vdd * (floor(coarse / 2) - 2 * floor(coarse / 4))}
vcoarse0 coarse0_source VSS {vdd * (coarse - 2 * floor(coarse / 2))}
vfine3 fine3_source VSS {vdd * (floor(fine / 8) - 2 * floor(fine / 16))}
vfine2 fine2_source VSS {vdd * (floor(fine / 4) - 2 * floor(fine / 8))}
vfine1 fine1_source VSS {vdd * (floor(fine / 2) - 2 * floor(fine / 4))}
vfine0 fine0_source VSS {vdd * (fine - 2 * floor(fine / 2))}
rcoarse1 coarse1_source COARSE1 10k
rcoarse0 coarse0_source COARSE0 10k
rfine3 fine3_source FINE3 10k
rfine2 fine2_source FINE2 10k
rfine1 fine1_source FINE1 10k
rfine0 fine0_source FINE0 10k
.ends liarra_drive
