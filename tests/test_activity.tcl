set pair [::liarra::gate_netlist [file join $cases activity_gates.v]]
set pair_table [dict create \
    sg13g2_inv_1 [dict create inputs A output Y leak_a 1e-10 cap_f {A 2e-15} \
        arcs {{A rise 1} 1e-15 {A fall 1} 2e-15}] \
    sg13g2_nand2_1 [dict create inputs {A B} output Y leak_a 2e-10 cap_f {A 3e-15 B 4e-15} \
        arcs {{A rise 0} 0.1e-15 {A rise 1} 1.5e-15 {A fall 0} 0.2e-15 {A fall 1} 2.5e-15
              {B rise 0} 0.15e-15 {B rise 1} 1.55e-15 {B fall 0} 0.25e-15 {B fall 1} 2.55e-15}]]

proc pair_charge {vcd {table ""} {netlist ""}} {
    global cases pair pair_table
    if {$table eq ""} {
        set table $pair_table
    }
    if {$netlist eq ""} {
        set netlist $pair
    }
    ::liarra::activity_charge [file join $cases $vcd] $netlist $table 1.2 10e-15 250e-12 350e-12
}

check "instances of a gate netlist" {lsort [dict keys [dict get $pair instances]]} {_1_ _2_}
check "an assign names one net" {::liarra::net_name $pair y} y2
check "ports of a gate netlist" {dict get $pair ports} {clk_cco input clk_sys input y output}

# clk_sys rises and the nand falls; the CCO's rise lifts the nand and its 10 fF
# port load; clk_sys falls in the burst window; the CCO's fall lifts n1's 3 fF
set charge [pair_charge activity_pair.vcd]
check_near "idle clk_sys edge" {expr {[dict get $charge sys_c] * 1e15}} 1.55 1e-9
check_near "CCO edges with the port load" {expr {[dict get $charge cco_c] * 1e15}} 21.2 1e-9
check_near "burst edge without an output move" {expr {[dict get $charge burst_c] * 1e15}} 0.25 1e-9
check "edges in each bin" {join [dict values [dict filter $charge key *_edges]] ,} 1,1,0
check_near "leakage of the cells" {dict get $charge leak_a} 3e-10 1e-20
check "every output move has its input" {dict get $charge unattributed} 0

check_error "dump cut in its definitions" {pair_charge activity_pair_cut.vcd} "*no end of definitions*"
check_error "dump without values" {pair_charge activity_pair_empty.vcd} "*no net moves*"
check "span of the dump" {format "%.0f %.0f" [expr {[dict get $charge first_s] * 1e12}] [expr {[dict get $charge last_s] * 1e12}]} {100 400}
check_error "garbled time" {pair_charge activity_pair_garbled.vcd} "*'#3x0' is not a value change*"
check_error "unknown level after the start" {pair_charge activity_pair_unknown.vcd} "*goes to x*"
check_error "missing dump" {pair_charge no_such.vcd} "*no such file*"
check_error "cell without a charge table" {pair_charge activity_pair.vcd [dict remove $pair_table sg13g2_inv_1]} \
    "*no charge table for cell type sg13g2_inv_1*"
set open_pin $pair
dict set open_pin instances _2_ pins [dict create A n1 Y y2]
check_error "open input pin" {pair_charge activity_pair.vcd "" $open_pin} "*leaves pin B open*"
check_error "missing netlist" {::liarra::gate_netlist [file join $cases no_such.v]} "*no such file*"

set no_lone_rise [dict remove $pair_table sg13g2_nand2_1]
dict set no_lone_rise sg13g2_nand2_1 [dict remove [dict get $pair_table sg13g2_nand2_1] arcs]
dict set no_lone_rise sg13g2_nand2_1 arcs [dict remove [dict get $pair_table sg13g2_nand2_1 arcs] {A rise 0}]
set charge [pair_charge activity_pair.vcd $no_lone_rise]
check "an arc that cannot occur takes its other form" {dict get $charge substituted} 1
check_near "charge of the substituted arc" {expr {[dict get $charge cco_c] * 1e15}} 22.6 1e-9

# a routed netlist: a bus port, an escaped net name and a filler
set routed [::liarra::gate_netlist [file join $cases activity_routed.v]]
check "bus port bit by bit" {dict get $routed ports} [list clk_cco input clk_sys input {y[0]} output {y[1]} output]
check "bus bits from the right" {dict get $routed vectors y} [list {y[0]} {y[1]}]
check "ascending bus bits from the right" {dict get [::liarra::gate_netlist [file join $cases activity_routed_ascending.v]] vectors y} [list {y[1]} {y[0]}]
check "filler without pins" {dict get $routed instances FILLER_0_0 pins} {}
check "escaped net on a pin" {dict get $routed instances _2_ pins A} {\n[1]}
check "bus value split into bits" {::liarra::vcd_bits {y {0 3 1e-10 2} c {0 1}} [dict create y [list {y[0]} {y[1]}]]} \
    [list {y[0]} {0 1 1e-10 0} {y[1]} {0 1 1e-10 1} c {0 1}]

set routed_table [dict merge $pair_table [dict create sg13g2_fill_2 \
    [dict create inputs {} output "" leak_a 0.5e-10 cap_f {} arcs {}]]]
proc routed_charge {vcd {table ""}} {
    global cases routed routed_table
    if {$table eq ""} {
        set table $routed_table
    }
    ::liarra::activity_charge [file join $cases $vcd] $routed $table 1.2 10e-15 250e-12 350e-12
}

# clk_sys rises and both outputs fall; the CCO's rise lifts y[1] and its
# port load; clk_sys falls in the burst window and lifts y[0]; the CCO's fall
# lifts the escaped net's 3 fF. The open-output inverter toggles on each
# clk_sys edge, and the open-output nand2 never does.
set charge [routed_charge activity_routed.vcd]
check_near "routed idle edge" {expr {[dict get $charge sys_c] * 1e15}} 3.65 1e-9
check_near "routed CCO edges with a bus bit's load" {expr {[dict get $charge cco_c] * 1e15}} 21.6 1e-9
check_near "routed burst edge with a bus bit's load" {expr {[dict get $charge burst_c] * 1e15}} 16.45 1e-9
check_near "leakage with the filler" {dict get $charge leak_a} 7.5e-10 1e-20
check "open outputs substitute no arc" {dict get $charge substituted} 0
check "rising clock edges in each bin" {join [dict values [dict filter $charge key *_edges]] ,} 1,1,0
check "every routed output move has its input" {dict get $charge unattributed} 0

check_error "bus value wider than its port" {routed_charge activity_routed_wide.vcd} "*bus y of 2 bits holds 6*"
check_error "filler without a charge table" {routed_charge activity_routed.vcd $pair_table} \
    "*no charge table for cell type sg13g2_fill_2*"
check_error "pins connected by position" {::liarra::gate_netlist [file join $cases activity_positional.v]} \
    "*unreadable pins of instance clkload0*"
