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
bit lines. The access devices are now three times the pull-up width.

**Writing a whole row drooped vvdd.** With every bit flipping, 16 new high nodes charge from the floating vvdd,
which fell to 0.45 V, and a 1/0.5 header restored it slowly (300 to 345 ns at ss_cold). The row header is now
4/0.35 with about 1 pF of MIM from vvdd to vdd.

**Read buffer too weak.** The standard-Vt M7 and M8 at L = 0.15 sank 1.7 nA at ss_cold and 23 nA at tt, so rbl never
reached the sense threshold before P4 and every zero read failed at tt, ss_cold and fs_cold (column_read). M7, M8
and M10 are now low-Vt at L = 0.35, 0.35 and 0.5, which reads a lone zero in 182 ns at ss_cold on that bench and
also lowers the cell's leakage.

**Stretch row missed.** Hold SNM at 0.3 V, mean minus 3 sigma, is 7.1 mV at fs_cold (20 samples) against 20 mV.
Pull-ups at L = 1.5 reach 21 mV but push the whole-row write at ss_cold to 236 ns, so we keep L = 1 for the
binding write row.

## Read column

**Low-Vt keeper held rbl.** A 0.42/1 low-Vt keeper won against the read cell (rbl stuck at 0.593 V at tt). Leakage of
15 unread cells into rbl is about 0.1 nA at sf_hot, so the keeper is standard-Vt 0.42/1. This departs from the plan,
which asked for a low-Vt keeper sized at fs_hot.

**Sense trip point moves with the corner.** With an L = 0.15 NMOS the sense inverter switched near vdd at fs_cold.
The 2:1 low-Vt sense inverter at L = 0.35 leaves about 120 mV of keeper margin at fs_cold, at some cost in speed at
ss_cold, where its threshold is only about 190 mV.

**Read glitch.** The latch is transparent from P1, while rbl is still precharged, so dout pulses high during a zero
read that follows a zero. The access time includes it because it is measured to the last time a bit leaves its band.

**dout clamp contention, open.** While hold is high and vddp is up (the 625 ns of the wake), the dout buffer
outdrives the minimum-size clamp, and dout stays near vdd (control_smoke). The fix is to gate the dout buffer with
hold inside the read column. Until then dout is only guaranteed low while vddp is down.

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

## Benches

**Whole-macro run time.** A whole-macro transient takes about 9 minutes on one thread at tt for the 17.5 us function
run (signoff sim, function, tt), against the 5 minutes the plan allows. KLU and device bypass gave a factor of two,
and a 5 ns step limit a further 30%. Each time point costs about 45 ms for the 3,400 transistors.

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
