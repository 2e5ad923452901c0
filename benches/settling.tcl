set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

lassign $argv event
set temp $env(SIGNOFF_TEMP)
set vdd $env(SIGNOFF_VDD)
set code [::liarra::chain::part_code]

# the divider's output node is slowest at ss, -40 C, where its current is a
# few picoamperes; the run covers a hand estimate of 60 ms three times over
switch -- $event {
    power {
        set start 0
        set step 1
        set before 3
        set after 3
        set event_time 0
    }
    coarse {
        set start 1
        set step 1e-3
        set before 2
        set after 3
        set event_time $step
    }
    default {
        error "settling: event '$event' is not power or coarse"
    }
}
set stop [expr {$event_time + 0.18}]

set setup [list [::liarra::chain::header $temp $vdd] \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include [file join $root spice liarra_analog.spice]" \
    ".include [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]" \
    ".param start=$start ramp=10u step=$step tstop=$stop" \
    ".param fine3=[expr {($code >> 3) & 1}] fine2=[expr {($code >> 2) & 1}] fine1=[expr {($code >> 1) & 1}] fine0=[expr {$code & 1}]" \
    ".param before1=[expr {$before >> 1}] before0=[expr {$before & 1}] after1=[expr {$after >> 1}] after0=[expr {$after & 1}]"]
::liarra::chain::run_bench settling [join $setup "\n"]

set wave [::liarra::read_wrdata [file join $env(SIGNOFF_DIR) settling.txt] $stop]
set edges [::liarra::rising_edges [dict get $wave time] [dict get $wave v(clk_cco)] [expr {0.3 * $vdd}] [expr {0.7 * $vdd}]]
set settled [::liarra::settling_time $edges $event_time 0.01]
puts "fine code $code, [llength $edges] edges, coarse $before to $after"
puts [format "settled_khz = %.4f" [expr {1e-3 / [dict get $settled period]}]]
puts [format "settling_ms = %.3f" [expr {1e3 * [dict get $settled time]}]]
