# white noise averaged over T has a variance of density^2 / (2 T)
proc linear_grid {first last count} {
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [expr {$first + ($last - $first) * $index / ($count - 1.0)}]
    }
    return $points
}
set frequencies [linear_grid 0 2000 200001]
set white [lmap frequency $frequencies {expr {1e-12}}]
check_near "white noise over 40 ms" {
    ::liarra::interval_noise $frequencies $white 1e-9 40e-3
} [expr {1e-12 / sqrt(2 * 40e-3) / 1e-9}] 2e-4
check_near "white noise over 10 ms is twice the spread" {
    ::liarra::interval_noise $frequencies $white 1e-9 10e-3
} [expr {1e-12 / sqrt(2 * 10e-3) / 1e-9}] 4e-4

# noise only at multiples of 1/T averages away
set band [lmap frequency $frequencies {expr {abs($frequency - 50) < 0.05 ? 1e-12 : 0.0}}]
check_near "a line at twice 1/T averages away" {
    ::liarra::interval_noise $frequencies $band 1e-9 40e-3
} 0 1e-5

check_error "a zero current fails" {::liarra::interval_noise {1 2} {1 1} 0 40e-3} "*not positive*"
check_error "unequal lists fail" {::liarra::interval_noise {1 2 3} {1 1} 1e-9 40e-3} "*against*"
check_error "a garbled density fails" {::liarra::interval_noise {1 2} {1 x} 1e-9 40e-3} "*not a frequency*"
check_error "frequencies out of order fail" {::liarra::interval_noise {2 1} {1 1} 1e-9 40e-3} "*out of order*"
