namespace eval ::liarra {}

# relative spread of a current averaged over one interval, from its one-sided
# noise density in A/sqrt(Hz); the average passes the density through
# sinc^2(pi f T), integrated by trapezoids over the given frequencies
proc ::liarra::interval_noise {frequencies densities current interval} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "interval noise: [llength $frequencies] frequencies against [llength $densities] densities"
    }
    if {![string is double -strict $current] || $current <= 0} {
        error "interval noise: current '$current' is not positive"
    }
    if {![string is double -strict $interval] || $interval <= 0} {
        error "interval noise: interval '$interval' is not positive"
    }
    set pi [expr {acos(-1)}]
    set weighted {}
    set previous -inf
    foreach frequency $frequencies density $densities {
        if {![string is double -strict $frequency] || ![string is double -strict $density] || $density < 0} {
            error "interval noise: ($frequency, $density) is not a frequency and a density"
        }
        if {$frequency <= $previous} {
            error "interval noise: frequencies out of order at $frequency Hz"
        }
        set previous $frequency
        set angle [expr {$pi * $frequency * $interval}]
        set sinc [expr {$angle == 0 ? 1.0 : sin($angle) / $angle}]
        lappend weighted [expr {$density ** 2 * $sinc ** 2}]
    }
    set variance 0.0
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set width [expr {[lindex $frequencies $index] - [lindex $frequencies $index-1]}]
        set variance [expr {$variance + 0.5 * $width * ([lindex $weighted $index] + [lindex $weighted $index-1])}]
    }
    expr {sqrt($variance) / $current}
}
