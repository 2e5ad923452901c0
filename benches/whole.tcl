set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

set coarse 3
set code [::liarra::chain::trimmed_code $coarse]

set interval [lindex [::liarra::chain::intervals whole $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD) $code $coarse {4}] 0]
puts "interval: $interval"
puts "count = [dict get $interval count]"
puts "count_error = [dict get $interval count_error]"
puts "word_error = [dict get $interval word_error]"
puts [format "freq_khz = %.4f" [dict get $interval freq_khz]]
puts "acc_word = [dict get $interval acc_after]"
