namespace eval ::liarra {}

# a whole-number figure that a testbench printed exactly once as "name = N"
proc ::liarra::run_figure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*${name}\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no '$name' line in the run's output"
    }
    if {[llength $values] > 1} {
        error "'$name' printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is entier -strict $value] || $value < 0} {
        error "'$name = $value' is not a whole count"
    }
    return $value
}

# exit status of a child from exec's error options
proc ::liarra::child_status {options} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        NONE        { return 0 }
        CHILDSTATUS { return [lindex $code 2] }
        CHILDKILLED { error "killed by [lindex $code 2]" }
        default     { error "did not run: $code" }
    }
}

# The Icarus reset test exits non-zero only when it found unknown outputs,
# so a failed exit that reports none is a crash.
proc ::liarra::reset_figure {text status} {
    set unknown [run_figure $text unknown_outputs]
    if {$status != 0 && $unknown == 0} {
        error "reset test exited with status $status after reporting no unknown output"
    }
    return $unknown
}

# The logic testbench always finishes with status 0 and prints its counts.
# A bench that closed no interval, discarded none or never ran the chain's
# model has checked nothing that the rows ask for.
proc ::liarra::bench_figures {text status} {
    if {$status != 0} {
        error "logic testbench exited with status $status"
    }
    set figures {}
    foreach name {failures checks counted_intervals discarded_intervals chain_intervals} {
        dict set figures $name [run_figure $text $name]
    }
    foreach name {checks counted_intervals discarded_intervals chain_intervals} {
        if {[dict get $figures $name] == 0} {
            error "logic testbench reports $name = 0"
        }
    }
    if {[dict get $figures failures] > [dict get $figures checks]} {
        error "logic testbench reports more failures than checks"
    }
    return $figures
}

# the runner's last line, with the reset test as one check
proc ::liarra::logic_summary {checks failures unknown} {
    set reset_failed [expr {$unknown != 0}]
    format "%d passed, %d failed" [expr {$checks - $failures + !$reset_failed}] \
        [expr {$failures + $reset_failed}]
}
