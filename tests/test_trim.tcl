# energy rises 4% a code from 0.15 eV at code 0, so 0.175 eV lies nearest code 4
proc geometric_energy {base code} {
    expr {$base * 1.04 ** $code}
}
check "trim picks the nearest code" {
    dict get [::liarra::trim_search {geometric_energy 0.15} 0.175] code
} 4
proc nearest_code {base target} {
    set best 0
    for {set code 1} {$code <= 15} {incr code} {
        if {abs([geometric_energy $base $code] - $target) < abs([geometric_energy $base $best] - $target)} {
            set best $code
        }
    }
    return $best
}
check "trim from above picks the nearest code" {
    dict get [::liarra::trim_search {geometric_energy 0.13} 0.175] code
} [nearest_code 0.13 0.175]
check "trim from below picks the nearest code" {
    dict get [::liarra::trim_search {geometric_energy 0.118} 0.175] code
} [nearest_code 0.118 0.175]
check "trim stops at the top code" {
    dict get [::liarra::trim_search {geometric_energy 0.08} 0.175] code
} 15
check "trim stops at the bottom code" {
    dict get [::liarra::trim_search {geometric_energy 0.30} 0.175] code
} 0
check "trim measures few codes" {
    expr {[dict size [dict get [::liarra::trim_search {geometric_energy 0.15} 0.175] tried]] <= 4}
} 1

# a predicted code that overshoots still walks to the nearest one
proc steep_energy {code} {
    expr {0.12 + 0.004 * $code}
}
check "trim walks past a wrong prediction" {
    dict get [::liarra::trim_search steep_energy 0.175] code
} 14

proc failing_energy {code} {
    return ""
}
check_error "trim refuses a missing energy" {::liarra::trim_search failing_energy 0.175} "*gave no energy*"

# trim deck rows of I_OUT = 1 nA exp(-Ea (1/kT - 1/kT27)) with Ea = 0.15 eV * 1.04^code
proc trim_row {code celsius} {
    set energy [expr {0.15 * 1.04 ** $code}]
    set current [expr {1e-9 * exp(-$energy / $::liarra::boltzmann_ev * (1.0 / ($celsius + 273.15) - 1.0 / 300.15))}]
    format "trim %d %g %.6E" $code $celsius $current
}
set temps {-40 0 27 85}
set rows {}
for {set code 0} {$code <= 15} {incr code} {
    foreach celsius $temps {
        lappend rows [trim_row $code $celsius]
    }
}
set log "Note: Starting dynamic gmin stepping\n[join $rows \n]\ntrim_wall_s = 9\n"
set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

check "trim rows give every code's four currents" {
    set currents [::liarra::trim_currents $log $temps $codes]
    list [dict size $currents] [llength [dict get $currents 15]]
} {16 4}
check "the DC trim picks the code nearest 0.175 eV" {
    dict get [::liarra::trim_nearest $temps [::liarra::trim_currents $log $temps $codes] 0.175] code
} 4
check_near "the DC trim's energy is its code's fit" {
    dict get [::liarra::trim_nearest $temps [::liarra::trim_currents $log $temps $codes] 0.175] ea_ev
} [expr {0.15 * 1.04 ** 4}] 1e-5
check "a part of the codes is read alone" {
    dict keys [::liarra::trim_currents $log $temps {7}]
} 7
check_error "a missing row fails the trim" {
    ::liarra::trim_currents [string map [list "[trim_row 9 27]\n" ""] $log] $temps $codes
} "*no current at code 9, 27 C*"
check_error "a garbled current fails the trim" {
    ::liarra::trim_currents [string map [list [trim_row 3 0] "trim 3 0 nan"] $log] $temps $codes
} "*not a code, a temperature and a current*"
check_error "a row given twice fails the trim" {
    ::liarra::trim_currents "$log[trim_row 5 85]\n" $temps $codes
} "*two currents at code 5, 85 C*"
check_error "a current that is not positive fails the trim" {
    ::liarra::trim_currents [string map [list [trim_row 2 -40] "trim 2 -40 -1.0E-12"] $log] $temps $codes
} "*not positive*"
check_error "an empty log fails the trim" {::liarra::trim_currents "" $temps $codes} "*no current at code 0*"
check_error "no codes give no trim" {::liarra::trim_nearest $temps {} 0.175} "*no code*"
