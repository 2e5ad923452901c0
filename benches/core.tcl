set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

set vdd $env(SIGNOFF_VDD)

# this configuration's netlist holds the drawn core alone
set ladder [file join $root build netlist liarra_ladder.spice]
set trim [::liarra::chain::trim [list $ladder]]
set code [dict get $trim code]
dict for {tried fit} [dict get $trim fits] {
    puts [format "code %d: I_OUT energy %.5f eV at 1.2 V" $tried [dict get $fit ea_ev]]
}

if {abs($vdd - 1.2) < 1e-9} {
    set fit [dict get $trim fits $code]
} else {
    set currents [::liarra::chain::trim_currents $vdd [list $ladder] trim_vdd $code $code]
    set fit [::liarra::arrhenius_fit $::liarra::chain::temps [dict get $currents $code]]
    dict set fit rates [dict get $currents $code]
}
foreach temp $::liarra::chain::temps current [dict get $fit rates] departure [dict get $fit departures_pct] {
    puts [format "I_OUT at %g C: %.4g nA, %.2f%% off the fit" $temp [expr {$current * 1e9}] $departure]
}
puts "fine_code = $code"
puts [format "ea_ev = %.5f" [dict get $fit ea_ev]]
puts [format "departure_pct = %.3f" [dict get $fit departure_pct]]
