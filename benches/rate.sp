* liarra rate at one fine code
.param code=6
.param iref=100n
.param tstop=1m
.include $ROOT/spice/liarra_analog.spice
.include $ROOT/benches/drive.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 {vdd}
xdrive iref coarse1 coarse0 fine3 fine2 fine1 fine0 vdd 0 liarra_drive coarse=3 fine={code} iref={iref}
ven en_source 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_source en 10k
xanalog iref coarse1 coarse0 fine3 fine2 fine1 fine0 en clkout vdd 0 liarra_analog
xclock_gate clk_cco clkout vdd 0 sg13g2_buf_1

* 1 ms holds about 25 periods at ss, 1.08 V, 27 C, where the spread is
* judged; a cold run needs a longer tstop, as make rate gives it. A largest
* step of 1 us would read the rate about 0.1% low
.tran 0.1u {tstop} 0 0.25u

.control
set num_threads=1
save v(clkout)
run
set wr_singlescale
set wr_vecnames
wrdata clkout.txt v(clkout)
.endc
.end
