namespace eval ::liarra {}

# Leakage of each standard-cell type in each static state, from the leakage
# deck's log: "pins TYPE PIN..." names the state bits, pin k being bit k of
# the state index, and "leak TYPE INDEX AMPS" gives one state's supply current.
proc ::liarra::leakage_table {path} {
    set table [dict create]
    set text [::liarra::read_text $path "leakage log"]
    foreach line [split $text "\n"] {
        if {[regexp {^pins\s} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] < 2} {
                error "leakage log: '$line' names no cell type"
            }
            dict set table [lindex $fields 1] pins [lrange $fields 2 end]
            dict set table [lindex $fields 1] states [dict create]
        } elseif {[regexp {^leak\s} $line]} {
            if {![regexp {^leak\s+(\S+)\s+(\d+)\s+(\S+)\s*$} $line -> type index amps]
                || ![string is double -strict $amps]} {
                error "leakage log: '$line' is not a cell type, a state and a current"
            }
            if {![dict exists $table $type]} {
                error "leakage log: $type leaks before its pins are named"
            }
            if {$amps <= 0 || $amps != $amps} {
                error "leakage log: $type draws $amps A in state $index"
            }

            # the deck steps every cell through the widest cell's states, so
            # a narrower cell repeats its own, and its first reading is kept
            set index [expr {[scan $index %d] & ((1 << [llength [dict get $table $type pins]]) - 1)}]
            if {![dict exists $table $type states $index]} {
                dict set table $type states $index [expr {double($amps)}]
            }
        }
    }
    if {[dict size $table] == 0} {
        error "leakage log: no cell type in $path"
    }
    dict for {type entry} $table {
        if {[dict size [dict get $entry states]] == 0} {
            error "leakage log: no state of $type"
        }
    }
    return $table
}

# Supply current of a gate-level netlist's leakage, each instance's states
# weighted by their time in a VCD dumped two levels deep, so that every
# instance's pins appear under its own scope. A state that the table does not
# hold (such as a flip-flop's output during its clock-to-output delay) takes
# the type's largest leakage, and its time is returned as unmeasured.
proc ::liarra::state_leakage {vcd netlist table scope until} {
    # a VCD scope drops the backslash of an escaped instance name
    set types [dict create]
    dict for {name instance} [dict get $netlist instances] {
        set name [string trimleft $name \\]
        set type [dict get $instance type]
        if {[dict exists $table $type]} {
            dict set types $name $type
        } elseif {[llength [dict get $instance pins]] > 0} {
            error "leakage: no leakage table for $name of cell type $type"
        }
    }

    # pins of interest, by VCD identifier
    set channel [open $vcd r]
    set text [read $channel]
    close $channel
    set scale [::liarra::vcd_timescale $text]
    set lines [split $text "\n"]
    set stack {}
    set watched [dict create]
    set line_index 0
    set defined 0
    foreach line $lines {
        incr line_index
        set line [string trim $line]
        if {[regexp {^\$scope\s+\S+\s+(\S+)} $line -> name]} {
            lappend stack $name
        } elseif {[regexp {^\$upscope} $line]} {
            set stack [lrange $stack 0 end-1]
        } elseif {[regexp {^\$var\s+\S+\s+1\s+(\S+)\s+(\S+)} $line -> code pin]} {
            if {[llength $stack] == [llength $scope] + 1 && [lrange $stack 0 end-1] eq $scope} {
                set name [lindex $stack end]
                if {[dict exists $types $name]} {
                    set bit [lsearch -exact [dict get $table [dict get $types $name] pins] $pin]
                    if {$bit >= 0} {
                        dict lappend watched $code [list $name $bit]
                    }
                }
            }
        } elseif {[regexp {^\$enddefinitions} $line]} {
            set defined 1
            break
        }
    }
    if {!$defined} {
        error "leakage: no end of definitions in $vcd"
    }

    # every pin of every instance must be in the dump
    set seen [dict create]
    dict for {code pins} $watched {
        foreach pair $pins {
            dict incr seen [lindex $pair 0]
        }
    }
    dict for {name type} $types {
        set wanted [llength [dict get $table $type pins]]
        set found [expr {[dict exists $seen $name] ? [dict get $seen $name] : 0}]
        if {$found != $wanted} {
            error "leakage: $name ($type) has $found of its $wanted state pins in the dump"
        }
    }

    # time in each state; levels start unknown until the dump's first values
    set level [dict create]
    dict for {name type} $types {
        dict set level $name {}
        for {set bit 0} {$bit < [llength [dict get $table $type pins]]} {incr bit} {
            dict set level $name $bit x
        }
    }
    set since [dict create]
    set spent [dict create]
    set time {}
    set start {}
    foreach line [lrange $lines $line_index end] {
        set line [string trim $line]
        if {$line eq "" || [string match {$*} $line]} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            set stamp [string range $line 1 end]
            if {![string is wide -strict $stamp]} {
                error "leakage: '$line' is not a time"
            }
            set time [expr {$stamp * $scale}]
            if {$start eq ""} {
                set start $time
                dict for {name type} $types {
                    dict set since $name $time
                }
            }
            continue
        }
        if {[regexp {^([01xXzZ])(\S+)$} $line -> value code]} {
        } elseif {[regexp {^[bBrR]\S*\s+(\S+)$} $line -> code]} {
            continue
        } else {
            error "leakage: '$line' is not a value change"
        }
        if {$time eq ""} {
            error "leakage: a value change before the dump's first time"
        }
        if {![dict exists $watched $code]} {
            continue
        }
        set value [string tolower $value]
        foreach pair [dict get $watched $code] {
            lassign $pair name bit
            ::liarra::leakage_close spent since level $name $time
            dict set level $name $bit $value
        }
    }
    if {$start eq ""} {
        error "leakage: no time in $vcd"
    }
    # the end is given in seconds, so half a time unit covers its rounding
    if {$until < $time - 0.5 * $scale} {
        error "leakage: the dump runs to $time s, past its end at $until s"
    }
    dict for {name type} $types {
        ::liarra::leakage_close spent since level $name $until
    }

    # weighted currents
    set span [expr {$until - $start}]
    if {$span <= 0} {
        error "leakage: the dump spans no time"
    }
    set total 0.0
    set unmeasured 0.0
    dict for {name type} $types {
        set states [dict get $table $type states]
        set largest [tcl::mathfunc::max {*}[dict values $states]]
        if {![dict exists $spent $name]} {
            continue
        }
        dict for {state seconds} [dict get $spent $name] {
            if {$state ne "x" && [dict exists $states $state]} {
                set total [expr {$total + $seconds * [dict get $states $state]}]
            } else {
                set total [expr {$total + $seconds * $largest}]
                set unmeasured [expr {$unmeasured + $seconds}]
            }
        }
    }
    dict create leak_a [expr {$total / $span}] span_s $span instances [dict size $types] \
        unmeasured_ppm [expr {1e6 * $unmeasured / ($span * max(1, [dict size $types]))}]
}

# ends an instance's present state at a time, adding its length
proc ::liarra::leakage_close {spent_name since_name level_name name time} {
    upvar 1 $spent_name spent $since_name since $level_name level
    set from [dict get $since $name]
    if {$time > $from} {
        set state 0
        dict for {bit value} [dict get $level $name] {
            if {$value eq "1"} {
                set state [expr {$state | (1 << $bit)}]
            } elseif {$value ne "0"} {
                set state x
                break
            }
        }
        dict set spent $name $state [expr {([dict exists $spent $name $state] ? [dict get $spent $name $state] : 0.0) + $time - $from}]
    }
    dict set since $name $time
}

# OpenSTA's report_power with its activity annotation: the total row's
# internal, switching and leakage power in watts. Every pin must take its
# activity from the dump.
proc ::liarra::sta_power {text} {
    if {![regexp -line {^vcd\s+(\d+)\s*$} $text -> annotated]
        || ![regexp -line {^unannotated\s+(\d+)\s*$} $text -> unannotated]} {
        error "power report: no activity annotation"
    }
    if {$unannotated != 0} {
        error "power report: $unannotated pins have no activity from the dump"
    }
    if {$annotated == 0} {
        error "power report: no pin took its activity from the dump"
    }
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$} $text -> internal switching leakage total]} {
        error "power report: no total row"
    }
    foreach value [list $internal $switching $leakage $total] {
        if {![string is double -strict $value] || $value < 0} {
            error "power report: '$value' is not a power"
        }
    }
    dict create annotated $annotated internal_w $internal switching_w $switching leakage_w $leakage total_w $total
}
