set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

# The logic's supply current comes from OpenSTA's dynamic power over one
# dumped interval and from each cell's leakage weighted by its time in each
# state, or with the argument "transistors" from short windows of the whole
# netlist on transistors, about 35 minutes of CPU.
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
set spef [file join $root build flow results ihp-sg13g2 liarra_logic base 6_final.spef]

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

if {$method eq "cells" && !([file readable $routed] && [file readable $spef])} {
    error "no routed logic or wiring at $routed and $spef: run make routed"
}
if {$method eq "transistors" && ![file readable $logic_netlist]} {
    error "no logic netlist at $logic_netlist: run make logic-cells"
}
puts "fine_code = $code"

# analog chain with the logic's first gate on CLKOUT
set analog [::liarra::chain::idd_analog $temp $vdd $code $coarse]

if {$method eq "cells"} {
    # each cell type's leakage in every static state at this corner
    ::liarra::chain::run_bench idd_leakage [join [list \
        [::liarra::chain::header $temp $vdd] \
        ".include $stdcell_spice"] "\n"]
    set table [::liarra::leakage_table [file join $folder idd_leakage.log]]

    # one interval of the gate-level logic with the CCO at the chain's rate
    set here [pwd]
    cd $folder
    set verilog [file join $stdcells verilog]
    exec iverilog -g2012 -o idd_activity.vvp [file join $verilog sg13g2_udp.v] \
        [file join $verilog sg13g2_stdcell.v] [file join $root benches idd_activity.sv] $routed \
        >& idd_activity_build.log
    set activity_log [exec vvp -n idd_activity.vvp +cco_hz=[dict get $analog cco_hz] +dump=idd_activity.vcd 2>@1]
    cd $here
    set events [::liarra::log_figures $activity_log {burst_from_ns burst_to_ns interval_count acc_step dump_cycles dump_acc dump_to_ns}]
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

    # dynamic power from the kit's Liberty at this corner's supply, with the
    # routed wiring; no Liberty is at 85 C, and its switching energy follows
    # the supply far more than the temperature
    set liberty [dict get {tt typ_1p20V_25C ss slow_1p08V_125C ff fast_1p32V_m40C} $env(SIGNOFF_PROCESS)]
    set liberty_vdd [dict get {tt 1.2 ss 1.08 ff 1.32} $env(SIGNOFF_PROCESS)]
    if {abs($vdd - $liberty_vdd) > 1e-6} {
        error "the $env(SIGNOFF_PROCESS) Liberty is at $liberty_vdd V, not the run's $vdd V"
    }
    set power_log [file join $folder idd_power.log]
    set env(IDD_LIBERTY) [file join $stdcells lib sg13g2_stdcell_$liberty.lib]
    set env(IDD_NETLIST) $routed
    set env(IDD_SPEF) $spef
    set env(IDD_VCD) [file join $folder idd_activity.vcd]
    set env(IDD_SYS_PERIOD_NS) [expr {1e9 / $sys_hz}]
    set env(IDD_CCO_PERIOD_NS) [expr {1e9 / [dict get $analog cco_hz]}]
    exec sta -no_init -exit [file join $root benches idd_power.tcl] > $power_log 2>@1
    set power [::liarra::sta_power [::liarra::read_text $power_log "OpenSTA power report"]]

    # leakage weighted by each instance's time in each state
    set netlist [::liarra::gate_netlist $routed]
    set leakage [::liarra::state_leakage [file join $folder idd_activity.vcd] $netlist $table \
        {idd_activity logic_routed} [expr {[dict get $events dump_to_ns] * 1e-9}]]
    if {abs([dict get $leakage span_s] - $interval_cycles / double($sys_hz)) > 1e-6} {
        error "the activity dump spans [dict get $leakage span_s] s, not the interval"
    }
    set logic [dict create \
        logic_leak_ua [expr {[dict get $leakage leak_a] * 1e6}] \
        logic_dynamic_ua [expr {([dict get $power internal_w] + [dict get $power switching_w]) / $vdd * 1e6}]]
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

foreach {name value} $analog {
    puts [format "%s = %.5g" $name $value]
}
if {$method eq "cells"} {
    set fillers [llength [lsearch -all -regexp [lmap instance [dict values [dict get $netlist instances]] {
        dict get $instance type}] {^sg13g2_(fill|decap)_}]]
    puts "logic_cells = [expr {[dict size [dict get $netlist instances]] - $fillers}]"
    puts "filler_cells = $fillers"
    puts "interval_count = [expr {int([dict get $events interval_count])}]"
    puts "annotated_pins = [dict get $power annotated]"
    puts [format "leak_unmeasured_ppm = %.3g" [dict get $leakage unmeasured_ppm]]
    puts [format "liberty_leak_ua = %.5g" [expr {[dict get $power leakage_w] / $vdd * 1e6}]]
    foreach {name value} $logic {
        puts [format "%s = %.5g" $name $value]
    }
    set idd [expr {[dict get $analog idd_analog_ua] + [dict get $logic logic_leak_ua] + [dict get $logic logic_dynamic_ua]}]
} else {
    set terms [dict merge [dict remove $analog cco_rise_ns cco_fall_ns first_gate_fc] \
        [dict remove $logic burst_count] \
        [dict create sys_hz $sys_hz interval_cycles $interval_cycles burst_cycles $burst_cycles]]
    set result [::liarra::idd_combine $terms]
    puts "burst_sampled_cycles = $burst_sampled"
    foreach {name value} $logic {
        puts [format "%s = %.5g" $name $value]
    }
    foreach name {logic_idle_fc logic_burst_fc cco_edges logic_ua} {
        puts [format "interval_%s = %.5g" $name [dict get $result $name]]
    }
    set idd [dict get $result idd_ua]
}
puts [format "idd_ua = %.4f" $idd]
