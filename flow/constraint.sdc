# Stohold controller constraints

set period 40.0

# Clocks
create_clock -name clk_ref -period $period [get_ports clk_ref]

# Every fb register takes the falling edge, and the PFD reads pfd_en at the
# next rising edge, so the low phase is the window. It is set to the
# divider's shortest, 40 % of the period.
create_clock -name clk_fb -period $period -waveform [list 0 [expr {0.6 * $period}]] [get_ports clk_fb]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The two domains cross only through the controller's own synchronisers and
# the holdover toggle, which is sampled away from the reference edge in lock.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_fb]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [get_ports {n[*] rst_n}]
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
