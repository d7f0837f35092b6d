# Sequencer verification

The sequencer (rtl/sequencer.sv) is checked in Icarus by two testbenches under benches/logic/, run together as the
command bench `logic` of signoff/sram16x16.toml. `python3 -m sram_meas.logic` compiles each with `iverilog -g2012`,
runs it with vvp and prints its count. A failed compile or run, or a count missing or printed twice, makes it exit
non-zero, so the row fails rather than reading as zero. The bench has no corner, because neither testbench depends
on process, supply or temperature.

| row | figure | limit | testbench |
|---|---|---|---|
| logic_bench | logic.failures | 0 checks | sequencer_tb, the sequencer driving the real-number model of the macro |
| logic_reset | logic.unknown_outputs | 0 outputs | reset_tb, the sequencer alone |

## Sequencer bench

sequencer_tb plays a tile at 16 MHz around the sequencer and model/sram16x16_model.sv, with the model's default
parameters. We keep our own copy of the memory, and a reference sequencer written from the documented behaviour
steps with the tile's inputs at every rising edge. Every sequencer output is compared with the reference twice in
each period, 15 ns after the rising edge and 15 ns after the falling edge, so that the falling-edge enables are
seen in both halves. Each compare is one check, and every check that fails adds one to the count.

The access enables must follow the phase table of the sequencer, counted from the P0 edge that takes the request.

| enable | read | write |
|---|---|---|
| rwl_en | mid P0 to mid P3 | low |
| precharge_b | P1 to P4 | low |
| latch_en | P1 to P3 | low |
| float_en | low | mid P0 to mid P2 |
| wwl_en | low | P1 to P3 |

Beside the table, these rules are checked at every sample, whatever the reference says:

- ready is high only when every enable is at rest and neither hold nor sleep is up.
- A request is taken (addr_q follows addr) exactly at an edge where ready and req were both high, and addr_q and
  din_q never move at any other edge. din_q moves only for a write.
- asleep is high only with hold and sleep, and both were already up in the sample before it rose.
- No enable is high while hold or sleep is up.
- hold rises only at an edge where the sequencer was ready, and falls no sooner than ten periods (625 ns) after
  sleep falls.
- Every output is known from the first reset on.

Read data is checked against our copy of the memory. The word must be on dout in the second half of P3, while the
latch is still open, and must stay there until the next read opens the latch. While hold is high dout must be 0.
After a wake or a reset nothing is owed until the next read, because the latch loses its supply. A row whose write
was cut by a reset before P4 is not checked again until it is rewritten.

The stimulus runs in this order:

1. Reset from power-up and the wake that follows it.
2. Sixteen corner words (all zeros, all ones, alternating bits, lone ones and zeros at either end, and so on)
   written back to back, read back, then their inverses.
3. 48 writes each followed at once by a read of the same row.
4. 300 accesses with random rows, data and gaps of 0 to 3 periods (seed 1). A quarter of them come from a restless
   tile, which shows other rows and data while ready is low and its own only once it sees ready.
5. Sleep at 0.6 V, and sleep for 10 us at 0.4 V with requests held while asleep, each followed by reading every
   row. The supply is lowered only once asleep is seen and restored before sleep_req falls.
6. sleep_req raised in each phase of a read and of a write, with the supply lowered once asleep.
7. Requests and sleep_req together, where the requests go first, and a sleep request withdrawn before asleep.
8. 32 accesses at 0.75 V.
9. Reset in every state and phase (idle, the eight phases of a read and of a write, the three steps of sleep entry,
   the ten phases of the wake), asserted 15 ns or 45 ns after a rising edge. The outputs must reach their reset
   values within 1 ns, and the tile then wakes the macro and reads, writes and reads a row.

The bench counts the states and phases that its reference passed through and those in which it reset the
sequencer, and a gap in either counts as a failure.

## Reset test

reset_tb resets the sequencer from power-up, before the first clock edge, and then after every number of periods
from 0 to 95 of a fixed tile script, 15 ns or 45 ns after the rising edge. The script wakes the macro, reads, writes
and reads back to back, writes again, rests, sleeps for three periods, wakes and reads once more. While reset is low
the tile drives every input as unknown. The outputs are looked at 1 ns after reset falls, after the next rising and
falling edges, and four times in the period after the release. unknown_outputs counts the output ports that were x
or z at any of those looks. The test records the state and phase of every reset and stops without a count unless it
has reset the sequencer in every state and phase in both halves of the period.

## Planted fault

tests/faults/ready_one_phase_early.patch registers ready for P6 of an access in place of P7. The sequencer still
takes a request only in P7, so ready is high one period in which a request is ignored and low in the period that
takes one. The [[fault]] entry `ready_one_phase_early` expects it to fail logic_bench.

## Results

In the CI run of commit a14be64 (`bash .ci/run`, both configurations SIGNOFF PASS) the logic bench printed:

| figure | value |
|---|---|
| logic.failures | 0 |
| logic.unknown_outputs | 0 |

The bench made 186,603 checks, compared 502 read words and applied 193 resets, in every state and phase and in
both halves of the clock period. The faults check of the same run applied tests/faults/ready_one_phase_early.patch
and saw logic_bench fail, so the fault is caught.

An earlier run of the bench found 58 failures, all from the model. A reset during P1 to P3 of a write moves addr_q
to 0 in the same time step as wwl_en falls and hold rises, and the model's handler for an address change could run
first and mark row 0 unknown besides the row being written. The model now waits out that time step (the design
notes, Model).
