lassign $argv kit spice verilog

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# kit pin order
foreach line [split [slurp $kit] "\n"] {
    if {[regexp -nocase {^\.subckt\s+(sg13g2_\w+)\s+(.*)$} $line -> cell pins]} {
        set order($cell) [regexp -all -inline {\S+} $pins]
    }
}

# named connections
set named [dict create]
set pattern {(sg13g2_\w+)\s+\S+\s*\(([^;]*)\);}
foreach {match cell body} [regexp -all -inline $pattern [slurp $verilog]] {
    set pairs {}
    foreach {all pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $body] {
        set net [string map {1'h1 VDD 1'h0 VSS} [string trim $net]]
        lappend pairs "$pin=$net"
    }
    dict incr named "$cell [lsort $pairs]"
}

# positional connections
set positional [dict create]
set instances 0
set mismatches 0
foreach line [split [slurp $spice] "\n"] {
    if {![string match X* $line]} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    set cell [lindex $words end]
    set nets [lrange $words 1 end-1]
    incr instances
    if {![info exists order($cell)] || [llength $order($cell)] != [llength $nets]} {
        puts "pin count differs: $line"
        incr mismatches
        continue
    }
    set pairs {}
    foreach pin $order($cell) net $nets {
        lappend pairs "$pin=$net"
    }
    dict incr positional "$cell [lsort $pairs]"
}

# each positional instance, read through the kit's pin order, must have a
# named twin with the same nets
foreach key [lsort -unique [concat [dict keys $named] [dict keys $positional]]] {
    set a [expr {[dict exists $named $key] ? [dict get $named $key] : 0}]
    set b [expr {[dict exists $positional $key] ? [dict get $positional $key] : 0}]
    if {$a != $b} {
        puts "differs: $key"
        incr mismatches [expr {abs($a - $b)}]
    }
}

puts "instances = $instances"
puts "pin_order_mismatches = $mismatches"
exit [expr {$mismatches != 0 || $instances == 0}]
