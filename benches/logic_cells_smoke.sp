liarra_logic standard-cell netlist smoke test, tt, 1.2 V, 27 C

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/logic/liarra_logic.spice
.temp 27

.param vdd = 1.2
.param tsys = {1 / 32768}

* rst_n is low at the operating point, so every flip-flop starts cleared
* The supply node is not called vdd, because ngspice puts the value of the
* parameter vdd in place of a node of that name at the 100th node of an
* instance line or later.
vlogic logic_supply 0 {vdd}

* bench sources, 1 kohm and 5 ns edges
vclk_cco cco_src 0 pulse(0 {vdd} 5u 5n 5n 16.65u 33.3u)
vclk_sys sys_src 0 pulse(0 {vdd} {tsys / 2} 5n 5n {tsys / 2 - 5n} {tsys})
vtick tick_src 0 0
vrst_n rst_src 0 pwl(0 0 10u 0 10.005u {vdd})
vnsel1 nsel1_src 0 0
vnsel0 nsel0_src 0 {vdd}
vcoarse1 coarse1_src 0 {vdd}
vcoarse0 coarse0_src 0 {vdd}

rclk_cco cco_src clk_cco 1k
rclk_sys sys_src clk_sys 1k
rtick tick_src tick 1k
rrst_n rst_src rst_n 1k
rnsel1 nsel1_src nsel1 1k
rnsel0 nsel0_src nsel0 1k
rcoarse1 coarse1_src coarse1 1k
rcoarse0 coarse0_src coarse0 1k

* standard-cell logic, each output loaded with 10 fF
xlogic clk_cco clk_sys tick rst_n nsel1 nsel0 coarse1 coarse0 acc75 acc74 acc73 acc72
+ acc71 acc70 acc69 acc68 acc67 acc66 acc65 acc64 acc63 acc62 acc61 acc60 acc59 acc58
+ acc57 acc56 acc55 acc54 acc53 acc52 acc51 acc50 acc49 acc48 acc47 acc46 acc45 acc44
+ acc43 acc42 acc41 acc40 acc39 acc38 acc37 acc36 acc35 acc34 acc33 acc32 acc31 acc30
+ acc29 acc28 acc27 acc26 acc25 acc24 acc23 acc22 acc21 acc20 acc19 acc18 acc17 acc16
+ acc15 acc14 acc13 acc12 acc11 acc10 acc9 acc8 acc7 acc6 acc5 acc4 acc3 acc2 acc1 acc0
+ count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5
+ count4 count3 count2 count1 count0 saturated overrun coarse_out1 coarse_out0
+ logic_supply 0 liarra_logic_cells
cl_acc75 acc75 0 10f
cl_acc74 acc74 0 10f
cl_acc73 acc73 0 10f
cl_acc72 acc72 0 10f
cl_acc71 acc71 0 10f
cl_acc70 acc70 0 10f
cl_acc69 acc69 0 10f
cl_acc68 acc68 0 10f
cl_acc67 acc67 0 10f
cl_acc66 acc66 0 10f
cl_acc65 acc65 0 10f
cl_acc64 acc64 0 10f
cl_acc63 acc63 0 10f
cl_acc62 acc62 0 10f
cl_acc61 acc61 0 10f
cl_acc60 acc60 0 10f
cl_acc59 acc59 0 10f
cl_acc58 acc58 0 10f
cl_acc57 acc57 0 10f
cl_acc56 acc56 0 10f
cl_acc55 acc55 0 10f
cl_acc54 acc54 0 10f
cl_acc53 acc53 0 10f
cl_acc52 acc52 0 10f
cl_acc51 acc51 0 10f
cl_acc50 acc50 0 10f
cl_acc49 acc49 0 10f
cl_acc48 acc48 0 10f
cl_acc47 acc47 0 10f
cl_acc46 acc46 0 10f
cl_acc45 acc45 0 10f
cl_acc44 acc44 0 10f
cl_acc43 acc43 0 10f
cl_acc42 acc42 0 10f
cl_acc41 acc41 0 10f
cl_acc40 acc40 0 10f
cl_acc39 acc39 0 10f
cl_acc38 acc38 0 10f
cl_acc37 acc37 0 10f
cl_acc36 acc36 0 10f
cl_acc35 acc35 0 10f
cl_acc34 acc34 0 10f
cl_acc33 acc33 0 10f
cl_acc32 acc32 0 10f
cl_acc31 acc31 0 10f
cl_acc30 acc30 0 10f
cl_acc29 acc29 0 10f
cl_acc28 acc28 0 10f
cl_acc27 acc27 0 10f
cl_acc26 acc26 0 10f
cl_acc25 acc25 0 10f
cl_acc24 acc24 0 10f
cl_acc23 acc23 0 10f
cl_acc22 acc22 0 10f
cl_acc21 acc21 0 10f
cl_acc20 acc20 0 10f
cl_acc19 acc19 0 10f
cl_acc18 acc18 0 10f
cl_acc17 acc17 0 10f
cl_acc16 acc16 0 10f
cl_acc15 acc15 0 10f
cl_acc14 acc14 0 10f
cl_acc13 acc13 0 10f
cl_acc12 acc12 0 10f
cl_acc11 acc11 0 10f
cl_acc10 acc10 0 10f
cl_acc9 acc9 0 10f
cl_acc8 acc8 0 10f
cl_acc7 acc7 0 10f
cl_acc6 acc6 0 10f
cl_acc5 acc5 0 10f
cl_acc4 acc4 0 10f
cl_acc3 acc3 0 10f
cl_acc2 acc2 0 10f
cl_acc1 acc1 0 10f
cl_acc0 acc0 0 10f
cl_count15 count15 0 10f
cl_count14 count14 0 10f
cl_count13 count13 0 10f
cl_count12 count12 0 10f
cl_count11 count11 0 10f
cl_count10 count10 0 10f
cl_count9 count9 0 10f
cl_count8 count8 0 10f
cl_count7 count7 0 10f
cl_count6 count6 0 10f
cl_count5 count5 0 10f
cl_count4 count4 0 10f
cl_count3 count3 0 10f
cl_count2 count2 0 10f
cl_count1 count1 0 10f
cl_count0 count0 0 10f
cl_saturated saturated 0 10f
cl_overrun overrun 0 10f
cl_coarse_out1 coarse_out1 0 10f
cl_coarse_out0 coarse_out0 0 10f

.csparam threshold = {vdd / 2}
.save i(vlogic) acc75 acc74 acc73 acc72 acc71 acc70 acc69 acc68 acc67 acc66 acc65 acc64
+ acc63 acc62 acc61 acc60 acc59 acc58 acc57 acc56 acc55 acc54 acc53 acc52 acc51 acc50
+ acc49 acc48 acc47 acc46 acc45 acc44 acc43 acc42 acc41 acc40 acc39 acc38 acc37 acc36
+ acc35 acc34 acc33 acc32 acc31 acc30 acc29 acc28 acc27 acc26 acc25 acc24 acc23 acc22
+ acc21 acc20 acc19 acc18 acc17 acc16 acc15 acc14 acc13 acc12 acc11 acc10 acc9 acc8 acc7
+ acc6 acc5 acc4 acc3 acc2 acc1 acc0 count15 count14 count13 count12 count11 count10
+ count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 saturated overrun
+ coarse_out1 coarse_out0
.options method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15 klu
.tran 200n 76u

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
set noaskquit
run

* supply current over two clk_sys cycles, and with both clocks low
set numdgt=6
meas tran idd_cycles avg i(vlogic) from=14.5u to=75.5u
meas tran idd_static avg i(vlogic) from=63u to=71u
let idd_ua = -idd_cycles * 1e6
let idd_static_na = -idd_static * 1e9
print idd_ua idd_static_na

* every output low after reset
let last = length(time) - 1
let outputs_high = 0
let i = 0
while i < 16
  let bit = v(count$&i)
  let outputs_high = outputs_high + (bit[last] gt threshold)
  let i = i + 1
end
let i = 0
while i < 76
  let bit = v(acc$&i)
  let outputs_high = outputs_high + (bit[last] gt threshold)
  let i = i + 1
end
let bit = v(saturated)
let outputs_high = outputs_high + (bit[last] gt threshold)
let bit = v(overrun)
let outputs_high = outputs_high + (bit[last] gt threshold)
print outputs_high
.endc

.end
