set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

set vdd $env(SIGNOFF_VDD)
set fits [dict create]

# I_OUT in nA at the fit's temperatures, from one sweep of the die temperature
proc currents {vdd code} {
    global root
    set name [format "core_v%g_c%d" $vdd $code]
    set pins {}
    foreach bit {3 2 1 0} {
        append pins "vfine$bit fine${bit}_source 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
    }
    set readout {}
    foreach temp $::liarra::chain::temps {
        append readout "let iout_na = i(vout)\[[expr {$temp + 40}]\] * 1e9\necho \"iout_at_$temp = \$&iout_na\"\n"
    }
    set deck [string map [list @header [::liarra::chain::header 27 $vdd] @netlist $::env(SIGNOFF_NETLIST) \
        @root $root @pins $pins @readout $readout] {* liarra_core between the ladder and the ring oscillator input
@header
.include @netlist
.include @root/build/netlist/liarra_ladder.spice

vsupply vdd 0 {vdd}

* reference with a finite output impedance
iref vdd iref 100n
rref vdd iref 1G

* trim pins through a pad's source resistance, coarse 3
vcoarse1 coarse1_source 0 {vdd}
vcoarse0 coarse0_source 0 {vdd}
@pinsrcoarse1 coarse1_source coarse1 10k
rcoarse0 coarse0_source coarse0 10k
rfine3 fine3_source fine3 10k
rfine2 fine2_source fine2 10k
rfine1 fine1_source fine1 10k
rfine0 fine0_source fine0 10k

xladder iref coarse1 coarse0 fine3 fine2 fine1 fine0 vg1 vg2 itail vdd 0 liarra_ladder
xcore vg1 vg2 itail iout vdd 0 liarra_core

* ring oscillator input diode as the load
vout iout iin 0
xload iin iin 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
save i(vout)
dc temp -40 85 1
@readout.endc
.end
}]
    set output [::liarra::chain::run $name $deck]
    lmap temp $::liarra::chain::temps {
        if {![regexp -line "^iout_at_$temp = (\\S+)\\s*$" $output - value] || ![string is double -strict $value]} {
            error "$name: no I_OUT at $temp C"
        }
        set value
    }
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
