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

All figures are on the schematic (no layout is drawn yet), from `bash .ci/run` in a clean clone of commit a3dfe92 on
this machine on 2026-12-22 (`signoff run signoff/sram16x16.toml`, 31 minutes on 8 cores), with 100 mismatch samples
a corner for hold SNM and 30 for the write. Its verdict was SIGNOFF OPEN: every row that is built was met, and what
failed is on the pending list.

| row | limit | worst figure | worst corner | status |
|---|---|---|---|---|
| function, every row written and read back | 0 bits | 0 bits | all five | met |
| checkerboard on rows 0, 7, 8 and 15 at 2 MHz | 0 bits, extracted | 0 bits | all five | met on the schematic, open until the array is extracted |
| read access time | 200 ns, extracted | 192.9 ns | ss_cold | met on the schematic, open until the array is extracted |
| hold SNM at 0.4 V, mean minus 3 sigma | at least 40 mV | 59.6 mV (mean 73.1, sigma 4.5) | fs_cold | met |
| write of one bit each way on row 15, every sample | 250 ns | 136.1 ns | ss_cold | met |
| sleep pattern, 10 us at 0.4 V, read back | 0 bits | 0 bits (rows 0, 7, 8, 15) | all five | met |
| sleep release to first correct read | 1500 ns | 880 ns | ss_cold | met |
| retention current at 0.4 V, tt, 27 C | 50 nA | 5.6 nA | tt | met |
| stretch: hold SNM at 0.3 V, mean minus 3 sigma | at least 20 mV | 7.1 mV | fs_cold | missed (stretch, gates nothing) |
| model against transistors, read access | 15% | none | | not built |
| sequencer bench, reset test, flow and slack | | none | | not built |

Rows of our own, same run:

| row | limit | worst figure | worst corner |
|---|---|---|---|
| column read of a lone one and a lone zero against 15 cells | pass | pass at every corner | all five |
| vddp within 10% of vdd after sleep release | 625 ns | 211 ns | ss_cold |
| sequencer outputs unknown after reset, through d_cosim | 0 | 0 | all five |
| row supply restored before the write word line falls | at least 31.25 ns | 64.0 ns | ff_hot |

![Hold butterfly](doc/hold_butterfly.png) ![March reads at ss_cold](doc/march_ss_cold.png)

The plots come from the full run made before CI on the same design, drawn by `PYTHONPATH=. python3 tools/plot_results.py` (needs matplotlib). The
butterfly is mismatch sample 1 of hold_snm at 0.4 V, and the reads are the first three of the march at ss_cold.

The whole-macro benches simulate the sequencer in Icarus inside ngspice (d_cosim) and drive the macro through kit
1.8 V buffers, with the supply fed through 10 ohm. A whole-macro run takes about 9 minutes on one thread. The
planted fault (the periphery header driven with the wrong polarity) raises the retention current to 358 nA
(`signoff sim` on a patched copy), and the faults check of the CI run caught it.

## Setup and test

The project needs the tools of this machine image: ngspice 45 with its Icarus bridge (ivlng), Icarus Verilog,
the SKY130 PDK under PDK_ROOT and `signoff`, the project's sign-off command (see `signoff help`). Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints.

```
python3 -m pip install -r requirements.txt
make check
```

`make check` checks that the generated netlists match tools/gen_netlists.py, builds the Icarus images of the bench
driver, runs the Python tests of the measurements and then `signoff run` on each configuration in signoff/. A whole
run took 31 minutes on 8 cores.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; sram_array.sp and sram16x16.sp are generated by tools/gen_netlists.py |
| layout/ | the Magic script that draws the array; `make layout` writes build/layout/sram_array.gds |
| rtl/ | the sequencer |
| benches/ | ngspice testbenches, the d_cosim bench driver (benches/cosim/) and the generated macro rig |
| sram_meas/ | Python measurements that the benches call after each run |
| tests/ | tests of the measurements, operation files of the benches (tests/cases/) and planted faults (tests/faults/) |
| signoff/ | the locked limits, the configuration and the pending list |
