namespace eval ::liarra {}

# fine code whose fitted energy is nearest the target; measure is a command
# prefix that takes a code and returns the fitted energy in eV
proc ::liarra::trim_search {measure target args} {
    set options [dict merge {-nominal 6 -first 0 -last 15 -step 1.04} $args]
    set nominal [dict get $options -nominal]
    set first [dict get $options -first]
    set last [dict get $options -last]
    set step [dict get $options -step]
    set tried [dict create]

    set energy [::liarra::trim_measure $measure $nominal tried]
    set code [expr {$nominal + round(log($target / $energy) / log($step))}]
    set code [expr {min(max($code, $first), $last)}]

    # walk toward the target until two neighbouring codes bracket it
    for {set walks 0} {$walks <= $last - $first} {incr walks} {
        set energy [::liarra::trim_measure $measure $code tried]
        set next [expr {$energy < $target ? $code + 1 : $code - 1}]
        if {$next < $first || $next > $last} {
            break
        }
        set next_energy [::liarra::trim_measure $measure $next tried]
        if {($energy - $target) * ($next_energy - $target) <= 0} {
            break
        }
        set code $next
    }

    set best {}
    dict for {code energy} $tried {
        if {$best eq "" || abs($energy - $target) < abs([dict get $tried $best] - $target)} {
            set best $code
        }
    }
    return [dict create code $best ea_ev [dict get $tried $best] tried $tried]
}

proc ::liarra::trim_measure {measure code tried_name} {
    upvar 1 $tried_name tried
    if {![dict exists $tried $code]} {
        set energy [{*}$measure $code]
        if {![string is double -strict $energy] || $energy <= 0} {
            error "trim search: code $code gave no energy ($energy)"
        }
        dict set tried $code $energy
    }
    dict get $tried $code
}

# rows "trim CODE CELSIUS CURRENT" of the trim deck, as a dict of each code
# to its currents at the given temperatures; every one must be there, once
proc ::liarra::trim_currents {output temps codes} {
    set found [dict create]
    foreach {-> code celsius current} [regexp -all -inline -line {^trim\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $output] {
        set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
        if {![string is integer -strict $code] || ![regexp $number $celsius] || ![regexp $number $current]} {
            error "trim: '$code $celsius $current' is not a code, a temperature and a current"
        }
        set key [list [expr {int($code)}] [format %g $celsius]]
        if {[dict exists $found $key]} {
            error "trim: two currents at code $code, $celsius C"
        }
        dict set found $key $current
    }

    set currents [dict create]
    foreach code $codes {
        set row {}
        foreach celsius $temps {
            set key [list $code [format %g $celsius]]
            if {![dict exists $found $key]} {
                error "trim: no current at code $code, $celsius C"
            }
            if {[dict get $found $key] <= 0} {
                error "trim: current [dict get $found $key] at code $code, $celsius C is not positive"
            }
            lappend row [dict get $found $key]
        }
        dict set currents $code $row
    }
    return $currents
}

# the code whose fitted energy lies nearest the target, with every code's fit
proc ::liarra::trim_nearest {temps currents target} {
    set fits [dict create]
    set best {}
    dict for {code rates} $currents {
        dict set fits $code [dict replace [::liarra::arrhenius_fit $temps $rates] rates $rates]
        if {$best eq "" || abs([dict get $fits $code ea_ev] - $target) < abs([dict get $fits $best ea_ev] - $target)} {
            set best $code
        }
    }
    if {$best eq ""} {
        error "trim: no code to choose from"
    }
    dict create code $best ea_ev [dict get $fits $best ea_ev] fits $fits
}
