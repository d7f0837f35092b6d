* column_read: two read columns of 16 cells, reading row 0 against 15 opposite cells
.include $ROOT/circuits/bitcell10t.sp
.include $ROOT/circuits/read_column.sp
.include $ROOT/circuits/write_driver.sp

.param p0=187.5n phase=62.5n

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 10

* control driver, sized like a row driver
.subckt bench_driver in out vddp vss
xinput_p mid in vddp vddp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput_n mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput_p out mid vddp vddp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutput_n out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_driver

* sequencer phases: P0 at p0, then one phase each
vprecharge precharge_src 0 pwl(0 0 {p0+phase} 0 {p0+phase+2n} {vdd} {p0+5*phase} {vdd} {p0+5*phase+2n} 0)
vlatch latch_src 0 pwl(0 0 {p0+phase} 0 {p0+phase+2n} {vdd} {p0+4*phase} {vdd} {p0+4*phase+2n} 0)
vread read_src 0 pwl(0 0 {p0+phase} 0 {p0+phase+2n} {vdd} {p0+4*phase} {vdd} {p0+4*phase+2n} 0)
rprecharge precharge_src precharge_in 1k
rlatch latch_src latch_in 1k
rread read_src read_in 1k
xdrive_precharge precharge_in precharge_b vdd 0 bench_driver
xdrive_latch latch_in latch_en vdd 0 bench_driver
xdrive_read read_in rwl0 vdd 0 bench_driver

* columns
xwrite_one vdd wbl_one wblb_one vdd 0 write_driver
xread_one rbl_one precharge_b latch_en dout_one vdd 0 read_column
cdout_one dout_one 0 20f
xwrite_zero 0 wbl_zero wblb_zero vdd 0 write_driver
xread_zero rbl_zero precharge_b latch_en dout_zero vdd 0 read_column
cdout_zero dout_zero 0 20f

* cells: row 0 alone differs from rows 1 to 15
xone_0 wbl_one wblb_one 0 rwl0 rbl_one vdd vdd 0 bitcell10t
xone_1 wbl_one wblb_one 0 0 rbl_one vdd vdd 0 bitcell10t
xone_2 wbl_one wblb_one 0 0 rbl_one vdd vdd 0 bitcell10t
xone_3 wbl_one wblb_one 0 0 rbl_one vdd vdd 0 bitcell10t
xone_4 wbl_one wblb_one 0 0 rbl_one vdd vdd 0 bitcell10t
xone_5 wbl_one wblb_one 0 0 rbl_one vdd vdd 0 bitcell10t
xone_6 wbl_one wblb_one 0 0 rbl_one vdd vdd 0 bitcell10t
xone_7 wbl_one wblb_one 0 0 rbl_one vdd vdd 0 bitcell10t
xone_8 wbl_one wblb_one 0 0 rbl_one vdd vdd 0 bitcell10t
xone_9 wbl_one wblb_one 0 0 rbl_one vdd vdd 0 bitcell10t
xone_10 wbl_one wblb_one 0 0 rbl_one vdd vdd 0 bitcell10t
xone_11 wbl_one wblb_one 0 0 rbl_one vdd vdd 0 bitcell10t
xone_12 wbl_one wblb_one 0 0 rbl_one vdd vdd 0 bitcell10t
xone_13 wbl_one wblb_one 0 0 rbl_one vdd vdd 0 bitcell10t
xone_14 wbl_one wblb_one 0 0 rbl_one vdd vdd 0 bitcell10t
xone_15 wbl_one wblb_one 0 0 rbl_one vdd vdd 0 bitcell10t
xzero_0 wbl_zero wblb_zero 0 rwl0 rbl_zero vdd vdd 0 bitcell10t
xzero_1 wbl_zero wblb_zero 0 0 rbl_zero vdd vdd 0 bitcell10t
xzero_2 wbl_zero wblb_zero 0 0 rbl_zero vdd vdd 0 bitcell10t
xzero_3 wbl_zero wblb_zero 0 0 rbl_zero vdd vdd 0 bitcell10t
xzero_4 wbl_zero wblb_zero 0 0 rbl_zero vdd vdd 0 bitcell10t
xzero_5 wbl_zero wblb_zero 0 0 rbl_zero vdd vdd 0 bitcell10t
xzero_6 wbl_zero wblb_zero 0 0 rbl_zero vdd vdd 0 bitcell10t
xzero_7 wbl_zero wblb_zero 0 0 rbl_zero vdd vdd 0 bitcell10t
xzero_8 wbl_zero wblb_zero 0 0 rbl_zero vdd vdd 0 bitcell10t
xzero_9 wbl_zero wblb_zero 0 0 rbl_zero vdd vdd 0 bitcell10t
xzero_10 wbl_zero wblb_zero 0 0 rbl_zero vdd vdd 0 bitcell10t
xzero_11 wbl_zero wblb_zero 0 0 rbl_zero vdd vdd 0 bitcell10t
xzero_12 wbl_zero wblb_zero 0 0 rbl_zero vdd vdd 0 bitcell10t
xzero_13 wbl_zero wblb_zero 0 0 rbl_zero vdd vdd 0 bitcell10t
xzero_14 wbl_zero wblb_zero 0 0 rbl_zero vdd vdd 0 bitcell10t
xzero_15 wbl_zero wblb_zero 0 0 rbl_zero vdd vdd 0 bitcell10t

* wire, estimated: 1 fF a cell on rbl and 10 fF for the route to the column, 1.4 fF a cell on rwl0
cwire_rbl_one rbl_one 0 26f
cwire_rbl_zero rbl_zero 0 26f
cwire_rwl0 rwl0 0 22.4f

* rest of row 0, loading rwl0
xload_0 0 0 0 rwl0 vdd vdd vdd 0 bitcell10t
xload_1 0 0 0 rwl0 vdd vdd vdd 0 bitcell10t
xload_2 0 0 0 rwl0 vdd vdd vdd 0 bitcell10t
xload_3 0 0 0 rwl0 vdd vdd vdd 0 bitcell10t
xload_4 0 0 0 rwl0 vdd vdd vdd 0 bitcell10t
xload_5 0 0 0 rwl0 vdd vdd vdd 0 bitcell10t
xload_6 0 0 0 rwl0 vdd vdd vdd 0 bitcell10t
xload_7 0 0 0 rwl0 vdd vdd vdd 0 bitcell10t
xload_8 0 0 0 rwl0 vdd vdd vdd 0 bitcell10t
xload_9 0 0 0 rwl0 vdd vdd vdd 0 bitcell10t
xload_10 0 0 0 rwl0 vdd vdd vdd 0 bitcell10t
xload_11 0 0 0 rwl0 vdd vdd vdd 0 bitcell10t
xload_12 0 0 0 rwl0 vdd vdd vdd 0 bitcell10t
xload_13 0 0 0 rwl0 vdd vdd vdd 0 bitcell10t

* stored data
.ic v(xone_0.q)={vdd} v(xone_0.qb)=0
.ic v(xzero_0.q)=0 v(xzero_0.qb)={vdd}
.ic v(xone_1.q)=0 v(xone_1.qb)={vdd}
.ic v(xzero_1.q)={vdd} v(xzero_1.qb)=0
.ic v(xone_2.q)=0 v(xone_2.qb)={vdd}
.ic v(xzero_2.q)={vdd} v(xzero_2.qb)=0
.ic v(xone_3.q)=0 v(xone_3.qb)={vdd}
.ic v(xzero_3.q)={vdd} v(xzero_3.qb)=0
.ic v(xone_4.q)=0 v(xone_4.qb)={vdd}
.ic v(xzero_4.q)={vdd} v(xzero_4.qb)=0
.ic v(xone_5.q)=0 v(xone_5.qb)={vdd}
.ic v(xzero_5.q)={vdd} v(xzero_5.qb)=0
.ic v(xone_6.q)=0 v(xone_6.qb)={vdd}
.ic v(xzero_6.q)={vdd} v(xzero_6.qb)=0
.ic v(xone_7.q)=0 v(xone_7.qb)={vdd}
.ic v(xzero_7.q)={vdd} v(xzero_7.qb)=0
.ic v(xone_8.q)=0 v(xone_8.qb)={vdd}
.ic v(xzero_8.q)={vdd} v(xzero_8.qb)=0
.ic v(xone_9.q)=0 v(xone_9.qb)={vdd}
.ic v(xzero_9.q)={vdd} v(xzero_9.qb)=0
.ic v(xone_10.q)=0 v(xone_10.qb)={vdd}
.ic v(xzero_10.q)={vdd} v(xzero_10.qb)=0
.ic v(xone_11.q)=0 v(xone_11.qb)={vdd}
.ic v(xzero_11.q)={vdd} v(xzero_11.qb)=0
.ic v(xone_12.q)=0 v(xone_12.qb)={vdd}
.ic v(xzero_12.q)={vdd} v(xzero_12.qb)=0
.ic v(xone_13.q)=0 v(xone_13.qb)={vdd}
.ic v(xzero_13.q)={vdd} v(xzero_13.qb)=0
.ic v(xone_14.q)=0 v(xone_14.qb)={vdd}
.ic v(xzero_14.q)={vdd} v(xzero_14.qb)=0
.ic v(xone_15.q)=0 v(xone_15.qb)={vdd}
.ic v(xzero_15.q)={vdd} v(xzero_15.qb)=0
.ic v(xload_0.q)=0 v(xload_0.qb)={vdd}
.ic v(xload_1.q)={vdd} v(xload_1.qb)=0
.ic v(xload_2.q)=0 v(xload_2.qb)={vdd}
.ic v(xload_3.q)={vdd} v(xload_3.qb)=0
.ic v(xload_4.q)=0 v(xload_4.qb)={vdd}
.ic v(xload_5.q)={vdd} v(xload_5.qb)=0
.ic v(xload_6.q)=0 v(xload_6.qb)={vdd}
.ic v(xload_7.q)={vdd} v(xload_7.qb)=0
.ic v(xload_8.q)=0 v(xload_8.qb)={vdd}
.ic v(xload_9.q)={vdd} v(xload_9.qb)=0
.ic v(xload_10.q)=0 v(xload_10.qb)={vdd}
.ic v(xload_11.q)={vdd} v(xload_11.qb)=0
.ic v(xload_12.q)=0 v(xload_12.qb)={vdd}
.ic v(xload_13.q)={vdd} v(xload_13.qb)=0
* rbl_one and the unread qbb nodes start discharged, as a read of row 1 would leave them,
* so that the unread cells leak from rbl_one at their worst during the first access.
.ic v(rbl_one)=0
.ic v(xone_1.qbb)=0 v(xone_2.qbb)=0 v(xone_3.qbb)=0 v(xone_4.qbb)=0 v(xone_5.qbb)=0 v(xone_6.qbb)=0 v(xone_7.qbb)=0 v(xone_8.qbb)=0 v(xone_9.qbb)=0 v(xone_10.qbb)=0 v(xone_11.qbb)=0 v(xone_12.qbb)=0 v(xone_13.qbb)=0 v(xone_14.qbb)=0 v(xone_15.qbb)=0

* each latch starts holding the opposite of the bit it will read
.ic v(xread_one.stored)={vdd} v(xread_zero.stored)=0

* figures
.control
set num_threads=1
save v(vdd) v(rwl0) v(rbl_one) v(rbl_zero) v(dout_one) v(dout_zero) v(xread_zero.sense)
tran 0.1n 600n 0 1n

* .control does not expand parameters, so p0 and phase are repeated here
let p0 = 187.5e-9
let phase = 62.5e-9
meas tran supply_level find v(vdd) at=1n
let half = 0.5*supply_level
let low = 0.1*supply_level
let high = 0.9*supply_level
let window_start = p0 + phase
let window_end = p0 + 4*phase
* dout is judged late in P6, after precharge has restored both bit lines
let held_at = 595e-9

meas tran t_rwl when v(rwl0)=$&half rise=1
meas tran rbl_one_min min v(rbl_one) from=$&window_start to=$&window_end
meas tran dout_one_held find v(dout_one) at=$&held_at
meas tran dout_zero_held find v(dout_zero) at=$&held_at
let dout_ok_one = dout_one_held gt high
let dout_ok_zero = dout_zero_held lt low
let dout_ok = dout_ok_one * dout_ok_zero
echo "dout_ok = $&dout_ok"
echo "dout_ok_one = $&dout_ok_one"
echo "dout_ok_zero = $&dout_ok_zero"

* A bit that never reaches dout is printed as the whole window from P0 to the end of the run.
let t_read_one_ns = (600e-9 - p0)*1e9
let t_read_zero_ns = (600e-9 - p0)*1e9
if dout_ok_one
  meas tran t_one when v(dout_one)=$&high cross=last
  let t_read_one_ns = (t_one - p0)*1e9
end
if dout_ok_zero
  meas tran t_sense when v(xread_zero.sense)=$&half rise=1
  meas tran sense_threshold find v(rbl_zero) when v(xread_zero.sense)=$&half rise=1
  meas tran t_zero when v(dout_zero)=$&low cross=last
  let t_read_zero_ns = (t_zero - p0)*1e9
  let t_rbl_ns = (t_sense - t_rwl)*1e9
  let t_sense_out_ns = (t_zero - t_sense)*1e9
  let sense_threshold_mv = sense_threshold*1e3
  let keeper_margin_mv = (rbl_one_min - sense_threshold)*1e3
  echo "t_rbl_ns = $&t_rbl_ns"
  echo "t_sense_out_ns = $&t_sense_out_ns"
  echo "sense_threshold_mv = $&sense_threshold_mv"
  echo "keeper_margin_mv = $&keeper_margin_mv"
end
let t_read_ns = max(t_read_zero_ns, t_read_one_ns)
echo "t_read_ns = $&t_read_ns"
echo "t_read_one_ns = $&t_read_one_ns"
echo "t_read_zero_ns = $&t_read_zero_ns"
.endc
.end
