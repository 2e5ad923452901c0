# periods that approach 1 ms as 1 + a*exp(-t/tau), from an event at 5 ms
proc approaching_edges {start ratio tau count} {
    set edges [list $start]
    set time $start
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$time + 1e-3 * (1 + $ratio * exp(-($time - $start) / $tau))}]
        lappend edges $time
    }
    return $edges
}
set slow [approaching_edges 5e-3 0.5 20e-3 400]
set fast [approaching_edges 5e-3 -0.5 20e-3 400]

# 20 ms * ln(0.5 / 0.01) is 78.2 ms, within one period
check_near "settling of a slow start to 1%" {
    dict get [::liarra::settling_time $slow 5e-3 0.01] time
} 78.2e-3 1.2e-3
check_near "settling of a fast start to 1%" {
    dict get [::liarra::settling_time $fast 5e-3 0.01] time
} 78.2e-3 1.2e-3
check_near "settling to 2% is shorter by tau ln 2" {
    dict get [::liarra::settling_time $slow 5e-3 0.02] time
} 64.4e-3 1.2e-3
check_near "settled period" {dict get [::liarra::settling_time $slow 5e-3 0.01] period} 1e-3 1e-8
check_near "time counts from the event" {
    dict get [::liarra::settling_time $slow 25e-3 0.01] time
} 58.2e-3 1.2e-3
check_near "a settled train settles at its event" {
    dict get [::liarra::settling_time [approaching_edges 0 0 1 40] 2e-3 0.01] time
} 0 1e-12

check_error "a train still moving fails" {::liarra::settling_time [lrange $slow 0 60] 5e-3 0.01} "*not settled*"
check_error "too few edges fail" {::liarra::settling_time [lrange $slow 0 10] 5e-3 0.01} "*needed*"
check_error "a garbled edge fails" {::liarra::settling_time [lreplace $slow 3 3 x] 5e-3 0.01} "*not a number*"
check_error "edges out of order fail" {::liarra::settling_time [lreverse $slow] 5e-3 0.01} "*out of order*"
check_error "a tolerance of zero fails" {::liarra::settling_time $slow 5e-3 0} "*positive*"

# a ring whose period runs from 10 us to 11 us over 100 periods
proc drifting_edges {count first last} {
    set edges {}
    set time 0
    for {set index 0} {$index <= $count} {incr index} {
        lappend edges $time
        set time [expr {$time + $first + ($last - $first) * $index / double($count - 1)}]
    }
    return $edges
}
set drifting [drifting_edges 100 10e-6 11e-6]
check_near "period at the start of a window" {
    dict get [::liarra::window_periods $drifting -1e-9 1.1e-3] start
} 10.02e-6 1e-9
check_near "period at the end of a window" {
    dict get [::liarra::window_periods $drifting -1e-9 1.1e-3] end
} 10.98e-6 1e-9
check_near "a drifting ring moves about 9.6% over its window" {
    dict get [::liarra::window_periods $drifting -1e-9 1.1e-3] change_pct
} 9.58 0.01
check_near "a steady ring does not move" {
    dict get [::liarra::window_periods [drifting_edges 100 37e-6 37e-6] -1e-9 4e-3] change_pct
} 0 1e-9
check_near "edges outside the window are left out" {
    dict get [::liarra::window_periods $drifting 0.5e-3 1.1e-3] start
} [expr {10e-6 + 1e-6 * 50 / 99.0 + 2e-6 / 99.0}] 2e-8
check_error "a window with too few edges fails" {
    ::liarra::window_periods $drifting 0 50e-6
} "*edges between*needed*"
check_error "a garbled edge fails" {::liarra::window_periods {1e-5 x 3e-5} 0 1} "*not a number*"
check_error "edges out of order fail" {
    ::liarra::window_periods [concat $drifting {1e-6}] 0 1
} "*out of order*"
