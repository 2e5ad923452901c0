set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl logicbench.tcl]

# strict: exit 1 on a failed check too, for make
set strict 0
foreach argument $argv {
    if {$argument ne "strict"} {
        puts stderr "logic bench: unknown argument '$argument'; allowed: strict"
        exit 2
    }
    set strict 1
}
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "logic bench: SIGNOFF_DIR is not set"
    exit 2
}
set folder [file normalize $env(SIGNOFF_DIR)]
file mkdir $folder

set rtl [file join $root rtl liarra_logic.sv]
set model [file join $root model liarra_model.sv]
set tests [file join $root tests logic]

# compile and run one testbench, its output kept in NAME.log
proc simulate {name sources} {
    set vvp [file join $::folder $name.vvp]
    set log [file join $::folder $name.log]
    file delete $vvp
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} text]} {
        set channel [open $log w]
        puts $channel $text
        close $channel
        regsub {\nchild process exited abnormally$} $text {} text
        error "$name does not compile:\n$text"
    }

    set status 0
    set here [pwd]
    cd $::folder
    if {[catch {exec vvp -n $vvp 2>@1} text options]} {
        set status [::liarra::child_status $options]
        regsub {\nchild process exited abnormally$} $text {} text
    }
    cd $here
    set channel [open $log w]
    puts $channel $text
    close $channel

    set shown 0
    foreach line [split $text \n] {
        if {[regexp {^(FAIL|FATAL|ERROR|VVP error|Error)} $line] && [incr shown] <= 20} {
            puts "$name: $line"
        }
    }
    list $text $status
}

set problems {}

if {[catch {
    lassign [simulate reset_tb [list $rtl [file join $tests reset_tb.sv]]] text status
    set unknown [::liarra::reset_figure $text $status]
} problem]} {
    lappend problems $problem
}

if {[catch {
    lassign [simulate logic_tb [list $rtl $model [file join $tests logic_tb.sv]]] text status
    set figures [::liarra::bench_figures $text $status]
} problem]} {
    lappend problems $problem
}

puts "source of failures: RTL with the model in Icarus"
puts "source of unknown_outputs: RTL in Icarus"
if {[info exists figures]} {
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
if {[info exists unknown]} {
    puts "unknown_outputs = $unknown"
}
if {[llength $problems]} {
    foreach problem $problems {
        puts stderr "logic bench: $problem"
    }
    exit 1
}

puts [::liarra::logic_summary [dict get $figures checks] [dict get $figures failures] $unknown]
exit [expr {$strict && ([dict get $figures failures] != 0 || $unknown != 0)}]
