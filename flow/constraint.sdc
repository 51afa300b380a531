# Band search timing constraints, sky130hd

current_design vco_band_search

set clk_period 31.25
set fb_period 6.25
set port_share 0.3

# clocks
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name fb -period $fb_period [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# drive, load and derate
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# clk-domain ports
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {start target[*] window[*]}]
set outputs [all_outputs]
set_input_delay {*}$outside -max [expr {$port_share * $clk_period}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {$port_share * $clk_period}] $outputs
set_output_delay {*}$outside -min 0 $outputs

# rst_n is asserted asynchronously and released through a two-stage synchroniser in each domain,
# so its paths keep a bound of one fb period and no hold check.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $fb_period
set_false_path -hold -from [get_ports rst_n]

# clk and fb cross only through two-flop synchronisers and a count bus held still while it is
# read. Each crossing keeps a bound of one fb period and no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb] $fb_period
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk] $fb_period
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk]
