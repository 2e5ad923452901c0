namespace eval ::liarra {}

# instances, ports and aliases of a gate-level Verilog netlist from Yosys
proc ::liarra::gate_netlist {path} {
    set text [read_text $path "gate netlist"]

    set instances [dict create]
    foreach {whole type name body} [regexp -all -inline {\n\s*(sg13g2_\w+)\s+(\S+)\s*\(([^;]*)\);} $text] {
        set pins [dict create]
        foreach {pair pin net} [regexp -all -inline {\.(\w+)\(\s*([^\s()]*)\s*\)} $body] {
            dict set pins $pin $net
        }
        if {[dict size $pins] == 0} {
            error "gate netlist $path: instance $name of $type has no pins"
        }
        dict set instances $name [dict create type $type pins $pins]
    }
    if {[dict size $instances] == 0} {
        error "gate netlist $path: no sg13g2 instances"
    }

    set ports [dict create]
    foreach {whole direction names} [regexp -all -inline {\n\s*(input|output)\s+([^;]+);} $text] {
        foreach name [split $names ,] {
            dict set ports [string trim $name] $direction
        }
    }

    # both names of an assign are one net
    set aliases [dict create]
    foreach {whole left right} [regexp -all -inline {\n\s*assign\s+(\S+)\s*=\s*(\S+)\s*;} $text] {
        dict set aliases $left $right
    }
    dict create instances $instances ports $ports aliases $aliases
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
# to burst when it falls in (burst_from, burst_to], else to sys.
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
            if {![dict exists $load $net]} {
                dict set load $net 0.0
            }
            dict set load $net [expr {[dict get $load $net] + [dict get $cell cap_f $pin]}]
        }
    }
    dict for {port direction} $ports {
        if {$direction eq "output"} {
            set net [net_name $netlist $port]
            if {![dict exists $load $net]} {
                dict set load $net 0.0
            }
            dict set load $net [expr {[dict get $load $net] + $port_load_f}]
        }
    }

    # VCD codes to nets
    if {![file readable $vcd]} {
        error "activity: dump $vcd: no such file"
    }
    set channel [open $vcd r]
    set codes [dict create]
    set definitions 0
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s*\$end} $line -> code name]} {
            set net [net_name $netlist $name]
            if {![dict exists $codes $code] || $net ni [dict get $codes $code]} {
                dict lappend codes $code $net
            }
        } elseif {[regexp {^\s*\$var\s} $line]} {
            error "activity: dump $vcd: a vector or unknown variable in '$line'"
        } elseif {[string match {*$enddefinitions*} $line]} {
            set definitions 1
            break
        }
    }
    if {!$definitions} {
        close $channel
        error "activity: dump $vcd: no end of definitions"
    }
    foreach net [dict keys $fanout] {
        if {![string match {*'*} $net] && ![dict exists $driver $net] && ![dict exists $ports $net]} {
            close $channel
            error "activity: net $net has loads but no driver"
        }
    }
    set cco_net [net_name $netlist clk_cco]

    set values [dict create]
    set charge [dict create sys 0.0 cco 0.0 burst 0.0]
    set edges [dict create sys 0 cco 0 burst 0]
    set unattributed 0
    set substituted 0
    set time ""
    set first_time ""
    set changes {}
    set initial 0
    set number 0

    # one time step: nets first, then the cells on them
    set flush {
        if {$time ne "" && [llength $changes] > 0} {
            set moved [dict create]
            foreach {net level} $changes {
                dict set moved $net $level
            }
            set bin [expr {[dict exists $moved $cco_net] ? "cco" :
                ($time > $burst_from && $time <= $burst_to) ? "burst" : "sys"}]
            set step 0.0
            set touched [dict create]
            dict for {net level} $moved {
                if {$level && !([dict exists $ports $net] && [dict get $ports $net] eq "input")
                    && [dict exists $load $net]} {
                    set step [expr {$step + [dict get $load $net] * $vdd}]
                }
                if {[dict exists $fanout $net]} {
                    set direction [expr {$level ? "rise" : "fall"}]
                    foreach entry [dict get $fanout $net] {
                        lassign $entry name type pin
                        dict lappend touched $name [list $type $pin $direction]
                    }
                }
            }

            # With zero delays two inputs of a cell can move in one step. The
            # output's move goes to the first of them that can move it alone,
            # and an arc that one input cannot make alone takes its other form.
            set attributed [dict create]
            dict for {name moves} $touched {
                set output_net [dict get $instances $name output_net]
                set chosen -1
                if {$output_net ne "" && [dict exists $moved $output_net]} {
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
                    if {![dict exists $table $type arcs "$pin $direction $toggled"]} {
                        set toggled [expr {!$toggled}]
                        incr substituted
                    }
                    set step [expr {$step + [::liarra::cell_arc $table $type $pin $direction $toggled]}]
                    incr index
                }
            }
            dict for {net level} $moved {
                if {[dict exists $driver $net] && ![dict exists $attributed [dict get $driver $net]]} {
                    incr unattributed
                }
            }
            if {[dict exists $moved $cco_net] && [dict get $moved $cco_net]} {
                dict incr edges cco
            }
            if {[dict exists $moved clk_sys] && [dict get $moved clk_sys]} {
                dict incr edges [expr {$bin eq "cco" ? "sys" : $bin}]
            }
            dict set charge $bin [expr {[dict get $charge $bin] + $step}]
        }
        set changes {}
    }

    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {![string is wide -strict [string range $line 1 end]]} {
                close $channel
                error "activity: dump $vcd: bad time '$line'"
            }
            eval $flush
            set time [string range $line 1 end]
            if {$first_time eq ""} {
                set first_time $time
            }
            continue
        }
        if {$line in {{$dumpvars} {$dumpall}}} {
            set initial 1
            continue
        }
        if {$line eq {$end}} {
            set initial 0
            continue
        }
        if {[string match {$comment*} $line] || [string match {$dumpoff*} $line]
            || [string match {$dumpon*} $line]} {
            if {![string match {*$end} $line]} {
                close $channel
                error "activity: dump $vcd: unsupported section '$line'"
            }
            continue
        }
        set level [string index $line 0]
        set code [string range $line 1 end]
        if {![dict exists $codes $code]} {
            close $channel
            error "activity: dump $vcd: unknown code in '$line'"
        }
        foreach net [dict get $codes $code] {
            if {$initial} {
                dict set values $net $level
                continue
            }
            if {$level ni {0 1}} {
                close $channel
                error "activity: dump $vcd: net $net goes to $level at $time"
            }
            if {[dict exists $values $net] && [dict get $values $net] eq $level} {
                continue
            }
            if {![dict exists $values $net] || [dict get $values $net] ni {0 1}} {
                close $channel
                error "activity: dump $vcd: net $net leaves an unknown level at $time"
            }
            dict set values $net $level
            lappend changes $net $level
        }
    }
    close $channel
    eval $flush
    if {$first_time eq "" || [dict size $values] == 0} {
        error "activity: dump $vcd: no time steps or no initial values"
    }

    dict create sys_c [dict get $charge sys] cco_c [dict get $charge cco] \
        burst_c [dict get $charge burst] sys_edges [dict get $edges sys] \
        cco_edges [dict get $edges cco] burst_edges [dict get $edges burst] \
        leak_a $leak_a unattributed $unattributed substituted $substituted first_ps $first_time last_ps $time
}
