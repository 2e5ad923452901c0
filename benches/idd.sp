* liarra supply current with the logic as standard cells
.include $ROOT/spice/liarra_analog.spice
.include $ROOT/benches/drive.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/liarra_logic.spice
.param sys_period={1 / 32768}

vsupply vdd 0 {vdd}
xdrive iref coarse1 coarse0 fine3 fine2 fine1 fine0 vdd 0 liarra_drive coarse=3 fine=6
ven en_source 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_source en 10k
xanalog iref coarse1 coarse0 fine3 fine2 fine1 fine0 en clkout vdd 0 liarra_analog

* clocks and pins through a source resistance; a short first interval, then n = 4
vclk_sys clk_sys_source 0 pulse(0 {vdd} 0 20n 20n {sys_period / 2 - 20n} {sys_period})
rclk_sys clk_sys_source clk_sys 1k
vreset reset_source 0 pwl(0 0 70u 0 70.02u {vdd})
rreset reset_source rst_n 10k
vtick tick_source 0 pwl(0 0 300u 0 300.02u {vdd} 420u {vdd} 420.02u 0 500u 0 500.02u {vdd} 620u {vdd} 620.02u 0)
rtick tick_source tick 10k
rnsel1 vdd nsel1 10k
rnsel0 vdd nsel0 10k
rcoarse1 vdd coarse1_logic 10k
rcoarse0 vdd coarse0_logic 10k

xlogic clkout clk_sys tick rst_n nsel1 nsel0 coarse1_logic coarse0_logic
+ acc71 acc70 acc69 acc68 acc67 acc66 acc65 acc64 acc63 acc62 acc61 acc60 acc59 acc58 acc57 acc56 acc55 acc54 acc53 acc52 acc51 acc50 acc49 acc48 acc47 acc46 acc45 acc44 acc43 acc42 acc41 acc40 acc39 acc38 acc37 acc36 acc35 acc34 acc33 acc32 acc31 acc30 acc29 acc28 acc27 acc26 acc25 acc24 acc23 acc22 acc21 acc20 acc19 acc18 acc17 acc16 acc15 acc14 acc13 acc12 acc11 acc10 acc9 acc8 acc7 acc6 acc5 acc4 acc3 acc2 acc1 acc0
+ count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ saturated overrun vdd 0 liarra_logic_cells

* the window holds the closing tick at 500 us and its whole burst
.control
set num_threads=1
save vsupply#branch
tran 0.1u 2.6m 0 1u
meas tran charge integ vsupply#branch from=0.4m to=2.6m
let idd_ua = -charge / 2.2m * 1e6
echo "idd_ua = $&idd_ua"
rusage totcputime
.endc
.end
