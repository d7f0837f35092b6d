* sram16x16 retention current, asleep at the retention supply
.include $ROOT/circuits/sram_array.sp
.include $ROOT/circuits/row_decoder.sp
.include $ROOT/circuits/sram16x16.sp
.include $ROOT/benches/retention_state.inc

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 10
vhigh vddh 0 {vddh}

* always-on controls: sleep and hold asserted, everything else low
vasleep asleep_src 0 {vddh}
vawake awake_src 0 0
xbuf_on asleep_src 0 0 vddh vddh on sky130_fd_sc_hd__buf_2
xbuf_off awake_src 0 0 vddh vddh off sky130_fd_sc_hd__buf_2

xmacro off off off off
+ off off off off off off off off off off off off off off off off
+ off off off off off on on
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd 0 sram16x16

* output load
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cdout2 dout2 0 20f
cdout3 dout3 0 20f
cdout4 dout4 0 20f
cdout5 dout5 0 20f
cdout6 dout6 0 20f
cdout7 dout7 0 20f
cdout8 dout8 0 20f
cdout9 dout9 0 20f
cdout10 dout10 0 20f
cdout11 dout11 0 20f
cdout12 dout12 0 20f
cdout13 dout13 0 20f
cdout14 dout14 0 20f
cdout15 dout15 0 20f

* KLU without device bypass: bypass=1 skipped enough leakage to leave the current unsettled
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
* Four corner cells, each as the difference of its storage nodes in the stored sense, so that a run whose
* cells never took their initial state shows as a cell at its metastable point.
save vsupply#branch xmacro.xarray.xcell_0_0_q xmacro.xarray.xcell_0_0_qb xmacro.xarray.xcell_0_15_q
+ xmacro.xarray.xcell_0_15_qb xmacro.xarray.xcell_15_0_q xmacro.xarray.xcell_15_0_qb
+ xmacro.xarray.xcell_15_15_q xmacro.xarray.xcell_15_15_qb
tran 50n 20u
let i_vdd = -vsupply#branch
let held_0_0 = v(xmacro.xarray.xcell_0_0_q) - v(xmacro.xarray.xcell_0_0_qb)
let held_0_15 = v(xmacro.xarray.xcell_0_15_qb) - v(xmacro.xarray.xcell_0_15_q)
let held_15_0 = v(xmacro.xarray.xcell_15_0_qb) - v(xmacro.xarray.xcell_15_0_q)
let held_15_15 = v(xmacro.xarray.xcell_15_15_q) - v(xmacro.xarray.xcell_15_15_qb)
wrdata retention.txt i_vdd held_0_0 held_0_15 held_15_0 held_15_15
.endc
.end
