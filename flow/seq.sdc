# ==================================================================================================
# seq.sdc: timing constraints of the wake-up sequencer, 32 MHz
# ==================================================================================================
# The flow reads this file at every step; the final report times the routed design with it at the
# slow and fast corners (CORNERS in flow/config.mk).
current_design seq

# ---- clock: 32 MHz from the radio's reference
set clk_period 31.25
set clk_io_pct 0.2
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition  0.15 [get_clocks clk]

# ---- inputs and outputs: a fifth of the period outside the block
# rst_n and en reach every flop's asynchronous clear (recovery and removal are timed against this
# budget); en is also synchronised by two flops. count is a static strap, timed as a bus all the same.
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock clk $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $non_clock_inputs
# pre and ready each drive a kit buffer (buf_4, inv_4, buf_2 in ip/seq.sp): a few fF and the route
set_load 0.02 [all_outputs]

# ---- on-chip variation: 5 % on every delay, late paths slower and early paths faster
set_timing_derate -late  1.05
set_timing_derate -early 0.95
