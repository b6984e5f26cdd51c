# ==============================================================================
# calibration.sdc   Timing constraints of the calibration logic
# ==============================================================================

set clk_period   125.0

# Fastest spike rate: an overload of 130 uA spikes at about 78 MHz, so the
# spike toggles are timed at 100 MHz
set spike_period 10.0

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# The clock gate's output carries clk through the integrated gate cell, so it
# needs no clock of its own.
create_clock -name clk -period $clk_period [get_ports clk]

# Each spike clocks its own toggle flop, which reaches clk only through a
# two-stage synchroniser, so the three clocks are asynchronous.
create_clock -name spike_tx -period $spike_period [get_ports spike_tx]
create_clock -name spike_rx -period $spike_period [get_ports spike_rx]
set_clock_groups -asynchronous -group [get_clocks clk] \
    -group [get_clocks spike_tx] -group [get_clocks spike_rx]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_input_delay  [expr {0.2 * $clk_period}] -clock clk [get_ports {rst_n recal}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk \
    [get_ports {cal done trim_tx[*] trim_rx[*] range_tx range_rx}]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
