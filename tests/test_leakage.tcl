set pair [::liarra::gate_netlist [file join $cases activity_gates.v]]
set table [::liarra::leakage_table [file join $cases leakage_pair.txt]]

check "pins of each type" {dict get $table sg13g2_nand2_1 pins} {A B}
check "first reading of a repeated state" {dict get $table sg13g2_inv_1 states 0} 1e-10
check_error "leakage read as nan" {::liarra::leakage_table [file join $cases leakage_pair_garbled.txt]} "*sg13g2_nand2_1 draws nan*"
check_error "leakage before its pins" {::liarra::leakage_table [file join $cases leakage_pair_no_pins.txt]} "*sg13g2_nand2_1 leaks before its pins*"
check_error "missing leakage log" {::liarra::leakage_table [file join $cases no_such.log]} "*no such file*"

proc pair_leakage {vcd {leakage ""}} {
    global cases pair table
    if {$leakage eq ""} {
        set leakage $table
    }
    ::liarra::state_leakage [file join $cases $vcd] $pair $leakage {bench pair} 1.1e-9
}

# the inverter sits 300 ps in state 0 and 700 ps in state 1; the nand2 100,
# 200, 300 and 400 ps in states 1, 3, 2 and 0
set leakage [pair_leakage leakage_pair.vcd]
check_near "leakage weighted by time in state" {dict get $leakage leak_a} 6.3e-10 1e-22
check_near "span from the first time to the end" {dict get $leakage span_s} 1.0e-9 1e-21
check "every state measured" {dict get $leakage unmeasured_ppm} 0.0
set leakage [pair_leakage leakage_pair.vcd [::liarra::leakage_table [file join $cases leakage_pair_no_state.txt]]]
check_near "unmeasured state at the type's largest leakage" {dict get $leakage leak_a} 6.1e-10 1e-22
check_near "unmeasured time" {dict get $leakage unmeasured_ppm} 1e5 1e-6
check_near "unknown input counted as unmeasured" {dict get [pair_leakage leakage_pair_unknown.vcd] unmeasured_ppm} 3.5e5 1e-6
check_error "cell type without a table" {pair_leakage leakage_pair.vcd [dict remove $table sg13g2_nand2_1]} "*no leakage table for _2_*"
check_error "garbled time" {pair_leakage leakage_pair_garbled.vcd} "*'#4x0' is not a time*"
check_error "dump cut in its definitions" {pair_leakage leakage_pair_cut.vcd} "*no end of definitions*"
check_error "dump under another scope" {::liarra::state_leakage [file join $cases leakage_pair.vcd] $pair $table {bench other} 1.1e-9} \
    "*has 0 of its*pins in the dump*"
check_error "end before the last change" {::liarra::state_leakage [file join $cases leakage_pair.vcd] $pair $table {bench pair} 0.5e-9} \
    "*past its end*"

set power [::liarra::sta_power [::liarra::read_text [file join $cases sta_power.txt] report]]
check "power report's internal power" {dict get $power internal_w} 6.361512e-07
check "power report's switching power" {dict get $power switching_w} 1.125084e-07
check "power report's leakage" {dict get $power leakage_w} 4.430793e-07
check_error "pins without activity" {::liarra::sta_power [::liarra::read_text [file join $cases sta_power_unannotated.txt] report]} "*12 pins have no activity*"
check_error "power report without its total" {::liarra::sta_power [::liarra::read_text [file join $cases sta_power_no_total.txt] report]} "*no total row*"
check_error "power report without annotation" {::liarra::sta_power [::liarra::read_text [file join $cases sta_power_no_annotation.txt] report]} "*no activity annotation*"
check_near "dump in units of its own timescale" {dict get [pair_leakage leakage_pair_100ps.vcd] leak_a} 6.3e-10 1e-22
