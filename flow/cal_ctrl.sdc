# ----------------------------------------------------------------------------
# cal_ctrl.sdc    timing constraints of cal_ctrl at 50 MHz
# ----------------------------------------------------------------------------

current_design cal_ctrl

# ============================================================================
# Clock
# ============================================================================
set period 20.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ============================================================================
# Derate
# ============================================================================
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ============================================================================
# Ports
# ============================================================================
# Every input is driven by a standard cell of the PDK on the same 1.8 V
# supply and clock. It arrives 0.2 ns after the clock at the earliest (a
# clock-to-q at the fast corner) and 4 ns at the latest (a fifth of the
# period), and the cells that the outputs drive take the same 4 ns.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

set_input_delay  -clock clk -max 4.0 $inputs
set_input_delay  -clock clk -min 0.2 $inputs
set_output_delay -clock clk -max 4.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
