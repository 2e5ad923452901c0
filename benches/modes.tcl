set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

set coarse 3
set code [::liarra::chain::trimmed_code $coarse]

set count_errors {}
set word_errors {}
# intervals of 2.2 ms (72 cycles) hold each burst and keep the run within its limit
foreach interval [::liarra::chain::intervals modes $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD) $code $coarse {1 2 4} 72 0.25e-6] {
    puts "interval: $interval"
    lappend count_errors [dict get $interval count_error]
    lappend word_errors [dict get $interval word_error]
}
puts "count_error = [::liarra::worst_max $count_errors]"
puts "word_error = [::liarra::worst_max $word_errors]"
puts "repeated_runs = $::liarra::chain::repeated"
