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

The array is drawn and extracted (doc/layout.md), and every whole-macro bench of the macro configuration simulates
the extracted array with the periphery as schematic. The figures below come from `bash .ci/run` with an empty HOME in
a clean clone of commit dad9abf on 2026-12-23, on this machine (8 cores), unless a row names another run. That run
was still going when these lines were written: the sleep and retention benches, the column and control benches
and the fault were not finished, so their rows name the design runs that gave their
figures, and the run's verdict and CPU time are not stated here. A separate `signoff run signoff/sram_array.toml` in
a clean clone of the same commit ended SIGNOFF PASS.

| row | limit | worst figure | worst corner | source |
|---|---|---|---|---|
| function, every row written and read back | 0 bits | 0 bits | all five | extracted array, CI run |
| checkerboard on rows 0, 7, 8 and 15 at 2 MHz | 0 bits | 0 bits | all five | extracted array, CI run |
| read access time | 200 ns | 123.2 ns | ss_cold | extracted array, CI run |
| array_checkerboard, rows 0 and 15 of the drawn array | 0 bits | 0 bits (122.9 ns access at ss_cold) | all five | extracted array, sram_array run |
| DRC (KLayout and Magic), LVS, extraction of sram_array | clean, match | clean, match | | layout, sram_array run |
| slowest column read of 20 mismatch samples | 200 ns | 160.2 ns | ss_cold | schematic cells, line loads of the drawn array, `signoff sim --samples 20` |
| write of one bit and of the whole row on row 15, 30 samples | 250 ns | 228.0 ns | ss_cold | schematic, `signoff sim --samples 30` at each corner |
| single-bit write at fs_cold without the row float, over the write with it | at least 1.5 | no write without the float (gain 2.99) | fs_cold | schematic, `signoff sim` |
| hold SNM at 0.4 V, mean minus 3 sigma | at least 40 mV | not restated | | the core is unchanged since the first cut (59.6 mV at fs_cold) |
| sequencer through the OpenROAD flow: routing and antenna violations | 0 | 0 | | routed block, `signoff sim ... flow` on 8462c91 (doc/flow.md) |
| sequencer setup and hold slack, 5% derate | at least 0 ns | 3.57 ns setup, 0.19 ns hold | slow, fast | routed block, same run |
| model, sequencer bench and reset test | | none | | not built, in signoff/pending |

The range crossings (`make crossings`) and the extracted line loads against the first estimates are in
doc/design_notes.md. Whole-macro runs on the extracted array take 30 to 45 minutes each while the sign-off fills the
machine, so the whole run is far above the 150 CPU-minutes we aim for; the causes measured so far are in the same
notes under Benches.

![Hold butterfly](doc/hold_butterfly.png) ![March reads at ss_cold](doc/march_ss_cold.png)
![Drawn array](doc/sram_array_layout.png)

The butterfly and march plots are from the first cut (drawn by `PYTHONPATH=. python3 tools/plot_results.py`, which
needs matplotlib), and the layout picture from `make layout-plots`.

The whole-macro benches simulate the sequencer in Icarus inside ngspice (d_cosim) and drive the macro through kit
1.8 V buffers, with the supply fed through 10 ohm. The planted faults are the periphery header driven with the wrong
polarity (caught by retention_current) and, in the drawn array, wbl and wblb crossed at the pins of the mirrored
columns (caught by lvs in the sram_array run).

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
access, and takes about 25 minutes on one core.

## Integrating the macro

The macro needs two supplies. vdd feeds the array and, through the periphery header, the periphery. It is 0.6 to
0.75 V while the macro is used and may drop to 0.4 V while it sleeps. The sequencer and the inputs of the
level-down buffers sit in the tile's always-on 1.8 V domain, which must stay up during sleep. dout leaves at vdd
levels, so a tile on another supply needs level shifters on it.

The tile talks to the sequencer, not to the macro. A request is taken on the rising clock edge at which req and
ready are both high, so the tile holds req, we, addr and din until then. A read's data is on dout within 200 ns of
that edge (by P4 of the access) and stays there until the next read, so the tile can take it when ready rises
again in P7. For sleep the tile raises sleep_req while no request
is pending, waits for asleep, and only then lowers vdd. It must bring vdd back before it drops sleep_req, and ready
rises again ten phases later. After reset the macro is asleep, so every reset is followed by a wake. The phase table
and the handshake are in doc/datasheet.md.

A user takes these files:

| file | use |
|---|---|
| circuits/*.sp | the macro's netlist, sram16x16.sp at the top, for simulation and LVS |
| layout/sram_array.tcl | the drawn array, written to GDS by `make layout` |
| rtl/sequencer.sv | the access and sleep sequencer for the tile's always-on domain |
| model/sram16x16_model.sv | the real-number model of the macro for the tile's own benches (doc/model.md) |
| doc/datasheet.md | ports, timing and results |

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; sram_array.sp and sram16x16.sp are generated by tools/gen_netlists.py |
| layout/ | the Magic script that draws the array; `make layout` writes build/layout/sram_array.gds |
| rtl/ | the sequencer |
| flow/ | the sequencer's OpenROAD flow script, its configuration and SDC (doc/flow.md) |
| benches/ | ngspice testbenches, the d_cosim bench driver (benches/cosim/) and the generated macro rig |
| sram_meas/ | Python measurements that the benches call after each run |
| tests/ | tests of the measurements, operation files of the benches (tests/cases/) and planted faults (tests/faults/) |
| signoff/ | the locked limits, the two configurations (macro and drawn array) and the pending list |
| corners/ | the range-crossing corners for `make crossings` |
