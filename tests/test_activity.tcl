set pair [::liarra::gate_netlist [file join $cases activity_gates.v]]

check "instances of a gate netlist" {lsort [dict keys [dict get $pair instances]]} {_1_ _2_}
check "an assign names one net" {::liarra::net_name $pair y} y2
check "ports of a gate netlist" {dict get $pair ports} {clk_cco input clk_sys input y output}
check_error "missing netlist" {::liarra::gate_netlist [file join $cases no_such.v]} "*no such file*"

# a routed netlist: a bus port, an escaped net name and a filler
set routed [::liarra::gate_netlist [file join $cases activity_routed.v]]
check "bus port bit by bit" {dict get $routed ports} [list clk_cco input clk_sys input {y[0]} output {y[1]} output]
check "bus bits from the right" {dict get $routed vectors y} [list {y[0]} {y[1]}]
check "ascending bus bits from the right" {dict get [::liarra::gate_netlist [file join $cases activity_routed_ascending.v]] vectors y} [list {y[1]} {y[0]}]
check "filler without pins" {dict get $routed instances FILLER_0_0 pins} {}
check "escaped net on a pin" {dict get $routed instances _2_ pins A} {\n[1]}
check_error "pins connected by position" {::liarra::gate_netlist [file join $cases activity_positional.v]} \
    "*unreadable pins of instance clkload0*"
