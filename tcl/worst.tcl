namespace eval ::liarra {}

proc ::liarra::check_numbers {what values} {
    if {[llength $values] == 0} {
        error "$what: no values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what: '$value' is not a number"
        }
    }
}

proc ::liarra::worst_max {values} {
    check_numbers "worst maximum" $values
    set worst [lindex $values 0]
    foreach value $values {
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

proc ::liarra::worst_min {values} {
    check_numbers "worst minimum" $values
    set worst [lindex $values 0]
    foreach value $values {
        if {$value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# value farthest from a target, returned as its magnitude
proc ::liarra::worst_distance {values target} {
    check_numbers "worst distance" [concat $values [list $target]]
    set worst -1
    foreach value $values {
        set distance [expr {abs($value - $target)}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return $worst
}
