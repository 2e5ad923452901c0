# fits of known lines and parabolas
check "parabola" {
    lmap value [::liarra::model::parabola_fit {-2 0 1 3} {9 1 0 4}] {format %.9f $value}
} {1.000000000 -2.000000000 1.000000000}
check "quadratic through the origin" {
    lmap value [::liarra::model::quadratic_fit {-60 30 55} [lmap x {-60 30 55} {expr {-2e-3 * $x + 3e-6 * $x ** 2}}]] {
        format %.6g $value
    }
} {-0.002 3e-06}
check_error "a parabola of two abscissae fails" {::liarra::model::parabola_fit {1 1 2} {1 2 3}} "*three abscissae*"

# parameters of a known part
set known [dict create LADDER_DV0_V 0.09 LADDER_FINE_STEP 1.04 LADDER_COARSE_STEP [expr {1 / 7.0}] \
    LADDER_TC1 -2.3e-3 LADDER_TC2 2.1e-6 SENSOR_ETA 1.23 SENSOR_ETA_TC1 5e-4 SENSOR_ETA_TC2 3e-6 \
    DIVIDER_TAIL_A 10e-9 DIVIDER_GAIN 1.7 DIVIDER_GAIN_TC1 2.5e-4 DIVIDER_GAIN_TC2 7e-6 DIVIDER_GAIN_VDD -0.2 \
    CCO_REFERENCE_A 0.5e-9 CCO_CAP_F 18e-15 CCO_OFFSET_V 0.3 CCO_EXPONENT 0.99 CCO_CURVATURE 0.02 \
    CCO_TC1 -2e-4 CCO_TC2 3e-7]

proc relative_errors {fit known names} {
    lmap name $names {expr {abs([dict get $fit $name] / [dict get $known $name] - 1)}}
}

# ladder, as the testbench sweeps it
set ladder_rows {}
foreach temp {27 -40 0 85} {
    foreach coarse {3 2 1 0} {
        for {set code 0} {$code <= 15} {incr code} {
            if {($coarse == 3 && ($temp == 27 || $code == 0 || $code == 15)) || $code == 6} {
                lappend ladder_rows [list $temp $coarse $code [::liarra::model::ladder_dv $known $temp $coarse $code]]
            }
        }
    }
}
set ladder_names {LADDER_DV0_V LADDER_FINE_STEP LADDER_COARSE_STEP LADDER_TC1 LADDER_TC2}
check_near "ladder fit within 1e-6" {
    ::liarra::worst_max [relative_errors [::liarra::model::ladder_fit $ladder_rows] $known $ladder_names]
} 0 1e-6
check_error "a ladder without its top code fails" {
    ::liarra::model::ladder_fit [lsearch -all -inline -not -exact $ladder_rows [lindex $ladder_rows 15]]
} "*no point at 0 27.0 1 3 2 15*"

# a coarse sink select inverted gives a ladder current that falls with COARSE
set inverted {}
foreach row $ladder_rows {
    lassign $row temp coarse code dv
    lappend inverted [list $temp $coarse $code [expr {$dv * (7 - $coarse) / (4.0 + $coarse)}]]
}
check_near "inverted coarse setting" {
    dict get [::liarra::model::ladder_fit $inverted] LADDER_COARSE_STEP
} -0.25 1e-9

# core at the corner's supply and at 1.2 V
proc core_rows {parameters vdd} {
    set rows {}
    foreach temp {-40 -20 0 27 55 85} {
        foreach code {0 6 15} {
            set dv [::liarra::model::ladder_dv $parameters $temp 3 $code]
            lappend rows [list $temp $code $dv 10e-9 [::liarra::model::divider_iout $parameters $temp $vdd $dv]]
        }
    }
    return $rows
}
set core_names {SENSOR_ETA SENSOR_ETA_TC1 SENSOR_ETA_TC2 DIVIDER_TAIL_A DIVIDER_GAIN DIVIDER_GAIN_TC1 DIVIDER_GAIN_TC2 DIVIDER_GAIN_VDD}
check_near "core fit within 1e-6" {
    set fit [::liarra::model::core_supply [::liarra::model::core_fit [core_rows $known 1.08]] 1.08 \
        [::liarra::model::core_fit [core_rows $known 1.2]]]
    ::liarra::worst_max [relative_errors $fit $known $core_names]
} 0 1e-6
check_error "a core with one code fails" {
    ::liarra::model::core_fit [lsearch -all -inline -index 1 -exact [core_rows $known 1.2] 6]
} "*one code*"
check_error "a core current rising with delta V fails" {
    ::liarra::model::core_fit [lmap row [core_rows $known 1.2] {
        lreplace $row 4 4 [expr {1e-20 / [lindex $row 4]}]
    }]
} "*rises with delta V*"

# CCO at the testbench's points
proc cco_rows {parameters vdd} {
    set reference [dict get $parameters CCO_REFERENCE_A]
    set rows {}
    foreach point [list [list 27 $vdd 0.15e-9] [list 27 $vdd $reference] [list 27 $vdd 1.5e-9] \
        [list -40 $vdd $reference] [list 85 $vdd $reference] [list 27 1.2 $reference]] {
        lappend rows [concat $point [::liarra::model::cco_hz $parameters {*}$point]]
    }
    return $rows
}
set cco_names {CCO_CAP_F CCO_OFFSET_V CCO_EXPONENT CCO_CURVATURE CCO_TC1 CCO_TC2}
check_near "CCO fit within 1e-6" {
    ::liarra::worst_max [relative_errors [::liarra::model::cco_fit [cco_rows $known 1.32] 1.32 0.5e-9 0.24] $known $cco_names]
} 0 1e-6
check_near "CCO at 1.2 V keeps the offset given" {
    set rows [lrange [cco_rows $known 1.2] 0 end-1]
    dict get [::liarra::model::cco_fit $rows 1.2 0.5e-9 0.3] CCO_OFFSET_V
} 0.3 1e-12
check_error "a CCO with two currents fails" {
    ::liarra::model::cco_fit [lrange [cco_rows $known 1.32] 1 end] 1.32 0.5e-9 0.24
} "*2 currents*"

# log lines
check "log rows" {::liarra::model::log_rows "x\nladder 27 3 6 0.1138\nladder -40 3 6 1.3e-1\n" ladder 4} {{27 3 6 0.1138} {-40 3 6 1.3e-1}}
check_error "a garbled log value fails" {::liarra::model::log_rows "ladder 27 3 6 0.11x8\n" ladder 4} "*'0.11x8' is not a number*"
check_error "a short log line fails" {::liarra::model::log_rows "core 27 6 0.1 1e-8\n" core 5} "*4 values, not 5*"
check_error "a log without rows fails" {::liarra::model::log_rows "Error: no such vector\n" core 5} "*no core lines*"

# the fit include and the model's defaults name the same parameters
set model_path [file join $root model liarra_model.sv]
check "defaults are the fitted parameters" {
    expr {[dict keys [::liarra::model::default_values $model_path]] eq [list {*}$::liarra::model::names]}
} 1
check_near "a default given as a quotient" {
    dict get [::liarra::model::default_values $model_path] LADDER_FINE_STEP
} 1.04 1e-12
check "include text" {
    lindex [split [::liarra::model::include_text $known "test"] "\n"] 2
} "localparam real LADDER_DV0_V       = 0.09;"
check_error "an include without a parameter fails" {
    ::liarra::model::include_text [dict remove $known CCO_TC2] "test"
} "*no CCO_TC2*"
check_error "an include with no number fails" {
    ::liarra::model::include_text [dict replace $known CCO_TC2 NaN] "test"
} "*CCO_TC2 is 'NaN'*"

# rates of the model testbench, Arrhenius at 0.175 eV
set rate_lines {}
foreach temp {-40 0 27 85} {
    foreach code {6 7} {
        set hz [expr {30e3 * (1 + 0.01 * ($code - 6)) * exp(-0.175 / 8.617333262e-5 * (1 / ($temp + 273.15) - 1 / 300.15))}]
        lappend rate_lines "rate 1.2 $temp $code $hz"
    }
}
set rates [::liarra::model::rates [join $rate_lines "\n"]]
check_near "model rate lookup" {::liarra::model::rate $rates 1.20 27 7} 30300 1e-6
check_near "model energy" {::liarra::model::energy $rates 1.2 6} 0.175 1e-9
check_error "a model rate not run fails" {::liarra::model::rate $rates 1.08 27 6} "*none at 1.08 V*"

# history lines
check "history records" {
    ::liarra::model::history_records "interval 0 27.000000 749 0\ninterval 1 -40.000000 120 207360000\nflags 0 0"
} {{27.000000 0 749} {-40.000000 207360000 120}}
check_error "a history interval out of order fails" {
    ::liarra::model::history_records "interval 0 27.0 749 0\ninterval 2 27.0 749 1"
} "*interval 2 follows interval 0*"
check_error "an unknown accumulator fails" {
    ::liarra::model::history_records "interval 0 27.0 749 x"
} "*not an index*"

# agreement and departures in both orders
check_near "model above the chain" {::liarra::model::frequency_error 105.0 100.0} 5.0 1e-9
check_near "model below the chain" {::liarra::model::frequency_error 95.0 100.0} 5.0 1e-9
check_near "chain above the model" {::liarra::model::frequency_error 100.0 105.0} 4.7619047 1e-6
check_error "no chain frequency fails" {::liarra::model::frequency_error 100.0 0} "*not a frequency*"
check_near "largest departure last" {::liarra::model::departure_pct {1.0 2.1} {1.0 2.0}} 5.0 1e-9
check_near "largest departure first" {::liarra::model::departure_pct {2.1 1.0} {2.0 1.0}} 5.0 1e-9

# the model in Icarus against its equations in Tcl, at the defaults
set folder [file join $root build tests]
file mkdir $folder
check_near "model rate in Icarus" {
    exec iverilog -g2012 -o [file join $folder model_rates.vvp] \
        [file join $root model liarra_model_rates_tb.sv] $model_path
    set simulated [::liarra::model::rates [exec vvp -n [file join $folder model_rates.vvp] +vdd=1.08]]
    set defaults [::liarra::model::default_values $model_path]
    set departures {}
    foreach {vdd temp code} {1.2 27 6 1.08 -40 0 1.2 85 15 1.08 0 9} {
        lappend departures [expr {abs([::liarra::model::rate $simulated $vdd $temp $code]
            / [::liarra::model::chain_hz $defaults $temp $vdd 3 $code] - 1)}]
    }
    ::liarra::worst_max $departures
} 0 1e-6
