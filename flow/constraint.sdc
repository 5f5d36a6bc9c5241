# ==============================================================================
# constraint.sdc  sequencer core timing, 10 MHz bench clock
# ==============================================================================
current_design sequencer_core

set clk_period 100

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
# Every output drives a kit buffer ahead of its level shifter.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Bench and tester inputs
# ------------------------------------------------------------------------------
set bench_inputs [get_ports {start test rst_n}]
set_input_delay -clock clk -max 30 $bench_inputs
set_input_delay -clock clk -min 2  $bench_inputs

# ready changes at any time against clk and feeds only the first flop of a
# two-flop synchroniser, so a setup or hold check on it means nothing. Its path
# into that flop is held short by a max delay instead, and its hold check is
# dropped.
set_input_delay -clock clk 0 [get_ports ready]
set_max_delay 5 -ignore_clock_latency -from [get_ports ready]
set_false_path -hold -from [get_ports ready]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# 20 ns of the cycle is left for the kit buffer, the level shifter and the
# switch it drives.
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0  [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
