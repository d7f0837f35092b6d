* control_smoke: sequencer through d_cosim into the level-downs and the row decoder with its sleep clamps

.include $ROOT/circuits/level_down.sp
.include $ROOT/circuits/rowdec_predecode.sp
.include $ROOT/circuits/rowdec_row.sp
.include $ROOT/circuits/row_decoder.sp
.include $ROOT/circuits/bitcell10t.sp
.include $ROOT/circuits/row_header.sp
.include $ROOT/circuits/write_driver.sp
.include $ROOT/circuits/read_column.sp

* defaults for a run by hand; the corner's own values follow these
.param vdd=0.6 vddh=1.8
.param tclk=62.5n

* supplies
* vddp is a plain supply here; the periphery header has its own bench.
vsup vdd_in 0 {vdd}
rsup vdd_in vdd 10
vper vddp_in 0 {vdd}
rper vddp_in vddp 10
vhigh vddh 0 {vddh}

* tile clock and reset, as in the whole-macro rig: the clock is a NAND gate fed back through half a
* period, started at 0.5 ns, so that its edges are events that break no analog time step (rising
* edges at 31.76 ns and every tclk after)
vclock_en clock_en 0 pwl(0 0 0.5n 0 0.5001n {vddh})
vrst rst_n 0 pwl(0 0 100n 0 101n {vddh})
aclock_en [clock_en rst_n] [d_clock_en d_rst_n] clock_in
.model clock_in adc_bridge in_low={0.5*vddh} in_high={0.5*vddh} rise_delay=10p fall_delay=10p
aclock_ring [d_clock_en d_clk_b] d_clk_b clock_ring
.model clock_ring d_nand rise_delay={tclk/2} fall_delay={tclk/2}
aclock d_clk_b d_clk clock_out
.model clock_out d_inverter rise_delay=1p fall_delay=1p

* sequencer and tile stand-in
* Port order is the module's, each bus most significant bit first.
adriver [d_clk d_rst_n]
+ [d_addr3 d_addr2 d_addr1 d_addr0 d_din15 d_din14 d_din13 d_din12 d_din11 d_din10
+ d_din9 d_din8 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0
+ d_rwl_en d_wwl_en d_float_en d_precharge_b d_latch_en d_sleep d_hold d_ready d_asleep d_read_strobe
+ d_write_strobe d_expected15 d_expected14 d_expected13 d_expected12 d_expected11 d_expected10 d_expected9 d_expected8 d_expected7
+ d_expected6 d_expected5 d_expected4 d_expected3 d_expected2 d_expected1 d_expected0 d_unknown d_done
+ ] driver
* The outputs follow each clock edge by 25 ns, longer than the step limit, so that the edge, which reaches
* the co-simulation at the end of the analog step that passes it, never makes d_cosim cut that step back
* (a rejected retry would take ngspice behind the time Icarus has reached). Every measure below is timed
* from the driver's own outputs, which share that delay.
.model driver d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/control_smoke.vvp"] delay=25n

* tile flops: bridges with 200 ps edges into kit buffers on vddh
.model flop_out dac_bridge out_low=0 out_high={vddh} out_undef={0.5*vddh} t_rise=200p t_fall=200p
ab_addr3 [d_addr3] [t_addr3] flop_out
ab_addr2 [d_addr2] [t_addr2] flop_out
ab_addr1 [d_addr1] [t_addr1] flop_out
ab_addr0 [d_addr0] [t_addr0] flop_out
ab_din15 [d_din15] [t_din15] flop_out
ab_din14 [d_din14] [t_din14] flop_out
ab_din13 [d_din13] [t_din13] flop_out
ab_din12 [d_din12] [t_din12] flop_out
ab_din11 [d_din11] [t_din11] flop_out
ab_din10 [d_din10] [t_din10] flop_out
ab_din9 [d_din9] [t_din9] flop_out
ab_din8 [d_din8] [t_din8] flop_out
ab_din7 [d_din7] [t_din7] flop_out
ab_din6 [d_din6] [t_din6] flop_out
ab_din5 [d_din5] [t_din5] flop_out
ab_din4 [d_din4] [t_din4] flop_out
ab_din3 [d_din3] [t_din3] flop_out
ab_din2 [d_din2] [t_din2] flop_out
ab_din1 [d_din1] [t_din1] flop_out
ab_din0 [d_din0] [t_din0] flop_out
ab_rwl_en [d_rwl_en] [t_rwl_en] flop_out
ab_wwl_en [d_wwl_en] [t_wwl_en] flop_out
ab_float_en [d_float_en] [t_float_en] flop_out
ab_precharge_b [d_precharge_b] [t_precharge_b] flop_out
ab_latch_en [d_latch_en] [t_latch_en] flop_out
ab_sleep [d_sleep] [t_sleep] flop_out
ab_hold [d_hold] [t_hold] flop_out
xbuf_addr3 t_addr3 0 0 vddh vddh h_addr3 sky130_fd_sc_hd__buf_2
xbuf_addr2 t_addr2 0 0 vddh vddh h_addr2 sky130_fd_sc_hd__buf_2
xbuf_addr1 t_addr1 0 0 vddh vddh h_addr1 sky130_fd_sc_hd__buf_2
xbuf_addr0 t_addr0 0 0 vddh vddh h_addr0 sky130_fd_sc_hd__buf_2
xbuf_din15 t_din15 0 0 vddh vddh h_din15 sky130_fd_sc_hd__buf_2
xbuf_din14 t_din14 0 0 vddh vddh h_din14 sky130_fd_sc_hd__buf_2
xbuf_din13 t_din13 0 0 vddh vddh h_din13 sky130_fd_sc_hd__buf_2
xbuf_din12 t_din12 0 0 vddh vddh h_din12 sky130_fd_sc_hd__buf_2
xbuf_din11 t_din11 0 0 vddh vddh h_din11 sky130_fd_sc_hd__buf_2
xbuf_din10 t_din10 0 0 vddh vddh h_din10 sky130_fd_sc_hd__buf_2
xbuf_din9 t_din9 0 0 vddh vddh h_din9 sky130_fd_sc_hd__buf_2
xbuf_din8 t_din8 0 0 vddh vddh h_din8 sky130_fd_sc_hd__buf_2
xbuf_din7 t_din7 0 0 vddh vddh h_din7 sky130_fd_sc_hd__buf_2
xbuf_din6 t_din6 0 0 vddh vddh h_din6 sky130_fd_sc_hd__buf_2
xbuf_din5 t_din5 0 0 vddh vddh h_din5 sky130_fd_sc_hd__buf_2
xbuf_din4 t_din4 0 0 vddh vddh h_din4 sky130_fd_sc_hd__buf_2
xbuf_din3 t_din3 0 0 vddh vddh h_din3 sky130_fd_sc_hd__buf_2
xbuf_din2 t_din2 0 0 vddh vddh h_din2 sky130_fd_sc_hd__buf_2
xbuf_din1 t_din1 0 0 vddh vddh h_din1 sky130_fd_sc_hd__buf_2
xbuf_din0 t_din0 0 0 vddh vddh h_din0 sky130_fd_sc_hd__buf_2
xbuf_rwl_en t_rwl_en 0 0 vddh vddh h_rwl_en sky130_fd_sc_hd__buf_2
xbuf_wwl_en t_wwl_en 0 0 vddh vddh h_wwl_en sky130_fd_sc_hd__buf_2
xbuf_float_en t_float_en 0 0 vddh vddh h_float_en sky130_fd_sc_hd__buf_2
xbuf_precharge_b t_precharge_b 0 0 vddh vddh h_precharge_b sky130_fd_sc_hd__buf_2
xbuf_latch_en t_latch_en 0 0 vddh vddh h_latch_en sky130_fd_sc_hd__buf_2
xbuf_sleep t_sleep 0 0 vddh vddh h_sleep sky130_fd_sc_hd__buf_2
xbuf_hold t_hold 0 0 vddh vddh h_hold sky130_fd_sc_hd__buf_2

* observation bits for the measurements
ab_ready [d_ready] [o_ready] flop_out
ab_asleep [d_asleep] [o_asleep] flop_out
ab_read_strobe [d_read_strobe] [o_read_strobe] flop_out
ab_write_strobe [d_write_strobe] [o_write_strobe] flop_out
ab_expected15 [d_expected15] [o_expected15] flop_out
ab_expected14 [d_expected14] [o_expected14] flop_out
ab_expected13 [d_expected13] [o_expected13] flop_out
ab_expected12 [d_expected12] [o_expected12] flop_out
ab_expected11 [d_expected11] [o_expected11] flop_out
ab_expected10 [d_expected10] [o_expected10] flop_out
ab_expected9 [d_expected9] [o_expected9] flop_out
ab_expected8 [d_expected8] [o_expected8] flop_out
ab_expected7 [d_expected7] [o_expected7] flop_out
ab_expected6 [d_expected6] [o_expected6] flop_out
ab_expected5 [d_expected5] [o_expected5] flop_out
ab_expected4 [d_expected4] [o_expected4] flop_out
ab_expected3 [d_expected3] [o_expected3] flop_out
ab_expected2 [d_expected2] [o_expected2] flop_out
ab_expected1 [d_expected1] [o_expected1] flop_out
ab_expected0 [d_expected0] [o_expected0] flop_out
ab_unknown [d_unknown] [o_unknown] flop_out
ab_done [d_done] [o_done] flop_out

* level-downs
xld_addr3 h_addr3 addr3 vddp 0 level_down
xld_addr2 h_addr2 addr2 vddp 0 level_down
xld_addr1 h_addr1 addr1 vddp 0 level_down
xld_addr0 h_addr0 addr0 vddp 0 level_down
xld_din15 h_din15 din15 vddp 0 level_down
xld_din14 h_din14 din14 vddp 0 level_down
xld_din13 h_din13 din13 vddp 0 level_down
xld_din12 h_din12 din12 vddp 0 level_down
xld_din11 h_din11 din11 vddp 0 level_down
xld_din10 h_din10 din10 vddp 0 level_down
xld_din9 h_din9 din9 vddp 0 level_down
xld_din8 h_din8 din8 vddp 0 level_down
xld_din7 h_din7 din7 vddp 0 level_down
xld_din6 h_din6 din6 vddp 0 level_down
xld_din5 h_din5 din5 vddp 0 level_down
xld_din4 h_din4 din4 vddp 0 level_down
xld_din3 h_din3 din3 vddp 0 level_down
xld_din2 h_din2 din2 vddp 0 level_down
xld_din1 h_din1 din1 vddp 0 level_down
xld_din0 h_din0 din0 vddp 0 level_down
xld_rwl_en h_rwl_en rwl_en vddp 0 level_down_x4
xld_wwl_en h_wwl_en wwl_en vddp 0 level_down_x4
xld_float_en h_float_en float_en vddp 0 level_down_x4
xld_precharge_b h_precharge_b precharge_b vddp 0 level_down_x2
xld_latch_en h_latch_en latch_en vddp 0 level_down_x2
xld_sleep h_sleep sleep vdd 0 level_down
xld_hold h_hold hold vdd 0 level_down

* row decoder
xdecoder addr0 addr1 addr2 addr3 rwl_en wwl_en float_en hold
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ flt0 flt1 flt2 flt3 flt4 flt5 flt6 flt7 flt8 flt9 flt10 flt11 flt12 flt13 flt14 flt15
+ vddp 0 row_decoder

* decoder wire between the drawn blocks, not drawn yet: 40 um of metal 1 on each
* predecode line, and the route of each enable from the level-downs to the slices
cwire_pl0 xdecoder.pl0 0 8f
cwire_pl1 xdecoder.pl1 0 8f
cwire_pl2 xdecoder.pl2 0 8f
cwire_pl3 xdecoder.pl3 0 8f
cwire_ph0 xdecoder.ph0 0 8f
cwire_ph1 xdecoder.ph1 0 8f
cwire_ph2 xdecoder.ph2 0 8f
cwire_ph3 xdecoder.ph3 0 8f
cwire_rwl_en rwl_en 0 8f
cwire_wwl_en wwl_en 0 8f
cwire_float_en float_en 0 8f

* row 5: 16 real cells and their header
xcell0 wbl0 wblb0 wwl5 rwl5 rbl0 vvdd5 vdd 0 bitcell10t
xcell1 wbl1 wblb1 wwl5 rwl5 rbl1 vvdd5 vdd 0 bitcell10t
xcell2 wbl2 wblb2 wwl5 rwl5 rbl2 vvdd5 vdd 0 bitcell10t
xcell3 wbl3 wblb3 wwl5 rwl5 rbl3 vvdd5 vdd 0 bitcell10t
xcell4 wbl4 wblb4 wwl5 rwl5 rbl4 vvdd5 vdd 0 bitcell10t
xcell5 wbl5 wblb5 wwl5 rwl5 rbl5 vvdd5 vdd 0 bitcell10t
xcell6 wbl6 wblb6 wwl5 rwl5 rbl6 vvdd5 vdd 0 bitcell10t
xcell7 wbl7 wblb7 wwl5 rwl5 rbl7 vvdd5 vdd 0 bitcell10t
xcell8 wbl8 wblb8 wwl5 rwl5 rbl8 vvdd5 vdd 0 bitcell10t
xcell9 wbl9 wblb9 wwl5 rwl5 rbl9 vvdd5 vdd 0 bitcell10t
xcell10 wbl10 wblb10 wwl5 rwl5 rbl10 vvdd5 vdd 0 bitcell10t
xcell11 wbl11 wblb11 wwl5 rwl5 rbl11 vvdd5 vdd 0 bitcell10t
xcell12 wbl12 wblb12 wwl5 rwl5 rbl12 vvdd5 vdd 0 bitcell10t
xcell13 wbl13 wblb13 wwl5 rwl5 rbl13 vvdd5 vdd 0 bitcell10t
xcell14 wbl14 wblb14 wwl5 rwl5 rbl14 vvdd5 vdd 0 bitcell10t
xcell15 wbl15 wblb15 wwl5 rwl5 rbl15 vvdd5 vdd 0 bitcell10t
xheader5 flt5 vvdd5 vdd row_header

* other rows
* Line charge of a 16-cell row from 0 to 0.6 V, wire included: wwl 163 fF, rwl 43 fF.
* flt carries a row_header gate (about 14 fF) and 4 fF of wire.
cload_rwl0 rwl0 0 43f
cload_wwl0 wwl0 0 165f
cload_flt0 flt0 0 18f
cload_rwl1 rwl1 0 43f
cload_wwl1 wwl1 0 165f
cload_flt1 flt1 0 18f
cload_rwl2 rwl2 0 43f
cload_wwl2 wwl2 0 165f
cload_flt2 flt2 0 18f
cload_rwl3 rwl3 0 43f
cload_wwl3 wwl3 0 165f
cload_flt3 flt3 0 18f
cload_rwl4 rwl4 0 43f
cload_wwl4 wwl4 0 165f
cload_flt4 flt4 0 18f
cload_rwl6 rwl6 0 43f
cload_wwl6 wwl6 0 165f
cload_flt6 flt6 0 18f
cload_rwl7 rwl7 0 43f
cload_wwl7 wwl7 0 165f
cload_flt7 flt7 0 18f
cload_rwl8 rwl8 0 43f
cload_wwl8 wwl8 0 165f
cload_flt8 flt8 0 18f
cload_rwl9 rwl9 0 43f
cload_wwl9 wwl9 0 165f
cload_flt9 flt9 0 18f
cload_rwl10 rwl10 0 43f
cload_wwl10 wwl10 0 165f
cload_flt10 flt10 0 18f
cload_rwl11 rwl11 0 43f
cload_wwl11 wwl11 0 165f
cload_flt11 flt11 0 18f
cload_rwl12 rwl12 0 43f
cload_wwl12 wwl12 0 165f
cload_flt12 flt12 0 18f
cload_rwl13 rwl13 0 43f
cload_wwl13 wwl13 0 165f
cload_flt13 flt13 0 18f
cload_rwl14 rwl14 0 43f
cload_wwl14 wwl14 0 165f
cload_flt14 flt14 0 18f
cload_rwl15 rwl15 0 43f
cload_wwl15 wwl15 0 165f
cload_flt15 flt15 0 18f

* columns: write drivers, read columns, and the bit line load of 15 cells
xwrite0 din0 wbl0 wblb0 dout0 vddp 0 write_driver
xread0 rbl0 wbl0 wblb0 precharge_b latch_en hold dout0 vddp 0 read_column
cload_wbl0 wbl0 0 15f
cload_wblb0 wblb0 0 15f
cload_rbl0 rbl0 0 20f
cload_dout0 dout0 0 20f
xwrite1 din1 wbl1 wblb1 dout1 vddp 0 write_driver
xread1 rbl1 wbl1 wblb1 precharge_b latch_en hold dout1 vddp 0 read_column
cload_wbl1 wbl1 0 15f
cload_wblb1 wblb1 0 15f
cload_rbl1 rbl1 0 20f
cload_dout1 dout1 0 20f
xwrite2 din2 wbl2 wblb2 dout2 vddp 0 write_driver
xread2 rbl2 wbl2 wblb2 precharge_b latch_en hold dout2 vddp 0 read_column
cload_wbl2 wbl2 0 15f
cload_wblb2 wblb2 0 15f
cload_rbl2 rbl2 0 20f
cload_dout2 dout2 0 20f
xwrite3 din3 wbl3 wblb3 dout3 vddp 0 write_driver
xread3 rbl3 wbl3 wblb3 precharge_b latch_en hold dout3 vddp 0 read_column
cload_wbl3 wbl3 0 15f
cload_wblb3 wblb3 0 15f
cload_rbl3 rbl3 0 20f
cload_dout3 dout3 0 20f
xwrite4 din4 wbl4 wblb4 dout4 vddp 0 write_driver
xread4 rbl4 wbl4 wblb4 precharge_b latch_en hold dout4 vddp 0 read_column
cload_wbl4 wbl4 0 15f
cload_wblb4 wblb4 0 15f
cload_rbl4 rbl4 0 20f
cload_dout4 dout4 0 20f
xwrite5 din5 wbl5 wblb5 dout5 vddp 0 write_driver
xread5 rbl5 wbl5 wblb5 precharge_b latch_en hold dout5 vddp 0 read_column
cload_wbl5 wbl5 0 15f
cload_wblb5 wblb5 0 15f
cload_rbl5 rbl5 0 20f
cload_dout5 dout5 0 20f
xwrite6 din6 wbl6 wblb6 dout6 vddp 0 write_driver
xread6 rbl6 wbl6 wblb6 precharge_b latch_en hold dout6 vddp 0 read_column
cload_wbl6 wbl6 0 15f
cload_wblb6 wblb6 0 15f
cload_rbl6 rbl6 0 20f
cload_dout6 dout6 0 20f
xwrite7 din7 wbl7 wblb7 dout7 vddp 0 write_driver
xread7 rbl7 wbl7 wblb7 precharge_b latch_en hold dout7 vddp 0 read_column
cload_wbl7 wbl7 0 15f
cload_wblb7 wblb7 0 15f
cload_rbl7 rbl7 0 20f
cload_dout7 dout7 0 20f
xwrite8 din8 wbl8 wblb8 dout8 vddp 0 write_driver
xread8 rbl8 wbl8 wblb8 precharge_b latch_en hold dout8 vddp 0 read_column
cload_wbl8 wbl8 0 15f
cload_wblb8 wblb8 0 15f
cload_rbl8 rbl8 0 20f
cload_dout8 dout8 0 20f
xwrite9 din9 wbl9 wblb9 dout9 vddp 0 write_driver
xread9 rbl9 wbl9 wblb9 precharge_b latch_en hold dout9 vddp 0 read_column
cload_wbl9 wbl9 0 15f
cload_wblb9 wblb9 0 15f
cload_rbl9 rbl9 0 20f
cload_dout9 dout9 0 20f
xwrite10 din10 wbl10 wblb10 dout10 vddp 0 write_driver
xread10 rbl10 wbl10 wblb10 precharge_b latch_en hold dout10 vddp 0 read_column
cload_wbl10 wbl10 0 15f
cload_wblb10 wblb10 0 15f
cload_rbl10 rbl10 0 20f
cload_dout10 dout10 0 20f
xwrite11 din11 wbl11 wblb11 dout11 vddp 0 write_driver
xread11 rbl11 wbl11 wblb11 precharge_b latch_en hold dout11 vddp 0 read_column
cload_wbl11 wbl11 0 15f
cload_wblb11 wblb11 0 15f
cload_rbl11 rbl11 0 20f
cload_dout11 dout11 0 20f
xwrite12 din12 wbl12 wblb12 dout12 vddp 0 write_driver
xread12 rbl12 wbl12 wblb12 precharge_b latch_en hold dout12 vddp 0 read_column
cload_wbl12 wbl12 0 15f
cload_wblb12 wblb12 0 15f
cload_rbl12 rbl12 0 20f
cload_dout12 dout12 0 20f
xwrite13 din13 wbl13 wblb13 dout13 vddp 0 write_driver
xread13 rbl13 wbl13 wblb13 precharge_b latch_en hold dout13 vddp 0 read_column
cload_wbl13 wbl13 0 15f
cload_wblb13 wblb13 0 15f
cload_rbl13 rbl13 0 20f
cload_dout13 dout13 0 20f
xwrite14 din14 wbl14 wblb14 dout14 vddp 0 write_driver
xread14 rbl14 wbl14 wblb14 precharge_b latch_en hold dout14 vddp 0 read_column
cload_wbl14 wbl14 0 15f
cload_wblb14 wblb14 0 15f
cload_rbl14 rbl14 0 20f
cload_dout14 dout14 0 20f
xwrite15 din15 wbl15 wblb15 dout15 vddp 0 write_driver
xread15 rbl15 wbl15 wblb15 precharge_b latch_en hold dout15 vddp 0 read_column
cload_wbl15 wbl15 0 15f
cload_wblb15 wblb15 0 15f
cload_rbl15 rbl15 0 20f
cload_dout15 dout15 0 20f

* periphery header input stage
cload_header sleep 0 12f

* cells start opposite to the first word written
.nodeset v(xcell0.q)=0 v(xcell1.q)=0 v(xcell2.q)=0.6 v(xcell3.q)=0.6 v(xcell4.q)=0.6 v(xcell5.q)=0.6 v(xcell6.q)=0 v(xcell7.q)=0
.nodeset v(xcell8.q)=0 v(xcell9.q)=0.6 v(xcell10.q)=0 v(xcell11.q)=0.6 v(xcell12.q)=0.6 v(xcell13.q)=0 v(xcell14.q)=0.6 v(xcell15.q)=0
.nodeset v(xcell0.qb)=0.6 v(xcell1.qb)=0.6 v(xcell2.qb)=0 v(xcell3.qb)=0 v(xcell4.qb)=0 v(xcell5.qb)=0 v(xcell6.qb)=0.6 v(xcell7.qb)=0.6
.nodeset v(xcell8.qb)=0.6 v(xcell9.qb)=0 v(xcell10.qb)=0.6 v(xcell11.qb)=0 v(xcell12.qb)=0 v(xcell13.qb)=0.6 v(xcell14.qb)=0 v(xcell15.qb)=0.6

.options klu
* a 2 ns step limit: the clock no longer forces points, and 5 ns moved rwl's rise by 2 ns
.tran 5n 4.6u 0 2n

* write of row 5: P0 is the first write strobe
.meas tran flt_rise trig v(o_write_strobe) val='vddh/2' rise=1 targ v(flt5) val='0.9*vdd' rise=1
.meas tran wwl_rise trig v(o_write_strobe) val='vddh/2' rise=1 targ v(wwl5) val='0.9*vdd' rise=1
.meas tran flt_fall trig v(o_write_strobe) val='vddh/2' rise=1 targ v(flt5) val='0.1*vdd' fall=1
.meas tran wwl_fall trig v(o_write_strobe) val='vddh/2' rise=1 targ v(wwl5) val='0.1*vdd' fall=1
.meas tran t_flt_rise_ns param='flt_rise*1e9'
.meas tran t_wwl_rise_ns param='wwl_rise*1e9'
.meas tran t_flt_fall_ns param='flt_fall*1e9'
.meas tran t_wwl_fall_ns param='wwl_fall*1e9'
.meas tran t_wwl_fall_after_flt_ns param='(wwl_fall-flt_fall)*1e9'
.meas tran q0 find v(xcell0.q) when v(o_read_strobe)='vddh/2' rise=1
.meas tran q1 find v(xcell1.q) when v(o_read_strobe)='vddh/2' rise=1
.meas tran q2 find v(xcell2.q) when v(o_read_strobe)='vddh/2' rise=1
.meas tran q3 find v(xcell3.q) when v(o_read_strobe)='vddh/2' rise=1
.meas tran q4 find v(xcell4.q) when v(o_read_strobe)='vddh/2' rise=1
.meas tran q5 find v(xcell5.q) when v(o_read_strobe)='vddh/2' rise=1
.meas tran q6 find v(xcell6.q) when v(o_read_strobe)='vddh/2' rise=1
.meas tran q7 find v(xcell7.q) when v(o_read_strobe)='vddh/2' rise=1
.meas tran q8 find v(xcell8.q) when v(o_read_strobe)='vddh/2' rise=1
.meas tran q9 find v(xcell9.q) when v(o_read_strobe)='vddh/2' rise=1
.meas tran q10 find v(xcell10.q) when v(o_read_strobe)='vddh/2' rise=1
.meas tran q11 find v(xcell11.q) when v(o_read_strobe)='vddh/2' rise=1
.meas tran q12 find v(xcell12.q) when v(o_read_strobe)='vddh/2' rise=1
.meas tran q13 find v(xcell13.q) when v(o_read_strobe)='vddh/2' rise=1
.meas tran q14 find v(xcell14.q) when v(o_read_strobe)='vddh/2' rise=1
.meas tran q15 find v(xcell15.q) when v(o_read_strobe)='vddh/2' rise=1
.meas tran written_bits param='(q0>vdd/2)+(q1>vdd/2)+(q2<vdd/2)+(q3<vdd/2)+(q4<vdd/2)+(q5<vdd/2)+(q6>vdd/2)+(q7>vdd/2)+(q8>vdd/2)+(q9<vdd/2)+(q10>vdd/2)+(q11<vdd/2)+(q12<vdd/2)+(q13>vdd/2)+(q14<vdd/2)+(q15>vdd/2)'

* address to row select, the new row rising and row 0 (selected since reset) falling
.meas tran select_on trig v(o_write_strobe) val='vddh/2' rise=1 targ v(xdecoder.xr5.sel) val='0.9*vdd' rise=1
.meas tran select_off trig v(o_write_strobe) val='vddh/2' rise=1 targ v(xdecoder.xr0.sel) val='0.1*vdd' fall=1
.meas tran t_decode_ns param='1e9*max(select_on, select_off)'

* read of row 5
.meas tran rwl_rise trig v(o_read_strobe) val='vddh/2' rise=1 targ v(rwl5) val='0.9*vdd' rise=1
.meas tran rwl_fall trig v(o_read_strobe) val='vddh/2' rise=1 targ v(rwl5) val='0.1*vdd' fall=1
.meas tran pre_off trig v(o_read_strobe) val='vddh/2' rise=1 targ v(precharge_b) val='0.9*vdd' rise=1
.meas tran pre_on trig v(o_read_strobe) val='vddh/2' rise=1 targ v(precharge_b) val='0.1*vdd' fall=1
.meas tran latch_close trig v(o_read_strobe) val='vddh/2' rise=1 targ v(latch_en) val='0.1*vdd' fall=1
.meas tran t_rwl_rise_ns param='rwl_rise*1e9'
* the read word line must be up before precharge lets the bit lines go at P1
.meas tran t_rwl_before_release_ns param='(tclk-rwl_rise)*1e9'
.meas tran t_rwl_fall_ns param='rwl_fall*1e9'
.meas tran t_precharge_off_ns param='pre_off*1e9'
.meas tran t_precharge_on_ns param='pre_on*1e9'
.meas tran t_latch_close_ns param='latch_close*1e9'

* dout against expected at the end of both reads of row 5 (row 10 has no cells)
.meas tran dout0_1 find v(dout0) when v(o_read_strobe)='vddh/2' fall=1
.meas tran want0_1 find v(o_expected0) when v(o_read_strobe)='vddh/2' fall=1
.meas tran dout1_1 find v(dout1) when v(o_read_strobe)='vddh/2' fall=1
.meas tran want1_1 find v(o_expected1) when v(o_read_strobe)='vddh/2' fall=1
.meas tran dout2_1 find v(dout2) when v(o_read_strobe)='vddh/2' fall=1
.meas tran want2_1 find v(o_expected2) when v(o_read_strobe)='vddh/2' fall=1
.meas tran dout3_1 find v(dout3) when v(o_read_strobe)='vddh/2' fall=1
.meas tran want3_1 find v(o_expected3) when v(o_read_strobe)='vddh/2' fall=1
.meas tran dout4_1 find v(dout4) when v(o_read_strobe)='vddh/2' fall=1
.meas tran want4_1 find v(o_expected4) when v(o_read_strobe)='vddh/2' fall=1
.meas tran dout5_1 find v(dout5) when v(o_read_strobe)='vddh/2' fall=1
.meas tran want5_1 find v(o_expected5) when v(o_read_strobe)='vddh/2' fall=1
.meas tran dout6_1 find v(dout6) when v(o_read_strobe)='vddh/2' fall=1
.meas tran want6_1 find v(o_expected6) when v(o_read_strobe)='vddh/2' fall=1
.meas tran dout7_1 find v(dout7) when v(o_read_strobe)='vddh/2' fall=1
.meas tran want7_1 find v(o_expected7) when v(o_read_strobe)='vddh/2' fall=1
.meas tran dout8_1 find v(dout8) when v(o_read_strobe)='vddh/2' fall=1
.meas tran want8_1 find v(o_expected8) when v(o_read_strobe)='vddh/2' fall=1
.meas tran dout9_1 find v(dout9) when v(o_read_strobe)='vddh/2' fall=1
.meas tran want9_1 find v(o_expected9) when v(o_read_strobe)='vddh/2' fall=1
.meas tran dout10_1 find v(dout10) when v(o_read_strobe)='vddh/2' fall=1
.meas tran want10_1 find v(o_expected10) when v(o_read_strobe)='vddh/2' fall=1
.meas tran dout11_1 find v(dout11) when v(o_read_strobe)='vddh/2' fall=1
.meas tran want11_1 find v(o_expected11) when v(o_read_strobe)='vddh/2' fall=1
.meas tran dout12_1 find v(dout12) when v(o_read_strobe)='vddh/2' fall=1
.meas tran want12_1 find v(o_expected12) when v(o_read_strobe)='vddh/2' fall=1
.meas tran dout13_1 find v(dout13) when v(o_read_strobe)='vddh/2' fall=1
.meas tran want13_1 find v(o_expected13) when v(o_read_strobe)='vddh/2' fall=1
.meas tran dout14_1 find v(dout14) when v(o_read_strobe)='vddh/2' fall=1
.meas tran want14_1 find v(o_expected14) when v(o_read_strobe)='vddh/2' fall=1
.meas tran dout15_1 find v(dout15) when v(o_read_strobe)='vddh/2' fall=1
.meas tran want15_1 find v(o_expected15) when v(o_read_strobe)='vddh/2' fall=1
.meas tran dout0_2 find v(dout0) when v(o_read_strobe)='vddh/2' fall=3
.meas tran want0_2 find v(o_expected0) when v(o_read_strobe)='vddh/2' fall=3
.meas tran dout1_2 find v(dout1) when v(o_read_strobe)='vddh/2' fall=3
.meas tran want1_2 find v(o_expected1) when v(o_read_strobe)='vddh/2' fall=3
.meas tran dout2_2 find v(dout2) when v(o_read_strobe)='vddh/2' fall=3
.meas tran want2_2 find v(o_expected2) when v(o_read_strobe)='vddh/2' fall=3
.meas tran dout3_2 find v(dout3) when v(o_read_strobe)='vddh/2' fall=3
.meas tran want3_2 find v(o_expected3) when v(o_read_strobe)='vddh/2' fall=3
.meas tran dout4_2 find v(dout4) when v(o_read_strobe)='vddh/2' fall=3
.meas tran want4_2 find v(o_expected4) when v(o_read_strobe)='vddh/2' fall=3
.meas tran dout5_2 find v(dout5) when v(o_read_strobe)='vddh/2' fall=3
.meas tran want5_2 find v(o_expected5) when v(o_read_strobe)='vddh/2' fall=3
.meas tran dout6_2 find v(dout6) when v(o_read_strobe)='vddh/2' fall=3
.meas tran want6_2 find v(o_expected6) when v(o_read_strobe)='vddh/2' fall=3
.meas tran dout7_2 find v(dout7) when v(o_read_strobe)='vddh/2' fall=3
.meas tran want7_2 find v(o_expected7) when v(o_read_strobe)='vddh/2' fall=3
.meas tran dout8_2 find v(dout8) when v(o_read_strobe)='vddh/2' fall=3
.meas tran want8_2 find v(o_expected8) when v(o_read_strobe)='vddh/2' fall=3
.meas tran dout9_2 find v(dout9) when v(o_read_strobe)='vddh/2' fall=3
.meas tran want9_2 find v(o_expected9) when v(o_read_strobe)='vddh/2' fall=3
.meas tran dout10_2 find v(dout10) when v(o_read_strobe)='vddh/2' fall=3
.meas tran want10_2 find v(o_expected10) when v(o_read_strobe)='vddh/2' fall=3
.meas tran dout11_2 find v(dout11) when v(o_read_strobe)='vddh/2' fall=3
.meas tran want11_2 find v(o_expected11) when v(o_read_strobe)='vddh/2' fall=3
.meas tran dout12_2 find v(dout12) when v(o_read_strobe)='vddh/2' fall=3
.meas tran want12_2 find v(o_expected12) when v(o_read_strobe)='vddh/2' fall=3
.meas tran dout13_2 find v(dout13) when v(o_read_strobe)='vddh/2' fall=3
.meas tran want13_2 find v(o_expected13) when v(o_read_strobe)='vddh/2' fall=3
.meas tran dout14_2 find v(dout14) when v(o_read_strobe)='vddh/2' fall=3
.meas tran want14_2 find v(o_expected14) when v(o_read_strobe)='vddh/2' fall=3
.meas tran dout15_2 find v(dout15) when v(o_read_strobe)='vddh/2' fall=3
.meas tran want15_2 find v(o_expected15) when v(o_read_strobe)='vddh/2' fall=3
.meas tran read_bit_errors param='((dout0_1>vdd/2)!=(want0_1>vddh/2))+((dout1_1>vdd/2)!=(want1_1>vddh/2))+((dout2_1>vdd/2)!=(want2_1>vddh/2))+((dout3_1>vdd/2)!=(want3_1>vddh/2))+((dout4_1>vdd/2)!=(want4_1>vddh/2))+((dout5_1>vdd/2)!=(want5_1>vddh/2))+((dout6_1>vdd/2)!=(want6_1>vddh/2))+((dout7_1>vdd/2)!=(want7_1>vddh/2))+((dout8_1>vdd/2)!=(want8_1>vddh/2))+((dout9_1>vdd/2)!=(want9_1>vddh/2))+((dout10_1>vdd/2)!=(want10_1>vddh/2))+((dout11_1>vdd/2)!=(want11_1>vddh/2))+((dout12_1>vdd/2)!=(want12_1>vddh/2))+((dout13_1>vdd/2)!=(want13_1>vddh/2))+((dout14_1>vdd/2)!=(want14_1>vddh/2))+((dout15_1>vdd/2)!=(want15_1>vddh/2))+((dout0_2>vdd/2)!=(want0_2>vddh/2))+((dout1_2>vdd/2)!=(want1_2>vddh/2))+((dout2_2>vdd/2)!=(want2_2>vddh/2))+((dout3_2>vdd/2)!=(want3_2>vddh/2))+((dout4_2>vdd/2)!=(want4_2>vddh/2))+((dout5_2>vdd/2)!=(want5_2>vddh/2))+((dout6_2>vdd/2)!=(want6_2>vddh/2))+((dout7_2>vdd/2)!=(want7_2>vddh/2))+((dout8_2>vdd/2)!=(want8_2>vddh/2))+((dout9_2>vdd/2)!=(want9_2>vddh/2))+((dout10_2>vdd/2)!=(want10_2>vddh/2))+((dout11_2>vdd/2)!=(want11_2>vddh/2))+((dout12_2>vdd/2)!=(want12_2>vddh/2))+((dout13_2>vdd/2)!=(want13_2>vddh/2))+((dout14_2>vdd/2)!=(want14_2>vddh/2))+((dout15_2>vdd/2)!=(want15_2>vddh/2))'
* bit 2 of a5c3 is 0, so its rbl must be low when the latch closes
.meas tran rbl2_at_latch_mv find par('1e3*v(rbl2)') when v(latch_en)='0.5*vdd' fall=1

* row 10 carries the estimated load: second write and second read
.meas tran wwl10_rise trig v(o_write_strobe) val='vddh/2' rise=2 targ v(wwl10) val='0.9*vdd' rise=1
.meas tran rwl10_rise trig v(o_read_strobe) val='vddh/2' rise=2 targ v(rwl10) val='0.9*vdd' rise=1
.meas tran t_wwl_rise_estimated_ns param='wwl10_rise*1e9'
.meas tran t_rwl_rise_estimated_ns param='rwl10_rise*1e9'

* lines of rows never addressed, from the end of reset
.meas tran peak_rwl0 max v(rwl0) from=150n to=4.6u
.meas tran peak_rwl4 max v(rwl4) from=150n to=4.6u
.meas tran peak_rwl6 max v(rwl6) from=150n to=4.6u
.meas tran peak_rwl15 max v(rwl15) from=150n to=4.6u
.meas tran peak_wwl0 max v(wwl0) from=150n to=4.6u
.meas tran peak_wwl4 max v(wwl4) from=150n to=4.6u
.meas tran peak_wwl6 max v(wwl6) from=150n to=4.6u
.meas tran peak_wwl15 max v(wwl15) from=150n to=4.6u
.meas tran peak_flt0 max v(flt0) from=150n to=4.6u
.meas tran peak_flt4 max v(flt4) from=150n to=4.6u
.meas tran peak_flt6 max v(flt6) from=150n to=4.6u
.meas tran peak_flt15 max v(flt15) from=150n to=4.6u
.meas tran unselected_peak_mv param='1e3*max(max(max(max(max(max(max(max(max(max(max(peak_rwl0, peak_rwl4), peak_rwl6), peak_rwl15), peak_wwl0), peak_wwl4), peak_wwl6), peak_wwl15), peak_flt0), peak_flt4), peak_flt6), peak_flt15)'

* sleep entry and wake
* Reset already raised hold, sleep and asleep once, so the second edges are the sleep request's.
.meas tran hold_on when v(hold)='0.9*vdd' rise=2
.meas tran sleep_on when v(sleep)='0.9*vdd' rise=2
.meas tran asleep_on when v(o_asleep)='vddh/2' rise=2
.meas tran sleep_off when v(sleep)='0.1*vdd' fall=2
.meas tran hold_off when v(hold)='0.1*vdd' fall=2
.meas tran ready_on when v(o_ready)='vddh/2' rise=6
.meas tran t_sleep_after_hold_ns param='(sleep_on-hold_on)*1e9'
.meas tran t_asleep_after_sleep_ns param='(asleep_on-sleep_on)*1e9'
.meas tran t_hold_after_wake_ns param='(hold_off-sleep_off)*1e9'
.meas tran t_ready_after_wake_ns param='(ready_on-sleep_off)*1e9'
* row 5 and row 0 lines while hold is high
.meas tran held_rwl5 max par('v(rwl5)*(v(hold)>0.3)') from=2.5u to=4.6u
.meas tran held_wwl5 max par('v(wwl5)*(v(hold)>0.3)') from=2.5u to=4.6u
.meas tran held_flt5 max par('v(flt5)*(v(hold)>0.3)') from=2.5u to=4.6u
.meas tran held_rwl0 max par('v(rwl0)*(v(hold)>0.3)') from=2.5u to=4.6u
.meas tran held_wwl0 max par('v(wwl0)*(v(hold)>0.3)') from=2.5u to=4.6u
.meas tran held_flt0 max par('v(flt0)*(v(hold)>0.3)') from=2.5u to=4.6u
.meas tran held_peak_mv param='1e3*max(max(max(max(max(held_rwl5, held_wwl5), held_flt5), held_rwl0), held_wwl0), held_flt0)'
* dout of a column that last read a one, gated off by hold while vddp stays up
* The window opens 70 ns after hold rises at 2.875 us (the clock edge at 2.85 us and the driver's
* 25 ns), so that the fall of dout is not counted, and counts only while hold is above 90% of vdd, so
* that the release of dout as hold falls is not counted either (at fs_cold dout is at 257 mV by the
* time hold has fallen to 0.3 V).
.meas tran dout_held_peak_mv max par('1e3*v(dout0)*(v(hold)>0.9*v(vdd))') from=2.945u to=4.6u
.meas tran wake_rwl_rise trig v(o_read_strobe) val='vddh/2' rise=3 targ v(rwl5) val='0.9*vdd' rise=2
.meas tran t_rwl_rise_after_wake_ns param='wake_rwl_rise*1e9'

* sequencer outputs at x or z after reset, and the driver reached the end of its file
.meas tran unknown_peak max v(o_unknown) from=110n to=4.6u
.meas tran any_x param='unknown_peak>vddh/2'
.meas tran done_peak max v(o_done) from=4u to=4.6u
.meas tran ops_done param='done_peak>vddh/2'

.end
