* liarra fine trim, I_OUT of the core at each fine code against temperature
.include trim_setup.spice

vsupply vdd 0 {vdd}
xdrive iref coarse1 coarse0 fine3 fine2 fine1 fine0 vdd 0 liarra_drive coarse={coarse} fine={code}
xladder iref coarse1 coarse0 fine3 fine2 fine1 fine0 vg1 vg2 vcas itail vdd 0 liarra_ladder
xcore vg1 vg2 vcas itail iout vdd 0 liarra_core

* the ring's input diode as the load
vout iout iin 0
xload iin iin 0 0 sg13_hv_nmos w=4u l=50u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* one temperature sweep a code, because the sweep starts each point from the
* last one where a lone operating point needs gmin stepping
.control
set num_threads=1
let code = first_code
while code <= last_code
  alterparam code = $&code
  reset
  dc temp -40 85 1
  foreach celsius -40 0 27 85
    let index = $celsius + 40
    let current = i(vout)[index]
    echo "trim $&code $celsius $&current"
  end
  let code = code + 1
end
.endc
.end
