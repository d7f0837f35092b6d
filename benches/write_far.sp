* sram16x16 write_far: row 15 written one bit at a time, then whole, in each direction
.include $ROOT/benches/write_rig.inc

* accesses at P0 = 100, 412.5, 725 and 1037.5 ns, back to back: five 62.5 ns phases each, the next P0
* at the phase after wwl_en falls, as the sequencer can start them
* float_en is high from mid P0 to mid P2, wwl_en from P1 to P4, as the sequencer launches them.
vaddr addr_src 0 pwl(0 0 100n 0 101n {vddh})
vfloat float_src 0 pwl(0 0 131.25n 0 132.25n {vddh} 256.25n {vddh} 257.25n 0 443.75n 0 444.75n {vddh} 568.75n {vddh} 569.75n 0 756.25n 0 757.25n {vddh} 881.25n {vddh} 882.25n 0 1068.75n 0 1069.75n {vddh} 1193.75n {vddh} 1194.75n 0)
vwwl wwl_src 0 pwl(0 0 162.5n 0 163.5n {vddh} 350n {vddh} 351n 0 475n 0 476n {vddh} 662.5n {vddh} 663.5n 0 787.5n 0 788.5n {vddh} 975n {vddh} 976n 0 1100n 0 1101n {vddh} 1287.5n {vddh} 1288.5n 0)

* data: bit 0 alone flips in the first two accesses, every bit in the last two
vdin0 din0_src 0 pwl(0 0 100n 0 101n {vddh} 412.5n {vddh} 413.5n 0 725n 0 726n {vddh} 1037.5n {vddh} 1038.5n 0)
veven even_src 0 pwl(0 0 725n 0 726n {vddh} 1037.5n {vddh} 1038.5n 0)
vodd odd_src 0 pwl(0 {vddh} 725n {vddh} 726n 0 1037.5n 0 1038.5n {vddh})

.options klu
.control
set num_threads=1
save v(vdd) v(vvdd15) v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb) v(xcell2.q) v(xcell2.qb) v(xcell3.q) v(xcell3.qb) v(xcell4.q) v(xcell4.qb) v(xcell5.q) v(xcell5.qb) v(xcell6.q) v(xcell6.qb) v(xcell7.q) v(xcell7.qb) v(xcell8.q) v(xcell8.qb) v(xcell9.q) v(xcell9.qb) v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb) v(xcell12.q) v(xcell12.qb) v(xcell13.q) v(xcell13.qb) v(xcell14.q) v(xcell14.qb) v(xcell15.q) v(xcell15.qb)
* a 5 ns step limit, since each write is timed by interpolation (at tt 177.2 ns against 176.8 ns with 2 ns)
tran 0.5n 1350n 0 5n

* window edges
let high = 0.9 * v(vdd)
let low = 0.1 * v(vdd)
let half = 0.5 * v(vdd)[0]
let last = length(time) - 1
let start1 = length(time) - mean(time ge 100n) * length(time)
let start2 = length(time) - mean(time ge 412.5n) * length(time)
let start3 = length(time) - mean(time ge 725n) * length(time)
let start4 = length(time) - mean(time ge 1037.5n) * length(time)
let end1 = start2 - 1
let end2 = start3 - 1
let end3 = start4 - 1
let end4 = last

* unsettled points: bit 0 to 1, bit 0 to 0, every bit inverted, every bit back
let supply_low = v(vvdd15) lt high
let bit_one = supply_low | (v(xcell0.q) lt high) | (v(xcell0.qb) gt low)
let bit_zero = supply_low | (v(xcell0.q) gt low) | (v(xcell0.qb) lt high)
let row_flip = supply_low
let row_flip = row_flip | (v(xcell0.q) lt high) | (v(xcell0.qb) gt low)
let row_flip = row_flip | (v(xcell1.q) gt low) | (v(xcell1.qb) lt high)
let row_flip = row_flip | (v(xcell2.q) lt high) | (v(xcell2.qb) gt low)
let row_flip = row_flip | (v(xcell3.q) gt low) | (v(xcell3.qb) lt high)
let row_flip = row_flip | (v(xcell4.q) lt high) | (v(xcell4.qb) gt low)
let row_flip = row_flip | (v(xcell5.q) gt low) | (v(xcell5.qb) lt high)
let row_flip = row_flip | (v(xcell6.q) lt high) | (v(xcell6.qb) gt low)
let row_flip = row_flip | (v(xcell7.q) gt low) | (v(xcell7.qb) lt high)
let row_flip = row_flip | (v(xcell8.q) lt high) | (v(xcell8.qb) gt low)
let row_flip = row_flip | (v(xcell9.q) gt low) | (v(xcell9.qb) lt high)
let row_flip = row_flip | (v(xcell10.q) lt high) | (v(xcell10.qb) gt low)
let row_flip = row_flip | (v(xcell11.q) gt low) | (v(xcell11.qb) lt high)
let row_flip = row_flip | (v(xcell12.q) lt high) | (v(xcell12.qb) gt low)
let row_flip = row_flip | (v(xcell13.q) gt low) | (v(xcell13.qb) lt high)
let row_flip = row_flip | (v(xcell14.q) lt high) | (v(xcell14.qb) gt low)
let row_flip = row_flip | (v(xcell15.q) gt low) | (v(xcell15.qb) lt high)
let row_back = supply_low
let row_back = row_back | (v(xcell0.q) gt low) | (v(xcell0.qb) lt high)
let row_back = row_back | (v(xcell1.q) lt high) | (v(xcell1.qb) gt low)
let row_back = row_back | (v(xcell2.q) gt low) | (v(xcell2.qb) lt high)
let row_back = row_back | (v(xcell3.q) lt high) | (v(xcell3.qb) gt low)
let row_back = row_back | (v(xcell4.q) gt low) | (v(xcell4.qb) lt high)
let row_back = row_back | (v(xcell5.q) lt high) | (v(xcell5.qb) gt low)
let row_back = row_back | (v(xcell6.q) gt low) | (v(xcell6.qb) lt high)
let row_back = row_back | (v(xcell7.q) lt high) | (v(xcell7.qb) gt low)
let row_back = row_back | (v(xcell8.q) gt low) | (v(xcell8.qb) lt high)
let row_back = row_back | (v(xcell9.q) lt high) | (v(xcell9.qb) gt low)
let row_back = row_back | (v(xcell10.q) gt low) | (v(xcell10.qb) lt high)
let row_back = row_back | (v(xcell11.q) lt high) | (v(xcell11.qb) gt low)
let row_back = row_back | (v(xcell12.q) gt low) | (v(xcell12.qb) lt high)
let row_back = row_back | (v(xcell13.q) lt high) | (v(xcell13.qb) gt low)
let row_back = row_back | (v(xcell14.q) gt low) | (v(xcell14.qb) lt high)
let row_back = row_back | (v(xcell15.q) lt high) | (v(xcell15.qb) gt low)

* first settled point after the last unsettled one in each window
let index = vector(length(time))
let k1 = vecmax(index * bit_one * (time lt 412.5n)) + 1
let k2 = vecmax(index * bit_zero * (time ge 412.5n) * (time lt 725n)) + 1
let k3 = vecmax(index * row_flip * (time ge 725n) * (time lt 1037.5n)) + 1
let k4 = vecmax(index * row_back * (time ge 1037.5n)) + 1
if k4 > last
  let k4 = last
end

* Each write ends where the last of its nodes crosses its level (0.9 vdd on the way up, 0.1 vdd on the way
* down), interpolated between the last unsettled point and the first settled one, so that the write time does
* not grow by up to a step. Every node that is still unsettled at the earlier point crosses between the two.
set bit_nodes = ( vvdd15 xcell0.q xcell0.qb )
set row_nodes = ( vvdd15 xcell0.q xcell0.qb xcell1.q xcell1.qb xcell2.q xcell2.qb xcell3.q xcell3.qb xcell4.q xcell4.qb xcell5.q xcell5.qb xcell6.q xcell6.qb xcell7.q xcell7.qb xcell8.q xcell8.qb xcell9.q xcell9.qb xcell10.q xcell10.qb xcell11.q xcell11.qb xcell12.q xcell12.qb xcell13.q xcell13.qb xcell14.q xcell14.qb xcell15.q xcell15.qb )
foreach window 1 2 3 4
  let k = k$window
  let before = k - 1
  let settled = time[before]
  if k > 1
    if $window < 3
      set nodes = ( $bit_nodes )
    else
      set nodes = ( $row_nodes )
    end
    foreach node $nodes
      let a = v($node)[before]
      let b = v($node)[k]
      let level = low[k]
      if b > half
        let level = high[k]
      end
      if (a - level) * (b - level) < 0
        let cross = time[before] + (level - a) / (b - a) * (time[k] - time[before])
        if cross > settled
          let settled = cross
        end
      end
    end
  end
  let settled$window = settled
end
let t_bit_one = (settled1 - 100n) * 1e9
let t_bit_zero = (settled2 - 412.5n) * 1e9
let t_row_flip = (settled3 - 725n) * 1e9
let t_row_back = (settled4 - 1037.5n) * 1e9

* A window that ends unsettled, or starts settled because the write before it
* failed, counts as a write that never completes.
if bit_one[end1] + (1 - bit_one[start1]) > 0
  let t_bit_one = 500
end
if bit_zero[end2] + (1 - bit_zero[start2]) > 0
  let t_bit_zero = 500
end
if row_flip[end3] + (1 - row_flip[start3]) > 0
  let t_row_flip = 500
end
if row_back[end4] + (1 - row_back[start4]) > 0
  let t_row_back = 500
end

* cells that lost their data in the single-bit writes
let errors = 0
let errors = errors + (v(xcell1.q)[end1] lt half) + (v(xcell1.q)[end2] lt half)
let errors = errors + (v(xcell2.q)[end1] gt half) + (v(xcell2.q)[end2] gt half)
let errors = errors + (v(xcell3.q)[end1] lt half) + (v(xcell3.q)[end2] lt half)
let errors = errors + (v(xcell4.q)[end1] gt half) + (v(xcell4.q)[end2] gt half)
let errors = errors + (v(xcell5.q)[end1] lt half) + (v(xcell5.q)[end2] lt half)
let errors = errors + (v(xcell6.q)[end1] gt half) + (v(xcell6.q)[end2] gt half)
let errors = errors + (v(xcell7.q)[end1] lt half) + (v(xcell7.q)[end2] lt half)
let errors = errors + (v(xcell8.q)[end1] gt half) + (v(xcell8.q)[end2] gt half)
let errors = errors + (v(xcell9.q)[end1] lt half) + (v(xcell9.q)[end2] lt half)
let errors = errors + (v(xcell10.q)[end1] gt half) + (v(xcell10.q)[end2] gt half)
let errors = errors + (v(xcell11.q)[end1] lt half) + (v(xcell11.q)[end2] lt half)
let errors = errors + (v(xcell12.q)[end1] gt half) + (v(xcell12.q)[end2] gt half)
let errors = errors + (v(xcell13.q)[end1] lt half) + (v(xcell13.q)[end2] lt half)
let errors = errors + (v(xcell14.q)[end1] gt half) + (v(xcell14.q)[end2] gt half)
let errors = errors + (v(xcell15.q)[end1] lt half) + (v(xcell15.q)[end2] lt half)

let t_write = t_bit_one
if t_bit_zero > t_write
  let t_write = t_bit_zero
end
if t_row_flip > t_write
  let t_write = t_row_flip
end
if t_row_back > t_write
  let t_write = t_row_back
end
if errors > 0
  let t_write = 500
end
echo "t_write_1_ns = $&t_bit_one"
echo "t_write_0_ns = $&t_bit_zero"
echo "t_row_flip_ns = $&t_row_flip"
echo "t_row_back_ns = $&t_row_back"
echo "row_errors = $&errors"
echo "t_write_ns = $&t_write"
.endc
.end

