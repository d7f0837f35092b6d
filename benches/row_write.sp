row_write: one bit of a row written in each direction, the other 15 rewritten unchanged

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10

* row under test
x0 wbl0 wblb0 wwl rwl rbl0 vvdd vdd 0 bitcell10t
x1 wbl1 wblb1 wwl rwl rbl1 vvdd vdd 0 bitcell10t
x2 wbl2 wblb2 wwl rwl rbl2 vvdd vdd 0 bitcell10t
x3 wbl3 wblb3 wwl rwl rbl3 vvdd vdd 0 bitcell10t
x4 wbl4 wblb4 wwl rwl rbl4 vvdd vdd 0 bitcell10t
x5 wbl5 wblb5 wwl rwl rbl5 vvdd vdd 0 bitcell10t
x6 wbl6 wblb6 wwl rwl rbl6 vvdd vdd 0 bitcell10t
x7 wbl7 wblb7 wwl rwl rbl7 vvdd vdd 0 bitcell10t
x8 wbl8 wblb8 wwl rwl rbl8 vvdd vdd 0 bitcell10t
x9 wbl9 wblb9 wwl rwl rbl9 vvdd vdd 0 bitcell10t
x10 wbl10 wblb10 wwl rwl rbl10 vvdd vdd 0 bitcell10t
x11 wbl11 wblb11 wwl rwl rbl11 vvdd vdd 0 bitcell10t
x12 wbl12 wblb12 wwl rwl rbl12 vvdd vdd 0 bitcell10t
x13 wbl13 wblb13 wwl rwl rbl13 vvdd vdd 0 bitcell10t
x14 wbl14 wblb14 wwl rwl rbl14 vvdd vdd 0 bitcell10t
x15 wbl15 wblb15 wwl rwl rbl15 vvdd vdd 0 bitcell10t
xheader flt vvdd vdd row_header

* word line and float drivers
* wwl follows P1 = 62.5 ns and P4 = 250 ns, flt mid P0 = 31.25 ns and mid P2 = 156.25 ns of each 500 ns access.
vwwl_in wwl_src 0 pwl(0 {vdd} 62.5n {vdd} 63.5n 0 250n 0 251n {vdd} 562.5n {vdd} 563.5n 0 750n 0 751n {vdd})
rwwl_in wwl_src wwl_b 1k
xwwl wwl_b wwl vdd 0 row_write_inverter
vflt_in flt_src 0 pwl(0 {vdd} 31.25n {vdd} 32.25n 0 156.25n 0 157.25n {vdd} 531.25n {vdd} 532.25n 0 656.25n 0 657.25n {vdd})
rflt_in flt_src flt_b 1k
xflt flt_b flt vdd 0 row_write_inverter
rrwl rwl 0 10k

* write data
* Bit 0 is written with 1 at 0 ns and with 0 at 500 ns. The other bits are rewritten
* with their stored values, so their bit lines feed the floating vvdd through their
* high nodes while only one cell discharges it.
vdin0 din0_src 0 pwl(0 0 1n 0 3n {vdd} 501n {vdd} 503n 0)
rdin0 din0_src din0 1k
vdin1 din1_src 0 {vdd}
rdin1 din1_src din1 1k
vdin2 din2_src 0 0
rdin2 din2_src din2 1k
vdin3 din3_src 0 {vdd}
rdin3 din3_src din3 1k
vdin4 din4_src 0 0
rdin4 din4_src din4 1k
vdin5 din5_src 0 {vdd}
rdin5 din5_src din5 1k
vdin6 din6_src 0 0
rdin6 din6_src din6 1k
vdin7 din7_src 0 {vdd}
rdin7 din7_src din7 1k
vdin8 din8_src 0 0
rdin8 din8_src din8 1k
vdin9 din9_src 0 {vdd}
rdin9 din9_src din9 1k
vdin10 din10_src 0 0
rdin10 din10_src din10 1k
vdin11 din11_src 0 {vdd}
rdin11 din11_src din11 1k
vdin12 din12_src 0 0
rdin12 din12_src din12 1k
vdin13 din13_src 0 {vdd}
rdin13 din13_src din13 1k
vdin14 din14_src 0 0
rdin14 din14_src din14 1k
vdin15 din15_src 0 {vdd}
rdin15 din15_src din15 1k
xwd0 din0 wbl0 wblb0 vdd 0 row_write_driver
xwd1 din1 wbl1 wblb1 vdd 0 row_write_driver
xwd2 din2 wbl2 wblb2 vdd 0 row_write_driver
xwd3 din3 wbl3 wblb3 vdd 0 row_write_driver
xwd4 din4 wbl4 wblb4 vdd 0 row_write_driver
xwd5 din5 wbl5 wblb5 vdd 0 row_write_driver
xwd6 din6 wbl6 wblb6 vdd 0 row_write_driver
xwd7 din7 wbl7 wblb7 vdd 0 row_write_driver
xwd8 din8 wbl8 wblb8 vdd 0 row_write_driver
xwd9 din9 wbl9 wblb9 vdd 0 row_write_driver
xwd10 din10 wbl10 wblb10 vdd 0 row_write_driver
xwd11 din11 wbl11 wblb11 vdd 0 row_write_driver
xwd12 din12 wbl12 wblb12 vdd 0 row_write_driver
xwd13 din13 wbl13 wblb13 vdd 0 row_write_driver
xwd14 din14 wbl14 wblb14 vdd 0 row_write_driver
xwd15 din15 wbl15 wblb15 vdd 0 row_write_driver

* other 15 rows of each column, estimated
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

* stored pattern
.ic v(x0.q)=0 v(x0.qb)={vdd}
.ic v(x1.q)={vdd} v(x1.qb)=0
.ic v(x2.q)=0 v(x2.qb)={vdd}
.ic v(x3.q)={vdd} v(x3.qb)=0
.ic v(x4.q)=0 v(x4.qb)={vdd}
.ic v(x5.q)={vdd} v(x5.qb)=0
.ic v(x6.q)=0 v(x6.qb)={vdd}
.ic v(x7.q)={vdd} v(x7.qb)=0
.ic v(x8.q)=0 v(x8.qb)={vdd}
.ic v(x9.q)={vdd} v(x9.qb)=0
.ic v(x10.q)=0 v(x10.qb)={vdd}
.ic v(x11.q)={vdd} v(x11.qb)=0
.ic v(x12.q)=0 v(x12.qb)={vdd}
.ic v(x13.q)={vdd} v(x13.qb)=0
.ic v(x14.q)=0 v(x14.qb)={vdd}
.ic v(x15.q)={vdd} v(x15.qb)=0

* bench drivers
* The pull-down of the write driver must hold a bit line near 0 V against a flipping
* cell. With W = 1 um it rose to 65 mV at fs_cold and the write time spread by 30 ns.
.subckt row_write_inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends row_write_inverter

.subckt row_write_driver din wbl wblb vdd vss
xa din wblb vdd vss row_write_inverter
xb wblb wbl vdd vss row_write_inverter
.ends row_write_driver

.control
set num_threads=1
tran 0.5n 1000n 0 0.5n

* unsettled points of each window
let high = 0.9 * v(vdd)
let low = 0.1 * v(vdd)
let first = time lt 500n
let second = time ge 500n
let rising = (v(x0.q) lt high) | (v(x0.qb) gt low) | (v(vvdd) lt high)
let falling = (v(x0.q) gt low) | (v(x0.qb) lt high) | (v(vvdd) lt high)
let first_end = mean(first) * length(time) - 1
let last = length(time) - 1

* last unsettled time in each window
let t_rise = vecmax(time * rising * first) * 1e9
let t_fall = vecmax((time - 500n) * falling * second) * 1e9

* A window that ends unsettled, or starts settled because the write before it
* failed, counts as a write that never completes.
if rising[first_end] + falling[last] + (1 - rising[0]) + (1 - falling[first_end + 1]) > 0
  if rising[first_end] + (1 - rising[0]) > 0
    let t_rise = 500
  end
  if falling[last] + (1 - falling[first_end + 1]) > 0
    let t_fall = 500
  end
end

* cells that lost their data
let half = 0.5 * v(vdd)[0]
let errors = 0
let errors = errors + (v(x1.q)[first_end] lt half) + (v(x1.q)[last] lt half)
let errors = errors + (v(x2.q)[first_end] gt half) + (v(x2.q)[last] gt half)
let errors = errors + (v(x3.q)[first_end] lt half) + (v(x3.q)[last] lt half)
let errors = errors + (v(x4.q)[first_end] gt half) + (v(x4.q)[last] gt half)
let errors = errors + (v(x5.q)[first_end] lt half) + (v(x5.q)[last] lt half)
let errors = errors + (v(x6.q)[first_end] gt half) + (v(x6.q)[last] gt half)
let errors = errors + (v(x7.q)[first_end] lt half) + (v(x7.q)[last] lt half)
let errors = errors + (v(x8.q)[first_end] gt half) + (v(x8.q)[last] gt half)
let errors = errors + (v(x9.q)[first_end] lt half) + (v(x9.q)[last] lt half)
let errors = errors + (v(x10.q)[first_end] gt half) + (v(x10.q)[last] gt half)
let errors = errors + (v(x11.q)[first_end] lt half) + (v(x11.q)[last] lt half)
let errors = errors + (v(x12.q)[first_end] gt half) + (v(x12.q)[last] gt half)
let errors = errors + (v(x13.q)[first_end] lt half) + (v(x13.q)[last] lt half)
let errors = errors + (v(x14.q)[first_end] gt half) + (v(x14.q)[last] gt half)
let errors = errors + (v(x15.q)[first_end] lt half) + (v(x15.q)[last] lt half)

let t_write = t_rise
if t_fall > t_rise
  let t_write = t_fall
end
echo "t_write_1_ns = $&t_rise"
echo "t_write_0_ns = $&t_fall"
echo "row_errors = $&errors"
echo "t_write_ns = $&t_write"
.endc
.end
