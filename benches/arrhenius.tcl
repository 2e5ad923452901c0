set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

set vdd $env(SIGNOFF_VDD)
set coarse [expr {[info exists env(SIGNOFF_COARSE)] ? int($env(SIGNOFF_COARSE)) : 3}]

# a part is trimmed once, at the top coarse setting; lower settings keep its
# code. a code given by hand replaces the trim
if {[info exists env(SIGNOFF_CODE)]} {
    set code [expr {int($env(SIGNOFF_CODE))}]
} else {
    set trim [::liarra::chain::trim 3]
    set code [dict get $trim code]
    puts "trim at 1.2 V and COARSE = 3, code and energy: [dict get $trim tried]"
}

set trimmed [::liarra::chain::energy $vdd $code $coarse]
set untrimmed [::liarra::chain::energy $vdd 6 $coarse]
foreach temp $::liarra::chain::temps departure [dict get $trimmed departures_pct] {
    puts [format "rate at %g C: %.4g kHz, %.2f%% off the fit" $temp \
        [expr {[::liarra::chain::frequency $temp $vdd $code $coarse] / 1e3}] $departure]
}
set target [expr {0.175 * (4 + $coarse) / 7.0}]
puts "fine_code = $code"
puts [format "ea_ev = %.5f" [dict get $trimmed ea_ev]]
puts [format "ea_target_ev = %.5f" $target]
puts [format "ea_error_pct = %.3f" [expr {100.0 * ([dict get $trimmed ea_ev] / $target - 1)}]]
puts [format "ea_untrimmed_ev = %.5f" [dict get $untrimmed ea_ev]]
puts [format "departure_pct = %.3f" [dict get $trimmed departure_pct]]
puts "repeated_runs = $::liarra::chain::repeated"
