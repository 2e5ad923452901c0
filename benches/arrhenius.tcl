set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

set vdd $env(SIGNOFF_VDD)
set coarse [expr {[info exists env(SIGNOFF_COARSE)] ? int($env(SIGNOFF_COARSE)) : 3}]

# a part is trimmed once, at the top coarse setting; lower settings keep its
# code. a code given by hand replaces the trim
set code [::liarra::chain::part_code]

set trimmed [::liarra::chain::energy $vdd $code $coarse]
if {$code == 6} {
    set untrimmed $trimmed
} else {
    set untrimmed [::liarra::chain::energy $vdd 6 $coarse]
}
foreach temp $::liarra::chain::temps rate [dict get $trimmed rates] departure [dict get $trimmed departures_pct] {
    puts [format "rate at %g C: %.4g kHz, %.2f%% off the fit" $temp [expr {$rate / 1e3}] $departure]
}
set target [expr {0.175 * (4 + $coarse) / 7.0}]
puts "fine_code = $code"
puts [format "ea_ev = %.5f" [dict get $trimmed ea_ev]]
puts [format "ea_target_ev = %.5f" $target]
puts [format "ea_error_pct = %.3f" [expr {100.0 * ([dict get $trimmed ea_ev] / $target - 1)}]]
puts [format "ea_untrimmed_ev = %.5f" [dict get $untrimmed ea_ev]]
puts [format "departure_pct = %.3f" [dict get $trimmed departure_pct]]
puts "repeated_runs = $::liarra::chain::repeated"
