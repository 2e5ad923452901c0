* liarra model, ring oscillator frequency at one input current
.include model_cco_setup.spice

vsupply vdd 0 {vdd}

* input current with a finite output impedance
iin vdd iin {iin}
rin vdd iin 100g
xwire_iin iin 0 cparasitic c=5f

* enable through the driving pin
ven en_source 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_source en 10k
xwire_en en 0 cparasitic c=10f

xcco iin en clkout vdd 0 liarra_cco

* the logic's first gate loads CLKOUT
xfirst_gate clk_cco clkout vdd 0 sg13g2_buf_1

.csparam supply = {vdd}
.csparam stop = {tstop}
.csparam largest = {tmax}

.control
set num_threads=1
save v(clkout)
tran $&largest $&stop 0 $&largest

* three whole periods after the start-up period
let middle = supply / 2
meas tran first when v(clkout)=$&middle rise=3
meas tran last when v(clkout)=$&middle rise=6
let cco_hz = 3 / (last - first)
echo "cco_hz = $&cco_hz"
.endc
.end
