* sram16x16 sleep: pattern written, 10 us asleep at the retention supply, wake and read back
.include $ROOT/circuits/sram_array.sp
.include $ROOT/circuits/sram16x16.sp
.include $ROOT/benches/macro_rig.inc
.model driver d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sleep.vvp"] delay=20p

* The supply drops only after asleep is set (about 3.0 us) and is back before the wake
* at about 13.8 us; the measurement fails the run if asleep does not cover the low supply.
vsupply supply 0 pwl(0 {vdd} 3.2u {vdd} 3.3u {vret} 13.3u {vret} 13.4u {vdd})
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
tran 5n 17u uic
wrdata sleep.txt vdd rst_n sleep asleep strobe done unknown dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 dout10 dout11 dout12 dout13 dout14 dout15 expected0 expected1 expected2 expected3 expected4 expected5
+ expected6 expected7 expected8 expected9 expected10 expected11 expected12 expected13 expected14 expected15
.endc
.end
