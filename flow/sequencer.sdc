current_design sequencer

# Tile clock
set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Inputs from the tile's rising-edge logic
# rst_n is released by the tile's reset synchroniser, so it keeps its recovery
# and removal checks like the other inputs.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs

# Outputs to the level-down buffers
# Every output must settle within a tenth of the period after the edge that
# launched it, so that the phase table holds at the macro. rwl_en and float_en
# come from falling-edge flops, so their budget counts from the falling edge;
# against the rising edge they would be judged half a period late.
set budget [expr {0.1 * $period}]
set falling [get_ports {rwl_en float_en}]
set_load 0.02 [all_outputs]
set_output_delay -max [expr {$period - $budget}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_output_delay -max [expr {$period - $budget}] -clock clk -clock_fall $falling
set_output_delay -min 0 -clock clk -clock_fall $falling

# The state feeds the falling-edge flops of rwl_en and float_en in half a
# period. The timer takes that from the clock edges, so no exception is set.

set_timing_derate -early 0.95
set_timing_derate -late 1.05
