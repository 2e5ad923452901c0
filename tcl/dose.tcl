namespace eval ::liarra {
    variable interval_s [expr {1311.0 / 32768}]
}

# A temperature history holds one step a line, "intervals temp_c", with
# comments after #, and ends with a line "end"; a file without it is taken
# to be cut short.
proc ::liarra::read_history {path} {
    set text [::liarra::read_text $path "temperature history"]
    set steps {}
    set ended 0
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        if {$ended} {
            error "temperature history $path: line $number follows the end line"
        }
        if {$line eq "end"} {
            set ended 1
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "temperature history $path: line $number has [llength $fields] fields, not intervals and temp_c"
        }
        lassign $fields intervals temp
        if {![regexp {^[0-9]+$} $intervals] || $intervals == 0} {
            error "temperature history $path: line $number: '$intervals' is not a whole number of intervals"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)$} $temp]} {
            error "temperature history $path: line $number: '$temp' is not a temperature"
        }
        if {$temp < -55 || $temp > 125} {
            error "temperature history $path: line $number: $temp C is outside -55 to 125 C"
        }
        lappend steps [dict create intervals [scan $intervals %d] temp_c [expr {double($temp)}]]
    }
    if {!$ended} {
        error "temperature history $path: no end line, so the file may be cut short"
    }
    if {[llength $steps] == 0} {
        error "temperature history $path: no steps"
    }
    return $steps
}

proc ::liarra::check_power {power} {
    if {$power ni {1 2 4}} {
        error "dose: power $power is not 1, 2 or 4"
    }
}

# expected dose of each step: every interval adds its count raised to n, and
# the count follows an Arrhenius law of energy ea_ev through count_ref at ref_c
proc ::liarra::dose_steps_expected {steps ea_ev power count_ref {ref_c 27}} {
    variable boltzmann_ev
    ::liarra::check_power $power
    if {![string is double -strict $ea_ev] || ![string is double -strict $count_ref] || $count_ref <= 0} {
        error "dose: energy '$ea_ev' or reference count '$count_ref' is not usable"
    }
    set reference_k [expr {$ref_c + 273.15}]
    set doses {}
    foreach step $steps {
        set kelvin [expr {[dict get $step temp_c] + 273.15}]
        set count [expr {$count_ref * exp(-$ea_ev / $boltzmann_ev * (1.0 / $kelvin - 1.0 / $reference_k))}]
        lappend doses [expr {[dict get $step intervals] * $count ** $power}]
    }
    return $doses
}

proc ::liarra::dose_expected {steps ea_ev power count_ref {ref_c 27}} {
    ::tcl::mathop::+ {*}[::liarra::dose_steps_expected $steps $ea_ev $power $count_ref $ref_c]
}

# effective energy of a dose: each step's dose per interval, fitted against
# its temperature as an Arrhenius law
proc ::liarra::dose_energy {steps doses} {
    if {[llength $steps] != [llength $doses]} {
        error "dose energy: [llength $steps] steps against [llength $doses] doses"
    }
    set temps {}
    set rates {}
    foreach step $steps dose $doses {
        if {![string is double -strict $dose] || $dose <= 0} {
            error "dose energy: dose '$dose' at [dict get $step temp_c] C is not positive"
        }
        lappend temps [dict get $step temp_c]
        lappend rates [expr {double($dose) / [dict get $step intervals]}]
    }
    ::liarra::arrhenius_fit $temps $rates
}

# Each step's dose from the accumulator. The records are {temp_c acc} after
# each interval, the first being the interval that the logic discards, so
# its word is the start of the first step.
proc ::liarra::step_doses {steps records} {
    set total 0
    foreach step $steps {
        incr total [dict get $step intervals]
    }
    if {[llength $records] != $total + 1} {
        error "step doses: [llength $records] intervals recorded, [expr {$total + 1}] expected"
    }
    foreach record $records {
        if {[llength $record] != 2 || ![string is double -strict [lindex $record 0]]
            || ![string is entier -strict [lindex $record 1]]} {
            error "step doses: '$record' is not a temperature and an accumulator word"
        }
    }

    set doses {}
    set index 0
    set before [lindex $records 0 1]
    foreach step $steps {
        set start $before
        for {set interval 0} {$interval < [dict get $step intervals]} {incr interval} {
            incr index
            lassign [lindex $records $index] temp acc
            if {abs($temp - [dict get $step temp_c]) > 1e-6} {
                error "step doses: interval $index ran at $temp C, the history gives [dict get $step temp_c] C"
            }
            if {$acc < $before} {
                error "step doses: the accumulator fell at interval $index"
            }
            set before $acc
        }
        lappend doses [expr {$before - $start}]
    }
    return $doses
}
