* liarra ladder loaded by the core

* supply, with the ladder's own branch measured
vsupply vdd_source 0 {vdd}
vladder vdd_source vdd 0
vrest vdd_source vdd_rest 0

* reference with a finite output impedance
iref vdd_rest iref 100n
rref vdd_rest iref 1.5G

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

xladder iref coarse1 coarse0 fine3 fine2 fine1 fine0 vg1 vg2 vcas itail vdd 0 liarra_ladder
xcore vg1 vg2 vcas itail iout vdd_rest 0 liarra_core
xload iout iout 0 0 sg13_hv_nmos w=4u l=50u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwire_iout iout 0 cparasitic c=5f

* die temperature as a node, for U_T
btemp temperature 0 v=temper

.control
set num_threads=1
op
set supply = $&v(vdd_source)
let ut = 8.617333e-5 * (v(temperature) + 273.15)
let idd = i(vladder) * 1e6
let iref_margin = v(iref) / ut - 4
let tail_source_margin = (v(vdd) - v(xladder.pt)) / ut - 4
let iref_headroom = v(vdd_rest) - v(iref)
echo "idd_ua = $&idd"
echo "iref_v = $&v(iref)"
echo "iref_headroom_v = $&iref_headroom"
echo "iref_margin_ut = $&iref_margin"
echo "tail_source_margin_ut = $&tail_source_margin"
echo "bottom_v = $&v(xladder.bot)"

foreach coarse 3 2 1 0
  foreach code 6 0 15
    let c1 = $supply * floor($coarse / 2)
    let c0 = $supply * ($coarse - 2 * floor($coarse / 2))
    let f3 = $supply * floor($code / 8)
    let f2 = $supply * (floor($code / 4) - 2 * floor($code / 8))
    let f1 = $supply * (floor($code / 2) - 2 * floor($code / 4))
    let f0 = $supply * ($code - 2 * floor($code / 2))
    alter vcoarse1 dc = $&c1
    alter vcoarse0 dc = $&c0
    alter vfine3 dc = $&f3
    alter vfine2 dc = $&f2
    alter vfine1 dc = $&f1
    alter vfine0 dc = $&f0
    op
    let dv = (v(vg2) - v(vg1)) * 1e3
    let ihead = @n.xladder.xmh.nsg13_lv_pmos[ids] * 1e9
    echo "dv_c{$coarse}_f{$code}_mv = $&dv"
    echo "vg2_c{$coarse}_f{$code}_v = $&v(vg2)"
    echo "ihead_c{$coarse}_f{$code}_na = $&ihead"
  end
end

* every fine step at the top coarse setting, against 4%
alter vcoarse1 dc = $supply
alter vcoarse0 dc = $supply
set last = 0
set worst = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let f3 = $supply * floor($code / 8)
  let f2 = $supply * (floor($code / 4) - 2 * floor($code / 8))
  let f1 = $supply * (floor($code / 2) - 2 * floor($code / 4))
  let f0 = $supply * ($code - 2 * floor($code / 2))
  alter vfine3 dc = $&f3
  alter vfine2 dc = $&f2
  alter vfine1 dc = $&f1
  alter vfine0 dc = $&f0
  op
  let dv = v(vg2) - v(vg1)
  if $code > 0
    let error = abs(100 * (dv / $last / 1.04 - 1))
    if error > $worst
      set worst = $&error
    end
  end
  set last = $&dv
end
echo "fine_step_error_pct = $worst"
.endc
.end
