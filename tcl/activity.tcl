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

