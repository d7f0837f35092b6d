# Design notes

Each entry is a failure met while sizing the first cut, with its cause and the fix we took. Figures are from
`signoff sim` runs of the named bench on the schematic.

## Bitcell

**Hold SNM near zero in the first cut.** The 0.42/0.15 NMOS against a low-Vt PMOS at L = 0.35 put the 0.4 V trip
point at 0.38 to 0.40 V, so hold_snm gave 1.9 mV at tt and 0 at ff_hot and fs_cold. The core is now low-Vt
throughout, NMOS at L = 0.5 and PMOS at L = 1.

**Short low-Vt NMOS are weak.** In this PDK the halo raises the threshold at L = 0.15, so a low-Vt NMOS there gives
3 to 30 times less current than at L = 0.35 to 0.5 (0.23 against 0.84 uA/um at ss_cold, 0.6 V). Pull-downs and
access devices are drawn at L = 0.5, periphery NMOS at L = 0.35.

**Long pull-ups stop the write.** Pull-ups at L = 4 gave the best SNM (about 106 mV at the worst corner) but the new
high node then charged so slowly that a write took 500 ns at ss_cold. L = 1 costs about 30 mV of SNM at fs_cold.

**A lone flipping cell lost to its pull-up.** With 0.42 um access devices, a write that changes one bit of a row
took up to 215 ns at fs_cold under mismatch, because the other 15 cells hold the floating vvdd up through their own
bit lines. The access devices were then made three times the pull-up width.

**Writing a whole row drooped vvdd.** With every bit flipping, 16 new high nodes charge from the floating vvdd,
which fell to 0.45 V, and a 1/0.5 header restored it slowly (300 to 345 ns at ss_cold). The first fix was a 4/0.35
header with about 1 pF of MIM from vvdd to vdd.

**The row float did nothing.** With 2.5 um access devices the cell flipped within 20 ns of the word line with
vvdd hardly moving, and write_far gave the same time with float_en held low (89.7 against 89.2 ns at fs_cold).
The access devices were made 1.05/0.5, and the write_float testbench now compares the single-bit write with and
without the float at fs_cold. Its row write_needs_float fails when the float stops shortening the write.

**The reservoir kept the float from working.** A lone contending cell pulls 1 pF down by only about 30 mV, so with
1.05 um access devices the float shortened the typical single-bit write at fs_cold from 152.5 to 137.8 ns (ratio
1.11), and smaller access devices let 2 or 3 of 30 samples miss P3. The MIM also failed LVS, since the drawn array
has the header switch only. Without it, the whole-row write at ss_cold needed 254 to 256 ns while the float still
ran from P1 to P3, because the restore started only at P3 plus 16 ns. The sequencer now floats the row from mid P0
to mid P2 (the row floating before the word line draws nothing), which moves the restore 31 ns earlier. The row
header is the 16/0.35 switch alone.

**With no reservoir the cell wrote without the float.** At 1.05 um the typical single-bit write at fs_cold took
152.6 ns with float_en held low and 166.2 ns with the float, which only added the restore (ratio 0.92, write_float
under `signoff sim` at fs_cold). Held low, the typical cell still flips at 1.0 um (226 ns) but never at 0.95 um or
below. The access devices are now 0.9/0.5. The float then writes in 167.2 ns with a 69 mV droop, and the held write
never completes (float_gain 2.99). Between 0.8 and 1.05 um the whole-row time at ss_cold did not change.

**Row restore.** After float_en falls, the float_en level-down takes about 7 ns at ss_cold and the decoder's NAND2
and inverter another 8 ns. The header then brings vvdd back in about 5 ns, and the new high nodes charge from about
0.18 V through their pull-ups. qb carries the read buffer's gates and is the slow side. The slowest qb of a sample
needs up to 50 ns and sets the whole-row time. A float NAND2 of 2/2 and inverter of 4/4 (from 0.84/2 and 4/2) took
1.3 to 6.0 ns off six mismatch draws at ss_cold (228.0 against 229.4 ns on the slowest). A 24 um header saved about 2 ns more and
16/16 float_en level-downs about 1 ns. We kept the 16 um header, because its width sets the width of the array.

**Write results.** `signoff sim` of write_far with 30 samples at each corner:

| corner | single bit, worst | whole row, worst | slowest write, worst |
|---|---|---|---|
| fs_cold | 178.3 ns | 174.8 ns | 178.3 ns (sample 30) |
| ss_cold | 152.1 ns | 228.0 ns | 228.0 ns (sample 15) |
| tt | 88.5 ns | 175.0 ns | 175.0 ns |
| ff_hot | 77.8 ns | 165.2 ns | 165.2 ns |
| sf_hot | 93.3 ns | 181.3 ns | 181.3 ns |

The slowest write of a sample at ss_cold spans 213.9 to 228.0 ns (sigma 3.9 ns), which leaves 22 ns of margin.
The sizing sweeps ran the write_far and write_float decks directly in ngspice on decks that `signoff sim` had
written, with the same seeds.

**Lowest write supply.** The write_far deck run directly at tt on the typical models, with the float and with
float_en held low, over vdd:

| vdd | with the float | float_en held low |
|---|---|---|
| 0.6 V | 171.8 ns | 87.6 ns |
| 0.5 V | 201.4 ns | 147.0 ns |
| 0.475 V | 219.7 ns | 199.7 ns |
| 0.46 V | 259.5 ns | 259.5 ns |
| 0.45 V | 331.4 ns | 329.4 ns |
| 0.4 V | no write | no write |

So at tt a row writes within the 250 ns access down to 0.475 V with or without the float, and completes late down to
0.45 V. The float costs time at tt, because vvdd must be restored after it, and the single-bit write is the slower
one at 0.46 V and below.

**Read buffer too weak.** The standard-Vt M7 and M8 at L = 0.15 sank 1.7 nA at ss_cold and 23 nA at tt, so rbl never
reached the sense threshold before P4 and every zero read failed at tt, ss_cold and fs_cold (column_read). M7, M8
and M10 are now low-Vt at L = 0.35, 0.35 and 0.5, which reads a lone zero in 182 ns at ss_cold on that bench and
also lowers the cell's leakage.

**Stretch row missed.** Hold SNM at 0.3 V, mean minus 3 sigma, is 7.1 mV at fs_cold (20 samples) against 20 mV.
Pull-ups at L = 1.5 reach 21 mV but push the whole-row write at ss_cold to 236 ns, so we keep L = 1 for the
binding write row.

**The cell's own wire in the write.** The single-cell benches carried no storage-node wire, while the drawn cell has
2.1 fF on q and 3.8 fF on qb. The array script now also writes bitcell10t alone, and hold_snm, write_far and
column_read simulate that extraction, with only the wire beyond their cells written in the bench
(tools/line_caps.py --cell). On the first-cut sizes the extracted cell wrote row 15 at ss_cold in 226.0 to 244.1 ns
over 30 samples, mean 234.8 ns and sigma 4.6 ns, so mean plus 4 sigma was 253.1 ns (`signoff sim` write_far at
ss_cold, commit 0a90920). The lone cell first failed Magic's tap and well rules, because its n-tap sits on the top
edge, half outside its own n-well. The well now reaches 0.33 um past that edge, which in the array lies inside the
mirrored neighbour's well.

**Ending the float at P2 does not work.** The whole-row write at ss_cold is set by the restore, so we moved float_en
to the rising edge, high in P0 and P1, which starts the restore 31 ns earlier. With 1.0 um access devices the
slowest ss_cold write fell to 214.8 ns, but 3 of 30 single-bit writes at fs_cold never flipped. The droop that
carries a lone flip is about 1 mV/ns, because every high node of the other 15 cells follows vvdd down through its
pull-up, and those nodes, not the 43 fF of vvdd wire, are the load (halving the vvdd wire changed nothing). The
flip needs about 90 ns after wwl rises and P2 leaves 60 ns. Wider access devices close the gap but the float then
stops mattering: at 1.1 um every sample writes, and the typical single-bit write with float_en held low takes
144 ns against 135 ns with the float (write_needs_float 1.07). With the final core the cliff lies between 1.1 um
(never writes held) and 1.15 um, where one sample of 30 still failed under the float. Access devices scaled to the
same W/L at L = 0.75 and 1 um, which cut their mismatch, failed the same three samples, so the pull-up side sets
that tail. The float stays from mid P0 to mid P2. These sweeps reran the decks that `signoff sim` had written, with
the same seeds and start-up file.

**Restore levers.** With the float at mid P2 the rise of the new high node after the restore sets the write at
ss_cold, and its speed is set by the pull-up. On the decks of the ss_cold run, a 24 um row header saved 2 ns, a
1.2 um access device 2 ns, M8 at 0.7 um 4 ns, and a 1 um pull-up 14 ns. A stronger pull-up alone costs hold SNM at
fs and 70 C, so the pull-downs and access devices were widened with it: pull-downs 2.4/0.5, pull-ups 1/1 and access
devices 1.1/0.5 keep the ratios of the first cut. M8 at 1.5 um took another 2 to 6 ns off the write but added
16 ns to the slowest column read at ss_cold (173.4 against 157.3 ns), so M8 and M10 stay at 2 um.

**Hold SNM at fs and 70 C.** At fs the butterfly's trip point sits near 0.34 V of 0.4 V, so the pull-downs are the
weak side there, while sf keeps more than 100 mV. With the first-cut pull-ups, mean minus 3 sigma at fs and 70 C
(100 samples, schematic) is 44.8 mV at 2/0.5 pull-downs, 48.7 mV at 2.3/0.5, 51.0 mV at 2.5/0.5 and 55.9 mV at
3/0.5, and sigma hardly moves (4.4 to 4.1 mV). But each wider pull-down loads the restore. With the 1 um pull-ups,
the extracted cell gave:

| pull-downs | hold SNM, fs 70 C | slowest write, ss_cold | mean plus 4 sigma |
|---|---|---|---|
| 2.4/0.5 | 46.7 mV | 242.0 ns | 245.2 ns |
| 2.5/0.5 | 48.5 mV | 250.3 ns | 253.9 ns |
| 2.6/0.5 | 49.2 mV | 246.3 ns, and one fs_cold sample that never writes | 250.4 ns |

A stronger core (pull-ups 1.1/1, pull-downs 2.9/0.5, access 1.2/0.5) gave 53.3 mV but 257.7 ns, because the wider cell
adds wire and junction as well. So we keep 2.4/0.5, which misses the 48 mV we aimed at by 1.3 mV and keeps the
write inside its limit. Each run is `signoff sim` on the extracted cell with 30 write and 100 hold samples.

**Stretch row at 0.3 V, three attempts.** The row needs mean minus 3 sigma of 20 mV at sf_hot and fs_cold, at 0 and
70 C. The first-cut cell gives -5.5 mV at fs and 70 C. Each attempt below is 100 samples at each case on the
schematic, with the slowest ss_cold write of the drawn cell:

| attempt | pull-downs | pull-ups | fs, 70 C, 0.3 V | slowest write at ss_cold |
|---|---|---|---|---|
| 1 | 4/0.5 | 0.84/1 | 10.6 mV | not run, 3/0.5 already takes 273.9 ns |
| 2 | 4/0.5 | 0.5/1 | 17.2 mV | no write within 500 ns |
| 3 | 3/0.5 | 0.84/2 | 33.8 mV | 395.9 ns |

Only the long pull-ups reach 20 mV, and they leave the write far past 250 ns. The final cell gives -4.1 mV, so the
stretch row stays missed while the pull-ups stay at L = 1.

## Read column

**Low-Vt keeper held rbl.** A 0.42/1 low-Vt keeper won against the read cell (rbl stuck at 0.593 V at tt). Leakage of
15 unread cells into rbl is about 0.1 nA at sf_hot, so the keeper is standard-Vt 0.42/1. This departs from the plan,
which asked for a low-Vt keeper sized at fs_hot.

**Sense trip point moves with the corner.** With an L = 0.15 NMOS the sense inverter switched near vdd at fs_cold.
The 2:1 low-Vt sense inverter at L = 0.35 leaves about 120 mV of keeper margin at fs_cold, at some cost in speed at
ss_cold, where its threshold is only about 190 mV.

**Sense trip point, DC against the bench.** The netlist comment used to put the trip point 120 mV below vddp at
fs_cold. A DC sweep of rbl on the read column alone, without mismatch, taking the rbl level at which sense crosses
half of vddp, gives the figures below (`signoff sim` on a scratch configuration, commit 0a90920). At fs and 70 C the
trip point is only 37 mV below vddp. The comment now gives these figures, and the model finds its own v_trip by the
same kind of sweep.

| corner | ss_cold | tt | fs_cold | fs, 70 C | sf_hot | ff_hot (0.75 V) |
|---|---|---|---|---|---|---|
| DC trip point | 384 mV | 428 mV | 534 mV | 563 mV | 333 mV | 528 mV |

column_read prints sense_threshold_mv as the rbl level when sense crosses half of vdd during the zero read. rbl is
still falling while sense rises, so this figure sits below the DC trip point, by about 50 mV at fs 70 C and by about
215 mV at ss_cold. Note that keeper_margin_mv is taken against it, so it is the margin of a read in progress, not the
margin of a bit line at rest.

**Read glitch.** The latch is transparent from P1, while rbl is still precharged, so dout pulses high during a zero
read that follows a zero. The access time includes it because it is measured to the last time a bit leaves its band.

**dout clamp contention.** While hold was high and vddp up (the 625 ns of the wake), the dout buffer outdrove the
minimum-size clamp and dout stayed near vdd (control_smoke). The dout stage is now a NOR of the latch output and hold,
so hold turns its pull-up off and its own pull-down keeps dout low with or without vddp. control_smoke at ss_cold gives
0.2 mV on dout during the hold (row dout_held_low, 60 mV at most).

**dout held low, judged on the release.** The CI run of commit dad9abf failed dout_held_low at fs_cold with 256.8 mV.
The measurement counted dout while hold was above 0.3 V, which includes the end of the wake, when hold falls and
dout is released on purpose. At fs_cold the level-down pulls hold down fastest, and dout had risen to 257 mV by the
time hold crossed 0.3 V. While hold is above 90% of vdd, dout stays at 5.9 mV there (signoff sim control_smoke at
fs_cold). The row now counts dout only while hold is above 90% of vdd. The range-crossing figures of dout below were
taken with the earlier window.

**Read access short of margin.** The first cut read in 192.9 ns at ss_cold, and 5 fF more on each rbl pushed it past
200 ns. Three changes brought the column read of a lone zero at ss_cold from 182 ns to 137 ns, with the rbl route to
the column estimated at 10 fF on top of 1 fF a cell (column_read, `signoff sim` at ss_cold, before the array was
drawn):
- M8 and M10 at 2/0.35 in place of 0.42/0.35 and 0.42/0.5, which do not load rbl (about 20 ns).
- the dout stage taken from the latch through a buffer and the hold NOR, in place of three inverters (a few ns).
- the read word line launched on the falling clock edge in P0, half a phase before precharge lets rbl go at P1.
  The word line and the selected cell's qbb are settled when the discharge starts, which saves the 13 ns rise of
  rwl and the slow start of the stack (about 27 ns). The previous row may still fire while rwl_en rises, but
  precharge holds rbl until P1. column_read switches the address from row 1, whose cells would discharge the lone-one
  column, to row 0 at P0: row 1's word line peaks at 1.5 mV at the worst corner.

**Read under mismatch.** With 20 samples a corner the slowest lone-zero read through the whole column path from the P0
edge was 160.2 ns at ss_cold (sigma 10.4 ns), 125.7 ns at fs_cold and 78.7 ns at sf_hot, and the smallest keeper
margin 125 mV at fs_cold (column_read with the line loads of the drawn array, `signoff sim --samples 20`). Wider M8
and M10 also narrowed the spread: the first cut had a sigma of 15.8 ns at ss_cold.

**Output latch lost a held zero at fs, 70 C.** column_read at fs_cold with temp = 70 (20 samples, commit 0a90920)
gave t_read_one_ns = -151.1 ns in sample 3 and -50.0 ns in sample 10. The one column's latch starts holding a zero
(stored high), as a read of row 1 would leave it, and in those samples it flipped to a one 36 and 137 ns into the
run, before P0. The bench then timed the read to that crossing. At fs and 70 C the closed pass PMOS leaks about
0.2 uA from stored to the low sense node, so stored sits about 20 mV below vddp. The forward inverter (0.42/0.42
then) trips only a few tens of millivolts below that, and with mismatch the loop has no stable high state left, so
stored_b creeps up and the latch flips. The read column alone, its latch closed on a zero for 2 us at fs and
70 C, lost the bit in 10 of 300 samples (a scratch deck under `signoff sim`). In the macro this would turn a read
zero into a one between reads. forward_n is now 1/0.35. The same deck then keeps the zero in all 300 samples, and
stored_b stays below 45 mV, against up to 287 mV before. With the old size the zero held for 2 us in 100 samples
each at fs_cold, fs at 50 C, tt, sf_hot and ff_hot, and with the new size a held one stays put at sf_hot and
ff_hot, where the wider NMOS leaks most.

**A read timed by a left-over state.** The bench took the last crossing of dout over the whole run, so a latch
that already held its value was given a time before P0. Each latch now starts on both nodes opposite the bit it
will read, and a bit whose dout is not in the opposite 10% band at P0 fails. Its dout_ok figure is then 0 and its
time the whole window (412.5 ns). The crossings are searched from P0 only, so a negative time can no longer
be printed. With the old latch, the same 20 samples at fs and 70 C now give 412.5 ns in samples 3 and 10, and the
row fails as it should.

**Extracted cell in column_read.** The bench now runs the extracted bitcell, which carries its own share of every
line (0.89 fF of rbl, 2.21 fF of rwl, 1.76 fF of wwl, 1.06 fF of each write bit line). rbl keeps only the 10 fF
route estimate, and rows 0 and 1 keep their extracted line less their 2 cells (for example rwl0, 33.9 - 4.4 =
29.5 fF). The 2.5 fF of rbl-to-rbl coupling between mirrored neighbour columns is added between the two columns.
At fs and 70 C without mismatch, rbl_one now falls to 591.9 mV during the zero read of its neighbour, against
598.2 mV before these changes.

**Read under mismatch, extracted cell.** With the changes above, `signoff sim signoff/sram16x16.toml column_read` at
each corner, 20 samples, on commit f1db31f, gives the figures below. The lone zero is the slower read except at
sf_hot, where the one read takes about 2 ns longer, and at ff_hot, where both take 66.5 ns. Every sample of every
case passes. The fs, 70 C case has its own row, column_read_slowest_fs_70c, since it is not one of the five corners.

| case | slowest t_read_ns | sigma | smallest keeper_margin_mv | sense_threshold_mv |
|---|---|---|---|---|
| ss_cold | 153.4 ns | 8.2 ns | 360.9 mV | 117.9 to 199.9 mV |
| fs_cold | 118.5 ns | 4.8 ns | 100.5 mV | 406.9 to 474.3 mV |
| fs, 70 C | 88.1 ns | 2.1 ns | 61.2 mV | 475.7 to 530.6 mV |
| sf_hot | 79.9 ns | 0.7 ns | 394.9 mV | 74.6 to 180.8 mV |
| tt | 87.8 ns | 1.8 ns | 265.2 mV | 223.0 to 300.0 mV |
| ff_hot | 66.7 ns | 0.07 ns | 340.2 mV | 307.0 to 388.4 mV |

**column_read cost.** With the whole row decoder, 14 more read columns and 28 more cells as loads the bench took 53 s
a run, so 60 mismatch runs would have cost most of an hour. The bench now keeps both predecoders and rows 0 and 1, and
the rest of the decoder, the other columns and the other cells of both rows are gate-load estimates (9 s a run).

## Periphery header and control

**Header leakage.** At minimum length the periphery header leaked 14.8 nA at 0.4 V, over its share of the retention
budget. At L = 1 it costs a factor of 10 in on-current and saves a factor of 70 in leakage; 300 um then restores vddp
within 210 ns at ss_cold.

**Header gate too large for a level-down.** The 300 um switch has about 3 pF of gate, so the header has its own
two-stage driver on vdd, the first PMOS at L = 0.5 to keep its leakage down during sleep.

**Weak enable level-downs.** At the default size the level-downs of rwl_en, wwl_en and float_en were too slow for
their 16-row loads. Those three are 8/8 um and precharge_b and latch_en 4/4 um.

**Cosimulation delay.** With a d_cosim delay of 10 ps or less ngspice warns that an output is scheduled with an
impossible delay at reset, because the delay must exceed the clock bridge's. The benches use 20 ps.

**Two writers of rwl_en and float_en.** When the read word line and the row float moved to the falling edge, their
reset stayed in the rising-edge block as well, so two always_ff processes wrote each of them. The language allows one
writer per always_ff variable, and Verilator's lint stops on it (MULTIDRIVEN), although Icarus and Yosys accepted it
and both writers gave 0 at reset. The rising-edge block no longer resets them, and nothing that the macro sees changes.

## Benches

**Whole-macro run time.** A whole-macro transient takes about 9 minutes on one thread at tt for the 17.5 us function
run (signoff sim, function, tt), against the 5 minutes the plan allows. KLU and device bypass gave a factor of two,
and a 5 ns step limit a further 30%. Each time point costs about 45 ms for the 3,400 transistors.

**write_far run time.** A write_far sample of the first cut took about 34 CPU-seconds on our shared machine (four
samples at fs_cold with signoff sim), and the whole-row writes double the simulated time. Most of the cost was
not the transient. ngspice expands subcircuit instances in a time that grows with about the square of their number (100,
400 and 800 kit transistors took 0.5, 4.1 and 20 s to expand), and the 440 transistors of the 16-row decoder were
half of the bench. The write benches now share a rig with both predecoders and the row 15 driver only, and the
other 15 rows stand as their gate loads (measured per row at tt). This moved the write figures by at most 0.5 ns
on the first-cut cell. The step limit is 2 ns, and each write is timed to the first settled point after the last
unsettled one, so the step can only lengthen it (at most 1.9 ns against a 0.5 ns step). A sample with four
accesses now takes about 12.6 CPU-seconds under the same load.

**Write rig loads.** The rig now takes its line loads from the extraction of the drawn array: 35 fF on wwl, 33 fF
on rwl, 39.5 fF on vvdd (21.9 fF of it to vdd) and 16.9 fF of wire on each bit line. The access junctions of the
other 15 cells of a column are one off device of 15 times the width of M5, which must follow the cell. A write_far
sample takes 10.9 CPU-seconds alone at ss_cold, and about 17.5 s each when `signoff sim` runs 30 of them on the
shared machine.

**ngspice start-up file.** The write decks run directly with the default start-up file drew different mismatch
samples than under `signoff sim`, which sets ngbehavior=hsa. Sample numbers only match when the same file is used.

**ngspice measures.** `.meas` lines with comparisons in `param=` fail, and `.meas` results are not visible in
`.control`, so the block benches take all figures with `meas` inside `.control`. A failed write or read prints the
whole window so that it shows as a number.

**Unknown outputs before reset.** The first full run refused every function, march and sleep figure because the
driver's unknown flag was high for the first 32 ns. Reset is held low from time zero, so the asynchronous reset sees
no edge and the flops stay unknown until the first clock edge. Outputs are now judged from reset release on, as the
reset test of the logic will judge them.

**Supply rule at time zero.** At ss_cold and sf_hot the sleep bench starts from a failed operating point, with vdd
at 0.12 V for the first 70 ps, which the supply rule took for a lowered supply without asleep. The rule applies from
reset release on.

**Digital tile clock broke the cosimulation.** A d_osc clock in place of the analog pulse removed the clock edges as
breakpoints and cut the time points by a third, but on the extracted array ngspice stopped at the first clock edge
with "time reversal in Icarus Shim VPI" (array_rows at tt), because the analog solver stepped back across an event
that Icarus had already taken. The benches keep the analog clock. The clock is now digital after all; the note
Digital tile clock, second attempt, below says why that first attempt failed and what differs.

**Operating point of the whole macro.** Before the first clock edge every sequencer output is unknown, so the bridges
put the 1.8 V buffers at mid-rail and the whole periphery started from a hard operating point: 1,163 Newton
iterations and about a third of a 1.2 us run on the extracted array. function, march, sleep and array_rows now start
with `uic`, from 0 V everywhere, and reset holds the macro until 100 ns. The retention bench keeps its operating point,
which its initial conditions define.

**Where the whole-macro time goes.** One extracted array_rows run at ss_cold (ngspice rusage, 1.2 us) has 20,396
equations for about 3,600 transistors, because every kit transistor brings internal nodes. Expanding the kit's
subcircuits takes 35 to 75 s before the analysis, and each time point costs about 130 ms with 3.2 Newton iterations,
half in device evaluation and a third in factoring. Coupling capacitors moved to ground changed the time by 10%, and
a step limit of 15 ns in place of 5 ns saved fewer points than it cost in iterations.

**Whole-macro runs past the time-out.** On the extracted array the function runs took over the 30 minutes that
signoff allows a run by default while the whole sign-off shared the machine, so it stopped them and the row could not
be judged. function, march, sleep and array_rows now allow 90 minutes and retention 60.

**Retention on the extracted array held no data.** The retention bench set its checkerboard with nodesets named
after the schematic (xcell_0_0.q), which the extracted array does not have (its nodes are xcell_0_0_q), so ngspice
ignored all 512 with a warning. The operating point then left every cell at its metastable point (q and qb at
0.22 V at 0 C), and the runs of the extracted macro measured an array that held nothing: at 27 C the cells fell to
either value during the transient, and at 0 C they stayed metastable and drew 87 nA, more than at 27 C, which is how
the datasheet's temperature sweep showed it. Nodesets under the extracted names still gave the metastable operating
point. The state is now set by initial conditions (.ic, without uic), and the measurement fails a run in which any
of four corner cells does not hold its value by at least 0.2 V.

**Model bins and plain widths.** The level-downs and the row decoder gave their widths as expressions of subcircuit
parameters. ngspice then keeps every model bin of the kit's devices for each of those instances, and setting up the
function deck took 49 s. With plain numbers (level_down, level_down_x2 and level_down_x4, and one subcircuit for each
driver size of the decoder) it takes 19.5 s (ngspice by hand on the function deck of dad9abf at tt, stopped at 2 ns).
The circuit is unchanged (control_smoke at fs_cold gives the same figures to the picosecond).

**Trtol under XSPICE.** Any XSPICE device makes ngspice lower trtol from 7 to 1. `set xtrtol=7` restores it and took
a fifth fewer time points on the first 3 us of the function deck at tt, but each point took more Newton iterations
and the run was no faster (286 against 292 CPU-seconds). The decks keep the default.

**Tolerances of the whole-macro decks.** abstol=1e-10, vntol=1e-4, chgtol=1e-13 and a 20 ns step limit cut the
Newton iterations of the march at tt by a third (20,308 against 30,386) and its time by a fifth (788 against 986
CPU-seconds, both runs side by side by hand on the march deck of dad9abf). The march read no bit wrong either way,
and its access grew from 81.6 to 83.4 ns, which errs on the slow side. reltol stays at 1e-3. The four whole-macro
decks are now written by tools/gen_netlists.py from one template, and each run ends 55 ns after the driver's done.
chgtol is now 2e-14 (Charge tolerance once the clock is digital, below).

**CI cost out of reach.** The CI run of a14be64 (8 cores, both configurations SIGNOFF PASS) took 68 minutes and 430
CPU-minutes, against 150 CPU-minutes aimed at. Its run folders give the time of each bench (wall time of each
single-threaded run, summed, with the machine full):

| bench | runs | minutes |
|---|---|---|
| function | 5 | 162 |
| march | 5 | 87 |
| sleep | 5 | 86 |
| array_rows | 5 | 72 |
| write_far | 150 | 45 |
| retention | 3 | 16 |
| column_read, control_smoke, hold_snm, periphery_wake | 1,080 | 30 |
| model, flow, logic | 3 | 8 |

The twenty whole-macro transients on the extracted array are about four fifths of the run. Each has 20,396
equations, most of them internal nodes of the kit's transistors, and takes about 33 ms a Newton iteration, half in
device evaluation and half in factoring, with three iterations a time point. An idle clock period costs about 40
time points, because every corner of the tile clock's edges is a breakpoint after which ngspice restarts from a
small step, and a period with an access about 100. The accesses, corners and the 10 us of sleep are fixed by the
specification, so 150 CPU-minutes would need each time point four times cheaper. What was tried, with its effect:
step limits, fewer sweep points and no operating point (saved about 30%, earlier notes); a digital d_osc clock (voided
the runs); a clock with one edge a period (wrong once rwl_en and float_en use the falling edge); trtol restored to 7
(no gain); coupling capacitors to ground (10%); looser tolerances with a 20 ns step limit (20%, kept); plain widths
(30 s a run, kept); KLU in retention (half of that bench, kept). On a CI machine with 2 cores the run would take
about three and a half hours, over the 120 minutes such a machine allows. The item stays open in signoff/pending.


**CI cost with the drawn cell.** The CI run of 5e522a9 (clean clone, empty HOME, 8 cores with nothing else
running, all three configurations SIGNOFF PASS) took 36 minutes and 251.7 CPU-minutes. The 68 minutes and 430
CPU-minutes above were measured while other simulations shared the machine, so the two are not a before and
after. This issue added the bitcell configuration, the hold SNM cases at 0 and 70 C (1,400 runs in place of
1,000), the fs 70 C column read and the extracted cell in the single-cell benches. Wall time of each run, summed,
from the run folders of that CI run:

| bench | runs | minutes |
|---|---|---|
| function | 5 | 86.5 |
| sleep | 5 | 53.6 |
| march | 5 | 46.5 |
| array_rows (sram_array) | 5 | 34.7 |
| write_far | 150, and 5 in the bitcell10t configuration | 17.9 and 1.2 |
| hold_snm | 1,400 | 8.3 |
| column_read | 85 | 7.5 |
| control_smoke | 5 | 6.8 |
| retention | 3 | 5.9 |
| faults (simulated part) | 6 | 4.1 |
| periphery_wake, write_float | 6 | 1.5 |

model, logic and flow are commands and are not in the table. The whole-macro transients are still four fifths of
the run, so the cost stays open in signoff/pending with 251.7 CPU-minutes as its best figure.

**CI cost with the drawn columns.** The CI run of 249b1dd (clean clone, empty HOME, 8 cores with nothing else
running) took 37 minutes and 269.4 CPU-minutes, 17.7 more than the run of 5e522a9. The two new configurations
cost little. The write rig's sixteen read columns doubled the cost of a write_far run, and the second fault entry
adds 60 column reads. Wall time of each run, summed, from the run folders of that CI run:

| bench | runs | minutes |
|---|---|---|
| function | 5 | 89.0 |
| march | 5 | 48.7 |
| sleep | 5 | 46.8 |
| array_rows (sram_array) | 5 | 38.2 |
| write_far | 150, and 5 each in the bitcell10t and write_driver configurations | 37.0, 6.3 and 5.9 |
| hold_snm | 1,400 | 7.2 |
| column_read | 85, and 5 in the read_column configuration | 6.2 and 1.6 |
| faults (simulated part) | 67 | 8.8 |
| control_smoke | 5 | 4.6 |
| retention | 3 | 4.8 |
| periphery_wake, write_float | 6 | 1.7 |

Each configuration's checks took, in wall minutes from its report while all five ran side by side: sram16x16 37.2,
sram_array 10.0, bitcell10t 1.6, write_driver 1.6 and read_column 0.6. The whole-macro transients are still most
of the run, and the cost stays open in signoff/pending.

**Whole-macro runs killed for memory.** The first CI run with every leaf drawn (clean clone of commit 7399f0e, 8
cores) lost two array_rows runs at ss_cold with exit code -9. Every configuration started at once and each took
every core, so sram16x16 and sram_array had 13 whole-macro runs in flight at about 1.6 GB each, beside the DRC,
extraction and bench runs of the six other configurations, and the kernel ended two of them. `make signoff` now
holds sram16x16 to 6 runs at once and sram_array to 4, so at most 10 are in flight. In the next CI run (commit
f87aa9c) the machine still reached 21.0 GB of its 23 GB two minutes in, with 35 ngspice runs at once: the six
other configurations took every core each, and a run with the kit's models takes about 0.4 GB. Once those had
finished, sram16x16 kept only six of the eight cores busy. With 8 runs for sram16x16, which sets the run's
length, 2 for sram_array, whose five array_rows runs finish beside it, and 2 for every other configuration, the
next run (commit bd2f402) peaked at 20.8 GB with 10 whole-macro runs and 10 others in flight, 0.45 GB each. The
other configurations now take one run at a time, which puts the peak near 19 GB, and they still finish long before
sram16x16. The whole-macro runs in flight stay bounded to 10 at any core count.
The CI run of commit b101619, with this rule, peaked at 19.3 GB one minute in, while every configuration was starting, and stayed below it after.

**CI cost with every leaf drawn.** The CI run of b101619 (clean clone, empty HOME, 8 cores with nothing else
running) took 43 minutes and 286.3 CPU-minutes, 16.9 more than the run of 249b1dd. Wall time of each run, summed,
from the run folders of that CI run (the sums come to 362.9 minutes against 286.3 CPU-minutes, since up to 12 runs
shared the 8 cores at the start):

| bench | runs | minutes |
|---|---|---|
| function | 5 | 91.7 |
| write_far | 150, and 5 in each of bitcell10t, write_driver, row_decoder and level_down | 58.3, 4.3, 4.5, 4.8 and 4.9 |
| sleep | 5 | 56.5 |
| march | 5 | 49.8 |
| array_rows (sram_array) | 5 | 27.5 |
| faults (simulated part) | 73 | 22.8 |
| hold_snm | 1,400 | 7.6 |
| control_smoke | 5 | 7.1 |
| column_read | 85, and 5 in each of read_column and level_down | 6.8, 1.5 and 1.5 |
| retention | 3 | 6.3 |
| periphery_wake | 5, and 5 in periphery_header | 1.5 and 5.2 |
| write_float | 1 | 0.3 |

The longest single run was function at sf_hot, 19.0 minutes, which bounds the wall time on many cores. Each
configuration's checks took, in wall minutes from its report while all eight ran side by side: sram16x16 43.2,
sram_array 16.2, write_driver 3.7, level_down 3.5, row_decoder 3.3, periphery_header 3.1, bitcell10t 3.1 and
read_column 1.0. Against the run of 249b1dd, in summed run minutes, write_far grew by 21.3 (the write rig's drawn
periphery) and the faults by 14.0 (the header entries), while array_rows fell by 10.7 with fewer runs beside it. The cost stays open in signoff/pending.

**Header fault no longer reached the benches.** In the CI run of commit 2d79c08 the planted header polarity slip,
a patch of circuits/periphery_header.sp alone, no longer failed retention_current: with the header drawn, every
bench simulates its extraction, which the patch does not touch. The entry stays as a listed miss. A second entry,
periphery_header_polarity_drawn, plants the same slip in the drawing as well (the driver gates reach the sleep input
over met2 instead of the buffer output, which matches the patched schematic in LVS) and rebuilds the layout. By hand
(`signoff sim signoff/sram16x16.toml retention --corner tt` on the patched copy) the macro then draws 480.5 nA
asleep at 27 C, against 6.06 nA.

**Figures with every leaf drawn.** The CI run of commit b101619 simulates every leaf extracted, with only the top
level schematic. Against the budgets of the plan (architecture, Budgets) and the CI run of commit 249b1dd, in which
the row decoder, level-downs and header were schematic:

| corner | read access (march) | write, worst of 30 samples | wake to first read | retention, 0.4 V 27 C |
|---|---|---|---|---|
| budget | 170 ns | 225 ns, mean plus 4 sigma 250 ns | 1000 ns | 10 nA |
| tt | 92.0 ns (92.0) | 179.4 ns (178.2) | 776.1 ns | 6.06 nA (6.1) |
| ss_cold | 149.3 ns (137.7) | 248.1 ns (244.0), mean 235.3, sigma 4.16 | 832.7 ns (823.4) | |
| ff_hot | 74.4 ns (74.6) | 167.6 ns (166.9) | 759.6 ns | |
| sf_hot | 85.9 ns (85.9) | 186.7 ns (186.0) | 767.5 ns | |
| fs_cold | 112.8 ns (111.7) | 191.0 ns (176.3) | 795.8 ns | |

Figures in parentheses are those of 249b1dd, where that run reported them. Two figures move by more than 5%. The
read at ss_cold is 8.4% slower, which the note on the drawn decoder above splits. The worst write at fs_cold
rises 8.4%, from 176.3 to 191.0 ns, and one sample sets it: in sample 13 the lone write of a zero on cell 0 took 191.0 ns, where the other 29 samples took 126.6 to 175.2 ns for it and the same sample's other three writes at most 181.0 ns. float_en falls 156 ns after the clock edge and the other writes settle 15 to 20 ns later, once the restored supply lifts the high side; 191.0 ns matches the tail that the design review (finding 30) found in three of 100 samples, where the low side falls only after the float (up to 198.2 ns). This run did not record when the low side fell. Which drawn block moved this sample past the end of the float was not separated in this run; the lone-flip bench of the margins work (four columns, both directions, slack to the fall of flt) is where it is taken up. The write at ss_cold keeps missing the aims of 225 ns and of 250 ns for mean plus 4 sigma
(251.9 ns), while every sample meets the limit, 1.9 ns inside it. The nominal write at ss_cold split in the same
way as the read (write_far without mismatch, `signoff sim` by hand at commit 1193d1b, a 2 ns step): 220.0 ns with the decoder and
level-downs schematic, 222.0 ns with the level-downs drawn, 224.0 ns with every leaf drawn, and 222.0 ns with the
drawn slices' wire on the enables left out, so the restore starts a little later with the drawn float_en path.

**Digital tile clock, second attempt.** The tile clock is now made in the digital domain of ngspice: a d_nand
whose output feeds back to one of its inputs through 31.25 ns, started by an enable that rises at 0.5 ns, and an
inverter after it (benches/macro_rig.inc, and the same in control_smoke). Its rising edges fall at 31.76 ns and
every 62.5 ns after, where the analog pulse crossed the bridge's threshold. Two attempts before it voided runs with
"time reversal in Icarus Shim VPI": the d_osc clock above, and a clock made inside Icarus (a tile module with its
own clock and no inputs from ngspice), which ran the march at tt in 232 against 399 CPU-seconds but left the march
at ss_cold unmeasured. The cause is the same in both. d_cosim gives Icarus the time of each analog step that
ngspice accepts, and an output that changes is scheduled at the event plus the driver's output delay, then 20 ps.
When a step of up to 20 ns passes a clock edge, that output time lies before the end of the step, so d_cosim cuts
the step back to it; if the retried step is rejected (truncation error or Newton), ngspice resumes from a time
before the one Icarus has already reached. What differs now: the driver's output delay is 25 ns, longer than the
20 ns step limit, so every output is due after the end of the step in which its edge was seen, and d_cosim never
cuts a step back. No run of the CI runs of 7d31b36 and 96145e4 printed the error (nor the earlier warning of an
impossible delay at reset). The macro sees every sequencer output 25 ns after its edge, with the phases between
outputs unchanged, and the measurements time each access from the strobe, which comes through the same delay;
each run ends 25 ns later. In control_smoke the held-dout window, a fixed time, moved by the same 25 ns (below).

**Charge tolerance once the clock is digital.** With the clock's breakpoints gone nothing but the truncation error
bounds the step between the sequencer's edges, and chgtol = 1e-13 let the read bit line's discharge run slow. The
reference is each deck with the kit's tolerances and a 2 ns step limit (ngspice by hand on the decks of 7d31b36,
run side by side, four runs at once on the 8 cores; CPU-seconds from ngspice's rusage or time):

| deck, corner | reference | analog clock, chgtol 1e-13 (CI run of b101619) | digital, 1e-13 | digital, 4e-14 | digital, 2e-14 (kept) |
|---|---|---|---|---|---|
| march, tt | 85.98 ns | 92.00 ns (+7.0%) | 91.27 ns | 86.36 ns | 85.94 ns |
| march, ss_cold | 144.33 ns | 149.33 ns (+3.4%) | 153.39 ns | 145.44 ns | 144.08 ns |
| function, tt | 85.19 ns | | | 85.07 ns | 85.33 ns |
| function, ss_cold | 141.38 ns | | | 148.19 ns (+4.8%) | 143.05 ns (+1.2%) |
| sleep, ss_cold, access | 145.11 ns | 145.00 ns | | 149.84 ns (+3.3%) | 146.60 ns (+1.0%) |
| sleep, ss_cold, wake | 832.4 ns | 832.7 ns | | 836.7 ns | 833.9 ns |
| array_rows, tt | 81.93 ns | 87.76 ns (+7.1%) | | 81.61 ns | 81.87 ns |
| march at tt: accepted time points | | 5,111 | | 2,220 | 2,862 |
| march at tt: CPU-seconds, four runs side by side | | 361 | 176 | 202 | 254 |

No deck read a bit wrong in any of these runs. So the analog clock's many forced points hid most of the error of
chgtol = 1e-13, and the figures of the runs before this one were up to 7% slow at tt. At 4e-14 every read but one
is within 1.5 ns of the reference; the first read of function and sleep at ss_cold (the first after the writes and
after the wake) ran 4.8% and 3.3% slow. chgtol = 3e-14 left it 2.9% and 2.0% slow, and 4e-14 with a 10 ns step
limit 1.1% and 2.1%, with more time points than 2e-14 in the sleep deck (2,489 against 2,054). The decks keep
2e-14, a tightening of the tolerance the notes recorded before, within 1.2% of the reference on every deck above.
Newton's per-point cost is unchanged. Other settings measured on the march with the digital clock and chgtol 1e-13:
a 10 ns step limit (89.10 and 150.91 ns), a 5 ns step limit (87.30 and 142.47 ns, single reads off by up to 4%), the
new truncation-error scheme (no gain), Gear integration (accurate, 404 CPU-seconds at tt) and 1 ns bridge edges in
place of 200 ps (no gain); chgtol = 1e-14 (86.02 and 144.25 ns) cost 327 CPU-seconds at tt.

**Transistor read of the model bench.** The model bench's transistor read keeps the kit's tolerances, and its step
was bounded by the clock's breakpoints and the 5 ns print step. With the digital clock the compared access read
81.02 ns against 85.78 ns with a 1 ns step limit and 85.86 ns with 2 ns (ngspice by hand on the bench's deck of
7d31b36 at tt), and model_agreement moved from 0.18% to 5.9%. The deck now takes a 2 ns step limit (200
CPU-seconds). In the CI run of 7d31b36 it also ended before the driver's done, since its stop, counted from the
operations, did not yet add the driver's 25 ns.

**Held dout window in control_smoke.** The CI run of 7d31b36 failed dout_held_low at ss_cold and fs_cold with
194.5 mV. Its window is a fixed time, one phase after hold rises, and it had stayed at 2.92 us while hold now rises
at 2.875 us, so it counted the fall of dout. The window opens at 2.945 us (0.39 mV at ss_cold by `signoff sim`).
control_smoke keeps the kit's tolerances and now takes a 2 ns step limit: rwl_before_release at tt read 22.21 ns
against 22.51 ns with a 0.5 ns limit, and 24.62 ns with the 5 ns print step alone.

**write_far back to back and by interpolation.** write_far's four accesses had 500 ns each, which a sequencer never
leaves; they now follow each other as the sequencer can start them, five phases apart (P0 at 100, 412.5, 725 and
1037.5 ns), and the run simulates 1350 ns instead of 2100. Each write was timed to the first settled point after
the last unsettled one, so that the 2 ns step limit could only lengthen it, and the limit alone set 675 of the
901 time points of a sample. Each write now ends where the last of its nodes crosses its level, interpolated
between those two points, and the step limit is 5 ns. On the CI deck of 7d31b36, sample 1 at tt (ngspice by hand):

| step limit, timing | accepted points | Newton iterations | row write |
|---|---|---|---|
| 2 ns, first settled point | 901 | 3,432 | 177.60 ns |
| 2 ns, interpolated | 901 | 3,432 | 176.81 ns |
| 5 ns, interpolated (kept) | 584 | 2,584 | 177.19 ns |
| 10 ns, interpolated | 503 | 2,366 | 177.17 ns |

Over 30 samples (`signoff sim`, write_far) the worst write is 178.60 ns at tt (179.44 in the CI run of b101619)
and 246.33 ns at ss_cold (248.07, sigma 4.21 against 4.18), with no row error.

**Whole-macro runs in flight.** `make signoff` starts every configuration at once and gives each a number of runs
at once: 8 for sram16x16, 2 for sram_array and 2 for sram16x16_top, the drawn macro's configuration when it comes,
and 1 for every other, each also at most the machine's core count. At most 12 whole-macro runs (about 19 GB at 1.6
GB each) are then in flight on any machine, beside one run of each block configuration at about 0.45 GB. On 2
cores at most 6 whole-macro runs are in flight (2, 2 and 2). The CI run of 96145e4 peaked at 19.3 GB 67 s in, with 16 ngspice runs in flight,
sampled every 5 s, and the CI run of 12b5f64 at 19.1 GB 76 s in, with 16.

**CI cost with the digital clock.** The CI run of 96145e4 (clean clone, empty HOME, 8 cores with nothing else
running, every configuration SIGNOFF PASS and sram16x16 SIGNOFF OPEN on its listed faults alone) took 35 minutes and
232.1 CPU-minutes, against 286.3 for the run of b101619, and stays above the 150 aimed at, about 116 minutes on 2
cores. The CI run of 7d31b36, with chgtol 4e-14 and write_far at a 2 ns step, took 198.8 CPU-minutes, but failed
two rows (above) and read up to 4.8% slow, so it is no best figure. Wall time of each run, summed, from the run
folders of the run of 96145e4 (277.9 minutes in all, against 362.9 for b101619, in parentheses):

| bench | runs | minutes |
|---|---|---|
| function | 5 | 70.9 (91.7) |
| march | 5 | 36.7 (49.8) |
| write_far | 150, and 5 in each of bitcell10t, write_driver, row_decoder and level_down | 35.1, 3.5, 3.3, 3.5 and 3.1 (58.3, 4.3, 4.5, 4.8 and 4.9) |
| sleep | 5 | 22.4 (56.5) |
| array_rows (sram_array) | 5 | 20.6 (27.5) |
| faults (simulated part) | 67 | 19.4 (22.8) |
| column_read | 85, and 5 in each of read_column and level_down | 10.6, 1.5 and 1.9 (6.8, 1.5 and 1.5) |
| hold_snm | 1,400 | 8.7 (7.6) |
| control_smoke | 5 | 8.0 (7.1) |
| retention | 3 | 7.3 (6.3) |
| periphery_wake | 5, and 5 in periphery_header | 1.9 and 5.1 (1.5 and 5.2) |
| write_float | 1 | 0.4 (0.3) |

model, logic and flow are commands and are not in the table. The longest single run was function at ff_hot, 14.6
minutes, which bounds the wall time on many cores. Each configuration ended, in minutes from the start of .ci/run:
sram16x16 35.1, sram_array 12.7, periphery_header 3.1, level_down 3.0, bitcell10t 2.2, row_decoder 2.2,
write_driver 2.1 and read_column 1.2. The whole-macro transients are still 150.6 of the 277.9 summed minutes: a read
access costs 110 to 170 time points at chgtol 2e-14, an idle period 3, and each run spends about 20 s expanding the
kit's subcircuits before its analysis. The cost stays open in signoff/pending.

**First read after the wake at ss_cold.** In the CI run of 96145e4 the sleep bench at ss_cold reads its first read
after the wake in 151.08 ns against 145.11 ns with the kit's tolerances and a 2 ns step (+4.1%; wake 838.3 against
832.4 ns). The same deck by hand with a start-up file holding only ngbehavior=hsa read 146.60 ns, and `signoff sim`
reproduces 151.08 ns, so the figure moves with settings that change no model. All sixteen outputs fall together in
that read, and the run takes one 9 ns step (134.4 to 143.4 ns) across the point where their fall starts in the
reference (about 136 ns). The figure errs on the slow side and its rows are met, but it misses the 2% asked of this
work. The lever was abstol (1e-10 in the whole-macro decks against the kit's 1e-12), measured in the next note,
and the decks now take the kit's 1e-12.

**Absolute tolerance back to the kit's.** The whole-macro decks now take abstol = 1e-12, the kit's and ngspice's
default, in place of 1e-10. With 1e-10 the first read after the wake at ss_cold read 151.08 ns, 4.1% slow. The
figures below come from ngspice by hand on the CI decks of 96145e4 with only abstol changed, under the start-up file
that `signoff sim` writes (function and march eight runs side by side, sleep three; user CPU-seconds from
/usr/bin/time). The reference is the same deck with the kit's tolerances and a 2 ns step limit (Charge tolerance
table above):

| deck, corner | reference | abstol 1e-10 | abstol 1e-12 (kept) | CPU-seconds, 1e-10 and 1e-12 |
|---|---|---|---|---|
| function, tt | 85.19 ns | 85.33 ns | 85.17 ns | 594 and 636 |
| function, ss_cold | 141.38 ns | 143.62 ns (+1.6%) | 141.33 ns | 556 and 585 |
| march, tt | 85.98 ns | 85.85 ns | 85.87 ns | 302 and 320 |
| march, ss_cold | 144.33 ns | 144.57 ns | 145.65 ns (+0.9%) | 284 and 293 |
| sleep, ss_cold, first read after the wake | 145.11 ns | 151.08 ns (+4.1%) | 146.01 ns (+0.6%) | 210 and 220 |
| sleep, ss_cold, wake | 832.4 ns | 838.3 ns | 833.3 ns | |

abstol = 1e-11 gave 149.35 ns and 836.6 ns. On the regenerated decks, `signoff sim` gave 146.01 and 833.3 ns for
the sleep at ss_cold, 85.79 and 767.3 ns for the sleep at tt (85.89 and 767.2 in the CI run of 96145e4) and 81.71 ns
for array_rows at tt (reference 81.93 ns). No run read a bit wrong. Every figure is now within 1% of the
reference, for 3 to 7% more CPU time. The Newton iterations hardly change (march at tt 14,340 against 14,153), so
the tighter current tolerance mostly moves where the steps fall, not how many there are.

**Where the time points of an access go.** In the function run at tt (CI run of 96145e4) a read access of 500 ns
takes about 170 accepted points. They come in six clusters, one at each half-phase edge where a macro input moves,
of 20 to 30 points each: about 14 steps within the first nanosecond, while the tile's 1.8 V buffers and the
level-downs switch, then steps of 1 to 1.5 ns for about 25 ns while the 0.6 V periphery and the lines settle, then
steps doubling up to the 20 ns limit. An edge that moves only a measured output (strobe) costs 4 points. In the
march at tt, one Newton iteration takes 11.7 ms of device evaluation and 5.9 ms of factoring (ngspice's rusage), 4.1
iterations a tried point, and 18% of the tried points are rejected by the truncation error. The kit's transistors
carry a body resistor network (rbodymod = 1) and source and drain resistance, so each brings internal nodes: the
macro has about 20,400 equations for 3,600 transistors. The points of the clusters follow the circuit's own edges
within the tolerances above; the earlier notes measured the looser settings and what they cost in accuracy.

**Tile buffers left out, tried.** The benches drive each macro input through a kit sky130_fd_sc_hd__buf_2 at 1.8 V,
as the tile does. With the buffers replaced by the bridges alone (100 ps edges), the march at tt took 280 against
302 CPU-seconds (-7%) and 2,547 against 2,863 accepted points, and read 85.82 against 85.85 ns (ngspice by hand on
the CI deck of 96145e4, after the runs above). The buffers stay, since they are the tile's drivers that the macro
sees (design review, first cut: the inverting drivers).

**Runs side by side.** The march at tt took 315 CPU-seconds alone on the quiet machine and 302 with seven other
whole-macro runs beside it (ngspice by hand, same deck), so the CPU-minutes of a CI run on 8 cores are what the same
run costs on 2: the memory traffic of eight runs in flight does not slow them.

**CI cost with the kit's abstol.** The CI run of 12b5f64 (clean clone, empty HOME, 8 cores with nothing else
running; every configuration SIGNOFF PASS and sram16x16 SIGNOFF OPEN on its two listed faults alone, as before) took
32.5 minutes and 219.4 CPU-minutes. The run of 96145e4, with abstol 1e-10, took 232.1; abstol 1e-12 costs 3 to 7%
more in each whole-macro run measured by hand (above), so the 12.7 CPU-minutes between the two runs are the spread of
the machine, not a saving. Wall time of each run, summed, from the run folders of the run of 12b5f64 (256.7 minutes
in all, against 264.0 for 96145e4 counted the same way; the 277.9 above also counted each fault's outer run, whose
inner runs are in the table; 96145e4 in parentheses):

| bench | runs | minutes |
|---|---|---|
| function | 5 | 71.1 (70.9) |
| march | 5 | 37.4 (36.7) |
| write_far | 150, and 5 in each of bitcell10t, write_driver, row_decoder and level_down | 31.4, 4.5, 4.0, 3.9 and 4.1 (35.1, 3.5, 3.3, 3.5 and 3.1) |
| array_rows (sram_array) | 5 | 21.3 (20.6) |
| sleep | 5 | 20.9 (22.4) |
| faults (simulated part) | 67 | 16.2 (19.4) |
| hold_snm | 1,400 | 8.4 (8.7) |
| column_read | 85, and 5 in each of read_column and level_down | 8.3, 2.1 and 2.0 (10.6, 1.5 and 1.9) |
| control_smoke | 5 | 7.5 (8.0) |
| retention | 3 | 5.5 (7.3) |
| periphery_wake | 5, and 5 in periphery_header | 1.5 and 6.0 (1.9 and 5.1) |
| write_float | 1 | 0.4 (0.4) |

Of the faults, read_buffer_standard_vt_slow took 10.5 minutes (60 column reads, each slow with the planted
device), periphery_header_polarity_drawn 3.3 and periphery_header_polarity 1.7. model, logic and flow are commands
and are not in the table. The longest single run was function at fs_cold, 14.6 minutes, which bounds the wall time
on many cores. Each configuration ended, in minutes from the start of .ci/run: sram16x16 32.4, sram_array 12.9,
level_down 3.5, periphery_header 3.5, bitcell10t 2.8, write_driver 2.5, row_decoder 2.4 and read_column 1.4. The
run peaked at 19.1 GB 76 s in, with 16 ngspice runs in flight (sampled every 5 s), and no log printed "time
reversal".

**CI cost: the levers spent.** The run stays above the 150 CPU-minutes aimed at, by 69. The twenty whole-macro
transients are 150.7 of the 256.7 summed minutes. What was measured on them, each against the same accesses,
corners and reads: the digital tile clock (kept; 5,111 to 2,862 points in the march at tt), chgtol (2e-14 kept,
looser settings read up to 4.8% slow), abstol (the kit's 1e-12 kept, 1e-10 read 4.1% slow), step limits of 5, 10
and 15 ns, trtol restored to 7, Gear integration, the new truncation-error scheme, 1 ns bridge edges, coupling
capacitors to ground, the tile buffers left out (-7%, not kept) and runs side by side (no penalty). What is left is
each access's own edges: about 170 points a read, most of them while the 1.8 V buffers, the level-downs and the
0.6 V periphery switch, at about 18 ms a Newton iteration for the kit's 20,400 equations. Halving the run would need
each read to take half the points at the same accuracy, which no setting above gave. Since runs side by side cost
no more CPU time, a 2-core CI machine with cores like these would take about 110 minutes for the run of 12b5f64, inside its 120 only
while nothing is added. The margins and the top cell, at up to 25 CPU-minutes each, would bring it to about 270
CPU-minutes and 135 minutes on 2 cores, so on such a machine the run would not land without a cheaper whole-macro
run. ci_cost stays open in signoff/pending with 219.4 CPU-minutes as its best figure.

## Layout

**Gate contact merged into an end cap.** In the first drawn array q and qb were one net in every cell, so LVS saw
the pull-downs and pull-ups as parallel pairs (1,536 NMOS against 1,792). The gate contact of M8 sat 0.075 um from
the diffusion of M2, inside the 0.13 um end cap of the gate of M2. Both are poly of separate generated cells, so
Magic's DRC saw one legal shape. The script now keeps 0.21 um between a gate contact and any end cap beside it, with
the end cap length read from the generated device.

**Slot in li1 at M8's gate.** Moving M8 to the right left a 0.06 um slot between the qb strap and the gate contact
of M8 (768 li.3 errors in KLayout, 2,560 in Magic). The link now covers the whole contact.

**Strap vias too close.** The paired vias on the supply straps were 0.3 um apart (24 errors in each deck). They are
0.4 um apart now.

**Pin labels over subcell metal.** Magic moves a label to space when the metal under it belongs to a subcell, so the
first ports were not on metal in the top cell. Each port now has its own pin shape in the top cell.

**Helper named snap.** A Tcl helper called snap replaced Magic's command of the same name, which the device
generator calls. The devices came out at the wrong scale, with 1,118 DRC errors in a 2 by 2 tile. The helper is
called grid now.

**Failed script, exit status 0.** Magic leaves a batch script that fails with status 0 and keeps the old GDS. The
script catches its errors and exits with 1, and the make rule deletes the GDS before running it.

**Extracted against estimated line loads.** The schematic benches carried wire estimates that the drawn array
(extracted by `signoff extract`, wire only, coupling included) corrects as below. column_read and the write rig now
use the extracted figures.

| line | first estimate | extracted |
|---|---|---|
| rbl | 16 fF (1 fF a cell), plus 10 fF of route to the column | 14.1 fF |
| wbl, wblb | 16 fF | 16.9 fF |
| rwl | 22.4 fF | 32.7 to 32.9 fF |
| wwl | 22.4 fF | 29.3 to 34.6 fF |
| vvdd | 22.4 fF | 39.5 fF, 21.9 of it to vdd |

**Kit cell under our name.** The first write_driver GDS held the kit's cell of that name from its SRAM library,
because Magic's default search path reaches sky130_sram_macros and `load write_driver` read that cell instead of
starting a new one. The log said so ("read from path"), and LVS would have refused it. layout/primitives.tcl now sets
the search path to our own folder only. The array's GDS came out identical.

**Tap contacts at the tap's edge.** The write driver's taps were 0.8 um long with two contacts 0.4 um apart, which
left 0.115 um of tap beyond each contact (licon.7 asks 0.12, 16 errors in Magic). The taps are 0.9 um long now.

**Implants across the mirrored edge.** Two cases of the read column were legal alone and failed only with mirrored
neighbours, in a stack of the array and its columns checked by hand with the kit's KLayout deck. The keepers of two
mirrored columns had their p-implants 0.23 um apart across the right edge (0.38 asked), so the keeper moved 0.08 um
left. The gate contacts of the forward inverter sat 0.28 um from the left edge, so their nitride poly cuts were 0.19
um apart across it (npc.2 asks 0.27, 14 markers). They sit 0.33 um from the edge now.

**Column periphery against estimated loads.** The drawn columns (extracted by `signoff extract` at commit 1c71998,
wire only, coupling included) against what the benches carried before:

| line | estimate in the benches | extracted |
|---|---|---|
| rbl at the sense input | 14.1 fF of array plus 10 fF of route | 14.1 fF of array plus 1.44 fF in the read column |
| wbl at the driver | 15.7 fF of array | 15.7 fF of array plus 1.42 fF in the read column and 1.11 fF in the driver |
| wblb at the driver | 15.7 fF of array | 15.7 fF of array plus 1.56 fF in the read column and 2.20 fF in the driver |
| dout | 20 fF at the pin | 0.87 fF in the read column and 0.56 fF in the driver, plus the 20 fF at the pin |

The read column abuts the array, so the 10 fF route estimate on rbl goes. The 20 fF on dout stands for the tile's
input and its route from the macro's pin, so it stays in the benches. wblb in the driver includes the gates of the
wbl inverter. The write rig had only the array on each bit line, with a 100 kohm resistor holding each rbl at
precharge. It now takes the sixteen read columns, so that wbl and wblb reach the drivers through them as in the
macro.

The figures moved by less than 5%. With `signoff sim signoff/sram16x16.toml BENCH --corner ss_cold` at commit
3437d25, both blocks extracted in the macro's configuration, the slowest column_read sample went from 157.3 to 154.4 ns and
the slowest write_far sample from 242.0 to 244.0 ns. The read gained less than 10 fF at about 3 ns each would suggest.
The extraction also puts wire on the column's inner nodes (1.38 fF on sense), which the schematic did not carry.
column_read also counts the other 14 columns' share of the control lines as their gate load plus the extracted wire
of a drawn column (68, 129 and 141 fF on precharge_b, latch_en and hold), which left its slowest ss_cold sample at
154.5 ns.

**Read access with the drawn columns.** The march read at ss_cold went from 124.6 ns (CI run of 5e522a9, columns
as schematic) to 137.7 ns (`signoff sim signoff/sram16x16.toml march --corner ss_cold` at commit 5670a5f), 10.5%
slower, still inside the 170 ns budget. The whole macro never carried a wire estimate for the columns, so all of
their extracted wire is new to it. Two runs of the same deck by ngspice, with capacitors taken out of the
extracted netlist by hand, split the 13.1 ns. Without any wire of the two blocks the read took 124.4 ns, which
agrees with the schematic figure. Without only the read column's wire on precharge_b, latch_en and hold (1.83,
3.18 and 3.09 fF a column, 29, 51 and 49 fF over the row of columns) it took 134.4 ns. So 3.3 ns is the control
lines, which the level-downs drive, and about 10 ns is the wire inside each column on rbl, sense, the latch nodes
(2.2 and 2.4 fF) and the buffer output.

**Planted M7 fault read late but right.** In the first CI run with the drawn columns (commit 41a2cc7) the planted
standard-Vt M7 no longer failed column_lone_zero. rbl had lost the 10 fF route estimate, and the lone zero at
ss_cold read in 291 ns, past the access but right by the end of the window. The entry stays in as a listed miss,
and a second entry of the same patch on column_read_slowest fails it at 412.5 ns (`signoff run
signoff/sram16x16.toml --only faults` at that commit plus the new entry). The same run failed control_smoke
on every corner, because its deck still had the old ports of read_column and write_driver.

**Row slice against the array's well.** The slice's n-well is on vddp and the array's row-header well on vdd, so
the two must stand 1.27 um apart. The slice's right 1.27 um therefore has no well, and the three sleep clamps, NMOS
only, fill it. The array's flt pins sat on the header gate contacts, 0.6 um inside the array, where no abutting
block could reach them; a met1 strip now takes each to the array's left edge, and sram_array passes DRC and LVS
with it.

**Notches in the row slice.** The first slice had li1 and met1 notches under the minimum width: the generator's
gate contact pad in li1 is only as tall as the gate length, so a 0.17 um extension beside it left a step (li.3), a
0.23 um output line between two 0.32 um pads left 0.045 um gaps (m1.2), and the wwl NAND's 4 um NMOS put its
output li1 under the gate contact of the PMOS above. Extensions now take the gate length, output lines are 0.32 um
wide, and the NAND output is one column over the NMOS that ends where the bar under the PMOS drains starts. A via
at the start of the wwl line had no met2 pad (m2.5), and a tap contact sat 0.115 um from the tap's end (licon.7,
the same case as in the write driver).

**Pin cut to a sliver.** Where the slice's vddp pin box covered the via onto its rail, Magic wrote the pin as a
0.03 um sliver. The pin now stops short of the via.

**vddp split in the predecoder.** The predecoder's two vddp met2 lines first met only through the n-well, and LVS
put ten PMOS sources on a net of their own. Each address inverter's PMOS source is now strapped to both lines in
met1, and the two vss lines are strapped too, which LVS had accepted only through the substrate taps. The first
strap's via stood 0.04 um from the n-tap's via (via.2), so the tap vias now sit at the straps' x.

**Level-down instance names.** The three level-down subcircuits share one file and the instance names xn1, xp1,
xn2 and xp2, and the layout's schematic reader returns the first match in a file. layout/level_down.tcl therefore
reads each subcircuit's own lines before taking its sizes.

**Level-down well under the write driver.** A level-down with its n-well at its top edge would stand 0.2 um below
the write driver's well, against a spacing of 1.27 um, since the two wells do not merge across that gap. The
level-downs keep their NMOS row on top instead, 0.55 um from the driver's well.

**Header fingers far from their tap.** With an n-tap along one end only, the far ends of the 15 um switch fingers
lay 15.1 um from it, and Magic flagged 21 of them (LU.3, which the KLayout deck does not check). The n-tap now rings
the switch on three sides.

**Read slower with the drawn decoder.** With every leaf extracted, the march read at ss_cold took 153.5 ns, against
137.7 ns with the row decoder, level-downs and header as schematic (both `signoff sim signoff/sram16x16.toml march
--corner ss_cold`, at commit 1193d1b and with those five leaves' layout keys taken out). Taking the keys out one
block at a time put the whole move on the decoder: 138.8 ns with only the predecoder schematic, 153.5 ns with only
the level-downs or only the header schematic. Only the reads that change the low address bits from 11 to 00 were
slow (row 0 after row 15 and row 8 after row 7, 146 to 153 ns against 137 ns), so the decode path through the two
address inverses of the predecoder, x0b and x1b, was the place to look. In the drawn predecoder each address line
and its inverse run on met2 under the bands for about 18 um, 0.5 um apart in the order x0, x0b, x1, x1b, with
about 2 fF between neighbours. On a change from 11 to 00 every neighbour moves the other way, and the 1/0.84 um
inverters drove their inverses through that. The decode settles after rwl_en rises (architecture, Sequencer), so
every nanosecond of it is read time. Two attempts, each measured on the predecoder alone (level-downs into it, 21 fF
on each output, ss at 0 C, ngspice by hand) and on the march at ss_cold:

| attempt | 11 to 00 decode, p0 to half of vddp | march read at ss_cold |
|---|---|---|
| schematic predecoder | 22.1 ns | 138.8 ns |
| first drawing | 28.8 ns | 153.5 ns |
| address lines 1 um apart, true lines first | 26.9 ns | 153.4 ns |
| and address inverters at 2/2 um | 24.0 ns | 149.3 ns |

Both changes are kept (commit 2a168c0). The read is inside its 170 ns budget, but 11.6 ns above the figure with
the schematic decoder. A run that saved the decoder's nodes (the march at ss_cold with extra saves, by hand) shows
where the rest goes: from the P0 edge of the read of row 8, a0 fell 2.6 ns later, ph2 and pl0 rose 7.1 and 5.9 ns
later, and rwl8 reached half of vddp at 61.5 ns against 46.7 ns. The row slice alone costs little (138.8 against
137.5 ns with both leaves schematic), so most of it is the predecoder's drawn wire on its inputs (6.7 and 7.2 fF),
its inverses and its internal nodes, with the wider inverters now loading the level-downs. The next levers, left
for the top cell's issue, are the rwl NAND's stack order (sel reaches it after rwl_en in a read, yet takes the
bottom input) and a shorter predecoder, whose address lines would then be shorter too.

**Header wake with the drawn header.** header_wake at ss_cold went from 211.2 ns on the schematic to 224.2 ns
extracted (`signoff sim signoff/periphery_header.toml periphery_wake --corner ss_cold`, with --schematic at commit
90f4190 and with the drawn header at commit 366d0c1), 6.2% slower. The extraction puts 309.5 fF between vddp and vss and 58.1 fF on the
switch gate. Most of the first is Magic counting the met4-over-met3 overlap of the plates (about 84 aF/um2 over
2,600 um2) on top of the MIM devices themselves, so the vddp capacitance it simulates is about 5.7% above the 5.4 pF
drawn, which accounts for the slower wake. We keep the extraction as it is, since it errs on the slow side.

## Range crossings

`make crossings` runs each block's shortest bench once, without mismatch, where the ranges of the specification meet
(corners in corners/crossings.toml). Every row held. The figures come from one `make crossings` run of commit ebf64a8,
whose circuits are those of the drawn array, outside CI:

| bench | ss, 0 C, 0.75 V | ff, 70 C, 0.6 V | ff, 70 C, 0.75 V, passives high | ss, 0 C, 0.6 V, passives low |
|---|---|---|---|---|
| column_read (lone one and zero) | pass | pass | pass | pass |
| write_far, slowest write | 170.1 ns | 164.8 ns | 161.9 ns | 210.0 ns |
| periphery_wake, vddp within 10% | 33.1 ns | 17.6 ns | 9.8 ns | 182.4 ns |
| control_smoke, dout while held | 0.1 mV | 39.7 mV | 49.1 mV | 0.2 mV |

At ff, 70 C and 0.4 V the single-cell hold SNM is 120.5 mV and the macro draws 542.8 nA asleep (no limit applies
there; the limit of 50 nA is at tt and 27 C). dout while held is largest at the fast corners and stays within its
60 mV row there. The drawn array with the periphery (array_rows) reads its checkerboard with no error at ff, 70 C,
0.75 V with passives high (66.3 ns access) and at ss, 0 C, 0.6 V with passives low (123.0 ns access).

## Sequencer flow

**Router stuck on two violations.** With the flow's default placement (no cell padding) the detailed router of one
run cleared 97 violations, met1 shorts and spacing among them, to 2 in five quick iterations and then spent 2.4
minutes of its stubborn-tile iteration on the last two, close to half of a 6-minute run. Two sites of padding in
global placement and one in detailed placement spread the cells enough that the same block routes clean in four
iterations of a few seconds each (flow/config.mk).

## Model

**$isunknown in Icarus.** Icarus 13 returns 1 for `$isunknown` of a concatenation even when every bit is known,
which made the first model lose every row as soon as hold fell. The model tests unknowns with the reduction XOR
instead (`^{a, b} === 1'bx`), as the bench driver already does.

**Early ticks.** The model times its outputs by scheduled re-evaluation. A wait of a real number of nanoseconds is
rounded to the 1 ps precision, so a tick could land a fraction before the settle time, find nothing to change and
never come again, which left the zero bits unknown until the word line fell (218.8 ns model access against 74.3 ns).
Every wait is now rounded up to the next picosecond.

**Read current sweep on the extracted array.** A DC sweep of rbl on the extracted array ran for minutes, so the read
current and sense trip are swept on one read column of 16 schematic cells (about 7 CPU-seconds) and only the rbl
capacitance comes from the extracted array (AC at one frequency).

**Reset during a write.** A reset in P1 to P3 of a write moves the address in the same time step as it drops
wwl_en and raises hold. The model's address handler could run first, while the write still looked active, and lost
row 0 besides the row being written, although hold clamps every word line (58 failed checks in the logic bench).
The handler now waits out the time step and judges the address change only while hold is low.

**A fault that the model could not see.** M8 of the read buffer drawn at L = 1 in the schematic cell lowers the read
current only from 953 to 875 nA at tt, since M7 sets most of it, and the discharge is about 4 ns of a 74 ns access
there. The planted fault uses a standard-Vt M7 instead (241 nA).

**The compared read moved no low bit.** The model's read case wrote row 7 once and read it, right after reset had
held every dout low, so the zero bits never left the 10% band and the transistor read was timed by its ones
(74.32 ns at tt, while the march reads in 83.4 ns). The case now writes and reads the inverse first and compares the
last read alone, in which every output moves: 81.62 ns for the transistors and 81.48 ns for the model at tt.

**Line wire counted twice.** Once the cell was extracted alone with the wire inside it, the path deck still added the
whole extracted rbl0 and rwl0 (14.12 and 33.88 fF) to 16 extracted cells that carry 14.30 and 35.36 fF of the same
lines. The model tt run at commit 0a90920 gave t_decode_ns = 19.74 and t_sense_ns = 16.51, and an access of 83.98 ns.
The decks now add only the wire beyond the cells (none on rbl0 and rwl0, 14.5 fF on each bit line of the write
deck, where there is one cell per line): 18.71 and 14.01 ns.

**Retention floor at zero SNM.** The first retention floor was the supply at which the nominal hold SNM reaches
zero, which is 0.05 V at tt, far below where the worst of 256 cells would hold. The floor is now where the nominal
SNM falls to the 40 mV that the specification asks of the worst sample at 0.4 V (0.172 V at tt).

**Write deck on a 0.5 ns step.** `tran 0.5n` also caps the internal step at 0.5 ns, and the write deck took 33 s.
With a 2 ns cap it takes 9 s and the flip times move by less than 0.5 ns (14.66 against 14.83 ns at tt). We keep
the 2 ns cap, since the operating floor runs the same deck five or six times.

**Write table under the wrong name.** The first model run with the write deck stopped with "write.txt: missing",
because the loop over the enables reused the name of the output table, and the deck wrote wwl_en.txt. The loop
variable is now its own, and a test checks the table name and the enable edges in the deck.

**The read buffer fault is no longer caught.** With the cell drawn and extracted alone, the model and the transistor
read take the same M7. A patched copy with its layout redrawn gave error_pct = 0.99 at tt (104.9 against 105.9 ns),
and a patched copy on the clean build stopped in the path deck, because the extracted cell no longer matches its
schematic and its storage nodes lost their names. The fault needs a new form (see the model page, Planted fault).


**No circuit slip found for model_agreement.** We looked for a slip that the model's block decks miss and the
whole-macro read does not, and found none at tt. The decks now take every block of the read from the same netlists
as the transistor read, so a slip in a shared block moves both sides, and the read waits for P1, so the macro's own
wiring hardly shows. The model run of the clean tree at tt gave 81.61 ns for the model and 81.70 ns for the
transistors. We then edited each slip into the transistor read deck of that run and ran it alone:

| slip | transistor access at tt |
|---|---|
| precharge_b level-down at the plain strength | 81.87 ns |
| rwl_en level-down at the plain strength | 81.70 ns |
| precharge_b of every read column on latch_en, or latch_en on precharge_b | 82.04 ns |
| vddp decoupling left out | 81.75 ns |
| rwl driver replaced by the small decoder inverter | 82.02 ns |
| periphery header with 2 of its 20 fingers, or with 1 | 88.21 ns, 91.23 ns |
| standard-Vt PMOS in the periphery header or in the rwl driver | vddp or rwl stays near ground, 8 bit errors |

Only the periphery supply moves the read by much, because the read decks run the column, decoder and level-downs
on vdd while the macro runs them on vddp. With vddp held 40 mV below vdd the read took 94.14 ns (13.3% over the
model), and at 80 mV below every zero bit was lost. Even one header finger leaves the error at 10.5%, so no single
slip that we found reaches the 15% of the row, and model_agreement has no planted fault for now.
