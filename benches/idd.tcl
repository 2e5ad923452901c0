set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

# the logic as standard cells; the routed netlist takes this place
set logic_netlist [file join $root build logic liarra_logic.spice]
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

set temp $env(SIGNOFF_TEMP)
set vdd $env(SIGNOFF_VDD)
set coarse 3
set code [expr {[info exists env(SIGNOFF_CODE)] ? int($env(SIGNOFF_CODE)) : 6}]
set folder $env(SIGNOFF_DIR)

# one interval of the product at n = 4
set sys_hz 32768
set interval_cycles 1311
set burst_cycles 49

# The logic deck samples the first 4 of the 49 burst cycles, all in the
# first squaring, with a count of 6 where the product counts about 1000 CCO
# edges at 27 C. Each clk_sys cycle of the standard cells costs about two
# minutes of CPU, so logic_burst_fc stands for a short, sparse multiplicand
# and reads low.
set burst_sampled 4

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc run_deck {name setup} {
    global root folder
    write_file [file join $folder ${name}_setup.spice] $setup
    set channel [open [file join $root benches $name.sp] r]
    set text [read $channel]
    close $channel
    set start [clock milliseconds]
    set output [::liarra::chain::run $name $text]
    puts [format "%s_wall_s = %.0f" $name [expr {([clock milliseconds] - $start) / 1e3}]]
    return $output
}

if {![file readable $logic_netlist]} {
    error "no logic netlist at $logic_netlist: run make logic-cells"
}
puts "fine_code = $code"

# analog chain, a few CCO periods after it settles
set periods 4
set stop [expr {1e-6 + ($periods + 6) / (0.6 * [::liarra::chain::expected_hz $temp])}]
set analog [run_deck idd_analog [join [list \
    [::liarra::chain::header $temp $vdd] \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include [file join $root spice liarra_analog.spice]" \
    ".include [file join $root benches drive.spice]" \
    ".include $stdcells" \
    ".param code=$code coarse=$coarse periods=$periods tstop=$stop"] "\n"]]
set analog [::liarra::log_figures $analog {idd_analog_ua cco_hz cco_rise_ns cco_fall_ns first_gate_fc}]

# logic alone, with CLKOUT's edges
# The standard cells run at reltol = 1e-3, because their start from 0 V took
# about twice the CPU time at the sign-off 1e-4.
set logic [run_deck idd_logic [join [list \
    [::liarra::chain::header $temp $vdd] \
    ".options klu reltol=1e-3" \
    ".include $stdcells" \
    ".include $logic_netlist" \
    [format ".param ts=2u cco_rise=%.4gn cco_fall=%.4gn burst_sampled=%d" \
        [dict get $analog cco_rise_ns] [dict get $analog cco_fall_ns] $burst_sampled]] "\n"]]
set logic [::liarra::log_figures $logic {logic_leak_ua logic_sys_fc logic_cco_fc logic_burst_fc burst_count}]

# the burst must raise the count that the deck's CCO edges gave
if {[dict get $logic burst_count] != 6} {
    error "the logic counted [dict get $logic burst_count] CCO edges where the deck gave 6"
}

set terms [dict merge [dict remove $analog cco_rise_ns cco_fall_ns first_gate_fc] \
    [dict remove $logic burst_count] \
    [dict create sys_hz $sys_hz interval_cycles $interval_cycles burst_cycles $burst_cycles]]
set result [::liarra::idd_combine $terms]

foreach {name value} $analog {
    puts [format "%s = %.5g" $name $value]
}
foreach {name value} $logic {
    puts [format "%s = %.5g" $name $value]
}
puts "burst_sampled_cycles = $burst_sampled"
foreach name {logic_idle_fc logic_burst_fc cco_edges logic_ua} {
    puts [format "interval_%s = %.5g" $name [dict get $result $name]]
}
puts [format "idd_ua = %.4f" [dict get $result idd_ua]]
