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

# mean of the first and of the last few periods of an edge train inside the
# window (from, to], and how far the last lie from the first
proc ::liarra::window_periods {edges from to {periods 5}} {
    set inside {}
    set previous -inf
    foreach edge $edges {
        if {![string is double -strict $edge]} {
            error "window periods: edge '$edge' is not a number"
        }
        if {$edge <= $previous} {
            error "window periods: edges out of order at $edge s"
        }
        set previous $edge
        if {$edge > $from && $edge <= $to} {
            lappend inside $edge
        }
    }
    set needed [expr {2 * ($periods + 1)}]
    if {[llength $inside] < $needed} {
        error "window periods: [llength $inside] edges between $from s and $to s, $needed needed"
    }
    set start [expr {([lindex $inside $periods] - [lindex $inside 0]) / double($periods)}]
    set end [expr {([lindex $inside end] - [lindex $inside end-$periods]) / double($periods)}]
    dict create start $start end $end change_pct [expr {100.0 * abs($end / $start - 1)}]
}
