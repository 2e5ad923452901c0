* made-up rhigh subcircuit with the kit's form of mismatch parameters
.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6
+weff=w-0.04e-6
NR1 1 bn 2 dt rmod_rhigh L=l W=weff
.model rmod_rhigh r3_cmc
+rsh=1360
+smm_rsh=5  ; relative standard deviation for rsh [%]
+smm_w=0.01 ; absolute standard deviation for w [um]
+smm_l=0.01 ; absolute standard deviation for l [um]
.ends rhigh

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6
+weff=w-0.02e-6
.model rmod_rppd r3_cmc
+smm_rsh=1
.ends rppd
