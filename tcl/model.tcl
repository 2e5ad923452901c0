namespace eval ::liarra::model {
    variable reference_c 27.0
    variable reference_v 1.2
    variable boltzmann_ev 8.617333262e-5

    # the model's parameters, in the order of the fit include
    variable names {
        LADDER_DV0_V LADDER_FINE_STEP LADDER_COARSE_STEP LADDER_TC1 LADDER_TC2
        SENSOR_ETA SENSOR_ETA_TC1 SENSOR_ETA_TC2
        DIVIDER_TAIL_A DIVIDER_GAIN DIVIDER_GAIN_TC1 DIVIDER_GAIN_TC2 DIVIDER_GAIN_VDD
        CCO_REFERENCE_A CCO_CAP_F CCO_OFFSET_V CCO_EXPONENT CCO_CURVATURE CCO_TC1 CCO_TC2
    }
}

# y = a x + b x^2 through the origin, by least squares
proc ::liarra::model::quadratic_fit {xs ys} {
    set s11 0.0
    set s12 0.0
    set s22 0.0
    set t1 0.0
    set t2 0.0
    foreach x $xs y $ys {
        set s11 [expr {$s11 + $x ** 2}]
        set s12 [expr {$s12 + $x ** 3}]
        set s22 [expr {$s22 + $x ** 4}]
        set t1 [expr {$t1 + $x * $y}]
        set t2 [expr {$t2 + $x ** 2 * $y}]
    }
    set determinant [expr {$s11 * $s22 - $s12 ** 2}]
    if {abs($determinant) <= 1e-12 * $s11 * $s22} {
        error "quadratic fit: needs two abscissae other than zero and each other"
    }
    list [expr {($t1 * $s22 - $t2 * $s12) / $determinant}] [expr {($s11 * $t2 - $s12 * $t1) / $determinant}]
}

# y = c + a x + b x^2 by least squares; returns c, a and b
proc ::liarra::model::parabola_fit {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength [lsort -real -unique $xs]] < 3} {
        error "parabola fit: needs three abscissae or more"
    }
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach x $xs y $ys {
        for {set power 0} {$power <= 4} {incr power} {
            lset sums $power [expr {[lindex $sums $power] + $x ** $power}]
        }
        for {set power 0} {$power <= 2} {incr power} {
            lset moments $power [expr {[lindex $moments $power] + $y * $x ** $power}]
        }
    }
    lassign $sums s0 s1 s2 s3 s4
    lassign $moments t0 t1 t2
    set determinant [expr {$s0 * ($s2 * $s4 - $s3 ** 2) - $s1 * ($s1 * $s4 - $s2 * $s3) + $s2 * ($s1 * $s3 - $s2 ** 2)}]
    set c [expr {($t0 * ($s2 * $s4 - $s3 ** 2) - $s1 * ($t1 * $s4 - $s3 * $t2) + $s2 * ($t1 * $s3 - $s2 * $t2)) / $determinant}]
    set a [expr {($s0 * ($t1 * $s4 - $s3 * $t2) - $t0 * ($s1 * $s4 - $s2 * $s3) + $s2 * ($s1 * $t2 - $s2 * $t1)) / $determinant}]
    set b [expr {($s0 * ($s2 * $t2 - $t1 * $s3) - $s1 * ($s1 * $t2 - $t1 * $s2) + $t0 * ($s1 * $s3 - $s2 ** 2)) / $determinant}]
    list $c $a $b
}

# lines "NAME field ..." of an ngspice log, each field a number
proc ::liarra::model::log_rows {output name fields} {
    set rows {}
    foreach line [split $output "\n"] {
        if {![regexp "^$name\\s" $line]} {
            continue
        }
        set values [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $values] != $fields} {
            error "$name line '$line' has [llength $values] values, not $fields"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$name line '$line': '$value' is not a number"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] == 0} {
        error "no $name lines in the log"
    }
    return $rows
}

proc ::liarra::model::lookup {rows what args} {
    foreach row $rows {
        set match 1
        foreach {column value} $args {
            set found [lindex $row $column]
            if {abs($found - $value) > 1e-9 * max(abs($found), abs($value))} {
                set match 0
                break
            }
        }
        if {$match} {
            return $row
        }
    }
    error "$what: no point at [join $args { }]"
}

# ladder rows: temp_c coarse code dv
proc ::liarra::model::ladder_fit {rows} {
    variable reference_c

    # geometric taps at the top setting and 27 C
    set codes {}
    set logs {}
    for {set code 0} {$code <= 15} {incr code} {
        set row [lookup $rows ladder 0 $reference_c 1 3 2 $code]
        lappend codes $code
        lappend logs [expr {log([lindex $row 3])}]
    }
    lassign [::liarra::line_fit $codes $logs] slope intercept
    set fit [dict create LADDER_DV0_V [expr {exp($intercept)}] LADDER_FINE_STEP [expr {exp($slope)}]]

    # ladder current of each coarse setting, a fraction of the top one a step
    set steps {}
    set shortfalls {}
    set top [lindex [lookup $rows ladder 0 $reference_c 1 3 2 6] 3]
    foreach coarse {2 1 0} {
        set dv [lindex [lookup $rows ladder 0 $reference_c 1 $coarse 2 6] 3]
        lappend steps [expr {3 - $coarse}]
        lappend shortfalls [expr {1.0 - $dv / $top}]
    }
    set sum_xy 0.0
    set sum_xx 0.0
    foreach x $steps y $shortfalls {
        set sum_xy [expr {$sum_xy + $x * $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
    }
    dict set fit LADDER_COARSE_STEP [expr {$sum_xy / $sum_xx}]

    # rhigh's temperature coefficients, from each code's ratio to 27 C
    set rises {}
    set changes {}
    foreach row $rows {
        lassign $row temp coarse code dv
        if {$coarse != 3 || $temp == $reference_c} {
            continue
        }
        set at_reference [lindex [lookup $rows ladder 0 $reference_c 1 3 2 $code] 3]
        lappend rises [expr {$temp - $reference_c}]
        lappend changes [expr {$dv / $at_reference - 1.0}]
    }
    lassign [quadratic_fit $rises $changes] tc1 tc2
    dict set fit LADDER_TC1 $tc1
    dict set fit LADDER_TC2 $tc2
    return $fit
}

# core rows: temp_c code dv itail iout, at one supply. At each temperature
# ln(I_OUT / I_TAIL) falls with delta V / U_T by 1 / eta, and the rest is the
# gain; I_TAIL is taken at 27 C, so the gain carries the tail's drift.
proc ::liarra::model::core_fit {rows} {
    variable reference_c
    variable boltzmann_ev
    set tail [lindex [lookup $rows core 0 $reference_c] 3]
    set temps [lsort -real -unique [lmap row $rows {lindex $row 0}]]
    if {[llength $temps] < 3} {
        error "core fit: [llength $temps] temperatures, three or more needed"
    }
    set etas {}
    set gains {}
    foreach temp $temps {
        set xs {}
        set ys {}
        foreach row $rows {
            lassign $row row_temp code dv itail iout
            if {$row_temp != $temp} {
                continue
            }
            if {$iout <= 0 || $dv <= 0} {
                error "core fit: no output current or delta V at $temp C, code $code"
            }
            lappend xs [expr {$dv / ($boltzmann_ev * ($temp + 273.15))}]
            lappend ys [expr {log($iout / $tail)}]
        }
        if {[llength $xs] < 2} {
            error "core fit: one code at $temp C, two or more needed"
        }
        lassign [::liarra::line_fit $xs $ys] slope intercept
        if {$slope >= 0} {
            error "core fit: the output current rises with delta V at $temp C"
        }
        lappend etas [expr {-1.0 / $slope}]
        lappend gains [expr {exp($intercept)}]
    }
    set rises [lmap temp $temps {expr {$temp - $reference_c}}]
    lassign [parabola_fit $rises $etas] eta eta_slope eta_curve
    lassign [parabola_fit $rises $gains] gain gain_slope gain_curve
    dict create SENSOR_ETA $eta SENSOR_ETA_TC1 [expr {$eta_slope / $eta}] SENSOR_ETA_TC2 [expr {$eta_curve / $eta}] \
        DIVIDER_TAIL_A $tail DIVIDER_GAIN $gain DIVIDER_GAIN_TC1 [expr {$gain_slope / $gain}] \
        DIVIDER_GAIN_TC2 [expr {$gain_curve / $gain}]
}

# the gain at the corner's supply and at 1.2 V sets its supply coefficient;
# the gain at 1.2 V is the model's
proc ::liarra::model::core_supply {corner_fit corner_vdd nominal_fit} {
    variable reference_v
    set gain [expr {[dict get $nominal_fit DIVIDER_GAIN] * [dict get $nominal_fit DIVIDER_TAIL_A]}]
    set corner_gain [expr {[dict get $corner_fit DIVIDER_GAIN] * [dict get $corner_fit DIVIDER_TAIL_A]}]
    set fit $corner_fit
    dict set fit DIVIDER_GAIN [expr {$gain / [dict get $corner_fit DIVIDER_TAIL_A]}]
    dict set fit DIVIDER_GAIN_VDD [expr {($corner_gain / $gain - 1.0) / ($corner_vdd - $reference_v)}]
    return $fit
}

# CCO rows: temp_c vdd iin hz. The model passes through the reference
# current at 27 C and the corner's supply. Three currents or more there give
# ln f as a parabola in ln I, the reference current at 1.2 V (when the corner's supply
# differs) the offset, and the reference current at other temperatures the
# temperature terms; an offset not measured keeps the value given.
proc ::liarra::model::cco_fit {rows corner_vdd reference_a offset_v} {
    variable reference_c
    variable reference_v
    set logs_i {}
    set logs_f {}
    foreach row $rows {
        lassign $row temp vdd current frequency
        if {$temp == $reference_c && abs($vdd - $corner_vdd) < 1e-9} {
            lappend logs_i [expr {log($current / $reference_a)}]
            lappend logs_f [expr {log($frequency)}]
        }
    }
    if {[llength $logs_i] < 3} {
        error "CCO fit: [llength $logs_i] currents at 27 C and $corner_vdd V, three or more needed"
    }
    lassign [parabola_fit $logs_i $logs_f] intercept exponent curvature
    set corner_hz [lindex [lookup $rows CCO 0 $reference_c 1 $corner_vdd 2 $reference_a] 3]

    if {abs($corner_vdd - $reference_v) > 1e-9} {
        set nominal_hz [lindex [lookup $rows CCO 0 $reference_c 1 $reference_v 2 $reference_a] 3]
        set offset_v [expr {($corner_hz * $corner_vdd - $nominal_hz * $reference_v) / ($corner_hz - $nominal_hz)}]
    }
    if {$offset_v >= $corner_vdd} {
        error "CCO fit: offset $offset_v V is not below the supply"
    }
    set rises {}
    set changes {}
    foreach row $rows {
        lassign $row temp vdd current frequency
        if {$temp != $reference_c} {
            if {abs($vdd - $corner_vdd) > 1e-9 || abs($current / $reference_a - 1) > 1e-9} {
                error "CCO fit: a point at $temp C away from the reference current and supply"
            }
            lappend rises [expr {$temp - $reference_c}]
            lappend changes [expr {$frequency / $corner_hz - 1.0}]
        }
    }
    lassign [quadratic_fit $rises $changes] tc1 tc2
    dict create CCO_REFERENCE_A $reference_a \
        CCO_CAP_F [expr {$reference_a / ($corner_hz * ($corner_vdd - $offset_v))}] \
        CCO_OFFSET_V $offset_v CCO_EXPONENT $exponent CCO_CURVATURE $curvature CCO_TC1 $tc1 CCO_TC2 $tc2
}

# the model's equations in Tcl, for the fits' own departures
proc ::liarra::model::ladder_dv {parameters temp coarse code} {
    variable reference_c
    dict with parameters {}
    set rise [expr {$temp - $reference_c}]
    expr {$LADDER_DV0_V * (1.0 - $LADDER_COARSE_STEP * (3 - $coarse)) * $LADDER_FINE_STEP ** $code
        * (1.0 + $LADDER_TC1 * $rise + $LADDER_TC2 * $rise ** 2)}
}

proc ::liarra::model::divider_iout {parameters temp vdd dv} {
    variable reference_c
    variable reference_v
    variable boltzmann_ev
    dict with parameters {}
    set rise [expr {$temp - $reference_c}]
    set eta [expr {$SENSOR_ETA * (1.0 + $SENSOR_ETA_TC1 * $rise + $SENSOR_ETA_TC2 * $rise ** 2)}]
    set ratio [expr {exp($dv / ($eta * $boltzmann_ev * ($temp + 273.15)))}]
    expr {$DIVIDER_GAIN * (1.0 + $DIVIDER_GAIN_TC1 * $rise + $DIVIDER_GAIN_TC2 * $rise ** 2)
        * (1.0 + $DIVIDER_GAIN_VDD * ($vdd - $reference_v)) * $DIVIDER_TAIL_A / $ratio}
}

proc ::liarra::model::cco_hz {parameters temp vdd current} {
    variable reference_c
    dict with parameters {}
    set rise [expr {$temp - $reference_c}]
    set log_ratio [expr {log($current / $CCO_REFERENCE_A)}]
    expr {$CCO_REFERENCE_A * exp(($CCO_EXPONENT + $CCO_CURVATURE * $log_ratio) * $log_ratio)
        / ($CCO_CAP_F * ($vdd - $CCO_OFFSET_V)) * (1.0 + $CCO_TC1 * $rise + $CCO_TC2 * $rise ** 2)}
}

proc ::liarra::model::chain_hz {parameters temp vdd coarse code} {
    set dv [ladder_dv $parameters $temp $coarse $code]
    cco_hz $parameters $temp $vdd [divider_iout $parameters $temp $vdd $dv]
}

# largest departure in percent of a model's values from the measured ones
proc ::liarra::model::departure_pct {modelled measured} {
    if {[llength $modelled] != [llength $measured] || [llength $measured] == 0} {
        error "departure: [llength $modelled] model values against [llength $measured] measured"
    }
    set departures {}
    foreach value $modelled reference $measured {
        lappend departures [expr {100.0 * abs($value / $reference - 1.0)}]
    }
    ::liarra::worst_max $departures
}

# the fit include that the model reads with LIARRA_MODEL_FIT defined
proc ::liarra::model::include_text {parameters title} {
    variable names
    set lines [list "// $title" "// generated by benches/model.tcl from the model testbench's block runs"]
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "model parameters: no $name"
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "model parameters: $name is '$value'"
        }
        lappend lines [format "localparam real %-18s = %.9g;" $name $value]
    }
    join $lines "\n"
}

# the model's own defaults, each a number or a quotient of two
proc ::liarra::model::default_values {model_path} {
    set text [::liarra::read_text $model_path "model"]
    if {![regexp {`else(.*?)`endif} $text -> defaults]} {
        error "model $model_path: no defaults between `else and `endif"
    }
    set values [dict create]
    foreach {match name value} [regexp -all -inline {localparam real (\w+)\s*=\s*([^;]+);} $defaults] {
        set value [string trim $value]
        if {![regexp {^[-+0-9.e]+(\s*/\s*[-+0-9.e]+)?$} $value] || [catch {expr "double($value)"} number]} {
            error "model $model_path: default $name is '$value'"
        }
        dict set values $name $number
    }
    return $values
}

# rate table of the model testbench: lines "rate vdd temp_c code hz"
proc ::liarra::model::rates {output} {
    set table [dict create]
    foreach row [log_rows $output rate 4] {
        lassign $row vdd temp code frequency
        if {$frequency <= 0} {
            error "model rate at $vdd V, $temp C, code $code: $frequency Hz"
        }
        dict set table [list [format %g $vdd] [format %g $temp] [expr {int($code)}]] $frequency
    }
    return $table
}

proc ::liarra::model::rate {table vdd temp code} {
    set key [list [format %g $vdd] [format %g $temp] $code]
    if {![dict exists $table $key]} {
        error "model rate: none at $vdd V, $temp C, code $code"
    }
    dict get $table $key
}

proc ::liarra::model::energy {table vdd code {temps {-40 0 27 85}}} {
    set rates [lmap temp $temps {rate $table $vdd $temp $code}]
    dict get [::liarra::arrhenius_fit $temps $rates] ea_ev
}

# history testbench lines "interval index temp_c count acc"
proc ::liarra::model::history_records {output} {
    set records {}
    set expected 0
    foreach line [split $output "\n"] {
        if {![regexp {^interval\s} $line]} {
            continue
        }
        if {![regexp {^interval (\d+) (\S+) (\d+) (\d+)$} $line -> index temp count acc]
            || ![string is double -strict $temp]} {
            error "history line '$line' is not an index, a temperature, a count and a word"
        }
        if {$index != $expected} {
            error "history: interval $index follows interval [expr {$expected - 1}]"
        }
        incr expected
        lappend records [list $temp $acc $count]
    }
    if {[llength $records] == 0} {
        error "history: no intervals in the output"
    }
    return $records
}

proc ::liarra::model::frequency_error {model_hz chain_hz} {
    foreach value [list $model_hz $chain_hz] {
        if {![string is double -strict $value] || $value <= 0} {
            error "frequency error: '$value' is not a frequency"
        }
    }
    expr {100.0 * abs($model_hz / $chain_hz - 1.0)}
}
