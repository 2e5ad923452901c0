namespace eval ::liarra {}

# supply current over one interval, from the analog chain's average current
# and the logic's charge per clk_sys cycle, per CCO period and in leakage
proc ::liarra::idd_combine {terms} {
    set names {idd_analog_ua logic_leak_ua logic_sys_fc logic_cco_fc logic_burst_fc
        cco_hz sys_hz interval_cycles burst_cycles}
    foreach name $names {
        if {![dict exists $terms $name]} {
            error "supply current: no $name"
        }
        set value [dict get $terms $name]
        if {![string is double -strict $value] || $value < 0 || $value != $value || $value == Inf} {
            error "supply current: $name is '$value', not a number of at least 0"
        }
        set $name [expr {double($value)}]
    }
    foreach name {cco_hz sys_hz interval_cycles} {
        if {[set $name] <= 0} {
            error "supply current: $name is 0"
        }
    }
    if {$burst_cycles > $interval_cycles} {
        error "supply current: a burst of $burst_cycles cycles in an interval of $interval_cycles"
    }

    # CCO edges keep arriving through the burst
    set interval_s [expr {$interval_cycles / $sys_hz}]
    set cco_per_cycle [expr {$cco_hz / $sys_hz}]
    set idle_fc [expr {$logic_sys_fc + $cco_per_cycle * $logic_cco_fc}]
    set burst_fc [expr {$logic_burst_fc + $cco_per_cycle * $logic_cco_fc}]
    set charge_fc [expr {($interval_cycles - $burst_cycles) * $idle_fc + $burst_cycles * $burst_fc}]
    set logic_ua [expr {$logic_leak_ua + $charge_fc * 1e-15 / $interval_s * 1e6}]

    dict create idd_analog_ua $idd_analog_ua logic_leak_ua $logic_leak_ua \
        logic_idle_fc $idle_fc logic_burst_fc $burst_fc \
        cco_edges [expr {round($cco_hz * $interval_s)}] \
        logic_ua $logic_ua idd_ua [expr {$idd_analog_ua + $logic_ua}]
}

# figures printed as "name = number" in an ngspice log
proc ::liarra::log_figures {output names} {
    set figures [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $output]
        if {[llength $values] == 0} {
            error "no figure $name in the log"
        }
        set value [lindex $values end]
        if {![string is double -strict $value]} {
            error "figure $name is '$value', not a number"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}
