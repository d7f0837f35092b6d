* write_rig: row 15 of the array behind the real periphery, for the write benches
.include $ROOT/circuits/bitcell10t.sp
.include $ROOT/circuits/row_header.sp
.include $ROOT/circuits/level_down.sp
.include $ROOT/circuits/periphery_header.sp
.include $ROOT/circuits/rowdec_predecode.sp
.include $ROOT/circuits/rowdec_row.sp
.include $ROOT/circuits/write_driver.sp
.include $ROOT/circuits/read_column.sp

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 10
vhigh vddh 0 {vddh}

* tile side, through kit buffers on vddh
* The deck drives addr_src, float_src, wwl_src, din0_src, even_src and odd_src.
vlow low_src 0 0
xbuf_addr addr_src 0 0 vddh vddh addr sky130_fd_sc_hd__buf_2
xbuf_float float_src 0 0 vddh vddh float_en sky130_fd_sc_hd__buf_2
xbuf_wwl wwl_src 0 0 vddh vddh wwl_en sky130_fd_sc_hd__buf_2
xbuf_low low_src 0 0 vddh vddh low sky130_fd_sc_hd__buf_2
xbuf_even even_src 0 0 vddh vddh even sky130_fd_sc_hd__buf_2
xbuf_odd odd_src 0 0 vddh vddh odd sky130_fd_sc_hd__buf_2
xbuf_din0 din0_src 0 0 vddh vddh din0 sky130_fd_sc_hd__buf_2

* periphery as in the macro
xld_sleep low sleep_l vdd 0 level_down
xld_hold low hold_l vdd 0 level_down
xheader sleep_l vddp vdd 0 periphery_header
xld_addr0 addr a0 vddp 0 level_down
xld_addr1 addr a1 vddp 0 level_down
xld_addr2 addr a2 vddp 0 level_down
xld_addr3 addr a3 vddp 0 level_down
xld_rwl_en low rwl_en_l vddp 0 level_down_x4
xld_wwl_en wwl_en wwl_en_l vddp 0 level_down_x4
xld_float_en float_en float_en_l vddp 0 level_down_x4

* decoder: both predecoders and the row 15 driver of row_decoder
* The other 15 rows of the decoder are left out and stand as their gate loads, because
* ngspice expands instances in a time that grows with the square of their count.
xpredecode_low a0 a1 pl0 pl1 pl2 pl3 vddp 0 rowdec_predecode
xpredecode_high a2 a3 ph0 ph1 ph2 ph3 vddp 0 rowdec_predecode
xrow15 pl3 ph3 rwl_en_l wwl_en_l float_en_l hold_l rwl15 wwl15 flt15 vddp 0 rowdec_row

* decoder wire between the drawn blocks, not drawn yet: 40 um of metal 1 on each
* predecode line, and the route of each enable from the level-downs to the slices
cwire_rwl_en rwl_en_l 0 8f
cwire_wwl_en wwl_en_l 0 8f
cwire_float_en float_en_l 0 8f
cwire_pl0 pl0 0 8f
cwire_pl1 pl1 0 8f
cwire_pl2 pl2 0 8f
cwire_pl3 pl3 0 8f
cwire_ph0 ph0 0 8f
cwire_ph1 ph1 0 8f
cwire_ph2 ph2 0 8f
cwire_ph3 ph3 0 8f

* rows 0 to 14 of the decoder, unselected: 3.2 fF a select input, and
* 3.2, 6.3 and 4.5 fF on rwl_en, wwl_en and float_en for each row (tt; float_en
* scaled from the 3.2 fF of the first float NAND2 by gate width)
cgate_rwl_en rwl_en_l 0 48f
cgate_wwl_en wwl_en_l 0 95f
cgate_float_en float_en_l 0 68f
cgate_pl0 pl0 0 13f
cgate_pl1 pl1 0 13f
cgate_pl2 pl2 0 13f
cgate_pl3 pl3 0 10f
cgate_ph0 ph0 0 13f
cgate_ph1 ph1 0 13f
cgate_ph2 ph2 0 13f
cgate_ph3 ph3 0 10f

* wire of rows 0 to 14 in their drawn slices, from the extracted rowdec_row: 1.44, 1.63
* and 1.42 fF a slice on rwl_en, wwl_en and float_en, 0.98 fF on plow and 1.46 fF on phigh
cslices_rwl_en rwl_en_l 0 21.6f
cslices_wwl_en wwl_en_l 0 24.5f
cslices_float_en float_en_l 0 21.3f
cslices_pl0 pl0 0 3.9f
cslices_pl1 pl1 0 3.9f
cslices_pl2 pl2 0 3.9f
cslices_pl3 pl3 0 2.9f
cslices_ph0 ph0 0 5.8f
cslices_ph1 ph1 0 5.8f
cslices_ph2 ph2 0 5.8f
cslices_ph3 ph3 0 4.4f

* data
xld_din0 din0 d0 vddp 0 level_down
xld_din1 odd d1 vddp 0 level_down
xld_din2 even d2 vddp 0 level_down
xld_din3 odd d3 vddp 0 level_down
xld_din4 even d4 vddp 0 level_down
xld_din5 odd d5 vddp 0 level_down
xld_din6 even d6 vddp 0 level_down
xld_din7 odd d7 vddp 0 level_down
xld_din8 even d8 vddp 0 level_down
xld_din9 odd d9 vddp 0 level_down
xld_din10 even d10 vddp 0 level_down
xld_din11 odd d11 vddp 0 level_down
xld_din12 even d12 vddp 0 level_down
xld_din13 odd d13 vddp 0 level_down
xld_din14 even d14 vddp 0 level_down
xld_din15 odd d15 vddp 0 level_down

* write drivers
xwrite0 d0 wbl0 wblb0 dout0 vddp 0 write_driver
xwrite1 d1 wbl1 wblb1 dout1 vddp 0 write_driver
xwrite2 d2 wbl2 wblb2 dout2 vddp 0 write_driver
xwrite3 d3 wbl3 wblb3 dout3 vddp 0 write_driver
xwrite4 d4 wbl4 wblb4 dout4 vddp 0 write_driver
xwrite5 d5 wbl5 wblb5 dout5 vddp 0 write_driver
xwrite6 d6 wbl6 wblb6 dout6 vddp 0 write_driver
xwrite7 d7 wbl7 wblb7 dout7 vddp 0 write_driver
xwrite8 d8 wbl8 wblb8 dout8 vddp 0 write_driver
xwrite9 d9 wbl9 wblb9 dout9 vddp 0 write_driver
xwrite10 d10 wbl10 wblb10 dout10 vddp 0 write_driver
xwrite11 d11 wbl11 wblb11 dout11 vddp 0 write_driver
xwrite12 d12 wbl12 wblb12 dout12 vddp 0 write_driver
xwrite13 d13 wbl13 wblb13 dout13 vddp 0 write_driver
xwrite14 d14 wbl14 wblb14 dout14 vddp 0 write_driver
xwrite15 d15 wbl15 wblb15 dout15 vddp 0 write_driver

* row 15 and its header
xheader15 flt15 vvdd15 vdd row_header
xcell0 wbl0 wblb0 wwl15 rwl15 rbl0 vvdd15 vdd 0 bitcell10t
xcell1 wbl1 wblb1 wwl15 rwl15 rbl1 vvdd15 vdd 0 bitcell10t
xcell2 wbl2 wblb2 wwl15 rwl15 rbl2 vvdd15 vdd 0 bitcell10t
xcell3 wbl3 wblb3 wwl15 rwl15 rbl3 vvdd15 vdd 0 bitcell10t
xcell4 wbl4 wblb4 wwl15 rwl15 rbl4 vvdd15 vdd 0 bitcell10t
xcell5 wbl5 wblb5 wwl15 rwl15 rbl5 vvdd15 vdd 0 bitcell10t
xcell6 wbl6 wblb6 wwl15 rwl15 rbl6 vvdd15 vdd 0 bitcell10t
xcell7 wbl7 wblb7 wwl15 rwl15 rbl7 vvdd15 vdd 0 bitcell10t
xcell8 wbl8 wblb8 wwl15 rwl15 rbl8 vvdd15 vdd 0 bitcell10t
xcell9 wbl9 wblb9 wwl15 rwl15 rbl9 vvdd15 vdd 0 bitcell10t
xcell10 wbl10 wblb10 wwl15 rwl15 rbl10 vvdd15 vdd 0 bitcell10t
xcell11 wbl11 wblb11 wwl15 rwl15 rbl11 vvdd15 vdd 0 bitcell10t
xcell12 wbl12 wblb12 wwl15 rwl15 rbl12 vvdd15 vdd 0 bitcell10t
xcell13 wbl13 wblb13 wwl15 rwl15 rbl13 vvdd15 vdd 0 bitcell10t
xcell14 wbl14 wblb14 wwl15 rwl15 rbl14 vvdd15 vdd 0 bitcell10t
xcell15 wbl15 wblb15 wwl15 rwl15 rbl15 vvdd15 vdd 0 bitcell10t

* row 15 wire beyond its sixteen cells
* The drawn cells carry their own wire (tools/line_caps.py --cell): 1.87 fF of wwl, 2.32 fF
* of rwl and 2.45 fF of vvdd (1.37 fF of it to vdd) each. Against the extracted array that
* leaves under 1 fF on wwl and rwl, and 7.2 fF on vvdd, 4.3 fF of it to vdd.
cwire_vvdd15 vvdd15 0 2.9f
ccouple_vvdd15 vvdd15 vdd 4.3f

* bit line wire of the other 15 cells of each column: 15.7 fF a line less the 1.07 fF of row 15
cwire_wbl0 wbl0 0 14.6f
cwire_wblb0 wblb0 0 14.6f
cwire_wbl1 wbl1 0 14.6f
cwire_wblb1 wblb1 0 14.6f
cwire_wbl2 wbl2 0 14.6f
cwire_wblb2 wblb2 0 14.6f
cwire_wbl3 wbl3 0 14.6f
cwire_wblb3 wblb3 0 14.6f
cwire_wbl4 wbl4 0 14.6f
cwire_wblb4 wblb4 0 14.6f
cwire_wbl5 wbl5 0 14.6f
cwire_wblb5 wblb5 0 14.6f
cwire_wbl6 wbl6 0 14.6f
cwire_wblb6 wblb6 0 14.6f
cwire_wbl7 wbl7 0 14.6f
cwire_wblb7 wblb7 0 14.6f
cwire_wbl8 wbl8 0 14.6f
cwire_wblb8 wblb8 0 14.6f
cwire_wbl9 wbl9 0 14.6f
cwire_wblb9 wblb9 0 14.6f
cwire_wbl10 wbl10 0 14.6f
cwire_wblb10 wblb10 0 14.6f
cwire_wbl11 wbl11 0 14.6f
cwire_wblb11 wblb11 0 14.6f
cwire_wbl12 wbl12 0 14.6f
cwire_wblb12 wblb12 0 14.6f
cwire_wbl13 wbl13 0 14.6f
cwire_wblb13 wblb13 0 14.6f
cwire_wbl14 wbl14 0 14.6f
cwire_wblb14 wblb14 0 14.6f
cwire_wbl15 wbl15 0 14.6f
cwire_wblb15 wblb15 0 14.6f

* access devices of the other 15 cells of each column, off, for their junctions
* One device 15 times the width of M5 stands for them. Keep it in step with the cell.
.param access_w=1.1 others_w={15*access_w} others_ad={15*0.29*access_w} others_pd={15*(2*access_w+0.58)}
xothers_wbl0 wbl0 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wblb0 wblb0 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wbl1 wbl1 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wblb1 wblb1 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wbl2 wbl2 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wblb2 wblb2 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wbl3 wbl3 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wblb3 wblb3 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wbl4 wbl4 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wblb4 wblb4 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wbl5 wbl5 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wblb5 wblb5 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wbl6 wbl6 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wblb6 wblb6 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wbl7 wbl7 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wblb7 wblb7 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wbl8 wbl8 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wblb8 wblb8 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wbl9 wbl9 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wblb9 wblb9 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wbl10 wbl10 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wblb10 wblb10 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wbl11 wbl11 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wblb11 wblb11 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wbl12 wbl12 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wblb12 wblb12 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wbl13 wbl13 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wblb13 wblb13 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wbl14 wbl14 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wblb14 wblb14 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wbl15 wbl15 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}
xothers_wblb15 wblb15 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={others_w} l=0.5 ad={others_ad} as={others_ad} pd={others_pd} ps={others_pd}

* read columns, precharging rbl as between reads
* The write bit lines reach the drivers through them, as in the macro.
xread0 rbl0 wbl0 wblb0 0 0 0 dout0 vddp 0 read_column
xread1 rbl1 wbl1 wblb1 0 0 0 dout1 vddp 0 read_column
xread2 rbl2 wbl2 wblb2 0 0 0 dout2 vddp 0 read_column
xread3 rbl3 wbl3 wblb3 0 0 0 dout3 vddp 0 read_column
xread4 rbl4 wbl4 wblb4 0 0 0 dout4 vddp 0 read_column
xread5 rbl5 wbl5 wblb5 0 0 0 dout5 vddp 0 read_column
xread6 rbl6 wbl6 wblb6 0 0 0 dout6 vddp 0 read_column
xread7 rbl7 wbl7 wblb7 0 0 0 dout7 vddp 0 read_column
xread8 rbl8 wbl8 wblb8 0 0 0 dout8 vddp 0 read_column
xread9 rbl9 wbl9 wblb9 0 0 0 dout9 vddp 0 read_column
xread10 rbl10 wbl10 wblb10 0 0 0 dout10 vddp 0 read_column
xread11 rbl11 wbl11 wblb11 0 0 0 dout11 vddp 0 read_column
xread12 rbl12 wbl12 wblb12 0 0 0 dout12 vddp 0 read_column
xread13 rbl13 wbl13 wblb13 0 0 0 dout13 vddp 0 read_column
xread14 rbl14 wbl14 wblb14 0 0 0 dout14 vddp 0 read_column
xread15 rbl15 wbl15 wblb15 0 0 0 dout15 vddp 0 read_column

* stored pattern: odd columns hold 1, bit 0 starts at 0
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0
