* liarra model, core output current against temperature and delta V
.include model_core_setup.spice

vsupply vdd 0 {vdd}

* reference with a finite output impedance
iref vdd iref 100n
rref vdd iref 1.5G

* trim pins through a pad's source resistance, set by the control loop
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

* zero-volt sources measure the tail and output currents
vtail itail_source itail 0
xcore vg1 vg2 vcas itail iout vdd 0 liarra_core
vout iout iin 0

* the ring's input diode as the load
xload iin iin 0 0 sg13_hv_nmos w=4u l=50u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwire_vg1 vg1 0 cparasitic c=5f
xwire_vg2 vg2 0 cparasitic c=5f
xwire_vcas vcas 0 cparasitic c=5f
xwire_itail itail 0 cparasitic c=5f
xwire_iout iout 0 cparasitic c=5f

.csparam supply = {vdd}

.control
set num_threads=1

* three codes at each temperature separate the slope factor from the gain
foreach celsius -40 -20 0 27 55 85
  option temp = $celsius
  foreach code 0 6 15
    let f3 = supply * floor($code / 8)
    let f2 = supply * (floor($code / 4) - 2 * floor($code / 8))
    let f1 = supply * (floor($code / 2) - 2 * floor($code / 4))
    let f0 = supply * ($code - 2 * floor($code / 2))
    alter vfine3 dc = $&f3
    alter vfine2 dc = $&f2
    alter vfine1 dc = $&f1
    alter vfine0 dc = $&f0
    op
    let dv = v(vg2) - v(vg1)
    let itail_a = i(vtail)
    let iout_a = i(vout)
    echo "core $celsius $code $&dv $&itail_a $&iout_a"
  end
end
.endc
.end
