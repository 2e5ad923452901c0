set square [::liarra::read_wrdata [file join $cases square_1khz.txt] 4e-3]
set edges [::liarra::rising_edges [dict get $square time] [dict get $square v(clkout)] 0.36 0.84]
check "four rising edges" {llength $edges} 4
check_near "first edge at 0.5 ms" {lindex $edges 0} 0.5e-3 1e-12
check_near "frequency of 1 kHz" {::liarra::edge_frequency $edges} 1000 1e-6
check_near "frequency after a skipped edge" {::liarra::edge_frequency $edges 1} 1000 1e-6
check "edges in a window" {::liarra::edges_between $edges 0.5e-3 3.5e-3} 3
check "edges in a window that misses the first" {::liarra::edges_between $edges 0.6e-3 3.4e-3} 2
check_error "one edge gives no frequency" {::liarra::edge_frequency [lrange $edges 0 0]} "*two needed*"
check_error "no edge train gives no frequency" {::liarra::edge_frequency {}} "*two needed*"

# a ripple inside the hysteresis band is no edge
check "ripple is no edge" {
    llength [::liarra::rising_edges {0 1 2 3 4 5} {0 0.7 0.5 0.7 0.5 0.7} 0.36 0.84]
} 1

check_error "a run cut short fails" {::liarra::read_wrdata [file join $cases square_cut_short.txt] 4e-3} "*before*"
check_error "a line cut short fails" {::liarra::read_wrdata [file join $cases square_cut_in_line.txt] 4e-3} "*fields*"
check_error "a garbled file fails" {::liarra::read_wrdata [file join $cases square_garbled.txt] 4e-3} "*not a number*"
check_error "a missing file fails" {::liarra::read_wrdata [file join $cases no_such_wave.txt] 4e-3} "*no such file*"

set changes [::liarra::read_vcd [file join $cases logic_outputs.vcd]]
check "vcd count after the first edge" {::liarra::vcd_value_at $changes count 150e-9} 3600
check "vcd accumulator holds 3600 to the fourth" {::liarra::vcd_value_at $changes acc 250e-9} [expr {3600 ** 4}]
check "vcd unknown accumulator at the start" {::liarra::vcd_value_at $changes acc 50e-9} x
check "vcd clock falls again" {::liarra::vcd_value_at $changes clk_sys 200e-9} 0
check_error "vcd cut in a change fails" {::liarra::read_vcd [file join $cases logic_outputs_cut.vcd]} "*no signal at the end*"
check_error "vcd of a missing signal fails" {::liarra::vcd_value_at $changes overrun 1e-6} "*no signal*"

# ngspice writes the first values before any time stamp
set changes [::liarra::read_vcd [file join $cases logic_dumpvars_first.vcd]]
check "vcd first values at time zero" {::liarra::vcd_value_at $changes count0 5e-9} 1
check "vcd signal named by a digit" {::liarra::vcd_value_at $changes count0 13e-9} 0

check_near "spice number with a milli suffix" {::liarra::spice_number 3m} 3e-3 1e-15
check_near "spice number in plain form" {::liarra::spice_number 1.2e-2} 1.2e-2 1e-15
check_near "spice number in mega" {::liarra::spice_number 1Meg} 1e6 1e-6
check_error "garbled spice number" {::liarra::spice_number x3} "*not a SPICE number*"
