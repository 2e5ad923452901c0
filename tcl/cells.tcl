namespace eval ::liarra {}

# Charges of each standard-cell type from the cell deck's wrdata file, one
# row every half slot. Columns: v(sK) for drive source K, q:TYPE:vdd for the
# charge drawn from a cell's supply, q:TYPE:PIN:sK for the charge into an
# input driven from sK, v:TYPE:PIN for the output. Charges are cumulative.
# A cell with only its supply column is a filler or a decap.
proc ::liarra::cell_table {path vdd load_f} {
    foreach {name value} [list vdd $vdd load_f $load_f] {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "cell table: $name is '$value', not a positive number"
        }
    }
    set columns [::liarra::read_wrdata $path 0]

    # columns by role
    if {[lindex [dict keys $columns] 0] ne "time"} {
        error "cell table $path: the first column is not time"
    }
    set sources [dict create]
    set cells [dict create]
    set rows [llength [dict get $columns time]]
    foreach name [lrange [dict keys $columns] 1 end] {
        if {[llength [dict get $columns $name]] != $rows} {
            error "cell table $path: column $name appears more than once"
        }
        foreach value [dict get $columns $name] {
            if {$value != $value || abs($value) == Inf} {
                error "cell table $path: $name holds '$value', not a number"
            }
        }
        if {[regexp {^v\(s(\d+)\)$} $name -> source]} {
            dict set sources $source $name
        } elseif {[regexp {^q:([^:]+):vdd$} $name -> type]} {
            dict set cells $type supply $name
        } elseif {[regexp {^q:([^:]+):([^:]+):s(\d+)$} $name -> type pin source]} {
            if {[dict exists $cells $type pins $source]} {
                error "cell table $path: $type has two inputs on s$source"
            }
            dict set cells $type pins $source [list [string toupper $pin] $name]
        } elseif {[regexp {^v:([^:]+):([^:]+)$} $name -> type pin]} {
            if {[dict exists $cells $type output]} {
                error "cell table $path: $type has two outputs"
            }
            dict set cells $type output [list [string toupper $pin] $name]
        } else {
            error "cell table $path: column '$name' is neither a source, a charge nor an output"
        }
    }
    if {[dict size $sources] == 0} {
        error "cell table $path: no source columns"
    }
    if {[dict size $cells] == 0} {
        error "cell table $path: no cells"
    }
    dict for {type cell} $cells {
        if {![dict exists $cell supply]} {
            error "cell table $path: $type has no supply column"
        }
        if {![dict exists $cell output] && [dict exists $cell pins]} {
            error "cell table $path: $type has no output column"
        }
        set count [expr {[dict exists $cell pins] ? [dict size [dict get $cell pins]] : 0}]
        for {set source 0} {$source < $count} {incr source} {
            if {![dict exists $cell pins $source]} {
                error "cell table $path: $type has no input on s$source"
            }
            if {![dict exists $sources $source]} {
                error "cell table $path: $type has an input on s$source, which has no column"
            }
        }
    }

    # half slots on an even grid, whole steps of one slot a source
    set times [dict get $columns time]
    set half [expr {[lindex $times 1] - [lindex $times 0]}]
    if {!($half > 0)} {
        error "cell table $path: no time between the first two rows"
    }
    for {set row 0} {$row < $rows} {incr row} {
        if {abs([lindex $times $row] - [lindex $times 0] - $row * $half) > 1e-6 * $half} {
            error "cell table $path: row [expr {$row + 2}] is off the half-slot grid"
        }
    }
    set slots [expr {($rows - 1) / 2}]
    if {$rows % 2 == 0 || $slots % [dict size $sources] != 0} {
        error "cell table $path: [expr {$rows - 1}] half slots are not whole steps of [dict size $sources] slots"
    }

    # sources at the rails of the supply given
    dict for {source name} $sources {
        foreach value [dict get $columns $name] {
            if {abs($value) > 0.01 * $vdd && abs($value - $vdd) > 0.01 * $vdd} {
                error "cell table $path: s$source at $value V is at neither rail of $vdd V"
            }
        }
    }

    # the source that switched in each slot, if any
    set threshold [expr {$vdd / 2.0}]
    set switched {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        set edges {}
        dict for {source name} $sources {
            set wave [dict get $columns $name]
            set row [expr {2 * $slot}]
            set before [expr {[lindex $wave $row] > $threshold}]
            set after [expr {[lindex $wave $row+1] > $threshold}]
            set settled [expr {[lindex $wave $row+2] > $threshold}]
            if {$after != $settled} {
                error "cell table $path: s$source switched in the quiet half of slot $slot"
            }
            if {$before != $after} {
                lappend edges $source
            }
        }
        if {[llength $edges] > 1} {
            error "cell table $path: [join [lmap source $edges {string cat s $source}] { and }] switched together in slot $slot"
        }
        lappend switched [lindex $edges 0]
    }

    set table [dict create]
    dict for {type cell} $cells {
        set supply [dict get $columns [dict get $cell supply]]
        if {[dict exists $cell output]} {
            lassign [dict get $cell output] output name
            set output_wave [dict get $columns $name]
        } else {
            set output ""
            set output_wave [lrepeat $rows 0.0]
        }
        set inputs {}
        set levels {}
        set charges {}
        if {[dict exists $cell pins]} {
            foreach source [lsort -integer [dict keys [dict get $cell pins]]] {
                lassign [dict get $cell pins $source] pin name
                lappend inputs $pin
                lappend levels [dict get $columns [dict get $sources $source]]
                lappend charges [dict get $columns $name]
            }
        }

        set states [dict create]
        set arcs [dict create]
        set rises [dict create]
        for {set slot 0} {$slot < $slots} {incr slot} {
            set start [expr {2 * $slot}]
            set middle [expr {$start + 1}]
            set end [expr {$start + 2}]
            set before [expr {[lindex $output_wave $start] > $threshold}]
            set after [expr {[lindex $output_wave $middle] > $threshold}]
            if {([lindex $output_wave $end] > $threshold) != $after} {
                error "cell table $path: the output of $type moved in the quiet half of slot $slot"
            }

            # leakage of the state the slot settles in
            set leak [expr {([lindex $supply $end] - [lindex $supply $middle]) / $half}]
            set state [lmap wave $levels {expr {[lindex $wave $middle] > $threshold}}]

            # A high input takes its gate current from the driving cell's
            # supply, which the driver's own leakage does not hold, so the
            # current counts with the cell it enters.
            set drawn $leak
            foreach high $state wave $charges {
                if {$high} {
                    set drawn [expr {$drawn + ([lindex $wave $end] - [lindex $wave $middle]) / $half}]
                }
            }
            dict lappend states [concat $state $after] $drawn

            set source [lindex $switched $slot]
            if {$source eq "" || $source >= [llength $inputs]} {
                if {$before != $after} {
                    error "cell table $path: the output of $type changed in slot $slot, where none of its inputs switched"
                }
                continue
            }

            # internal charge of the edge
            set pin [lindex $inputs $source]
            set rose [lindex $state $source]
            set charge [expr {[lindex $supply $middle] - [lindex $supply $start] - $leak * $half}]
            if {$after && !$before} {
                set charge [expr {$charge - $load_f * $vdd}]
            }
            dict lappend arcs "$pin [expr {$rose ? "rise" : "fall"}] [expr {$before != $after}]" $charge

            # pin charge less the pin's steady current
            if {$rose} {
                set wave [lindex $charges $source]
                dict lappend rises $pin [expr {2 * [lindex $wave $middle] - [lindex $wave $start] - [lindex $wave $end]}]
            }
        }

        set leak_a [::liarra::cell_mean [lmap state [dict keys $states] {
            ::liarra::cell_mean [dict get $states $state]
        }]]
        set cap_f [dict create]
        foreach pin $inputs {
            if {![dict exists $rises $pin]} {
                error "cell table $path: input $pin of $type never rose"
            }
            dict set cap_f $pin [expr {[::liarra::cell_mean [dict get $rises $pin]] / $vdd}]
        }
        set means [dict create]
        set counts [dict create]
        foreach key [lsort [dict keys $arcs]] {
            dict set means $key [::liarra::cell_mean [dict get $arcs $key]]
            dict set counts $key [llength [dict get $arcs $key]]
        }
        dict set table $type [dict create inputs $inputs output $output leak_a $leak_a \
            cap_f $cap_f arcs $means arc_counts $counts]
    }
    return $table
}

proc ::liarra::cell_mean {values} {
    expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}
}

# internal charge of one arc, keyed as pin, rise or fall, and 1 if the
# output toggled
proc ::liarra::cell_arc {table type pin dir tog} {
    if {![dict exists $table $type]} {
        error "cell table: no cell type $type"
    }
    set key "$pin $dir $tog"
    if {![dict exists $table $type arcs $key]} {
        error "cell table: $type has no arc '$key'"
    }
    dict get $table $type arcs $key
}
