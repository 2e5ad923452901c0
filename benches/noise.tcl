set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

set temp $env(SIGNOFF_TEMP)
set vdd $env(SIGNOFF_VDD)
set code [::liarra::chain::part_code]
set interval 40e-3

set output [::liarra::chain::run_bench noise [join [list \
    [::liarra::chain::header $temp $vdd] \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include [file join $root benches drive.spice]" \
    ".param code=$code"] "\n"]]
if {![regexp -line {^current\s*=\s*(\S+)} $output -> current]} {
    error "noise: the deck printed no output current"
}
set current [expr {abs($current)}]
set spectrum [::liarra::read_wrdata [file join $env(SIGNOFF_DIR) noise.txt] 1e6]
set relative [::liarra::interval_noise [dict get $spectrum frequency] [dict get $spectrum inoise_spectrum] $current $interval]

# the count scales with the ring current, so its spread is the current's
set rate [::liarra::chain::frequency $temp $vdd $code 3]
set counts [expr {$rate * $interval}]
puts [format "output_current_na = %.4f" [expr {$current * 1e9}]]
puts [format "density_at_1hz = %.4g A/rtHz" [lindex [dict get $spectrum inoise_spectrum] 10]]
puts [format "interval_counts = %.1f" $counts]
puts [format "count_noise_ppm = %.1f" [expr {$relative * 1e6}]]
puts [format "count_noise_counts = %.4f" [expr {$relative * $counts}]]
