#===============================================================================
# sequencer.sdc  Interface timing of the wake-up sequencer
#===============================================================================
current_design sequencer

set period 48.83

#-------------------------------------------------------------------------------
# Clock
#-------------------------------------------------------------------------------
# clk rises in the middle of phi1
create_clock -name clk -period $period [get_ports clk]

#-------------------------------------------------------------------------------
# Inputs
#-------------------------------------------------------------------------------
# bit_d leaves the comparator's latch 0.7 ns after phi1 rises, 11 ns before
# the clk edge that registers it.
set_input_delay [expr {$period - 11.0}] -clock clk [get_ports bit_d]

# pd is the asynchronous reset. Its release may come as little as 1 ns before
# the first clk edge (the near end of the README's window), so the recovery
# of every flip-flop is timed against that edge.
set_input_delay [expr {$period - 1.0}] -clock clk [get_ports pd]

#-------------------------------------------------------------------------------
# Outputs
#-------------------------------------------------------------------------------
# int_reset must reach the analog phase gate within 10 ns of the clk edge,
# before phi1 falls (project row shifter_delay).
set_output_delay [expr {$period - 10.0}] -clock clk [get_ports int_reset]

# ready and dout go to the chip's own registers, with half a period for wiring
set_output_delay [expr {$period / 2}] -clock clk [get_ports {ready dout}]

#-------------------------------------------------------------------------------
# Derate
#-------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
