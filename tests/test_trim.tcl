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
