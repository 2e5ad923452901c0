namespace eval ::liarra {}

# a SPICE number such as 3m or 1.5e-3
proc ::liarra::spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*$} $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    if {![string is double -strict $mantissa]} {
        error "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    expr {$mantissa * [dict get $scales [string tolower $suffix]]}
}

# ngspice wrdata output with wr_singlescale and wr_vecnames set: a header of
# vector names, then one time column and one column a vector
proc ::liarra::read_wrdata {path until} {
    if {![file readable $path]} {
        error "waveform $path: no such file"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "waveform $path: no header of vector names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set previous -inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "waveform $path: line $number has [llength $fields] fields, not [llength $names]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "waveform $path: line $number: '$field' is not a number"
            }
        }
        if {[lindex $fields 0] < $previous} {
            error "waveform $path: line $number goes back in time"
        }
        set previous [lindex $fields 0]
        foreach name $names field $fields {
            dict lappend columns $name $field
        }
    }
    if {$number < 3} {
        error "waveform $path: no data"
    }

    # a run cut short stops before its stop time
    if {$previous < $until * (1 - 1e-6)} {
        error "waveform $path: ends at $previous s, before $until s"
    }
    return $columns
}

# rising crossings of the mid level, each armed by a fall below the low level
proc ::liarra::rising_edges {times values low high} {
    if {[llength $times] != [llength $values]} {
        error "rising edges: [llength $times] times against [llength $values] values"
    }
    set middle [expr {($low + $high) / 2.0}]
    set edges {}
    set armed 0
    set last_time {}
    set last_value {}
    foreach time $times value $values {
        if {$value < $low} {
            set armed 1
        }
        if {$armed && $last_value ne "" && $last_value < $middle && $value >= $middle} {
            lappend edges [expr {$last_time + ($time - $last_time) * ($middle - $last_value) / ($value - $last_value)}]
            set armed 0
        }
        set last_time $time
        set last_value $value
    }
    return $edges
}

# mean frequency over whole periods, after skipping the first edges
proc ::liarra::edge_frequency {edges {skip 0}} {
    set edges [lrange $edges $skip end]
    if {[llength $edges] < 2} {
        error "frequency: [llength $edges] edges after skipping $skip, two needed"
    }
    expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}
}

# edges in the half-open window (start, stop]
proc ::liarra::edges_between {edges start stop} {
    set count 0
    foreach edge $edges {
        if {$edge > $start && $edge <= $stop} {
            incr count
        }
    }
    return $count
}

# a whole file, named by what it holds in the error when it is missing
proc ::liarra::read_text {path what} {
    if {![file readable $path]} {
        error "$what $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# value changes of a VCD file as a dict of signal name to a list of time and
# value pairs; times in seconds, vector values as integers
proc ::liarra::read_vcd {path} {
    set text [read_text $path vcd]
    if {![regexp {\$enddefinitions} $text]} {
        error "vcd $path: no end of definitions"
    }

    set scale [vcd_timescale $text]
    set names [dict create]
    foreach {-> width code name} [regexp -all -inline {\$var\s+\S+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end} $text] {
        dict set names $code $name
    }
    if {[dict size $names] == 0} {
        error "vcd $path: no variables"
    }

    set changes [dict create]
    regexp -indices {\$enddefinitions\s+\$end} $text definitions
    set time {}
    set number 0
    set comment 0
    foreach token [regexp -all -inline {\S+} [string range $text [lindex $definitions 1]+1 end]] {
        incr number
        if {$comment} {
            set comment [expr {$token ne {$end}}]
            continue
        }
        if {$token eq {$comment}} {
            set comment 1
            continue
        }
        if {[info exists pending]} {
            ::liarra::vcd_change changes $names $path $time $token $pending
            unset pending
            continue
        }
        switch -regexp -matchvar match -- $token {
            {^#(\d+)$} {
                set time [expr {[lindex $match 1] * $scale}]
            }
            {^\$dumpvars$} {
                # initial values may come before any time stamp
                if {$time eq ""} {
                    set time 0.0
                }
            }
            {^\$} {
            }
            {^[bB]([01xXzZ]+)$} {
                set pending [lindex $match 1]
            }
            {^([01xXzZ])(\S+)$} {
                ::liarra::vcd_change changes $names $path $time [lindex $match 2] [lindex $match 1]
            }
            default {
                error "vcd $path: token $number '$token' is not a value change"
            }
        }
    }
    if {[info exists pending]} {
        error "vcd $path: a vector value with no signal at the end"
    }
    return $changes
}

# seconds of one time unit of a VCD's text, 1 ns where it names none
proc ::liarra::vcd_timescale {text} {
    set scale 1e-9
    if {[regexp {\$timescale\s+(\d+)\s*([munpf]?s)\s+\$end} $text -> amount unit]} {
        set scale [expr {$amount * [dict get {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
    }
    return $scale
}

proc ::liarra::vcd_change {changes_name names path time code bits} {
    upvar 1 $changes_name changes
    if {$time eq ""} {
        error "vcd $path: a value change before any time"
    }
    if {![dict exists $names $code]} {
        error "vcd $path: unknown signal code '$code'"
    }
    if {[regexp {[xXzZ]} $bits]} {
        set value x
    } else {
        set value [expr "0b$bits"]
    }
    dict lappend changes [dict get $names $code] $time $value
}

# value of a signal just after a time, from read_vcd's changes
proc ::liarra::vcd_value_at {changes name time} {
    if {![dict exists $changes $name]} {
        error "vcd: no signal $name"
    }
    set value {}
    foreach {change_time change_value} [dict get $changes $name] {
        if {$change_time > $time + 1e-15} {
            break
        }
        set value $change_value
    }
    if {$value eq ""} {
        error "vcd: $name has no value at $time s"
    }
    return $value
}
