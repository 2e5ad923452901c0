* liarra start-up from enable
.include $ROOT/spice/liarra_analog.spice
.include $ROOT/benches/drive.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 {vdd}
xdrive iref coarse1 coarse0 fine3 fine2 fine1 fine0 vdd 0 liarra_drive coarse=3 fine=6
ven en_source 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_source en 10k
xanalog iref coarse1 coarse0 fine3 fine2 fine1 fine0 en clkout vdd 0 liarra_analog
xclock_gate clk_cco clkout vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(clk_cco)
* the untrimmed part at ss, -40 C runs near 1.15 kHz, so 9 ms holds the
* eight edges that the measure needs
tran 0.2u 9m 0 1u
set wr_singlescale
set wr_vecnames
wrdata clk_cco.txt v(clk_cco)
.endc
.end
