* liarra supply current, standard-cell logic on its own
.include idd_logic_setup.spice

* The CCO edges come from a bench clock with the edge time that the chain's
* CLKOUT gives, so this deck holds the logic alone. Time runs compressed
* (clk_sys period ts) because a cycle's charge does not depend on its length
* once the leakage is taken out.

* The supply node is not called vdd, because ngspice puts the value of the
* parameter vdd in place of a node of that name at the 100th node of an
* instance line or later.
vlogic logic_supply 0 {vdd}

* The clocks come straight from sources with their edge times, the other
* pins through 1 kohm and 20 fF of wire. The host's pins switch in 2 ns, so
* the time step is already short when the clock trees turn over.
.param pin_edge = 2n

* clk_sys, rising at (k - 0.5) ts, still after the sampled burst
vclk_sys clk_sys 0 pulse(0 {vdd} {ts / 2} {pin_edge} {pin_edge} {ts / 2 - pin_edge} {ts} {8 + burst_sampled})

* clk_cco: two edges release the counter's reset, two periods fall in the
* idle window (one a clk_sys cycle), four more while clk_sys is high, and
* the clock stops for the burst
vclk_cco_release cco_release 0 pulse(0 {vdd} {0.75 * ts} {cco_rise} {cco_fall} {ts / 2 - cco_rise} {ts} 2)
vclk_cco_idle cco_idle cco_release pulse(0 {vdd} {2.75 * ts} {cco_rise} {cco_fall} {ts / 2 - cco_rise} {ts} 2)
vclk_cco_alone clk_cco cco_idle pulse(0 {vdd} {4.56 * ts} {cco_rise} {cco_fall} {0.05 * ts} {0.1 * ts} {cco_periods})

* reset released before the first clk_sys edge; the tick opens the interval
* at the fifth edge and closes it at the eighth
vrst_n rst_source 0 pwl(0 0 {0.3 * ts} 0 {0.3 * ts + pin_edge} {vdd})
rrst_n rst_source rst_n 1k
cpin_rst_n rst_n 0 20f
vtick tick_source 0 pwl(0 0 {2.2 * ts} 0 {2.2 * ts + pin_edge} {vdd} {4.47 * ts} {vdd} {4.47 * ts + pin_edge} 0
+ {5.2 * ts} 0 {5.2 * ts + pin_edge} {vdd} {7.2 * ts} {vdd} {7.2 * ts + pin_edge} 0)
rtick tick_source tick 1k
cpin_tick tick 0 20f

* A guide source leads every clock and pin edge by 10 ns, so the time step
* that meets the edge is at most 1 ns rather than ts / 20.
.param lead = 10n
vguide_sys guide_sys 0 pulse(0 1 {ts / 2 - lead} 1n 1n {ts / 2 - 1n} {ts} {8 + burst_sampled})
vguide_release guide_release 0 pulse(0 1 {0.75 * ts - lead} 1n 1n {ts / 2 - 1n} {ts} 2)
vguide_idle guide_idle 0 pulse(0 1 {2.75 * ts - lead} 1n 1n {ts / 2 - 1n} {ts} 2)
vguide_alone guide_alone 0 pulse(0 1 {4.56 * ts - lead} 1n 1n {0.05 * ts + cco_rise - 1n} {0.1 * ts} {cco_periods})
vguide_pins guide_pins 0 pwl(0 0 {0.3 * ts - lead} 0 {0.3 * ts - lead + 1n} 1 {2.2 * ts - lead} 1 {2.2 * ts - lead + 1n} 0
+ {4.47 * ts - lead} 0 {4.47 * ts - lead + 1n} 1 {5.2 * ts - lead} 1 {5.2 * ts - lead + 1n} 0 {7.2 * ts - lead} 0 {7.2 * ts - lead + 1n} 1)
rguide_sys guide_sys 0 1meg
rguide_release guide_release 0 1meg
rguide_idle guide_idle 0 1meg
rguide_alone guide_alone 0 1meg
rguide_pins guide_pins 0 1meg

* windows, in clk_sys periods
.param cco_periods = 4
.csparam vdd = {vdd}
.csparam cco_periods = {cco_periods}
.csparam burst_sampled = {burst_sampled}
.csparam leak_from = {(8.6 + burst_sampled) * ts}
.csparam leak_to = {(8.9 + burst_sampled) * ts}
.csparam idle_from = {2.45 * ts}
.csparam idle_to = {4.45 * ts}
.csparam cco_from = {4.53 * ts}
.csparam cco_to = {4.97 * ts}
.csparam burst_from = {8.45 * ts}
.csparam burst_to = {(8.45 + burst_sampled) * ts}
.csparam stop = {(9 + burst_sampled) * ts}
.csparam largest = {ts / 20}

* n = 4 at the top coarse setting
vsettings settings_source 0 {vdd}
rsettings settings_source settings 1k
cpin_settings settings 0 20f

xlogic clk_cco clk_sys tick rst_n settings settings settings settings acc75 acc74 acc73 acc72
+ acc71 acc70 acc69 acc68 acc67 acc66 acc65 acc64 acc63 acc62 acc61 acc60 acc59 acc58
+ acc57 acc56 acc55 acc54 acc53 acc52 acc51 acc50 acc49 acc48 acc47 acc46 acc45 acc44
+ acc43 acc42 acc41 acc40 acc39 acc38 acc37 acc36 acc35 acc34 acc33 acc32 acc31 acc30
+ acc29 acc28 acc27 acc26 acc25 acc24 acc23 acc22 acc21 acc20 acc19 acc18 acc17 acc16
+ acc15 acc14 acc13 acc12 acc11 acc10 acc9 acc8 acc7 acc6 acc5 acc4 acc3 acc2 acc1 acc0
+ count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5
+ count4 count3 count2 count1 count0 saturated overrun coarse_out1 coarse_out0
+ logic_supply 0 liarra_logic_cells

* output loads of the host
cload_acc75 acc75 0 10f
cload_acc74 acc74 0 10f
cload_acc73 acc73 0 10f
cload_acc72 acc72 0 10f
cload_acc71 acc71 0 10f
cload_acc70 acc70 0 10f
cload_acc69 acc69 0 10f
cload_acc68 acc68 0 10f
cload_acc67 acc67 0 10f
cload_acc66 acc66 0 10f
cload_acc65 acc65 0 10f
cload_acc64 acc64 0 10f
cload_acc63 acc63 0 10f
cload_acc62 acc62 0 10f
cload_acc61 acc61 0 10f
cload_acc60 acc60 0 10f
cload_acc59 acc59 0 10f
cload_acc58 acc58 0 10f
cload_acc57 acc57 0 10f
cload_acc56 acc56 0 10f
cload_acc55 acc55 0 10f
cload_acc54 acc54 0 10f
cload_acc53 acc53 0 10f
cload_acc52 acc52 0 10f
cload_acc51 acc51 0 10f
cload_acc50 acc50 0 10f
cload_acc49 acc49 0 10f
cload_acc48 acc48 0 10f
cload_acc47 acc47 0 10f
cload_acc46 acc46 0 10f
cload_acc45 acc45 0 10f
cload_acc44 acc44 0 10f
cload_acc43 acc43 0 10f
cload_acc42 acc42 0 10f
cload_acc41 acc41 0 10f
cload_acc40 acc40 0 10f
cload_acc39 acc39 0 10f
cload_acc38 acc38 0 10f
cload_acc37 acc37 0 10f
cload_acc36 acc36 0 10f
cload_acc35 acc35 0 10f
cload_acc34 acc34 0 10f
cload_acc33 acc33 0 10f
cload_acc32 acc32 0 10f
cload_acc31 acc31 0 10f
cload_acc30 acc30 0 10f
cload_acc29 acc29 0 10f
cload_acc28 acc28 0 10f
cload_acc27 acc27 0 10f
cload_acc26 acc26 0 10f
cload_acc25 acc25 0 10f
cload_acc24 acc24 0 10f
cload_acc23 acc23 0 10f
cload_acc22 acc22 0 10f
cload_acc21 acc21 0 10f
cload_acc20 acc20 0 10f
cload_acc19 acc19 0 10f
cload_acc18 acc18 0 10f
cload_acc17 acc17 0 10f
cload_acc16 acc16 0 10f
cload_acc15 acc15 0 10f
cload_acc14 acc14 0 10f
cload_acc13 acc13 0 10f
cload_acc12 acc12 0 10f
cload_acc11 acc11 0 10f
cload_acc10 acc10 0 10f
cload_acc9 acc9 0 10f
cload_acc8 acc8 0 10f
cload_acc7 acc7 0 10f
cload_acc6 acc6 0 10f
cload_acc5 acc5 0 10f
cload_acc4 acc4 0 10f
cload_acc3 acc3 0 10f
cload_acc2 acc2 0 10f
cload_acc1 acc1 0 10f
cload_acc0 acc0 0 10f
cload_count15 count15 0 10f
cload_count14 count14 0 10f
cload_count13 count13 0 10f
cload_count12 count12 0 10f
cload_count11 count11 0 10f
cload_count10 count10 0 10f
cload_count9 count9 0 10f
cload_count8 count8 0 10f
cload_count7 count7 0 10f
cload_count6 count6 0 10f
cload_count5 count5 0 10f
cload_count4 count4 0 10f
cload_count3 count3 0 10f
cload_count2 count2 0 10f
cload_count1 count1 0 10f
cload_count0 count0 0 10f
cload_saturated saturated 0 10f
cload_overrun overrun 0 10f
cload_coarse_out1 coarse_out1 0 10f
cload_coarse_out0 coarse_out0 0 10f

.control
set num_threads=1
save vlogic#branch v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
* The operating point fails on the PSP models' noise nodes, which are
* singular in DC, and ngspice's fallbacks then take many minutes. The run
* starts from 0 V instead, with reset held, and settles long before the
* first window.
tran 2n $&stop 0 $&largest uic

* leakage once both clocks have stopped
meas tran leak_charge integ vlogic#branch from=$&leak_from to=$&leak_to
let logic_leak_ua = -leak_charge / (leak_to - leak_from) * 1e6

* two idle clk_sys cycles, each with one CCO period
meas tran idle_charge integ vlogic#branch from=$&idle_from to=$&idle_to
let idle_fc = (-idle_charge - logic_leak_ua * 1e-6 * (idle_to - idle_from)) / 2 * 1e15

* CCO periods with clk_sys still
meas tran cco_charge integ vlogic#branch from=$&cco_from to=$&cco_to
let logic_cco_fc = (-cco_charge - logic_leak_ua * 1e-6 * (cco_to - cco_from)) / cco_periods * 1e15

* burst cycles after the closing edge
meas tran burst_charge integ vlogic#branch from=$&burst_from to=$&burst_to
let logic_burst_fc = (-burst_charge - logic_leak_ua * 1e-6 * (burst_to - burst_from)) / burst_sampled * 1e15
let logic_sys_fc = idle_fc - logic_cco_fc

* the count that the burst raises
let last = length(time) - 1
let burst_count = 0
let bit = 0
while bit < 8
  let level = v(count$&bit)
  let burst_count = burst_count + 2^bit * (level[last] gt vdd / 2)
  let bit = bit + 1
end

echo "logic_leak_ua = $&logic_leak_ua"
echo "logic_sys_fc = $&logic_sys_fc"
echo "logic_cco_fc = $&logic_cco_fc"
echo "logic_burst_fc = $&logic_burst_fc"
echo "burst_count = $&burst_count"
.endc
.end
