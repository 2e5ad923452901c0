namespace eval ::liarra {
    variable boltzmann_ev 8.617333262e-5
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

    set count [llength $xs]
    set mean_x [expr {[::tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[::tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "arrhenius fit: all points at one temperature"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]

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
