# dynamic power of the routed logic over one dumped interval, OpenSTA
read_liberty $::env(IDD_LIBERTY)
read_verilog $::env(IDD_NETLIST)
link_design liarra_logic

# clocks at the interval's own rates, so that no clock pin takes the
# timing constraint's faster period in place of its dumped activity
create_clock -name clk_sys -period $::env(IDD_SYS_PERIOD_NS) [get_ports clk_sys]
create_clock -name clk_cco -period $::env(IDD_CCO_PERIOD_NS) [get_ports clk_cco]
set_propagated_clock [all_clocks]
read_spef $::env(IDD_SPEF)
read_vcd -scope idd_activity/logic_routed $::env(IDD_VCD)
report_activity_annotation
report_power -digits 6
