# Magic gives every finger its own transistor, which makes a chain transient
# about five times slower. Fingers in parallel become one device with ng
# fingers here, and shorted dummies are dropped. A dummy with both sides on a
# signal net stays, merged only with the dummies of that net.

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl waves.tcl]

lassign $argv source target
set channel [open $source r]
set lines [split [read $channel] "\n"]
close $channel

set out {}
set groups [dict create]
foreach line $lines {
    if {![regexp {^X\S*\s} $line]} {
        if {[string match .ends* $line]} {
            set index 0
            dict for {key group} $groups {
                lassign $key drain gate source bulk model l w
                dict with group {
                    lappend out [format "XF%d %s %s %s %s %s w=%.6g l=%.6g ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g pre_layout=0" \
                        [incr index] $drain $gate $source $bulk $model [expr {$w * $count}] $l $count $ad $as $pd $ps]
                }
            }
            set groups [dict create]
        }
        lappend out $line
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    lassign [lrange $words 1 5] drain gate source bulk model
    if {$drain eq $gate && $gate eq $source} continue
    set size [dict create]
    foreach pair [lrange $words 6 end] {
        lassign [split $pair =] name number
        dict set size $name $number
    }

    # Magic records the junction of only one side of a device whose sides
    # share a net, and gives the other the node's whole area or nothing, so
    # both sides take the recorded one
    if {$drain eq $source} {
        set sides {}
        foreach {area perimeter} {as ps ad pd} {
            set value [::liarra::spice_number [dict get $size $area]]
            if {$value > 0} {lappend sides [list $value [dict get $size $perimeter]]}
        }
        lassign [lindex [lsort -real -index 0 $sides] 0] area perimeter
        dict set size as $area
        dict set size ad $area
        dict set size ps $perimeter
        dict set size pd $perimeter
    }

    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        dict with size {lassign [list $as $ad $ps $pd] ad as pd ps}
    }
    set key [list $drain $gate $source $bulk $model [::liarra::spice_number [dict get $size l]] [::liarra::spice_number [dict get $size w]]]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    }
    dict with groups $key {
        incr count
        foreach name {ad as pd ps} {set $name [expr {[set $name] + [::liarra::spice_number [dict get $size $name]]}]}
    }
}

set channel [open $target w]
puts -nonewline $channel [join $out "\n"]
close $channel
