# block testbenches that cover design-review findings O1, O2, B3 and C5
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# bench, corner, temperatures, figure, comparison, bound
set checks {}
foreach corner {tt ss ff} {
    foreach coarse {3 2 1 0} {
        foreach margin {m1 m4 tail vx od} {
            lappend checks divider $corner {} ${margin}_c${coarse}_margin_ut >= 0
        }
    }
}
foreach corner {tt ss ff} {
    lappend checks sensor $corner {} id1_na > 0 sensor $corner {} id2_na > 0
}
lappend checks cco tt {} edge_ns <= 100 cco tt {} ibuf_na > 0

set passed 0
set failed 0
set runs [dict create]
foreach {bench corner at figure comparison bound} $checks {
    set key [list $bench $corner $at]
    if {![dict exists $runs $key]} {
        set command [list signoff sim signoff/liarra.toml $bench --corner $corner --samples 0]
        foreach setting $at {
            lappend command --at $setting
        }
        set figures [dict create]
        if {[catch {exec {*}$command 2>@1} output]} {
            puts "$bench at $corner $at did not run:\n$output"
        }
        # the summary line is cut short, so the figures come from the run's own log
        foreach log [glob -nocomplain build/signoff/liarra.sim.$bench/spec/$bench/*/run.log] {
            set channel [open $log r]
            foreach line [split [read $channel] "\n"] {
                if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
                    dict set figures $name $value
                }
            }
            close $channel
        }
        puts "$bench $corner $at: $figures"
        dict set runs $key $figures
    }
    set figures [dict get $runs $key]
    if {![dict exists $figures $figure]} {
        incr failed
        puts "FAIL $bench $corner $at: no figure $figure"
    } elseif {![string is double -strict [dict get $figures $figure]]} {
        incr failed
        puts "FAIL $bench $corner $at: $figure is '[dict get $figures $figure]'"
    } elseif {[expr [list [dict get $figures $figure] $comparison $bound]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $bench $corner $at: $figure = [dict get $figures $figure], not $comparison $bound"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
