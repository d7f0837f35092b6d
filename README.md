# sram16x16

sram16x16 is a 16-word by 16-bit SRAM macro on SKY130 for power-gated accelerator tiles. It uses a 10T bitcell
with a buffered single-ended read port and a floating per-row virtual supply for writes. It reads within 200 ns at a
0.6 V array supply and keeps its data at 0.4 V while the tile sleeps. Array and periphery share the array supply
of 0.6 to 0.75 V. The periphery is gated off by a header while the array holds its data. The access and sleep
sequencer is SystemVerilog in the tile's always-on 1.8 V domain and drives the macro through level-down buffers.

```
 always-on 1.8 V domain          | macro, array supply vdd (0.4 to 0.75 V)
                                 |
 clk, rst_n, req, we, addr,  +-----------+   +-------------+  vddp (gated)
 din, sleep_req ------------>| sequencer |-->| level_down  |-----------------------------+
                             |   (SV)    |   | x27         |                             |
                             +-----------+   +-------------+                             |
                                                |  sleep, hold (on vdd)                   |
                                +---------------+------------+                            |
                                v               v            v                            v
                        periphery_header   row_decoder --> rwl, wwl, flt        write_driver x16
                        vdd -> vddp         (static)             |                 wbl, wblb
                                                                 v                        |
                                           row_header x16 --> vvdd[r] --> bitcell10t 16 x 16
                                                                                          |
                                                                               rbl x16    v
                                                        read_column: precharge, keeper, sense, latch
                                                                                          |
                                                                                 dout[15:0] (vdd levels)
```

The design is described in doc/datasheet.md, the array layout in doc/layout.md, the review cases in
doc/design_review.rst and the failures met while sizing it in doc/design_notes.md.

## Results

The figures below come from `bash .ci/run` with an empty HOME in a clean clone of commit 12b5f64 on 2026-12-24, on
this machine (8 cores, nothing else running), in 32.5 minutes and 219.4 CPU-minutes. bitcell10t, sram_array,
read_column, write_driver, row_decoder, level_down and periphery_header ended SIGNOFF PASS. sram16x16 ended SIGNOFF
OPEN, because its failed items are listed in signoff/pending: two planted faults whose first entries no longer
reach the drawn blocks (see below). Every leaf block is drawn and extracted (doc/layout.md): the array, the read
columns and write drivers, the row slices and predecoders, the three level-downs and the periphery header.
function, march, sleep, retention and control_smoke simulate all of them extracted, joined through the schematic
top level, whose wire is not drawn yet and stands in the benches as an estimate (predecode lines and the routes of
the row enables). array_rows simulates the extracted array alone. hold_snm, write_far, write_float and column_read
simulate the drawn bitcell, extracted alone, with the rest of each line's wire in the bench, and the drawn
periphery. signoff labels a row "on the schematic" whenever any cell of its bench is schematic, which the kit's
1.8 V buffers of the test rig always are.

| row | limit | worst figure | worst case | source |
|---|---|---|---|---|
| function, every row written and read back | 0 bits | 0 bits | all five corners | every leaf extracted |
| checkerboard on rows 0, 7, 8 and 15 at 2 MHz | 0 bits | 0 bits | all five corners | every leaf extracted |
| read access time, slowest read of the march | 200 ns | 145.7 ns | ss_cold, 0 C | every leaf extracted |
| array_checkerboard, rows 0 and 15 of the drawn array | 0 bits | 0 bits | all five corners | extracted array |
| DRC (KLayout and Magic), LVS, extraction of every leaf block | clean, match | clean, match | | layout |
| hold SNM at 0.4 V, mean minus 3 sigma of 100 samples | at least 40 mV | 46.7 mV | fs_cold at 70 C | extracted cell |
| hold SNM at 0.3 V (stretch) | at least 20 mV | -4.1 mV, missed | fs_cold at 70 C | extracted cell |
| write of one bit and of the whole row on row 15, 30 samples | 250 ns | 246.3 ns (mean 233.8, sigma 4.1 ns) | ss_cold, 0 C | extracted cells and periphery |
| cell_write_far, sixteen extracted cells, no mismatch | 250 ns | 218.1 ns | ss_cold, 0 C | extracted cells |
| driver_write_far, sixteen extracted write drivers, no mismatch | 250 ns | 208.3 ns | ss_cold, 0 C | extracted drivers |
| row_slice_write_far and predecode_write_far, no mismatch | 250 ns | 209.5 ns | ss_cold, 0 C | extracted row slice and predecoders |
| level_down_write_far and level_down_x4_write_far, no mismatch | 250 ns | 211.8 ns | ss_cold, 0 C | extracted level-downs |
| level_down_x2_read, a lone zero and a lone one, no mismatch | 200 ns | 127.6 ns | ss_cold, 0 C | extracted level_down_x2 |
| header_wake, sleep release to vddp within 10% of vdd | 1500 ns | 224.2 ns | ss_cold, 0 C | extracted header |
| pattern held 10 us asleep at 0.4 V, then read | 0 bits | 0 bits | all five corners | every leaf extracted |
| sleep release to the first correct read | 1500 ns | 833.3 ns | ss_cold, 0 C | every leaf extracted |
| retention current at 0.4 V, 27 C | 50 nA | 6.06 nA | tt | every leaf extracted |
| retention current at 0.4 V, 70 C (no limit) | | 84.5 nA at tt, 591.5 nA at ff_hot | 70 C | every leaf extracted |
| slowest column read of 20 mismatch samples | 200 ns | 157.2 ns | ss_cold, 0 C | extracted cells and periphery |
| column_read_access, the extracted read column alone, no mismatch | 200 ns | 136.5 ns | ss_cold, 0 C | extracted read column |
| slowest column read at fs and 70 C, 20 samples | 200 ns | 92.2 ns | fs_cold at 70 C | extracted cells and periphery |
| single-bit write at fs_cold without the row float, over the write with it | at least 1.5 | 2.91 | fs_cold, 0 C | extracted cells and periphery |
| dout while hold is high during the wake | 60 mV | 13.5 mV | fs_cold, 0 C | extracted columns and decoder |
| model against transistors on read access at 0.6 V | 15% | 0.07% | tt | model and every leaf extracted |
| sequencer bench around the model, reset test | 0 failures, 0 unknown outputs | 0, 0 | | logic (Icarus) |
| sequencer through the OpenROAD flow: violations, setup and hold slack with 5% derate | 0, at least 0 ns | 0, 3.57 ns, 0.19 ns | slow and fast libraries | routed block |

The read at ss_cold stays inside the 170 ns that we budget for it; the same deck with the kit's tolerances and a
2 ns step reads 144.3 ns (design notes, Benches). The drawn predecoder's wire on the decode path made it slower than
with the decoder as schematic (design notes, Layout). The write's worst sample misses the 225 ns that we aim at, and
its mean plus 4 sigma (250.3 ns) the 250 ns, while every sample meets the limit. Hold SNM misses the 48 mV aimed at by 1.3 mV. The trades and the attempts are in doc/design_notes.md under
Bitcell and Layout.

Four faults are planted: the periphery header driven with the wrong polarity (retention_current), a standard-Vt
M7 in the bitcell (column_read_slowest), ready raised one phase early in the sequencer (logic_bench) and, in the
drawn array, wbl and wblb crossed at the pins of the mirrored columns (lvs). The first two are drawn too, since the
benches simulate the drawn blocks' extraction. Their first entries, the header slip in the schematic alone and the
standard-Vt M7 on column_lone_zero, no longer fail their rows and stay in signoff/pending as listed misses, while a
second entry of each (periphery_header_polarity_drawn, read_buffer_standard_vt_slow) catches the slip. The
standard-Vt M7 moves the model's read current from 953 to 241 nA at tt, but the model follows it, since the model
and the transistor read share the drawn cell.

The whole run took 219.4 CPU-minutes, above the 150 we aim for: about 110 minutes on a CI machine with 2 cores,
since runs side by side cost no more CPU time. The tile clock is made in the digital domain, and each read and wake
figure of the whole-macro benches that was checked against the same deck with the kit's tolerances and a 2 ns step
(function and march at tt and ss_cold, sleep at ss_cold, array_rows at tt) is within 1% of it. Most of the run is the twenty whole-macro transients; what was tried and measured is in
doc/design_notes.md under Benches, and the item stays open in signoff/pending. The range crossings (`make crossings`) and the extracted line
loads against the first estimates are in the same notes.

![Hold butterfly](doc/hold_butterfly.png) ![March reads at ss_cold](doc/march_ss_cold.png)
![Drawn array](doc/sram_array_layout.png) ![Column 0 under rows 0 and 1](doc/column_layout.png)

The butterfly and march plots are drawn from the folders of that run by
`PYTHONPATH=. python3 tools/plot_results.py --runs build/signoff/sram16x16/spec` (needs matplotlib), and the layout
picture by `make layout-plots`.

The whole-macro benches simulate the sequencer in Icarus inside ngspice (d_cosim) and drive the macro through kit
1.8 V buffers, with the supply fed through 10 ohm.

## Setup and test

The project needs the tools of this machine image: ngspice 45 with its Icarus bridge (ivlng), Icarus Verilog,
Magic, netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts in FLOW_HOME, the SKY130 PDK under PDK_ROOT and `signoff`, the project's sign-off command (see `signoff help`). Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints.

```
python3 -m pip install -r requirements.txt
make check
```

`make check` checks that the generated netlists match tools/gen_netlists.py, builds the Icarus images of the bench
driver and the array layout, runs the Python tests of the measurements and then `signoff run` on each configuration
in signoff/. `make crossings` runs each block's shortest bench at the range crossings, outside CI; its results are in
doc/design_notes.md.

To watch the macro do its main job, run

```
make function
```

It builds what the bench needs, extracts the drawn array, and simulates the whole macro with its sequencer at the
typical corner: every row written with its own word and read back. It prints the bit errors and the slowest read
access, and takes about 12 minutes on one core (its transient took 636 CPU-seconds by hand with the present
tolerances and seven other runs beside it; 14.3 minutes in the CI run above, whose start over-fills the machine).

## Integrating the macro

The macro needs two supplies. vdd feeds the array and, through the periphery header, the periphery. It is 0.6 to
0.75 V while the macro is used and may drop to 0.4 V while it sleeps. The sequencer and the inputs of the
level-down buffers sit in the tile's always-on 1.8 V domain, which must stay up during sleep. dout leaves at vdd
levels, so a tile on another supply needs level shifters on it.

The tile talks to the sequencer, not to the macro. A request is taken on the rising clock edge at which req and
ready are both high, so the tile holds req, we, addr and din until then. A read's data is on dout within 200 ns of
that edge (by P4 of the access) and stays there until the next read, so the tile can take it when ready rises
again in P7. dout is not valid from sleep entry until the first read after wake, because the output latch sits on
the gated periphery supply and hold clamps dout low meanwhile. For sleep the tile raises sleep_req while no request
is pending, waits for asleep, and only then lowers vdd. It must bring vdd back before it drops sleep_req, and ready
rises again ten phases later. After reset the macro is asleep, so every reset is followed by a wake. The phase table
and the handshake are in doc/datasheet.md.

A user takes these files:

| file | use |
|---|---|
| circuits/*.sp | the macro's netlist, sram16x16.sp at the top, for simulation and LVS |
| layout/sram_array.tcl | the drawn array, written to GDS by `make layout` |
| layout/read_column.tcl, layout/write_driver.tcl | the drawn column periphery, one column each, written to GDS by `make layout` |
| layout/rowdec_row.tcl, layout/rowdec_predecode.tcl | the drawn row slice, one row at the array's pitch, and the predecoder |
| layout/level_down.tcl, layout/periphery_header.tcl | the three drawn level-down cells and the periphery header with its decoupling |
| rtl/sequencer.sv | the access and sleep sequencer for the tile's always-on domain |
| model/sram16x16_model.sv | the real-number model of the macro for the tile's own benches (doc/model.md) |
| doc/datasheet.md | ports, timing and results |

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; sram_array.sp and sram16x16.sp are generated by tools/gen_netlists.py |
| tools/ | the netlist and deck generator, the line-load table, the stack of the array with its columns and row slices, and the plot scripts |
| layout/ | the Magic scripts that draw the array and every periphery block, and their shared primitives; `make layout` writes their GDS to build/layout/ |
| rtl/ | the sequencer |
| flow/ | the sequencer's OpenROAD flow script, its configuration and SDC (doc/flow.md) |
| model/ | the real-number SystemVerilog model and its bench (doc/model.md) |
| benches/ | ngspice testbenches, the d_cosim bench driver (benches/cosim/), the generated whole-macro decks and rig, and the sequencer's testbenches (benches/logic/, doc/logic.md) |
| sram_meas/ | Python measurements that the benches call after each run |
| tests/ | tests of the measurements, operation files of the benches (tests/cases/) and planted faults (tests/faults/) |
| signoff/ | the locked limits, one configuration each for the macro, the drawn array, the bitcell, the read column, the write driver, the row decoder's leaves, the level-downs and the periphery header, and the pending list |
| corners/ | the range-crossing corners for `make crossings` |
