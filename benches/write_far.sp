* sram16x16 write_far: one bit of row 15 written each way, the other 15 rewritten unchanged

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 10
vhigh vddh 0 {vddh}

* tile side, 1.8 V: row 15 addressed at P0 = 100 ns and 600 ns
* float_en and wwl_en rise at P1, float_en falls at P3 and wwl_en at P4 of each access.
vaddr addr_src 0 pwl(0 0 100n 0 101n {vddh})
vfloat float_src 0 pwl(0 0 162.5n 0 163.5n {vddh} 287.5n {vddh} 288.5n 0 662.5n 0 663.5n {vddh} 787.5n {vddh} 788.5n 0)
vwwl wwl_src 0 pwl(0 0 162.5n 0 163.5n {vddh} 350n {vddh} 351n 0 662.5n 0 663.5n {vddh} 850n {vddh} 851n 0)
vlow low_src 0 0
vhigh_in high_src 0 {vddh}
* bit 0 goes to 1 in the first access and back to 0 in the second
vdin0 din0_src 0 pwl(0 0 100n 0 101n {vddh} 600n {vddh} 601n 0)
xbuf_addr addr_src 0 0 vddh vddh addr sky130_fd_sc_hd__buf_2
xbuf_float float_src 0 0 vddh vddh float_en sky130_fd_sc_hd__buf_2
xbuf_wwl wwl_src 0 0 vddh vddh wwl_en sky130_fd_sc_hd__buf_2
xbuf_low low_src 0 0 vddh vddh low sky130_fd_sc_hd__buf_2
xbuf_high high_src 0 0 vddh vddh high sky130_fd_sc_hd__buf_2
xbuf_din0 din0_src 0 0 vddh vddh din0 sky130_fd_sc_hd__buf_2

* periphery as in the macro
xld_sleep low sleep_l vdd 0 level_down
xheader sleep_l vddp vdd 0 periphery_header
xld_addr0 addr a0 vddp 0 level_down
xld_addr1 addr a1 vddp 0 level_down
xld_addr2 addr a2 vddp 0 level_down
xld_addr3 addr a3 vddp 0 level_down
xld_rwl_en low rwl_en_l vddp 0 level_down wp=8 wn=8
xld_wwl_en wwl_en wwl_en_l vddp 0 level_down wp=8 wn=8
xld_float_en float_en float_en_l vddp 0 level_down wp=8 wn=8
xdecoder a0 a1 a2 a3 rwl_en_l wwl_en_l float_en_l rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 flt0 flt1 flt2 flt3 flt4 flt5 flt6 flt7 flt8 flt9 flt10 flt11 flt12 flt13 flt14 flt15 vddp 0 row_decoder
xld_din0 din0 d0 vddp 0 level_down
xld_din1 high d1 vddp 0 level_down
xld_din2 low d2 vddp 0 level_down
xld_din3 high d3 vddp 0 level_down
xld_din4 low d4 vddp 0 level_down
xld_din5 high d5 vddp 0 level_down
xld_din6 low d6 vddp 0 level_down
xld_din7 high d7 vddp 0 level_down
xld_din8 low d8 vddp 0 level_down
xld_din9 high d9 vddp 0 level_down
xld_din10 low d10 vddp 0 level_down
xld_din11 high d11 vddp 0 level_down
xld_din12 low d12 vddp 0 level_down
xld_din13 high d13 vddp 0 level_down
xld_din14 low d14 vddp 0 level_down
xld_din15 high d15 vddp 0 level_down
xwrite0 d0 wbl0 wblb0 vddp 0 write_driver
xwrite1 d1 wbl1 wblb1 vddp 0 write_driver
xwrite2 d2 wbl2 wblb2 vddp 0 write_driver
xwrite3 d3 wbl3 wblb3 vddp 0 write_driver
xwrite4 d4 wbl4 wblb4 vddp 0 write_driver
xwrite5 d5 wbl5 wblb5 vddp 0 write_driver
xwrite6 d6 wbl6 wblb6 vddp 0 write_driver
xwrite7 d7 wbl7 wblb7 vddp 0 write_driver
xwrite8 d8 wbl8 wblb8 vddp 0 write_driver
xwrite9 d9 wbl9 wblb9 vddp 0 write_driver
xwrite10 d10 wbl10 wblb10 vddp 0 write_driver
xwrite11 d11 wbl11 wblb11 vddp 0 write_driver
xwrite12 d12 wbl12 wblb12 vddp 0 write_driver
xwrite13 d13 wbl13 wblb13 vddp 0 write_driver
xwrite14 d14 wbl14 wblb14 vddp 0 write_driver
xwrite15 d15 wbl15 wblb15 vddp 0 write_driver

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

* row 15 wire, estimated at 1.4 fF a cell, and each column's own share of the bit lines
cwire_wwl15 wwl15 0 22.4f
cwire_rwl15 rwl15 0 22.4f
cwire_vvdd15 vvdd15 0 22.4f
cwire_wbl0 wbl0 0 1f
cwire_wblb0 wblb0 0 1f
cwire_wbl1 wbl1 0 1f
cwire_wblb1 wblb1 0 1f
cwire_wbl2 wbl2 0 1f
cwire_wblb2 wblb2 0 1f
cwire_wbl3 wbl3 0 1f
cwire_wblb3 wblb3 0 1f
cwire_wbl4 wbl4 0 1f
cwire_wblb4 wblb4 0 1f
cwire_wbl5 wbl5 0 1f
cwire_wblb5 wblb5 0 1f
cwire_wbl6 wbl6 0 1f
cwire_wblb6 wblb6 0 1f
cwire_wbl7 wbl7 0 1f
cwire_wblb7 wblb7 0 1f
cwire_wbl8 wbl8 0 1f
cwire_wblb8 wblb8 0 1f
cwire_wbl9 wbl9 0 1f
cwire_wblb9 wblb9 0 1f
cwire_wbl10 wbl10 0 1f
cwire_wblb10 wblb10 0 1f
cwire_wbl11 wbl11 0 1f
cwire_wblb11 wblb11 0 1f
cwire_wbl12 wbl12 0 1f
cwire_wblb12 wblb12 0 1f
cwire_wbl13 wbl13 0 1f
cwire_wblb13 wblb13 0 1f
cwire_wbl14 wbl14 0 1f
cwire_wblb14 wblb14 0 1f
cwire_wbl15 wbl15 0 1f
cwire_wblb15 wblb15 0 1f

* rows 0 to 14, estimated: word line, read word line and float loads of 16 cells each
cwwl0 wwl0 0 165f
crwl0 rwl0 0 43f
cflt0 flt0 0 18f
cwwl1 wwl1 0 165f
crwl1 rwl1 0 43f
cflt1 flt1 0 18f
cwwl2 wwl2 0 165f
crwl2 rwl2 0 43f
cflt2 flt2 0 18f
cwwl3 wwl3 0 165f
crwl3 rwl3 0 43f
cflt3 flt3 0 18f
cwwl4 wwl4 0 165f
crwl4 rwl4 0 43f
cflt4 flt4 0 18f
cwwl5 wwl5 0 165f
crwl5 rwl5 0 43f
cflt5 flt5 0 18f
cwwl6 wwl6 0 165f
crwl6 rwl6 0 43f
cflt6 flt6 0 18f
cwwl7 wwl7 0 165f
crwl7 rwl7 0 43f
cflt7 flt7 0 18f
cwwl8 wwl8 0 165f
crwl8 rwl8 0 43f
cflt8 flt8 0 18f
cwwl9 wwl9 0 165f
crwl9 rwl9 0 43f
cflt9 flt9 0 18f
cwwl10 wwl10 0 165f
crwl10 rwl10 0 43f
cflt10 flt10 0 18f
cwwl11 wwl11 0 165f
crwl11 rwl11 0 43f
cflt11 flt11 0 18f
cwwl12 wwl12 0 165f
crwl12 rwl12 0 43f
cflt12 flt12 0 18f
cwwl13 wwl13 0 165f
crwl13 rwl13 0 43f
cflt13 flt13 0 18f
cwwl14 wwl14 0 165f
crwl14 rwl14 0 43f
cflt14 flt14 0 18f

* the other 15 cells of each column, estimated
cwbl0 wbl0 0 30f
cwblb0 wblb0 0 30f
cwbl1 wbl1 0 30f
cwblb1 wblb1 0 30f
cwbl2 wbl2 0 30f
cwblb2 wblb2 0 30f
cwbl3 wbl3 0 30f
cwblb3 wblb3 0 30f
cwbl4 wbl4 0 30f
cwblb4 wblb4 0 30f
cwbl5 wbl5 0 30f
cwblb5 wblb5 0 30f
cwbl6 wbl6 0 30f
cwblb6 wblb6 0 30f
cwbl7 wbl7 0 30f
cwblb7 wblb7 0 30f
cwbl8 wbl8 0 30f
cwblb8 wblb8 0 30f
cwbl9 wbl9 0 30f
cwblb9 wblb9 0 30f
cwbl10 wbl10 0 30f
cwblb10 wblb10 0 30f
cwbl11 wbl11 0 30f
cwblb11 wblb11 0 30f
cwbl12 wbl12 0 30f
cwblb12 wblb12 0 30f
cwbl13 wbl13 0 30f
cwblb13 wblb13 0 30f
cwbl14 wbl14 0 30f
cwblb14 wblb14 0 30f
cwbl15 wbl15 0 30f
cwblb15 wblb15 0 30f

* read bit lines at precharge
rrbl0 rbl0 vdd 100k
rrbl1 rbl1 vdd 100k
rrbl2 rbl2 vdd 100k
rrbl3 rbl3 vdd 100k
rrbl4 rbl4 vdd 100k
rrbl5 rbl5 vdd 100k
rrbl6 rbl6 vdd 100k
rrbl7 rbl7 vdd 100k
rrbl8 rbl8 vdd 100k
rrbl9 rbl9 vdd 100k
rrbl10 rbl10 vdd 100k
rrbl11 rbl11 vdd 100k
rrbl12 rbl12 vdd 100k
rrbl13 rbl13 vdd 100k
rrbl14 rbl14 vdd 100k
rrbl15 rbl15 vdd 100k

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

.options klu
.control
set num_threads=1
tran 0.5n 1100n 0 1n

* unsettled points of each window
let high = 0.9 * v(vdd)
let low = 0.1 * v(vdd)
let first = (time ge 100n) & (time lt 600n)
let second = time ge 600n
let rising = (v(xcell0.q) lt high) | (v(xcell0.qb) gt low) | (v(vvdd15) lt high)
let falling = (v(xcell0.q) gt low) | (v(xcell0.qb) lt high) | (v(vvdd15) lt high)
let first_start = length(time) - mean(time ge 100n) * length(time)
let first_end = length(time) - mean(time ge 600n) * length(time) - 1
let last = length(time) - 1

* A window that ends unsettled, or starts settled because the write before it
* failed, counts as a write that never completes.
let t_rise = 500
let t_fall = 500
let index = vector(length(time))

* From its P0, each window's write lasts until the first point after its last
* unsettled one. That point is at most one step limit late, and never early.
if rising[first_end] + (1 - rising[first_start]) = 0
  let settled = vecmax(index * rising * first) + 1
  let t_rise = (time[settled] - 100n) * 1e9
end
if falling[last] + (1 - falling[first_end + 1]) = 0
  let settled = vecmax(index * falling * second) + 1
  let t_fall = (time[settled] - 600n) * 1e9
end

* cells that lost their data
let half = 0.5 * v(vdd)[0]
let errors = 0
let errors = errors + (v(xcell1.q)[first_end] lt half) + (v(xcell1.q)[last] lt half)
let errors = errors + (v(xcell2.q)[first_end] gt half) + (v(xcell2.q)[last] gt half)
let errors = errors + (v(xcell3.q)[first_end] lt half) + (v(xcell3.q)[last] lt half)
let errors = errors + (v(xcell4.q)[first_end] gt half) + (v(xcell4.q)[last] gt half)
let errors = errors + (v(xcell5.q)[first_end] lt half) + (v(xcell5.q)[last] lt half)
let errors = errors + (v(xcell6.q)[first_end] gt half) + (v(xcell6.q)[last] gt half)
let errors = errors + (v(xcell7.q)[first_end] lt half) + (v(xcell7.q)[last] lt half)
let errors = errors + (v(xcell8.q)[first_end] gt half) + (v(xcell8.q)[last] gt half)
let errors = errors + (v(xcell9.q)[first_end] lt half) + (v(xcell9.q)[last] lt half)
let errors = errors + (v(xcell10.q)[first_end] gt half) + (v(xcell10.q)[last] gt half)
let errors = errors + (v(xcell11.q)[first_end] lt half) + (v(xcell11.q)[last] lt half)
let errors = errors + (v(xcell12.q)[first_end] gt half) + (v(xcell12.q)[last] gt half)
let errors = errors + (v(xcell13.q)[first_end] lt half) + (v(xcell13.q)[last] lt half)
let errors = errors + (v(xcell14.q)[first_end] gt half) + (v(xcell14.q)[last] gt half)
let errors = errors + (v(xcell15.q)[first_end] lt half) + (v(xcell15.q)[last] lt half)

let t_write = t_rise
if t_fall > t_rise
  let t_write = t_fall
end
if errors > 0
  let t_write = 500
end
echo "t_write_1_ns = $&t_rise"
echo "t_write_0_ns = $&t_fall"
echo "row_errors = $&errors"
echo "t_write_ns = $&t_write"
.endc
.end
