# figures from a deck's clock wave: tclsh benches/edges_post.tcl rate|startup WAVE STOP
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
lassign $argv mode file stop

set vdd $env(SIGNOFF_VDD)

# the deck's last tstop, as signoff appends its own parameters
if {$stop eq "tstop"} {
    set channel [open [file join $env(SIGNOFF_DIR) run.sp] r]
    set matches [regexp -all -inline -line {^\.param\s+tstop\s*=\s*(\S+)} [read $channel]]
    close $channel
    if {![llength $matches]} {
        error "the deck sets no tstop"
    }
    set stop [::liarra::spice_number [lindex $matches end]]
}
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
