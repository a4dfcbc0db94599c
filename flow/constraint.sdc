# ----------------------------------------------------------------------------
# constraint.sdc      Timing constraints of the sequencer
# ----------------------------------------------------------------------------

current_design sequencer

# ---- clock --------------------------------------------------------------------------
# 6.0 us is 167 kHz, above the fastest ring the specification allows (150 kHz).

set clock_period 6000.0
set io_fraction  0.2

create_clock -name clk_ring -period $clock_period [get_ports clk_ring]
set_clock_uncertainty -setup 1.0 [get_clocks clk_ring]
set_clock_transition  0.3 [get_clocks clk_ring]

# ---- ports --------------------------------------------------------------------------
# run_l comes from the down-shifter, which also releases the ring, so it is
# timed against clk_ring for the reset recovery and removal checks. The output
# delay on clk_gated times the latch output through the clock gate as data.

set_input_delay  [expr {$clock_period * $io_fraction}] -clock clk_ring [get_ports run_l]
set_input_transition 0.3 [get_ports run_l]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk_ring [all_outputs]
set_load 0.01 [all_outputs]

# ---- derate -------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
