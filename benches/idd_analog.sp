* liarra supply current, analog chain with the logic's first gate
.include idd_analog_setup.spice

vsupply vdd 0 {vdd}
xdrive iref coarse1 coarse0 fine3 fine2 fine1 fine0 vdd 0 liarra_drive coarse={coarse} fine={code}
ven en_source 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_source en 10k
xanalog iref coarse1 coarse0 fine3 fine2 fine1 fine0 en clkout vdd 0 liarra_analog

* The logic's first gate loads CLKOUT from its own supply, because the logic
* deck counts it.
vgate gate_supply 0 {vdd}
xfirst_gate clk_cco_root clkout gate_supply 0 sg13g2_buf_1

.csparam vdd = {vdd}
.csparam periods = {periods}
.csparam stop = {tstop}

.control
set num_threads=1
save vsupply#branch vgate#branch v(clkout)
tran 0.1u $&stop 0 0.25u

* whole CCO periods after the ring has settled
let middle = vdd / 2
let last_edge = periods + 3
meas tran first when v(clkout)=$&middle rise=3
meas tran last when v(clkout)=$&middle rise=$&last_edge
meas tran analog_charge integ vsupply#branch from=$&first to=$&last
meas tran gate_charge integ vgate#branch from=$&first to=$&last
let idd_analog_ua = -analog_charge / (last - first) * 1e6
let cco_hz = periods / (last - first)
let gate_fc = -gate_charge / periods * 1e15

* 10-90% edges of CLKOUT at the first gate
let low = 0.1 * vdd
let high = 0.9 * vdd
meas tran rise_low when v(clkout)=$&low rise=4
meas tran rise_high when v(clkout)=$&high rise=4
meas tran fall_high when v(clkout)=$&high fall=4
meas tran fall_low when v(clkout)=$&low fall=4
let cco_rise_ns = (rise_high - rise_low) * 1e9
let cco_fall_ns = (fall_low - fall_high) * 1e9

echo "idd_analog_ua = $&idd_analog_ua"
echo "cco_hz = $&cco_hz"
echo "cco_rise_ns = $&cco_rise_ns"
echo "cco_fall_ns = $&cco_fall_ns"
echo "first_gate_fc = $&gate_fc"
.endc
.end
