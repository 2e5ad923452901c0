* liarra rate settling after power-up or a coarse step
.include settling_setup.spice

* supply, reference and pins rise together; a coarse run starts powered
vsupply vdd 0 pwl(0 {start * vdd} {ramp} {vdd})
iref vdd iref pwl(0 {start * 100n} {ramp} 100n)
rref vdd iref 1.5G

vfine3 fine3_source 0 pwl(0 {start * vdd * fine3} {ramp} {vdd * fine3})
vfine2 fine2_source 0 pwl(0 {start * vdd * fine2} {ramp} {vdd * fine2})
vfine1 fine1_source 0 pwl(0 {start * vdd * fine1} {ramp} {vdd * fine1})
vfine0 fine0_source 0 pwl(0 {start * vdd * fine0} {ramp} {vdd * fine0})
rfine3 fine3_source fine3 10k
rfine2 fine2_source fine2 10k
rfine1 fine1_source fine1 10k
rfine0 fine0_source fine0 10k

vcoarse1 coarse1_source 0 pwl(0 {start * vdd * before1} {ramp} {vdd * before1} {step} {vdd * before1} {step + 10n} {vdd * after1})
vcoarse0 coarse0_source 0 pwl(0 {start * vdd * before0} {ramp} {vdd * before0} {step} {vdd * before0} {step + 10n} {vdd * after0})
rcoarse1 coarse1_source coarse1 10k
rcoarse0 coarse0_source coarse0 10k

ven en_source 0 pwl(0 {start * vdd} {ramp} {vdd})
ren en_source en 10k

xanalog iref coarse1 coarse0 fine3 fine2 fine1 fine0 en clkout vdd 0 liarra_analog
xclock_gate clk_cco clkout vdd 0 sg13g2_buf_1

.csparam stop = {tstop}

.control
set num_threads=1
save v(clk_cco)
tran 1u $&stop 0 1u
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(clk_cco)
.endc
.end
