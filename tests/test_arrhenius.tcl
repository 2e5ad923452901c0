# synthetic arrhenius data of known energy
proc synthetic_rates {energy temps} {
    set rates {}
    foreach temp $temps {
        lappend rates [expr {3.0e4 * exp(-$energy / (8.617333262e-5 * ($temp + 273.15)) + $energy / (8.617333262e-5 * 300.15))}]
    }
    return $rates
}
set temps {-40 0 27 85}

# 0.175 eV comes back to 0.1 meV; a doubled energy or an inverted axis is far off
check_near "fit recovers 0.175 eV" {
    dict get [::liarra::arrhenius_fit $temps [synthetic_rates 0.175 $temps]] ea_ev
} 0.175 1e-4
check_near "fit recovers 0.7 eV" {
    dict get [::liarra::arrhenius_fit $temps [synthetic_rates 0.7 $temps]] ea_ev
} 0.7 1e-4
check_near "fit holds the rate at 27 C" {
    ::liarra::arrhenius_rate [::liarra::arrhenius_fit $temps [synthetic_rates 0.175 $temps]] 27
} 3.0e4 1e-6
check_near "a rate that falls with temperature has a negative energy" {
    dict get [::liarra::arrhenius_fit $temps [lreverse [synthetic_rates 0.175 $temps]]] ea_ev
} -0.175 0.02
check_near "point order does not matter" {
    dict get [::liarra::arrhenius_fit [lreverse $temps] [lreverse [synthetic_rates 0.175 $temps]]] ea_ev
} 0.175 1e-4
check_near "exact data departs by nothing" {
    dict get [::liarra::arrhenius_fit $temps [synthetic_rates 0.175 $temps]] departure_pct
} 0 1e-9

# residuals orthogonal to the line leave the fit alone, so the departure is known
proc known_departure_rates {temps} {
    set xs {}
    foreach temp $temps {
        lappend xs [expr {1.0 / (8.617333262e-5 * ($temp + 273.15))}]
    }
    set mean [expr {[::tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set residuals {0.05 -0.05 -0.05 0.05}
    set along 0.0
    set norm 0.0
    foreach x $xs residual $residuals {
        set along [expr {$along + ($x - $mean) * $residual}]
        set norm [expr {$norm + ($x - $mean) ** 2}]
    }
    set rates {}
    set departures {}
    set mean_residual [expr {[::tcl::mathop::+ {*}$residuals] / [llength $residuals]}]
    foreach x $xs residual $residuals rate [synthetic_rates 0.175 $temps] {
        set residual [expr {$residual - $mean_residual - $along / $norm * ($x - $mean)}]
        lappend rates [expr {$rate * exp($residual)}]
        lappend departures [expr {abs(exp($residual) - 1) * 100}]
    }
    return [list $rates [::tcl::mathfunc::max {*}$departures]]
}
lassign [known_departure_rates $temps] bumped expected_departure
check_near "departure of a known residual" {
    dict get [::liarra::arrhenius_fit $temps $bumped] departure_pct
} $expected_departure 1e-6
check_near "known residual keeps the energy" {
    dict get [::liarra::arrhenius_fit $temps $bumped] ea_ev
} 0.175 1e-6

check_error "fit needs three points" {::liarra::arrhenius_fit {0 27} {1 2}} "*three points*"
check_error "fit refuses unequal lists" {::liarra::arrhenius_fit {0 27 85} {1 2}} "*against*"
check_error "fit refuses a zero rate" {::liarra::arrhenius_fit {-40 27 85} {0 2 3}} "*not positive*"
check_error "fit refuses text" {::liarra::arrhenius_fit {-40 27 85} {1 x 3}} "*not a number*"
check_error "fit refuses one temperature" {::liarra::arrhenius_fit {27 27 27} {1 2 3}} "*one temperature*"

# the line fit under every fit
check_near "line slope" {lindex [::liarra::line_fit {1 2 3} {5 7 9}] 0} 2.0 1e-12
check_near "line intercept" {lindex [::liarra::line_fit {1 2 3} {5 7 9}] 1} 3.0 1e-12

# a rate of exp(-0.8 V) falls 0.8 per volt whichever way the sweep runs
set supplies {1.08 1.2 1.32}
set rates [lmap vdd $supplies {expr {3e4 * exp(-0.8 * $vdd)}}]
check_near "log slope of a known supply coefficient" {::liarra::log_slope $supplies $rates} -0.8 1e-9
check_near "log slope with the sweep reversed" {::liarra::log_slope [lreverse $supplies] [lreverse $rates]} -0.8 1e-9
check_error "log slope of a zero rate" {::liarra::log_slope $supplies {1 0 2}} "*positive*"
check_error "log slope of one supply" {::liarra::log_slope {1.2 1.2} {1 2}} "*one x*"
check_error "log slope of unequal lists" {::liarra::log_slope $supplies {1 2}} "*against*"
