# ---------------------------------------------------------------------------
# ctrl.sdc  decoder constraints at 50 MHz
# ---------------------------------------------------------------------------

current_design ctrl

# The platform reads clk_period from this file for synthesis.
set clk_period 20.0
set io_delay   4.0

# ---- clock ----------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition  0.2 [get_clocks clk]

# ---- inputs and outputs ---------------------------------------------------
set_input_delay  -max $io_delay -clock clk [all_inputs -no_clocks]
# Inputs may change right after the edge that launches them, so their hold
# is timed with no external delay.
set_input_delay  -min 0.0 -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
# Each output drives one level shifter input, about 20 fF of gate.
set_load 0.03 [all_outputs]

# ---- derate ---------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
