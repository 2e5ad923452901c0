proc route {log drc} {
    global cases
    ::liarra::flow_route_violations [file join $cases $log] [file join $cases $drc]
}

proc slack {report} {
    global cases
    ::liarra::flow_slack [file join $cases $report]
}

# routing: the last iteration's count and the last antenna check
check "clean route" {dict get [route flow_route_clean.txt flow_drc_clean.rpt] route_violations} 0
set left [route flow_route_left.txt flow_drc_left.rpt]
check "violations left by the router" {dict get $left drc} 2
check "antenna nets after the last repair" {dict get $left antenna} 1
check "routing and antenna together" {dict get $left route_violations} 3

check_error "report unlike the log" {route flow_route_clean.txt flow_drc_left.rpt} "*lists 2 violations where the route log counts 0*"
check_error "routing that did not finish" {route flow_route_unfinished.txt flow_drc_clean.rpt} "*did not finish*"
check_error "garbled violation count" {route flow_route_garbled.txt flow_drc_clean.rpt} "*unreadable line*none*"
check_error "no antenna check" {route flow_route_no_antenna.txt flow_drc_clean.rpt} "*no antenna check*"
check_error "garbled DRC report" {route flow_route_left.txt flow_drc_garbled.rpt} "*unreadable line 'violation list cut here'*"
check_error "missing route log" {route no_such.txt flow_drc_clean.rpt} "*route log*no such file*"
check_error "missing DRC report" {route flow_route_clean.txt no_such.rpt} "*DRC report*no such file*"

# slack: setup worst at slow and hold worst at fast, then the other way round
set figures [slack flow_timing.rpt]
check_near "setup, worst at the slow corner" {dict get $figures setup_slack_ns} 17.9584 1e-9
check_near "hold, worst at the fast corner" {dict get $figures hold_slack_ns} 0.1180 1e-9
check_near "hold at the slow corner" {dict get $figures hold_slack_slow_ns} 0.2784 1e-9
set figures [slack flow_timing_swapped.rpt]
check_near "setup, worst at the fast corner" {dict get $figures setup_slack_ns} 12.5 1e-9
check_near "negative hold at the slow corner" {dict get $figures hold_slack_ns} -0.042 1e-9

check_error "corner missing" {slack flow_timing_no_fast.rpt} "*no setup slack at corner fast*"
check_error "garbled slack" {slack flow_timing_garbled.rpt} "*'0.1180ns' is not a number*"
check_error "missing timing report" {slack no_such.rpt} "*timing report*no such file*"
