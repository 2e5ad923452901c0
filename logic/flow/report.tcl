# Worst slack of the routed logic at each corner, with the flow's own
# extraction, and its netlist with every filler for the supply-current testbench.
set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

set channel [open $::env(FLOW_TIMING) w]
foreach corner {slow fast} {
  puts $channel "corner $corner"
  foreach side {max min} {
    puts $channel [format "worst slack %s %.4f" $side [expr {[sta::worst_slack_scene $corner $side] * 1e9}]]
  }
}
close $channel

foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -format end -group_path_count 2
  report_checks -scenes $corner -path_delay min -format end -group_path_count 2
}

write_verilog $::env(FLOW_NETLIST)
