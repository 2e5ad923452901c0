namespace eval ::liarra {}

# Instances, ports and aliases of a gate-level Verilog netlist from Yosys or
# OpenROAD. A bus port is listed bit by bit, as its pins name it (acc[3]), and
# under vectors with its bits from the one declared on the right. Fillers
# have no pins.
proc ::liarra::gate_netlist {path} {
    set text [read_text $path "gate netlist"]

    set instances [dict create]
    foreach {whole type name body} [regexp -all -inline {\n\s*(sg13g2_\w+)\s+(\S+)\s*\(([^;]*)\);} $text] {
        set pins [dict create]
        foreach {pair pin net} [regexp -all -inline {\.(\w+)\(\s*([^\s()]*)\s*\)} $body] {
            if {$net ne ""} {
                dict set pins $pin $net
            }
        }
        if {[dict size $pins] == 0 && [string trim $body] ne ""} {
            error "gate netlist $path: unreadable pins of instance $name of $type"
        }
        dict set instances $name [dict create type $type pins $pins]
    }
    if {[dict size $instances] == 0} {
        error "gate netlist $path: no sg13g2 instances"
    }

    set ports [dict create]
    set vectors [dict create]
    foreach {whole direction range names} [regexp -all -inline {\n\s*(input|output)\s+(\[\s*\d+\s*:\s*\d+\s*\])?\s*([^;]+);} $text] {
        foreach name [split $names ,] {
            set name [string trim $name]
            if {$range eq ""} {
                dict set ports $name $direction
                continue
            }
            regexp {(\d+)\s*:\s*(\d+)} $range -> left right
            set step [expr {$left >= $right ? 1 : -1}]
            set bits {}
            for {set bit $right} {$bit != $left + $step} {incr bit $step} {
                dict set ports "$name\[$bit\]" $direction
                lappend bits "$name\[$bit\]"
            }
            dict set vectors $name $bits
        }
    }

    # both names of an assign are one net
    set aliases [dict create]
    foreach {whole left right} [regexp -all -inline {\n\s*assign\s+(\S+)\s*=\s*(\S+)\s*;} $text] {
        dict set aliases $left $right
    }
    dict create instances $instances ports $ports vectors $vectors aliases $aliases
}

proc ::liarra::value_or {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

proc ::liarra::net_name {netlist net} {
    set aliases [dict get $netlist aliases]
    set seen 0
    while {[dict exists $aliases $net]} {
        set net [dict get $aliases $net]
        if {[incr seen] > 100} {
            error "gate netlist: assignments loop at $net"
        }
    }
    return $net
}

# Supply charge of the logic over a dumped window, from each net's toggles.
# A rising net draws its pins' and the host's load from the supply, and every
# input edge of a cell draws the cell's own charge for that pin, direction and
# whether the output moved at the same time. Top-level inputs are driven by
# the host. The charge of a time step goes to cco when clk_cco moved in it,
# to burst when it falls in (burst_from, burst_to], else to sys. Times are in
# seconds.
proc ::liarra::activity_charge {vcd netlist table vdd port_load_f burst_from burst_to} {
    set instances [dict get $netlist instances]
    set ports [dict get $netlist ports]

    # loads and fanout of every net
    set fanout [dict create]
    set driver [dict create]
    set load [dict create]
    set leak_a 0.0
    dict for {name instance} $instances {
        set type [dict get $instance type]
        if {![dict exists $table $type]} {
            error "activity: no charge table for cell type $type"
        }
        set cell [dict get $table $type]
        set leak_a [expr {$leak_a + [dict get $cell leak_a]}]
        set output [dict get $cell output]
        set output_net ""
        if {[dict exists $instance pins $output]} {
            set output_net [net_name $netlist [dict get $instance pins $output]]
            dict set driver $output_net $name
        }
        dict set instances $name output_net $output_net
        foreach pin [dict get $cell inputs] {
            if {![dict exists $instance pins $pin]} {
                error "activity: instance $name of $type leaves pin $pin open"
            }
            set net [net_name $netlist [dict get $instance pins $pin]]
            dict lappend fanout $net [list $name $type $pin]
            dict set load $net [expr {[value_or $load $net 0.0] + [dict get $cell cap_f $pin]}]
        }
    }
    dict for {port direction} $ports {
        if {$direction eq "output"} {
            set net [net_name $netlist $port]
            dict set load $net [expr {[value_or $load $net 0.0] + $port_load_f}]
        }
    }
    foreach net [dict keys $fanout] {
        if {![string match {*'*} $net] && ![dict exists $driver $net] && ![dict exists $ports $net]} {
            error "activity: net $net has loads but no driver"
        }
    }

    # each net's first value starts it, and its later moves make the steps
    set values [dict create]
    set steps [dict create]
    dict for {signal changes} [vcd_bits [read_vcd $vcd] [value_or $netlist vectors {}]] {
        set net [net_name $netlist $signal]
        foreach {time level} $changes {
            if {![dict exists $values $net]} {
                dict set values $net $level
                continue
            }
            if {$level ni {0 1}} {
                error "activity: dump $vcd: net $net goes to $level at $time s"
            }
            if {[dict get $values $net] ni {0 1}} {
                error "activity: dump $vcd: net $net leaves an unknown level at $time s"
            }
            if {[dict get $values $net] != $level} {
                dict set values $net $level
                dict lappend steps $time $net $level
            }
        }
    }
    if {[dict size $steps] == 0} {
        error "activity: dump $vcd: no net moves"
    }

    set context [dict create instances $instances ports $ports table $table \
        fanout $fanout driver $driver load $load vdd $vdd]
    set cco_net [net_name $netlist clk_cco]
    set sys_net [net_name $netlist clk_sys]
    set charge [dict create sys 0.0 cco 0.0 burst 0.0]
    set edges [dict create sys 0 cco 0 burst 0]
    set totals [dict create unattributed 0 substituted 0]
    set times [lsort -real [dict keys $steps]]
    foreach time $times {
        set moved [dict create {*}[dict get $steps $time]]
        set bin [expr {[dict exists $moved $cco_net] ? "cco" :
            ($time > $burst_from && $time <= $burst_to) ? "burst" : "sys"}]
        set step [activity_step $context $moved]
        dict set charge $bin [expr {[dict get $charge $bin] + [dict get $step charge]}]
        foreach name {unattributed substituted} {
            dict incr totals $name [dict get $step $name]
        }
        if {[value_or $moved $cco_net 0]} {
            dict incr edges cco
        }
        if {[value_or $moved $sys_net 0]} {
            dict incr edges [expr {$bin eq "cco" ? "sys" : $bin}]
        }
    }

    dict create sys_c [dict get $charge sys] cco_c [dict get $charge cco] \
        burst_c [dict get $charge burst] sys_edges [dict get $edges sys] \
        cco_edges [dict get $edges cco] burst_edges [dict get $edges burst] \
        leak_a $leak_a {*}$totals first_s [lindex $times 0] last_s [lindex $times end]
}

# a bus port's changes split into its bits, an unknown bus making every bit unknown
proc ::liarra::vcd_bits {changes vectors} {
    set split [dict create]
    dict for {signal list} $changes {
        if {![dict exists $vectors $signal]} {
            dict set split $signal $list
            continue
        }
        set bits [dict get $vectors $signal]
        foreach {time value} $list {
            if {$value ne "x" && ($value < 0 || $value >= 2 ** [llength $bits])} {
                error "activity: bus $signal of [llength $bits] bits holds $value at $time s"
            }
            set index 0
            foreach bit $bits {
                dict lappend split $bit $time [expr {$value eq "x" ? "x" : ($value >> $index) & 1}]
                incr index
            }
        }
    }
    return $split
}

# charge of one time step: the rising nets' loads, then the cells on the moved nets
proc ::liarra::activity_step {context moved} {
    dict with context {}
    set charge 0.0
    set touched [dict create]
    dict for {net level} $moved {
        if {$level && [value_or $ports $net ""] ne "input" && [dict exists $load $net]} {
            set charge [expr {$charge + [dict get $load $net] * $vdd}]
        }
        set direction [expr {$level ? "rise" : "fall"}]
        foreach entry [value_or $fanout $net {}] {
            lassign $entry name type pin
            dict lappend touched $name [list $type $pin $direction]
        }
    }

    # With zero delays two inputs of a cell can move in one step. The
    # output's move goes to the first of them that can move it alone, and an
    # arc that one input cannot make alone takes its other form. An open
    # output, as on the clock tree's dummy loads, is taken to move only where
    # the input always moves it (an inverter or a buffer).
    set attributed [dict create]
    set substituted 0
    dict for {name moves} $touched {
        set output_net [dict get $instances $name output_net]
        set chosen -1
        set open [expr {$output_net eq ""}]
        if {!$open && [dict exists $moved $output_net]} {
            dict set attributed $name 1
            set chosen 0
            set index 0
            foreach move $moves {
                lassign $move type pin direction
                if {[dict exists $table $type arcs "$pin $direction 1"]} {
                    set chosen $index
                    break
                }
                incr index
            }
        }
        set index 0
        foreach move $moves {
            lassign $move type pin direction
            set toggled [expr {$index == $chosen}]
            if {$open} {
                set toggled [expr {![dict exists $table $type arcs "$pin $direction 0"]}]
            } elseif {![dict exists $table $type arcs "$pin $direction $toggled"]} {
                set toggled [expr {!$toggled}]
                incr substituted
            }
            set charge [expr {$charge + [cell_arc $table $type $pin $direction $toggled]}]
            incr index
        }
    }

    set unattributed 0
    dict for {net level} $moved {
        if {[dict exists $driver $net] && ![dict exists $attributed [dict get $driver $net]]} {
            incr unattributed
        }
    }
    dict create charge $charge unattributed $unattributed substituted $substituted
}
