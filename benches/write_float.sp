* sram16x16 write_float: one bit of row 15 written each way, with the row float and with float_en held low
.include $ROOT/benches/write_rig.inc

.param float_on=1

* accesses at P0 = 100 and 600 ns
vaddr addr_src 0 pwl(0 0 100n 0 101n {vddh})
vfloat float_src 0 pwl(0 0 131.25n 0 132.25n {float_on*vddh} 256.25n {float_on*vddh} 257.25n 0 631.25n 0 632.25n {float_on*vddh} 756.25n {float_on*vddh} 757.25n 0)
vwwl wwl_src 0 pwl(0 0 162.5n 0 163.5n {vddh} 350n {vddh} 351n 0 662.5n 0 663.5n {vddh} 850n {vddh} 851n 0)
vdin0 din0_src 0 pwl(0 0 100n 0 101n {vddh} 600n {vddh} 601n 0)
veven even_src 0 0
vodd odd_src 0 {vddh}

.options klu
.control
set num_threads=1
save v(vdd) v(vvdd15) v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb) v(xcell2.q) v(xcell2.qb) v(xcell3.q) v(xcell3.qb) v(xcell4.q) v(xcell4.qb) v(xcell5.q) v(xcell5.qb) v(xcell6.q) v(xcell6.qb) v(xcell7.q) v(xcell7.qb) v(xcell8.q) v(xcell8.qb) v(xcell9.q) v(xcell9.qb) v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb) v(xcell12.q) v(xcell12.qb) v(xcell13.q) v(xcell13.qb) v(xcell14.q) v(xcell14.qb) v(xcell15.q) v(xcell15.qb)

foreach float 1 0
  alterparam float_on = $float
  reset
  tran 0.5n 1100n 0 1n

  * unsettled points of each window, and the first settled point after them
  let high = 0.9 * v(vdd)
  let low = 0.1 * v(vdd)
  let half = 0.5 * v(vdd)[0]
  let start1 = length(time) - mean(time ge 100n) * length(time)
  let start2 = length(time) - mean(time ge 600n) * length(time)
  let end1 = start2 - 1
  let last = length(time) - 1
  let rising = (v(xcell0.q) lt high) | (v(xcell0.qb) gt low) | (v(vvdd15) lt high)
  let falling = (v(xcell0.q) gt low) | (v(xcell0.qb) lt high) | (v(vvdd15) lt high)
  let index = vector(length(time))
  let k1 = vecmax(index * rising * (time lt 600n)) + 1
  let k2 = vecmax(index * falling * (time ge 600n)) + 1
  if k2 > last
    let k2 = last
  end
  let t_rise = (time[k1] - 100n) * 1e9
  let t_fall = (time[k2] - 600n) * 1e9
  if rising[end1] + (1 - rising[start1]) > 0
    let t_rise = 500
  end
  if falling[last] + (1 - falling[start2]) > 0
    let t_fall = 500
  end

  * cells that lost their data
  let errors = 0
  let errors = errors + (v(xcell1.q)[end1] lt half) + (v(xcell1.q)[last] lt half)
  let errors = errors + (v(xcell2.q)[end1] gt half) + (v(xcell2.q)[last] gt half)
  let errors = errors + (v(xcell3.q)[end1] lt half) + (v(xcell3.q)[last] lt half)
  let errors = errors + (v(xcell4.q)[end1] gt half) + (v(xcell4.q)[last] gt half)
  let errors = errors + (v(xcell5.q)[end1] lt half) + (v(xcell5.q)[last] lt half)
  let errors = errors + (v(xcell6.q)[end1] gt half) + (v(xcell6.q)[last] gt half)
  let errors = errors + (v(xcell7.q)[end1] lt half) + (v(xcell7.q)[last] lt half)
  let errors = errors + (v(xcell8.q)[end1] gt half) + (v(xcell8.q)[last] gt half)
  let errors = errors + (v(xcell9.q)[end1] lt half) + (v(xcell9.q)[last] lt half)
  let errors = errors + (v(xcell10.q)[end1] gt half) + (v(xcell10.q)[last] gt half)
  let errors = errors + (v(xcell11.q)[end1] lt half) + (v(xcell11.q)[last] lt half)
  let errors = errors + (v(xcell12.q)[end1] gt half) + (v(xcell12.q)[last] gt half)
  let errors = errors + (v(xcell13.q)[end1] lt half) + (v(xcell13.q)[last] lt half)
  let errors = errors + (v(xcell14.q)[end1] gt half) + (v(xcell14.q)[last] gt half)
  let errors = errors + (v(xcell15.q)[end1] lt half) + (v(xcell15.q)[last] lt half)

  let t_write = t_rise
  if t_fall > t_rise
    let t_write = t_fall
  end
  if errors > 0
    let t_write = 500
  end
  * vvdd droop while the first write floats the row
  let droop = (v(vdd)[start1] - vecmin(v(vvdd15) + (time lt 131.25n) + (time gt 256.25n))) * 1e3
  if $float > 0
    set t_float = "$&t_write"
    set droop_float = "$&droop"
  else
    set t_held = "$&t_write"
  end
end

let float_gain = $t_held / $t_float
echo "t_float_ns = $t_float"
echo "t_held_ns = $t_held"
echo "droop_mv = $droop_float"
echo "float_gain = $&float_gain"
.endc
.end
