set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]

set work [file join $root build flow]
set base ihp-sg13g2/liarra_logic/base
set route [::liarra::flow_route_violations \
    [file join $work logs $base 5_2_route.log] [file join $work reports $base 5_route_drc.rpt]]
set slack [::liarra::flow_slack [file join $work liarra_logic_timing.rpt]]

puts "source: routed logic, stock OpenROAD flow"
foreach name {drc antenna route_violations} {
    puts [format "%s = %d" [string map {drc drc_violations antenna antenna_violations} $name] \
        [dict get $route $name]]
}
foreach {name value} $slack {
    puts [format "%s = %.4f" $name $value]
}
