set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

set vdd $env(SIGNOFF_VDD)
set code [::liarra::chain::part_code]

# the lower settings keep the code trimmed at COARSE = 3. A lower setting
# runs faster, so each is sized by the rates of the one above
set fits [dict create]
set expected {}
foreach coarse {3 2 1 0} {
    set fit [::liarra::chain::energy $vdd $code $coarse $expected]
    set expected [dict get $fit rates]
    dict set fits $coarse $fit
    foreach temp $::liarra::chain::temps rate [dict get $fit rates] {
        puts [format "rate at COARSE %d and %g C: %.4g kHz" $coarse $temp [expr {$rate / 1e3}]]
    }
    puts [format "coarse%d_ea_ev = %.5f" $coarse [dict get $fit ea_ev]]
}

set top [dict get $fits 3 ea_ev]
foreach coarse {2 1 0} {
    set share [expr {(4 + $coarse) / 7.0}]
    set error [expr {100.0 * ([dict get $fits $coarse ea_ev] / ($share * $top) - 1)}]
    puts [format "energy at COARSE %d: %+.2f%% against %d/7 of the energy at COARSE 3" $coarse $error [expr {4 + $coarse}]]
    puts [format "coarse%d_error_pct = %.3f" $coarse [expr {abs($error)}]]
}
puts "fine_code = $code"
puts "repeated_runs = $::liarra::chain::repeated"
