# clock buffers between each clock pin and its flip-flops
# A small root buffer keeps the load on the pin to one gate, and leaves of
# at most 32 clock pins give edges of well under 1 ns. Without them a 20 ns
# clk_sys edge reaches every flip-flop and its crowbar current dominates the
# logic's supply current.
lassign $argv top root_cell leaf_cell fanout
set clocks [lrange $argv 4 end]

yosys cd $top
foreach clock $clocks {
    set listing [yosys tee -q -s result.string select -list w:$clock %co1:+\[CLK\] t:sg13g2_* %i]
    set sinks [lsort [split [string trim $listing] "\n"]]
    if {[llength $sinks] == 0} {
        error "clock_tree.tcl: no clock pin on $clock"
    }

    # every sink on a leaf, every leaf on the root, each link a plain
    # connection that insbuf turns into its buffer
    set root ${clock}_root
    yosys add -wire $root 1
    set leaves [expr {([llength $sinks] + $fanout - 1) / $fanout}]
    set share [expr {([llength $sinks] + $leaves - 1) / $leaves}]
    for {set leaf 0} {$leaf < $leaves} {incr leaf} {
        set net ${clock}_leaf$leaf
        yosys add -wire $net 1
        foreach sink [lrange $sinks [expr {$leaf * $share}] [expr {($leaf + 1) * $share - 1}]] {
            yosys connect -port [lindex [split $sink /] end] CLK $net
        }
        yosys connect -nomap -set $net $root
        yosys insbuf -buf $leaf_cell A X w:$net
    }
    yosys connect -nomap -set $root $clock
    yosys insbuf -buf $root_cell A X w:$root
    puts "clock_tree: $clock, [llength $sinks] clock pins, $leaves leaf buffers"
}
yosys cd ..
