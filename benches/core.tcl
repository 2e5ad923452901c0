set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

set vdd $env(SIGNOFF_VDD)
set fits [dict create]

# I_OUT in nA at the fit's temperatures, from one sweep of the die temperature
proc currents {vdd code} {
    global root
    set name [format "core_v%g_c%d" $vdd $code]
    set readout {}
    foreach temp $::liarra::chain::temps {
        append readout "let iout_na = i(vout)\[[expr {$temp + 40}]\] * 1e9\necho \"iout_at_$temp = \$&iout_na\"\n"
    }
    set deck [string map [list @header [::liarra::chain::header 27 $vdd] @netlist $::env(SIGNOFF_NETLIST) \
        @root $root @code $code @readout $readout] {* liarra_core between the ladder and the ring oscillator input
@header
.include @netlist
.include @root/build/netlist/liarra_ladder.spice
.include @root/benches/drive.spice

vsupply vdd 0 {vdd}
xdrive iref coarse1 coarse0 fine3 fine2 fine1 fine0 vdd 0 liarra_drive coarse=3 fine=@code
xladder iref coarse1 coarse0 fine3 fine2 fine1 fine0 vg1 vg2 vcas itail vdd 0 liarra_ladder
xcore vg1 vg2 vcas itail iout vdd 0 liarra_core

* ring oscillator input diode as the load
vout iout iin 0
xload iin iin 0 0 sg13_hv_nmos w=4u l=50u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1
save i(vout)
dc temp -40 85 1
@readout.endc
.end
}]
    set figures [::liarra::log_figures [::liarra::chain::run $name $deck] \
        [lmap temp $::liarra::chain::temps {string cat iout_at_ $temp}]]
    dict values $figures
}

proc fit {vdd code} {
    global fits
    if {![dict exists $fits $vdd $code]} {
        set rates [currents $vdd $code]
        dict set fits $vdd $code [dict replace [::liarra::arrhenius_fit $::liarra::chain::temps $rates] rates $rates]
    }
    dict get $fits $vdd $code
}

set trim [::liarra::trim_search {apply {{code} {dict get [fit 1.2 $code] ea_ev}}} 0.175]
set code [dict get $trim code]
puts "trim at 1.2 V, code and energy: [dict get $trim tried]"

set fit [fit $vdd $code]
foreach temp $::liarra::chain::temps rate [dict get $fit rates] departure [dict get $fit departures_pct] {
    puts [format "I_OUT at %g C: %.4g nA, %.2f%% off the fit" $temp $rate $departure]
}
puts "fine_code = $code"
puts [format "ea_ev = %.5f" [dict get $fit ea_ev]]
puts [format "departure_pct = %.3f" [dict get $fit departure_pct]]
