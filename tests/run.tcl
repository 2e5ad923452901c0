set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
set cases [file join $root tests cases]
set passed 0
set failed 0

proc outcome {name ok detail} {
    if {$ok} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: $detail"
    }
}

proc check {name script expected} {
    if {[catch {uplevel 1 $script} result]} {
        outcome $name 0 "error: $result"
    } else {
        outcome $name [expr {$result eq $expected}] "got '$result', expected '$expected'"
    }
}

proc check_near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} result]} {
        outcome $name 0 "error: $result"
    } else {
        outcome $name [expr {abs($result - $expected) <= $tolerance}] "got $result, expected $expected within $tolerance"
    }
}

proc check_error {name script pattern} {
    if {[catch {uplevel 1 $script} result]} {
        outcome $name [string match -nocase $pattern $result] "wrong error '$result'"
    } else {
        outcome $name 0 "no error, returned '$result'"
    }
}

foreach test [lsort [glob [file join $root tests test_*.tcl]]] {
    if {[catch {source $test} problem]} {
        outcome [file tail $test] 0 "stopped: $problem"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
