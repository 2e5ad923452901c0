set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

set dc_trim [::liarra::chain::trim]
set rate_trim [::liarra::chain::rate_trim 3]
dict for {code energy} [dict get $rate_trim tried] {
    puts [format "code %d: rate energy %.5f eV at 1.2 V" $code $energy]
}
puts "rate_trim_code = [dict get $rate_trim code]"
puts [format "rate_trim_ea_ev = %.5f" [dict get $rate_trim ea_ev]]
puts "code_difference = [expr {abs([dict get $rate_trim code] - [dict get $dc_trim code])}]"
puts "repeated_runs = $::liarra::chain::repeated"
