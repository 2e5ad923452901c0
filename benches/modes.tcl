set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

set coarse 3
set code [::liarra::chain::part_code]

# intervals of 2.2 ms (72 cycles) hold each burst and keep the run within its limit
set run [::liarra::chain::intervals modes $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD) $code $coarse {1 2 4} 72 0.25e-6]
set count_errors {}
set word_errors {}
foreach interval [dict get $run intervals] {
    puts "interval: $interval"
    lappend count_errors [dict get $interval count_error]
    lappend word_errors [dict get $interval word_error]
}
::liarra::chain::print_periods [dict get $run periods]
puts "count_error = [::liarra::worst_max $count_errors]"
puts "word_error = [::liarra::worst_max $word_errors]"
puts "repeated_runs = $::liarra::chain::repeated"
