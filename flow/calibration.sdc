# ==============================================================================
# calibration.sdc   Timing constraints of the calibration logic
# ==============================================================================

set clk_period   125.0

# Fastest calibrated spike rate, 6 MHz in the stretch range (3 MHz specified)
set spike_period 166.6

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk   -period $clk_period [get_ports clk]

# The spike clocks its own toggle flop, which reaches clk only through the
# two-stage synchroniser, so the two clocks are asynchronous.
create_clock -name spike -period $spike_period [get_ports spike]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks spike]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_input_delay  [expr {0.2 * $clk_period}] -clock clk [get_ports rst_n]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {cal trim[*] done}]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
