# checks make's arguments before anything runs: tclsh tcl/arguments.tcl NAME=VALUE ...
set corners {tt ss ff}
set problems {}
foreach argument $argv {
    lassign [split $argument =] name value
    switch -- $name {
        CORNER {
            if {$value ni $corners} {
                lappend problems "CORNER=$value is not a corner; allowed: [join $corners {, }]"
            }
        }
        CODE {
            if {![string is integer -strict $value] || $value < 0 || $value > 15} {
                lappend problems "CODE=$value is not a fine code; allowed: whole numbers 0 to 15"
            }
        }
        COARSE {
            if {![string is integer -strict $value] || $value < 0 || $value > 3} {
                lappend problems "COARSE=$value is not a coarse setting; allowed: whole numbers 0 to 3"
            }
        }
        VDD {
            if {![string is double -strict $value] || $value <= 0 || $value > 1.5} {
                lappend problems "VDD=$value is not a supply; allowed: numbers above 0 up to 1.5 (V), specified 1.08 to 1.32"
            }
        }
        TEMP {
            if {![string is double -strict $value] || $value < -55 || $value > 125} {
                lappend problems "TEMP=$value is not a temperature; allowed: numbers from -55 to 125 (C), specified -40 to 85"
            }
        }
        N {
            if {$value ni {1 2 4}} {
                lappend problems "N=$value is not a power of the dose; allowed: 1, 2 or 4"
            }
        }
        HISTORY {
            set root [file dirname [file dirname [file normalize [info script]]]]
            source [file join $root tcl liarra.tcl]
            if {[catch {::liarra::read_history [file join $root $value]} problem]} {
                lappend problems "HISTORY=$value is not a temperature history: $problem"
            }
        }
        default {
            lappend problems "unknown argument $name"
        }
    }
}
if {[llength $problems]} {
    puts stderr [join $problems "\n"]
    exit 2
}
