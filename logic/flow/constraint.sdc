current_design liarra_logic

# 32.768 kHz from the host
set clk_period 30517.578
create_clock -name clk_sys -period $clk_period [get_ports clk_sys]

# The CCO runs at most about 200 kHz at any corner. Its clock is timed at
# twice that rate.
set cco_period 2500
create_clock -name clk_cco -period $cco_period [get_ports clk_cco]

# The Gray count is sampled by a two-flop synchroniser in clk_sys. Its bits
# must arrive within one CCO period of each other, so the crossing keeps a
# bound on its data path, and it has no hold relation.
set_max_delay -ignore_clock_latency -from [get_clocks clk_cco] -to [get_clocks clk_sys] $cco_period
set_false_path -hold -from [get_clocks clk_cco] -to [get_clocks clk_sys]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# TICK is synchronised, RST_N releases through synchronisers, and NSEL and
# COARSE are held settings, all asynchronous to both clocks. They keep a
# bound and no hold check.
set asynchronous [get_ports {tick rst_n nsel[*] coarse[*]}]
set_max_delay 20 -from $asynchronous
set_false_path -hold -from $asynchronous

# the host reads the word on clk_sys
set host_outputs [get_ports {acc[*] count[*] saturated overrun}]
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk_sys $host_outputs
set_output_delay -min 0 -clock clk_sys $host_outputs

# the ladder's setting is static and has no clock on the analog side
set_max_delay 20 -to [get_ports {coarse_out[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
