# Stohold controller constraints

set period 40.0

# Clocks
create_clock -name clk_ref -period $period [get_ports clk_ref]

# Every fb register takes the falling edge, and the PFD reads pfd_en at the
# next rising edge, so the low phase is the window. It is set to the
# divider's shortest, 40 % of the period.
create_clock -name clk_fb -period $period -waveform [list 0 [expr {0.6 * $period}]] [get_ports clk_fb]

# The prescaler's state steps once a ring period, so pre[1] runs at a quarter
# of the ring, up to 215 MHz at the top band with vctrl at the supply. Its
# counters take both edges.
set ring_period [expr {1000.0 / (4 * 215)}]
create_clock -name clk_pre -period [expr {4 * $ring_period}] [get_ports {pre[1]}]
set_input_delay -clock clk_pre 0 [get_ports {pre[0]}]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The reference and fb domains cross only through the controller's own
# synchronisers and the holdover count, which is sampled away from the
# reference edge in lock.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_fb]

# The reference domain reads the prescaler's state beside a count that last
# changed two ring periods before that state began, so every path from the
# prescaler domain into it must arrive within two ring periods of pre[1]'s
# edge. Clock groups would override the limit, so the other crossings are
# false paths.
set_max_delay [expr {2 * $ring_period}] -from [get_clocks clk_pre] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_pre] -to [get_clocks clk_ref]
set_false_path -from [get_clocks clk_ref] -to [get_clocks clk_pre]
set_false_path -from [get_clocks clk_fb] -to [get_clocks clk_pre]
set_false_path -from [get_clocks clk_pre] -to [get_clocks clk_fb]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [get_ports {n[*] rst_n pre[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# Port budgets
set budget [expr {0.2 * $period}]
set_input_delay -clock clk_ref -max $budget [get_ports {n[*]}]
set_input_delay -clock clk_ref -min 0 [get_ports {n[*]}]
set_output_delay -clock clk_ref -max $budget [all_outputs]
set_output_delay -clock clk_ref -min 0 [all_outputs]
set fb_outputs [get_ports {pfd_en comp_en lock lim holdover}]
set_output_delay -clock clk_fb -max $budget -add_delay $fb_outputs
set_output_delay -clock clk_fb -min 0 -add_delay $fb_outputs

# The reset is released through a two-stage synchroniser in each domain, so
# its own edge has no relation to either clock.
set_input_delay -clock clk_ref 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
