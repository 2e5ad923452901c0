namespace eval ::liarra {}

# the kit's mismatch constants for one device model, read from its library:
# threshold (V um) and current factor (um), both per square root of area
proc ::liarra::mismatch_constants {library model} {
    set channel [open $library r]
    set text [read $channel]
    close $channel
    set prefix [string map {sg13_ sg13g2_} $model]
    set constants {}
    foreach {name key} {delvto threshold factuo beta} {
        if {![regexp -line "^\\.param\\s+${prefix}_${name}_mm\\s*=\\s*(\\S+)" $text -> value]} {
            error "no ${prefix}_${name}_mm in $library"
        }
        dict set constants $key $value
    }
    return $constants
}

# one device's share of the rate's sigma, in percent: sensitivity is
# d ln(rate) / d ln(current factor), width and length in um
proc ::liarra::mismatch_share {sensitivity gm_over_id width length constants} {
    foreach value [list $sensitivity $gm_over_id $width $length] {
        if {![string is double -strict $value]} {
            error "mismatch share: '$value' is not a number"
        }
    }
    if {$width <= 0 || $length <= 0} {
        error "mismatch share: the device has no area"
    }
    set root_area [expr {sqrt($width * $length)}]
    set threshold [expr {[dict get $constants threshold] / $root_area}]
    set beta [expr {[dict get $constants beta] / $root_area}]
    expr {100.0 * abs($sensitivity) * hypot(abs($gm_over_id) * $threshold, $beta)}
}

proc ::liarra::quadrature {values} {
    if {[llength $values] == 0} {
        error "quadrature: no values"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "quadrature: '$value' is not a number"
        }
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum)}
}

# the kit's mismatch constants of a poly resistor, read from its subcircuit:
# sheet (% um), width and length (um, per square root of um), and the width
# lost at the edges (um)
proc ::liarra::resistor_mismatch_constants {library model} {
    set text [::liarra::read_text $library "resistor mismatch library"]
    if {![regexp -nocase "\\.subckt\\s+$model\\s.*?\\.ends\\s+$model" $text block]} {
        error "no subcircuit $model in $library"
    }
    set constants [dict create]
    foreach {name key} {smm_rsh sheet smm_w width smm_l length} {
        if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $block -> value] || ![string is double -strict $value]} {
            error "no $name for $model in $library"
        }
        dict set constants $key $value
    }
    if {![regexp -line {^\+\s*weff\s*=\s*w\s*-\s*(\S+)\s*$} $block -> offset]} {
        error "no effective width for $model in $library"
    }
    dict set constants offset [expr {[::liarra::spice_number $offset] * 1e6}]
    return $constants
}

# relative sigma of one resistor's value, width and length in um
proc ::liarra::resistor_sigma {width length constants} {
    foreach value [list $width $length] {
        if {![string is double -strict $value]} {
            error "resistor sigma: '$value' is not a number"
        }
    }
    set effective [expr {$width - [dict get $constants offset]}]
    if {$effective <= 0 || $length <= 0} {
        error "resistor sigma: the resistor has no area"
    }
    expr {hypot(hypot([dict get $constants sheet] / 100.0 / sqrt($effective * $length),
        [dict get $constants width] / ($effective * sqrt($length))),
        [dict get $constants length] / ($length * sqrt($effective)))}
}
