# ==============================================================================
# constraint.sdc  Trim sequencer clock, ports and derates
# ==============================================================================

current_design hv_trimseq

# ---- Clock -------------------------------------------------------------------
# The tester clocks the search at 100 kHz (10 us). Closing at 50 ns leaves room
# for the logic at 0.9 V, which is slower than the 1.28 V Liberty.

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- Derates -----------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Ports -------------------------------------------------------------------
# Tester inputs settle within 10 ns of the edge and outputs are strobed 10 ns
# ahead of the next one, a fifth of the cycle each, to cover the tester's skew
# and pad path. The 0 ns minimums assume no hold time from the tester. DEC1 and
# DEC2 come from the comparators asynchronously and pass a flop first, so the
# same budget only bounds their path into it.

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $inputs
set_load 0.010 $outputs

set_input_delay  -clock clk -max 10.0 $inputs
set_input_delay  -clock clk -min  0.0 $inputs
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min  0.0 $outputs
