# figures from a deck's clock wave: tclsh benches/edges_post.tcl rate|startup WAVE STOP
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
lassign $argv mode file stop

set vdd $env(SIGNOFF_VDD)
set wave [::liarra::read_wrdata [file join $env(SIGNOFF_DIR) $file] $stop]
set signal [lindex [dict keys $wave] 1]
set edges [::liarra::rising_edges [dict get $wave time] [dict get $wave $signal] [expr {0.3 * $vdd}] [expr {0.7 * $vdd}]]

switch -- $mode {
    rate {
        # the first two edges belong to the start
        if {[llength $edges] < 6} {
            puts "oscillating = 0"
        } else {
            puts [format "freq_khz = %.5f" [expr {[::liarra::edge_frequency $edges 2] / 1e3}]]
            puts "oscillating = 1"
        }
    }
    startup {
        if {[llength $edges] < 8} {
            error "start-up: [llength $edges] edges in $stop s, eight needed"
        }
        set settled [expr {1.0 / [::liarra::edge_frequency $edges 4]}]
        set enable 1.005e-6
        puts [format "periods = %.4f" [expr {([lindex $edges 1] - $enable) / $settled}]]
    }
    default {
        error "unknown mode $mode"
    }
}
