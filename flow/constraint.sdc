# ============================================================================
# constraint.sdc       Timing constraints of dt_logic
# ============================================================================

# Clock ----------------------------------------------------------------------

set clk_period 8.138
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.10 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# The macro's one sg13g2_buf_8 drives this port and the whole latch row of
# the cell array, so its edge is slower than the buffer alone would give.
set_input_transition 0.15 [get_ports CLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate ---------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Inputs ---------------------------------------------------------------------

# WORD and the release of RST_N come from registers of the chip's core on the
# same clock. The core keeps half the period for its own logic and wiring,
# and its fastest path is taken as 0.1 ns after the edge at this port.
set inputs [all_inputs -no_clocks]
set_input_delay -max 4.0 -clock CLK $inputs
set_input_delay -min 0.1 -clock CLK $inputs
set_input_transition 0.20 $inputs

# DEM is a static strap, set before reset is released and left alone while
# the clock runs, so no path from it is timed. A change with the clock
# running may leave the registers with a mix of both modes for one clock,
# and any pointer value, 31 included, is back within 0 to 30 after the next
# edge.
set_false_path -from [get_ports DEM]

# Outputs --------------------------------------------------------------------

# THERM feeds the 31 latches of the cell array, which take CLK from the same
# buffer as this port and capture on the next edge. The 1.5 ns covers the
# lines across the macro and the latch setup. The negative minimum holds each
# line for 0.3 ns after the edge, for the array's clock spine, the latch hold
# time and 50 ps of margin.
set_output_delay -max  1.5 -clock CLK [all_outputs]
set_output_delay -min -0.3 -clock CLK [all_outputs]
set_load 0.02 [all_outputs]
