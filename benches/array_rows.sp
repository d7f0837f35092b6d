* sram_array rows: checkerboard then inverse on rows 0 and 15 at 2 MHz, drawn array with the periphery as schematic
.include $ROOT/circuits/sram_array.sp
.include $ROOT/circuits/level_down.sp
.include $ROOT/circuits/periphery_header.sp
.include $ROOT/circuits/row_decoder.sp
.include $ROOT/circuits/sleep_clamp.sp
.include $ROOT/circuits/write_driver.sp
.include $ROOT/circuits/read_column.sp
.include $ROOT/circuits/sram16x16.sp
.include $ROOT/benches/macro_rig.inc
.model driver d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/array_rows.vvp"] delay=20p

vsupply supply 0 {vdd}
rsupply supply vdd 10

.options klu bypass=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd rst_n sleep asleep strobe done unknown dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10
+ dout11 dout12 dout13 dout14 dout15 expected0 expected1 expected2 expected3 expected4 expected5 expected6
+ expected7 expected8 expected9 expected10 expected11 expected12 expected13 expected14 expected15
* No operating point: the sequencer outputs are unknown until the first clock edge, which left the
* whole periphery at mid-rail and cost the solver about a minute. Every node starts at 0 V, the
* supplies come up in the first nanoseconds, and reset holds the macro until 100 ns.
tran 5n 5.2u uic
wrdata array_rows.txt vdd rst_n sleep asleep strobe done unknown dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 dout10 dout11 dout12 dout13 dout14 dout15 expected0 expected1 expected2 expected3 expected4 expected5
+ expected6 expected7 expected8 expected9 expected10 expected11 expected12 expected13 expected14 expected15
.endc
.end
