set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

set coarse 3
set code [::liarra::chain::part_code]

# an interval in clk_sys cycles may be given, as make interval gives 1311
if {[llength $argv]} {
    set cycles [lindex $argv 0]
} else {
    set cycles [::liarra::chain::interval_cycles $env(SIGNOFF_TEMP)]
}
puts "interval of $cycles clk_sys cycles"

set run [::liarra::chain::intervals whole $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD) $code $coarse {4} $cycles]
set interval [lindex [dict get $run intervals] 0]
puts "interval: $interval"
::liarra::chain::print_periods [dict get $run periods]
puts "count = [dict get $interval count]"
puts "count_error = [dict get $interval count_error]"
puts "word_error = [dict get $interval word_error]"
puts [format "freq_khz = %.4f" [dict get $interval freq_khz]]
puts "acc_word = [dict get $interval acc_after]"
puts "repeated_runs = $::liarra::chain::repeated"
