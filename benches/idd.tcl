set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

# The logic's charges come from each cell type's own transient and one
# interval's toggles, or with the argument "transistors" from short windows
# of the whole netlist on transistors, about 35 minutes of CPU.
set method [expr {$argc > 0 ? [lindex $argv 0] : "cells"}]
if {$method ni {cells transistors}} {
    error "idd: method '$method' is neither cells nor transistors"
}

# The routed logic, with its clock tree, repair buffers and fillers, for the
# cells method. The windows on transistors still simulate the Yosys netlist.
set routed [file join $root build flow liarra_logic_routed.v]
set logic_netlist [file join $root build logic liarra_logic.spice]
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set stdcell_spice [file join $stdcells spice sg13g2_stdcell.spice]

set temp $env(SIGNOFF_TEMP)
set vdd $env(SIGNOFF_VDD)
set coarse 3
set code [::liarra::chain::part_code]
set folder $env(SIGNOFF_DIR)

# one interval of the product at n = 4
set sys_hz 32768
set interval_cycles 1311
set burst_cycles 49

# host load on each output of the logic
set port_load_f 10e-15

if {$method eq "cells" && ![file readable $routed]} {
    error "no routed logic at $routed: run make routed"
}
if {$method eq "transistors" && ![file readable $logic_netlist]} {
    error "no logic netlist at $logic_netlist: run make logic-cells"
}
puts "fine_code = $code"

# analog chain with the logic's first gate on CLKOUT
set analog [::liarra::chain::idd_analog $temp $vdd $code $coarse]

if {$method eq "cells"} {
    # each cell's charges at this corner
    set cells [::liarra::chain::run_bench idd_cells [join [list \
        [::liarra::chain::header $temp $vdd] \
        ".include $stdcell_spice"] "\n"]]
    set cell_load_f [dict get [::liarra::log_figures $cells cell_load_f] cell_load_f]
    set table [::liarra::cell_table [file join $folder idd_cells.txt] $vdd $cell_load_f]

    # one interval of the gate-level logic with the CCO at the chain's rate
    set here [pwd]
    cd $folder
    set verilog [file join $stdcells verilog]
    exec iverilog -g2012 -o idd_activity.vvp [file join $verilog sg13g2_udp.v] \
        [file join $verilog sg13g2_stdcell.v] [file join $root benches idd_activity.sv] $routed \
        >& idd_activity_build.log
    set activity_log [exec vvp -n idd_activity.vvp +cco_hz=[dict get $analog cco_hz] +dump=idd_activity.vcd 2>@1]
    cd $here
    set events [::liarra::log_figures $activity_log {burst_from_ns burst_to_ns interval_count acc_step dump_cycles dump_acc}]
    if {[dict get $events dump_acc] != 0} {
        error "the accumulator held [dict get $events dump_acc] before the dump, so the window is not the first accumulated interval"
    }
    if {[dict get $events dump_cycles] != $interval_cycles} {
        error "the activity dump holds [dict get $events dump_cycles] cycles, not $interval_cycles"
    }
    set expected_count [expr {round([dict get $analog cco_hz] * $interval_cycles / double($sys_hz))}]
    if {abs([dict get $events interval_count] - $expected_count) > 2} {
        error "the logic counted [dict get $events interval_count] CCO edges where the interval holds $expected_count"
    }
    if {[dict get $events acc_step] != [dict get $events interval_count] ** 4} {
        error "the accumulator stepped by [dict get $events acc_step], not the count to the power 4"
    }

    # half a picosecond past each printed edge, so rounding to seconds keeps
    # the count's update edge out of the burst and the accumulator's in it
    set netlist [::liarra::gate_netlist $routed]
    set charge [::liarra::activity_charge [file join $folder idd_activity.vcd] \
        $netlist $table $vdd $port_load_f \
        [expr {([dict get $events burst_from_ns] + 0.0005) * 1e-9}] \
        [expr {([dict get $events burst_to_ns] + 0.0005) * 1e-9}]]
    set span [expr {[dict get $charge last_s] - [dict get $charge first_s]}]
    if {$span < ($interval_cycles - 1) / double($sys_hz)} {
        error "the activity dump spans $span s, short of the interval"
    }
    if {[dict get $charge burst_edges] != $burst_cycles} {
        error "the burst held [dict get $charge burst_edges] clk_sys cycles, not $burst_cycles"
    }
    if {[dict get $charge sys_edges] + $burst_cycles != $interval_cycles} {
        error "the dump held [dict get $charge sys_edges] idle cycles, not [expr {$interval_cycles - $burst_cycles}]"
    }
    set logic [dict create \
        logic_leak_ua [expr {[dict get $charge leak_a] * 1e6}] \
        logic_sys_fc [expr {[dict get $charge sys_c] / [dict get $charge sys_edges] * 1e15}] \
        logic_cco_fc [expr {[dict get $charge cco_c] / [dict get $charge cco_edges] * 1e15}] \
        logic_burst_fc [expr {[dict get $charge burst_c] / $burst_cycles * 1e15}]]
} else {
    # The logic deck samples the first 4 of the 49 burst cycles, all in the
    # first squaring, with a count of 6 where the product counts about 1000 CCO
    # edges at 27 C, so logic_burst_fc stands for a short, sparse multiplicand
    # and reads low.
    set burst_sampled 4

    # logic alone, with CLKOUT's edges
    # The standard cells run at reltol = 1e-3, because their start from 0 V took
    # about twice the CPU time at the sign-off 1e-4, and at trtol = 7, the only
    # setting with which this deck ran to its end (0.2 and 1 stopped on rst_n).
    set logic [::liarra::chain::run_bench idd_logic [join [list \
        [::liarra::chain::header $temp $vdd] \
        ".options klu reltol=1e-3 trtol=7" \
        ".include $stdcell_spice" \
        ".include $logic_netlist" \
        [format ".param ts=2u cco_rise=%.4gn cco_fall=%.4gn burst_sampled=%d" \
            [dict get $analog cco_rise_ns] [dict get $analog cco_fall_ns] $burst_sampled]] "\n"]]
    set logic [::liarra::log_figures $logic {logic_leak_ua logic_sys_fc logic_cco_fc logic_burst_fc burst_count}]

    # the burst must raise the count that the deck's CCO edges gave
    if {[dict get $logic burst_count] != 6} {
        error "the logic counted [dict get $logic burst_count] CCO edges where the deck gave 6"
    }
}

set terms [dict merge [dict remove $analog cco_rise_ns cco_fall_ns first_gate_fc] \
    [dict remove $logic burst_count] \
    [dict create sys_hz $sys_hz interval_cycles $interval_cycles burst_cycles $burst_cycles]]
set result [::liarra::idd_combine $terms]

foreach {name value} $analog {
    puts [format "%s = %.5g" $name $value]
}
if {$method eq "cells"} {
    set fillers [llength [lsearch -all -regexp [lmap instance [dict values [dict get $netlist instances]] {
        dict get $instance type}] {^sg13g2_(fill|decap)_}]]
    puts "logic_cells = [expr {[dict size [dict get $netlist instances]] - $fillers}]"
    puts "filler_cells = $fillers"
    puts "interval_count = [expr {int([dict get $events interval_count])}]"
    puts "unattributed_toggles = [dict get $charge unattributed]"
    puts "substituted_arcs = [dict get $charge substituted]"
} else {
    puts "burst_sampled_cycles = $burst_sampled"
}
foreach {name value} $logic {
    puts [format "%s = %.5g" $name $value]
}
foreach name {logic_idle_fc logic_burst_fc cco_edges logic_ua} {
    puts [format "interval_%s = %.5g" $name [dict get $result $name]]
}
puts [format "idd_ua = %.4f" [dict get $result idd_ua]]
