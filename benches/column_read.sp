* column_read: two read columns of 16 cells, reading row 0 just after row 1 against 15 opposite cells
.include $ROOT/circuits/bitcell10t.sp
.include $ROOT/circuits/read_column.sp
.include $ROOT/circuits/write_driver.sp
.include $ROOT/circuits/level_down.sp
.include $ROOT/circuits/rowdec_predecode.sp
.include $ROOT/circuits/rowdec_row.sp

.param p0=187.5n phase=62.5n

* supplies
* vdd feeds the periphery directly here; the periphery header has its own bench.
vsupply supply 0 {vdd}
rsupply supply vdd 10
vhigh vddh 0 {vddh}

* tile flops with the sequencer's read timing
* The address moves from row 1 to row 0 at P0, and rwl_en rises half a phase later, so the
* old row may still fire while precharge holds both bit lines until P1.
vaddr0 addr0_src 0 pwl(0 {vddh} {p0} {vddh} {p0+0.2n} 0)
vread read_src 0 pwl(0 0 {p0+phase/2} 0 {p0+phase/2+0.2n} {vddh} {p0+3.5*phase} {vddh} {p0+3.5*phase+0.2n} 0)
vlatch latch_src 0 pwl(0 0 {p0+phase} 0 {p0+phase+0.2n} {vddh} {p0+4*phase} {vddh} {p0+4*phase+0.2n} 0)
vprecharge precharge_src 0 pwl(0 0 {p0+phase} 0 {p0+phase+0.2n} {vddh} {p0+5*phase} {vddh} {p0+5*phase+0.2n} 0)
vlow low_src 0 0
xbuf_addr0 addr0_src 0 0 vddh vddh addr0 sky130_fd_sc_hd__buf_2
xbuf_read read_src 0 0 vddh vddh read_h sky130_fd_sc_hd__buf_2
xbuf_latch latch_src 0 0 vddh vddh latch_h sky130_fd_sc_hd__buf_2
xbuf_precharge precharge_src 0 0 vddh vddh precharge_h sky130_fd_sc_hd__buf_2
xbuf_low low_src 0 0 vddh vddh low sky130_fd_sc_hd__buf_2

* level-downs as in the macro
xld_addr0 addr0 a0 vdd 0 level_down
xld_addr1 low a1 vdd 0 level_down
xld_addr2 low a2 vdd 0 level_down
xld_addr3 low a3 vdd 0 level_down
xld_rwl_en read_h rwl_en vdd 0 level_down_x4
xld_wwl_en low wwl_en vdd 0 level_down_x4
xld_float_en low float_en vdd 0 level_down_x4
xld_latch_en latch_h latch_en vdd 0 level_down_x2
xld_precharge_b precharge_h precharge_b vdd 0 level_down_x2
xld_hold low hold vdd 0 level_down

* row decoder: both predecoders, rows 0 and 1
xpredecode_low a0 a1 pl0 pl1 pl2 pl3 vdd 0 rowdec_predecode
xpredecode_high a2 a3 ph0 ph1 ph2 ph3 vdd 0 rowdec_predecode
xrow0 pl0 ph0 rwl_en wwl_en float_en hold rwl0 wwl0 flt0 vdd 0 rowdec_row
xrow1 pl1 ph0 rwl_en wwl_en float_en hold rwl1 wwl1 flt1 vdd 0 rowdec_row

* predecode line wire between the drawn blocks, not drawn yet: 40 um of metal 1 each
cwire_pl0 pl0 0 8f
cwire_pl1 pl1 0 8f
cwire_pl2 pl2 0 8f
cwire_pl3 pl3 0 8f
cwire_ph0 ph0 0 8f
cwire_ph1 ph1 0 8f
cwire_ph2 ph2 0 8f
cwire_ph3 ph3 0 8f

* the other 14 rows, estimated as gate load: 8 fF of NAND input on each enable, and on
* each predecode line as many select inputs as it feeds beyond the rows drawn here
cload_rwl_en rwl_en 0 126f
cload_wwl_en wwl_en 0 126f
cload_float_en float_en 0 126f
cload_pl0 pl0 0 24f
cload_pl1 pl1 0 24f
cload_pl2 pl2 0 32f
cload_pl3 pl3 0 32f
cload_ph0 ph0 0 16f
cload_ph1 ph1 0 32f
cload_ph2 ph2 0 32f
cload_ph3 ph3 0 32f

* and their wire in the drawn slices, from the extracted rowdec_row: 1.44, 1.63 and 1.42 fF
* a slice on rwl_en, wwl_en and float_en, 0.98 fF on plow and 1.46 fF on phigh
cslices_rwl_en rwl_en 0 20.2f
cslices_wwl_en wwl_en 0 22.8f
cslices_float_en float_en 0 19.9f
cslices_pl0 pl0 0 2.9f
cslices_pl1 pl1 0 2.9f
cslices_pl2 pl2 0 3.9f
cslices_pl3 pl3 0 3.9f
cslices_ph0 ph0 0 2.9f
cslices_ph1 ph1 0 5.8f
cslices_ph2 ph2 0 5.8f
cslices_ph3 ph3 0 5.8f

* columns under test
* dout carries the tile's input and its route from the macro's pin, 20 fF, beyond the drawn columns.
xwrite_one vdd wbl_one wblb_one dout_one vdd 0 write_driver
xread_one rbl_one wbl_one wblb_one precharge_b latch_en hold dout_one vdd 0 read_column
cdout_one dout_one 0 20f
xwrite_zero 0 wbl_zero wblb_zero dout_zero vdd 0 write_driver
xread_zero rbl_zero wbl_zero wblb_zero precharge_b latch_en hold dout_zero vdd 0 read_column
cdout_zero dout_zero 0 20f

* the other 14 columns, each as its gate load (3 fF on precharge_b, 6 fF on latch_en, 7 fF on hold)
* and the wire of the drawn column (1.83, 3.18 and 3.09 fF, extracted)
cload_precharge_b precharge_b 0 68f
cload_latch_en latch_en 0 129f
cload_hold hold 0 141f

* cells: row 0 alone differs from rows 1 to 15
xone_0 wbl_one wblb_one wwl0 rwl0 rbl_one vdd vdd 0 bitcell10t
xone_1 wbl_one wblb_one wwl1 rwl1 rbl_one vdd vdd 0 bitcell10t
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
xzero_0 wbl_zero wblb_zero wwl0 rwl0 rbl_zero vdd vdd 0 bitcell10t
xzero_1 wbl_zero wblb_zero wwl1 rwl1 rbl_zero vdd vdd 0 bitcell10t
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

* the other 14 cells of rows 0 and 1, as gate load: 8 fF a cell on rwl (M7 and M10)
* and 9.8 fF a cell on wwl (M5 and M6, 8 fF at 0.9 um scaled to 1.1 um)
cload_rwl0 rwl0 0 112f
cload_rwl1 rwl1 0 112f
cload_wwl0 wwl0 0 137f
cload_wwl1 wwl1 0 137f

* wire beyond the extracted cells
* Each cell carries its own share of every line (tools/line_caps.py --cell): 0.89 fF of rbl,
* 2.32 fF of rwl, 1.87 fF of wwl and 1.07 fF of wbl and wblb. The 16 cells of a column
* already make up the array's 14.1 fF of rbl, and the read column abuts the array, so rbl
* needs no wire of its own. Rows 0 and 1 hold 2 cells each here, so they keep the extracted
* line less 2 cells: rwl0 35.6 - 4.6 = 31.0 fF, rwl1 35.8 - 4.6 = 31.2 fF, wwl0 30.2 - 3.7 =
* 26.5 fF and wwl1 36.1 - 3.7 = 32.4 fF.
cwire_rwl0 rwl0 0 31.0f
cwire_wwl0 wwl0 0 26.5f
cwire_rwl1 rwl1 0 31.2f
cwire_wwl1 wwl1 0 32.4f

* rbl to rbl coupling of mirrored neighbour columns, 2.5 fF in the array extraction
* The lone cell is extracted without a neighbour, so this comes on top of its share. The
* falling rbl_zero pulls rbl_one down through it while the keeper holds rbl_one up.
ccouple_rbl rbl_one rbl_zero 2.5f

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
* rbl_one and the unread qbb nodes start discharged, as a read of row 1 would leave them,
* so that the unread cells leak from rbl_one at their worst during the first access.
.ic v(rbl_one)=0
.ic v(xone_1.qbb)=0 v(xone_2.qbb)=0 v(xone_3.qbb)=0 v(xone_4.qbb)=0 v(xone_5.qbb)=0 v(xone_6.qbb)=0 v(xone_7.qbb)=0 v(xone_8.qbb)=0 v(xone_9.qbb)=0 v(xone_10.qbb)=0 v(xone_11.qbb)=0 v(xone_12.qbb)=0 v(xone_13.qbb)=0 v(xone_14.qbb)=0 v(xone_15.qbb)=0

* each latch starts holding the opposite of the bit it will read
.ic v(xread_one.stored)={vdd} v(xread_one.stored_b)=0
.ic v(xread_zero.stored)=0 v(xread_zero.stored_b)={vdd}

* figures
.options klu
.control
set num_threads=1
save v(vdd) v(rwl0) v(rwl1) v(rbl_one) v(rbl_zero) v(dout_one) v(dout_zero) v(xread_zero.sense)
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
meas tran rwl1_peak max v(rwl1) from=$&p0 to=$&window_end
let rwl1_peak_mv = rwl1_peak*1e3
echo "rwl1_peak_mv = $&rwl1_peak_mv"
meas tran rbl_one_min min v(rbl_one) from=$&window_start to=$&window_end
meas tran dout_one_held find v(dout_one) at=$&held_at
meas tran dout_zero_held find v(dout_zero) at=$&held_at

* A latch that already holds its bit at P0 has not been read, so that bit fails.
meas tran dout_one_start find v(dout_one) at=$&p0
meas tran dout_zero_start find v(dout_zero) at=$&p0
let dout_ok_one = (dout_one_start lt low) * (dout_one_held gt high)
let dout_ok_zero = (dout_zero_start gt high) * (dout_zero_held lt low)
let dout_ok = dout_ok_one * dout_ok_zero
echo "dout_ok = $&dout_ok"
echo "dout_ok_one = $&dout_ok_one"
echo "dout_ok_zero = $&dout_ok_zero"

* A bit that fails either check is printed as the whole window from P0 to the end of the run.
let t_read_one_ns = (600e-9 - p0)*1e9
let t_read_zero_ns = (600e-9 - p0)*1e9
if dout_ok_one
  meas tran t_one when v(dout_one)=$&high cross=last from=$&p0
  let t_read_one_ns = (t_one - p0)*1e9
end
if dout_ok_zero
  meas tran t_sense when v(xread_zero.sense)=$&half rise=1 from=$&window_start
  meas tran sense_threshold find v(rbl_zero) when v(xread_zero.sense)=$&half rise=1 from=$&window_start
  meas tran t_zero when v(dout_zero)=$&low cross=last from=$&p0
  let t_read_zero_ns = (t_zero - p0)*1e9
  let t_rbl_ns = (t_sense - window_start)*1e9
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
