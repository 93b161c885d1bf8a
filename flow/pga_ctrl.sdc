# ==============================================================================
# pga_ctrl.sdc    Timing constraints of the gain decoder
# ==============================================================================

current_design pga_ctrl

# ------------------------------------------------------------------------------
# Virtual clock
# ------------------------------------------------------------------------------

# The decoder has no clock. The gain pins are static, and a virtual clock with
# input and output budgets makes every path from a gain pin to a select timed.
set clk_period 20.0
set io_delay   [expr {0.2 * $clk_period}]

create_clock -name vclk -period $clk_period

set_input_delay  $io_delay -clock vclk [all_inputs]
set_output_delay $io_delay -clock vclk [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
