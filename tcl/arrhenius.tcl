namespace eval ::liarra {
    variable boltzmann_ev 8.617333262e-5
}

# least-squares line through points; returns slope and intercept
proc ::liarra::line_fit {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "line fit: [llength $xs] abscissae against [llength $ys] ordinates"
    }
    set count [llength $xs]
    set mean_x [expr {[::tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[::tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "line fit: every point at one abscissa"
    }
    set slope [expr {$sxy / $sxx}]
    list $slope [expr {$mean_y - $slope * $mean_x}]
}

# fit ln(rate) = a - ea/(k*T) over temperatures in degrees C
proc ::liarra::arrhenius_fit {temps_c rates} {
    variable boltzmann_ev
    if {[llength $temps_c] != [llength $rates]} {
        error "arrhenius fit: [llength $temps_c] temperatures against [llength $rates] rates"
    }
    if {[llength $rates] < 3} {
        error "arrhenius fit: needs three points or more, got [llength $rates]"
    }
    set xs {}
    set ys {}
    foreach temp $temps_c rate $rates {
        if {![string is double -strict $temp] || ![string is double -strict $rate]} {
            error "arrhenius fit: not a number in ($temp, $rate)"
        }
        if {$temp <= -273.15} {
            error "arrhenius fit: temperature $temp C is below absolute zero"
        }
        if {$rate <= 0} {
            error "arrhenius fit: rate $rate at $temp C is not positive"
        }
        lappend xs [expr {1.0 / ($boltzmann_ev * ($temp + 273.15))}]
        lappend ys [expr {log($rate)}]
    }

    if {[llength [lsort -real -unique $temps_c]] < 2} {
        error "arrhenius fit: all points at one temperature"
    }
    lassign [::liarra::line_fit $xs $ys] slope intercept

    # largest departure of a measured rate from the fitted line
    set departures {}
    foreach x $xs y $ys {
        lappend departures [expr {abs(exp($y - $intercept - $slope * $x) - 1.0) * 100.0}]
    }
    return [dict create ea_ev [expr {-$slope}] prefactor [expr {exp($intercept)}] \
        departure_pct [::liarra::worst_max $departures] departures_pct $departures]
}

# rate at a temperature from a fit
proc ::liarra::arrhenius_rate {fit temp_c} {
    variable boltzmann_ev
    expr {[dict get $fit prefactor] * exp(-[dict get $fit ea_ev] / ($boltzmann_ev * ($temp_c + 273.15)))}
}

# slope of ln(y) against x, such as a rate's supply coefficient
proc ::liarra::log_slope {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "log slope: [llength $xs] points against [llength $ys], two or more needed"
    }
    set logs {}
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y] || $y <= 0} {
            error "log slope: ($x, $y) is not a point with a positive value"
        }
        lappend logs [expr {log($y)}]
    }
    if {[llength [lsort -real -unique $xs]] < 2} {
        error "log slope: every point at one x"
    }
    lindex [::liarra::line_fit $xs $logs] 0
}
