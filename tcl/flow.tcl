namespace eval ::liarra {}

# Violations left by detailed routing and by the antenna check after it. The
# router's last count must agree with its DRC report, which lists each
# violation in three lines.
proc ::liarra::flow_route_violations {route_log drc_report} {
    set text [read_text $route_log "route log"]
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.$} $text]} {
        error "route log $route_log: detailed routing did not finish"
    }

    set routed ""
    set antenna ""
    foreach line [split $text \n] {
        if {[string match {\[INFO DRT-0199\]*} $line]} {
            if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $line -> routed]} {
                error "route log $route_log: unreadable line '$line'"
            }
        } elseif {[string match {\[INFO ANT-0002\]*} $line]} {
            if {![regexp {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $line -> antenna]} {
                error "route log $route_log: unreadable line '$line'"
            }
        }
    }
    if {$routed eq ""} {
        error "route log $route_log: no count of routing violations"
    }
    if {$antenna eq ""} {
        error "route log $route_log: no antenna check"
    }

    set listed 0
    foreach line [split [read_text $drc_report "DRC report"] \n] {
        if {[regexp {^violation type: \S} $line]} {
            incr listed
        } elseif {![regexp {^\s*$|^\s+srcs:|^\s+bbox = .* on Layer \S+$} $line]} {
            error "DRC report $drc_report: unreadable line '$line'"
        }
    }
    if {$listed != $routed} {
        error "DRC report $drc_report lists $listed violations where the route log counts $routed"
    }
    dict create drc $routed antenna $antenna route_violations [expr {$routed + $antenna}]
}

# worst setup and hold slack at each corner, and the worst of both corners
proc ::liarra::flow_slack {report {corners {slow fast}}} {
    set text [read_text $report "timing report"]
    set corner ""
    set slack [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^corner (\S+)$} $line -> corner]} {
            if {[dict exists $slack $corner]} {
                error "timing report $report: corner $corner appears twice"
            }
            dict set slack $corner [dict create]
        } elseif {[regexp {^worst slack (max|min) (\S+)$} $line -> side value] && $corner ne ""} {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "timing report $report: slack '$value' is not a number"
            }
            dict set slack $corner [expr {$side eq "max" ? "setup" : "hold"}] [expr {double($value)}]
        } else {
            error "timing report $report: unreadable line '$line'"
        }
    }

    set figures [dict create]
    foreach check {setup hold} {
        set values {}
        foreach corner $corners {
            if {![dict exists $slack $corner $check]} {
                error "timing report $report: no $check slack at corner $corner"
            }
            lappend values [dict get $slack $corner $check]
            dict set figures ${check}_slack_${corner}_ns [lindex $values end]
        }
        dict set figures ${check}_slack_ns [::liarra::worst_min $values]
    }
    return $figures
}
