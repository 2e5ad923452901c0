set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set defaults [::liarra::model::default_values [file join $root model liarra_model.sv]]

# signoff hands a parameter over as a real number
set power [expr {[info exists env(SIGNOFF_N)] ? $env(SIGNOFF_N) : 4}]
if {[string is double -strict $power] && $power == round($power)} {
    set power [expr {int(round($power))}]
}

# a history file can't go through signoff's parameters, which become .param
# lines of every deck, so make dose names it in the environment
set history [expr {[info exists env(LIARRA_HISTORY)] ? $env(LIARRA_HISTORY) : "benches/model_history.txt"}]
puts "temperature history: $history"
::liarra::check_power $power
if {$temp ni {-40 0 27 85}} {
    error "the model's rates are taken at -40, 0, 27 and 85 C, not at $temp C"
}
set steps [::liarra::read_history [file join $root $history]]

proc block_setup {temp vdd args} {
    join [concat [list [::liarra::chain::header $temp $vdd] ".include $::env(SIGNOFF_NETLIST)"] $args] "\n"
}

# ladder
set output [::liarra::chain::run_bench model_ladder [block_setup 27 $vdd]]
set ladder_rows [::liarra::model::log_rows $output ladder 4]
set parameters [::liarra::model::ladder_fit $ladder_rows]

# core at the corner's supply, and at 1.2 V for its supply coefficient; a
# corner at 1.2 V keeps the model's default coefficient, as the CCO keeps
# its default offset
set output [::liarra::chain::run_bench model_core [block_setup 27 $vdd]]
set core_rows [::liarra::model::log_rows $output core 5]
set core [::liarra::model::core_fit $core_rows]
if {abs($vdd - 1.2) > 1e-9} {
    file rename -force [file join $folder model_core.log] [file join $folder model_core_corner.log]
    set output [::liarra::chain::run_bench model_core [block_setup 27 1.2]]
    set core [::liarra::model::core_supply $core $vdd [::liarra::model::core_fit [::liarra::model::log_rows $output core 5]]]
} else {
    dict set core DIVIDER_GAIN_VDD [dict get $defaults DIVIDER_GAIN_VDD]
}
set parameters [dict merge $parameters $core]

# CCO at the core's output currents of -40, 27 and 85 C on the nominal code
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set currents [lmap at {-40 27 85} {lindex [::liarra::model::lookup $core_rows core 0 $at 1 6] 4}]
set reference_a [lindex $currents 1]
set points {}
foreach current $currents {
    lappend points [list 27 $vdd $current]
}
lappend points [list -40 $vdd $reference_a] [list 85 $vdd $reference_a]
if {abs($vdd - 1.2) > 1e-9} {
    lappend points [list 27 1.2 $reference_a]
}

# a run is sized for eight periods of a 19 fF ring and made longer when
# fewer than six edges come
proc cco_point {index temp vdd current} {
    global folder stdcells
    set expected [expr {$current / (19e-15 * ($vdd - 0.24))}]
    foreach periods {8 16 32} {
        set setup [block_setup $temp $vdd ".include $stdcells" \
            [format ".param iin=%.6g tstop=%.6g tmax=%.6g" $current [expr {1e-6 + $periods / $expected}] [expr {0.005 / $expected}]]]
        if {![catch {::liarra::chain::run_bench model_cco $setup} output]} {
            file rename -force [file join $folder model_cco.log] [file join $folder model_cco_$index.log]
            return [dict get [::liarra::log_figures $output cco_hz] cco_hz]
        }
        if {![string match "*out of interval*" $output]} {
            error $output
        }
        puts "model_cco_$index: fewer than six edges in $periods expected periods, run again longer"
    }
    error "CCO at $temp C, $vdd V, $current A: fewer than six edges in 32 expected periods"
}

set cco_rows {}
foreach point $points {
    lassign $point at supply current
    lappend cco_rows [list $at $supply $current [cco_point [llength $cco_rows] $at $supply $current]]
}
set parameters [dict merge $parameters \
    [::liarra::model::cco_fit $cco_rows $vdd $reference_a [dict get $defaults CCO_OFFSET_V]]]

foreach name $::liarra::model::names {
    puts [format "%s = %.6g" [string tolower $name] [dict get $parameters $name]]
}

# the model's own departures from the block runs
puts [format "ladder_fit_pct = %.3f" [::liarra::model::departure_pct \
    [lmap row $ladder_rows {::liarra::model::ladder_dv $parameters {*}[lrange $row 0 2]}] \
    [lmap row $ladder_rows {lindex $row 3}]]]
puts [format "core_fit_pct = %.3f" [::liarra::model::departure_pct \
    [lmap row $core_rows {::liarra::model::divider_iout $parameters [lindex $row 0] $vdd [lindex $row 2]}] \
    [lmap row $core_rows {lindex $row 4}]]]
puts [format "cco_fit_pct = %.3f" [::liarra::model::departure_pct \
    [lmap row $cco_rows {::liarra::model::cco_hz $parameters {*}[lrange $row 0 2]}] \
    [lmap row $cco_rows {lindex $row 3}]]]

set include [file join $folder liarra_model_fit.svh]
set channel [open $include w]
puts $channel [::liarra::model::include_text $parameters \
    "model parameters at $env(SIGNOFF_CORNER), $vdd V, from the ladder, core and CCO runs of this corner"]
close $channel

# Icarus runs of the model with this corner's parameters
proc icarus {name sources args} {
    global root folder
    set image [file join $folder $name.vvp]
    set paths [lmap source $sources {file join $root $source}]
    exec iverilog -g2012 -DLIARRA_MODEL_FIT -I $folder -o $image {*}$paths 2>@1
    set output [exec vvp -n $image {*}$args 2>@1]
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    close $channel
    if {[regexp -line {^.*(error|Error|ERROR).*$} $output line]} {
        error "$name: $line"
    }
    return $output
}

set output [icarus model_rates {model/liarra_model_rates_tb.sv model/liarra_model.sv} +vdd=$vdd]
if {![regexp -line {^rates done$} $output]} {
    error "model_rates stopped before its last rate"
}
set rates [::liarra::model::rates $output]
if {[dict size $rates] != ([string equal [format %g $vdd] 1.2] ? 64 : 128)} {
    error "model_rates gave [dict size $rates] rates"
}

# the same trim on the model
set trim [::liarra::trim_search [list ::liarra::model::energy $rates 1.2] 0.175]
set code [dict get $trim code]
puts "trim of the model at 1.2 V and COARSE = 3, code and energy: [dict get $trim tried]"
puts "fine_code = $code"
puts [format "model_ea_ev = %.5f" [::liarra::model::energy $rates $vdd $code]]

# stepped history through the logic
set steps_file [file join $folder model_history_steps.txt]
set channel [open $steps_file w]
foreach step $steps {
    puts $channel "[dict get $step intervals] [dict get $step temp_c]"
}
close $channel
set output [icarus model_history {model/liarra_model_history_tb.sv model/liarra_model.sv rtl/liarra_logic.sv} \
    +vdd=$vdd +fine=$code +power=$power +steps=$steps_file]
if {![regexp -line {^flags (\S+) (\S+)$} $output -> saturated overrun]} {
    error "model_history stopped before its last interval"
}
if {$saturated ne "0" || $overrun ne "0"} {
    error "model_history: saturated $saturated, overrun $overrun"
}
set records [::liarra::model::history_records $output]
set doses [::liarra::step_doses $steps [lmap record $records {lrange $record 0 1}]]
foreach step $steps dose $doses {
    puts [format "dose at %g C over %d intervals: %s" [dict get $step temp_c] [dict get $step intervals] $dose]
}
set fit [::liarra::dose_energy $steps $doses]

# against the dose reference at the model's own rate and energy
set count_ref [expr {[::liarra::model::rate $rates $vdd 27 $code] * $::liarra::interval_s}]
set reference [::liarra::dose_expected $steps [::liarra::model::energy $rates $vdd $code] $power $count_ref]
set dose [::tcl::mathop::+ {*}$doses]
puts "power = $power"
puts "dose = $dose"
puts [format "dose_reference = %.6g" $reference]
puts [format "dose_reference_error_pct = %.3f" [expr {100.0 * ($dose / $reference - 1.0)}]]
puts [format "dose_departure_pct = %.3f" [dict get $fit departure_pct]]
puts "source of dose_ea_ev: model"
puts "source of freq_error_pct: model against the chain"
puts [format "dose_ea_ev = %.5f" [dict get $fit ea_ev]]

# the transistor chain with the extracted core, at the model's code
set model_hz [::liarra::model::rate $rates $vdd $temp $code]
set chain_hz [::liarra::chain::frequency $temp $vdd $code 3]
puts [format "model_khz = %.4f" [expr {$model_hz / 1e3}]]
puts [format "chain_khz = %.4f" [expr {$chain_hz / 1e3}]]
puts [format "freq_error_pct = %.3f" [::liarra::model::frequency_error $model_hz $chain_hz]]
puts "repeated_runs = $::liarra::chain::repeated"
