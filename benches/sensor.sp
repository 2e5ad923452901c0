* liarra sensor pair between the ladder and the divider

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
let id1_na = i(vid1) * 1e9
let id2_na = i(vid2) * 1e9
let ratio = i(vid1) / i(vid2)
let dv = (v(vg2) - v(vg1)) * 1e3
echo "dv_mv = $&dv"
echo "id1_na = $&id1_na"
echo "id2_na = $&id2_na"
echo "id_ratio = $&ratio"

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
let id1_na = i(vid1) * 1e9
let id2_na = i(vid2) * 1e9
let ratio = i(vid1) / i(vid2)
let dv = (v(vg2) - v(vg1)) * 1e3
let ut = 8.617333e-5 * (v(temperature) + 273.15)
let head_vsg = (v(vdd) - v(vg2)) / ut
echo "trim_code = $code"
echo "dv_trim_mv = $&dv"
echo "id1_trim_na = $&id1_na"
echo "id2_trim_na = $&id2_na"
echo "id_ratio_trim = $&ratio"
echo "head_vsg_ut = $&head_vsg"

* drain voltages that the cascodes hold
let vsd1_margin = (v(vdd) - v(xsensor.s1)) / ut - 4
let vsd2_margin = (v(vdd) - v(xsensor.s2)) / ut - 4
let mc1_margin = (v(xsensor.s1) - v(id1)) / ut - 4
let mc2_margin = (v(xsensor.s2) - v(id2)) / ut - 4
let vdg = v(vg2) - v(xsensor.s2)
echo "vsd1_margin_ut = $&vsd1_margin"
echo "vsd2_margin_ut = $&vsd2_margin"
echo "mc1_margin_ut = $&mc1_margin"
echo "mc2_margin_ut = $&mc2_margin"
echo "vdg2_v = $&vdg"

* sensor 2's channel current against everything else that reaches the
* divider from its node: junction, gate-edge and gate currents of MS2 and MC2
let channel2 = @n.xsensor.xms2.nsg13_lv_pmos[ids]
let leakage = abs(i(vid2) - channel2)
let leakage_ratio = channel2 / leakage
let leakage_pa = leakage * 1e12
echo "leakage2_pa = $&leakage_pa"
echo "leakage_ratio = $&leakage_ratio"

* inversion coefficient of sensor 1 from the two sensors' gm/I_D. EKV gives
* gm/I_D = G(IC)/(n U_T), sensor 2 runs I_D1/ratio deep in weak inversion,
* and each slope factor n comes from its own gmb/gm, so IC = r (r - 1) with
* r = (gm/I_D)_2 n_2 / ((gm/I_D)_1 n_1)
let efficiency1 = @n.xsensor.xms1.nsg13_lv_pmos[gm] / @n.xsensor.xms1.nsg13_lv_pmos[ids]
let efficiency2 = @n.xsensor.xms2.nsg13_lv_pmos[gm] / @n.xsensor.xms2.nsg13_lv_pmos[ids]
let n1 = 1 + @n.xsensor.xms1.nsg13_lv_pmos[gmb] / @n.xsensor.xms1.nsg13_lv_pmos[gm]
let n2 = 1 + @n.xsensor.xms2.nsg13_lv_pmos[gmb] / @n.xsensor.xms2.nsg13_lv_pmos[gm]
let r = efficiency2 * n2 / (efficiency1 * n1)
let ic1 = r * (r - 1)
echo "ic1 = $&ic1"
.endc
.end
