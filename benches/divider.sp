* liarra divider fed by the ladder and the sensor pair

* the core's leaves, wired here with current probes between them
.include $ROOT/build/netlist/liarra_sensor.spice
.include $ROOT/build/netlist/liarra_divider.spice

vsupply vdd 0 {vdd}

* reference with a finite output impedance
iref vdd iref 100n
rref vdd iref 1.5G

* trim pins through a pad's source resistance, set by the control block
vcoarse1 coarse1_source 0 {vdd}
vcoarse0 coarse0_source 0 {vdd}
vfine3 fine3_source 0 0
vfine2 fine2_source 0 {vdd}
vfine1 fine1_source 0 {vdd}
vfine0 fine0_source 0 0
rcoarse1 coarse1_source coarse1 10k
rcoarse0 coarse0_source coarse0 10k
rfine3 fine3_source fine3 10k
rfine2 fine2_source fine2 10k
rfine1 fine1_source fine1 10k
rfine0 fine0_source fine0 10k

xladder iref coarse1 coarse0 fine3 fine2 fine1 fine0 vg1 vg2 vcas itail_source vdd 0 liarra_ladder
xsensor vg1 vg2 vcas id1_source id2_source vdd 0 liarra_sensor

* zero-volt sources measure the branch currents and add nothing else
vid1 id1_source id1 0
vid2 id2_source id2 0
vtail itail_source itail 0
xdivider id1 id2 itail iout vdd 0 liarra_divider
xwire_id1 id1 0 cparasitic c=10f
xwire_id2 id2 0 cparasitic c=10f

* ring oscillator input diode as the load
vout iout iin 0
xload iin iin 0 0 sg13_hv_nmos w=4u l=50u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwire_iin iin 0 cparasitic c=5f

* die temperature as a node, for U_T
btemp temperature 0 v=temper

.control
set num_threads=1
op
set supply = $&v(vdd)

* fine code that puts delta V back on the typical sheet, 114.5 mV on code 6 at 27 C
let rise = v(temperature) - 27
let target = 0.1145 * (1 - 0.0023 * rise + 2.1e-6 * rise * rise)
let code = 6 + floor(ln(target / (v(vg2) - v(vg1))) / ln(1.04) + 0.5)
if code < 0
  let code = 0
end
if code > 15
  let code = 15
end
let f3 = $supply * floor(code / 8)
let f2 = $supply * (floor(code / 4) - 2 * floor(code / 8))
let f1 = $supply * (floor(code / 2) - 2 * floor(code / 4))
let f0 = $supply * (code - 2 * floor(code / 2))
set code = $&code
alter vfine3 dc = $&f3
alter vfine2 dc = $&f2
alter vfine1 dc = $&f1
alter vfine0 dc = $&f0
op

let ut = 8.617333e-5 * (v(temperature) + 273.15)
let m1_margin = v(id1) / ut - 4
let m4_margin = v(id2) / ut - 4
let tail_margin = v(itail) / ut - 4
let vx_margin = v(xdivider.x) / ut - 4
let od_margin = (v(vdd) - v(xdivider.od)) / ut - 4
let iout_na = i(vout) * 1e9
let id1_na = i(vid1) * 1e9
let id2_na = i(vid2) * 1e9
let itail_na = i(vtail) * 1e9
* gain 9 of the output mirror, G = 0.195 of the loop
let law = 100 * (i(vout) / (9 * 0.195 * i(vtail) * i(vid2) / i(vid1)) - 1)
echo "fine_code = $code"
echo "m1_margin_ut = $&m1_margin"
echo "m4_margin_ut = $&m4_margin"
echo "tail_margin_ut = $&tail_margin"
echo "vx_margin_ut = $&vx_margin"
echo "od_margin_ut = $&od_margin"
echo "id1_na = $&id1_na"
echo "id2_na = $&id2_na"
echo "itail_na = $&itail_na"
echo "iout_na = $&iout_na"
echo "law_error_pct = $&law"

* every coarse setting at the same fine code; COARSE = 0 gives the lowest
* I_D1, so the least V_X
foreach coarse 3 2 1 0
  let c1 = $supply * floor($coarse / 2)
  let c0 = $supply * ($coarse - 2 * floor($coarse / 2))
  alter vcoarse1 dc = $&c1
  alter vcoarse0 dc = $&c0
  op
  let ut = 8.617333e-5 * (v(temperature) + 273.15)
  let m1 = v(id1) / ut - 4
  let m4 = v(id2) / ut - 4
  let tail = v(itail) / ut - 4
  let vx = v(xdivider.x) / ut - 4
  let od = (v(vdd) - v(xdivider.od)) / ut - 4
  let law = 100 * (i(vout) / (9 * 0.195 * i(vtail) * i(vid2) / i(vid1)) - 1)
  echo "m1_c{$coarse}_margin_ut = $&m1"
  echo "m4_c{$coarse}_margin_ut = $&m4"
  echo "tail_c{$coarse}_margin_ut = $&tail"
  echo "vx_c{$coarse}_margin_ut = $&vx"
  echo "od_c{$coarse}_margin_ut = $&od"
  echo "law_error_c{$coarse}_pct = $&law"
end
.endc
.end
