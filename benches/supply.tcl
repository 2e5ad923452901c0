set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

set temp $env(SIGNOFF_TEMP)
set code [::liarra::chain::part_code]
set supplies {1.08 1.14 1.2 1.26 1.32}

set rates {}
foreach vdd $supplies {
    set rate [::liarra::chain::frequency $temp $vdd $code 3]
    lappend rates $rate
    puts [format "rate at %.2f V: %.4f kHz" $vdd [expr {$rate / 1e3}]]
}

# slope of ln(rate) against the supply, least squares over the sweep
set coefficient [::liarra::log_slope $supplies $rates]
set low [lindex $rates 0]
set nominal [lindex $rates 2]
puts [format "supply_coefficient_pct_per_v = %.2f" [expr {100.0 * $coefficient}]]
puts [format "rate_ratio_108_120 = %.4f" [expr {$low / $nominal}]]
puts [format "step_ratio_n4_108_120 = %.4f" [expr {($low / $nominal) ** 4}]]
puts "repeated_runs = $::liarra::chain::repeated"
