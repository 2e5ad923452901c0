namespace eval ::liarra {}

# time after an event until every later period of an edge train stays within
# a fraction of the settled period, which is the mean of the last periods
proc ::liarra::settling_time {edges event tolerance {settled_periods 10}} {
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        error "settling time: tolerance '$tolerance' is not a positive fraction"
    }
    set count [llength $edges]
    if {$count < 2 * $settled_periods + 2} {
        error "settling time: $count edges, [expr {2 * $settled_periods + 2}] needed"
    }
    set periods {}
    set previous {}
    foreach edge $edges {
        if {![string is double -strict $edge]} {
            error "settling time: edge '$edge' is not a number"
        }
        if {$previous ne ""} {
            if {$edge <= $previous} {
                error "settling time: edges out of order at $edge s"
            }
            lappend periods [expr {$edge - $previous}]
        }
        set previous $edge
    }

    set tail [lrange $periods end-[expr {$settled_periods - 1}] end]
    set settled [expr {[::tcl::mathop::+ {*}$tail] / double($settled_periods)}]
    foreach period $tail {
        if {abs($period / $settled - 1) > 0.2 * $tolerance} {
            error "settling time: the last $settled_periods periods are not settled"
        }
    }

    # the last period outside the band ends where the rate has settled
    set settled_at [lindex $edges 0]
    for {set index 0} {$index < [llength $periods]} {incr index} {
        if {abs([lindex $periods $index] / $settled - 1) > $tolerance} {
            set settled_at [lindex $edges [expr {$index + 1}]]
        }
    }
    if {$settled_at < $event} {
        set settled_at $event
    }
    dict create time [expr {$settled_at - $event}] period $settled
}
