# sram16x16 datasheet

sram16x16 is a 16-word by 16-bit static memory for power-gated accelerator tiles on SKY130. It reads within 200 ns
at a 0.6 V array supply, keeps its data at 0.4 V while the tile sleeps, and is ready for a read soon after wake.
The array uses the 10T sub-threshold bitcell of "A 256kb Sub-threshold SRAM in 65nm CMOS" (ISSCC 2006, session
34.4). A 6T core sits on a per-row virtual supply, and a four-transistor read buffer keeps reads from disturbing it.
A write floats the row's supply, so the access devices win against the pull-ups, and restores it before the word
line falls.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd | supply | 0.6 to 0.75 V, 0.4 V asleep | array and periphery supply |
| vss | supply | 0 V | ground and substrate |
| addr0 to addr3 | in | 1.8 V | row address, held for the whole access |
| din0 to din15 | in | 1.8 V | write data |
| rwl_en, wwl_en, float_en | in | 1.8 V | read word line, write word line and row float enables |
| precharge_b | in | 1.8 V | low precharges every read bit line |
| latch_en | in | 1.8 V | high makes the output latch transparent |
| sleep | in | 1.8 V | high turns the periphery supply off |
| hold | in | 1.8 V | high clamps the word lines, row floats and dout low |
| dout0 to dout15 | out | vdd | read data, held between reads, low while hold is high, not valid from sleep entry until the first read after wake |

The inputs come from the tile's always-on 1.8 V domain through level-down buffers on the array supply. sleep and
hold have their own level-downs on vdd, which stay powered while the periphery supply vddp is off.

## Operation

The sequencer (rtl/sequencer.sv) runs from the 16 MHz tile clock and takes eight phases, P0 to P7, for each access,
so accesses run at 2 MHz. Every output comes from a register. rwl_en and float_en are launched on the falling clock
edge, the others on the rising edge.

| phase | read | write |
|---|---|---|
| P0 | address registered, precharge on, rwl_en high from mid P0 | address and data registered, precharge on, float_en high from mid P0 |
| P1 | precharge off, latch_en high, rbl evaluates | wwl_en high, the cell flips on its floating row supply |
| P2, P3 | rbl evaluates, dout follows | float_en low from mid P2, the row supply is restored while wwl is still high |
| P4 | latch_en low, data held (rwl_en low from mid P3) | wwl_en low |
| P5 to P7 | precharge on | idle |

The sequencer's handshake is a ready output, high exactly when a request or a sleep request will be taken on the
next edge. This includes P7, so back-to-back accesses run with no idle phase.

A sleep request taken while ready is high raises hold, then sleep one phase later, then asleep one phase after
that. The tile may lower vdd to the retention level only while asleep is high, and must restore it before it drops
the sleep request. Wake clears sleep and asleep, keeps hold high for ten phases (625 ns) while vddp comes back, and
then clears hold and raises ready. Reset gives the outputs of sleep with hold, so the macro is safe from the first
edge and a wake follows every reset.

The read bit line is discharged when the addressed cell holds a zero. The read column senses it with an inverter
and latches it, and dout equals the bit that was written.

The waveforms below show one read and one write as the macro sees them, each phase one period of the 62.5 ns tile
clock starting on its rising edge. The address and the data are registered on the edge of P0 and held through P7.
dout changes during a read's P1 to P3 and holds its word from P4 until the next read. Sleep loses the word,
because the output latch is on vddp, so dout is not valid from sleep entry until the first read after wake.

```
read        P0      P1      P2      P3      P4      P5      P6      P7
clk         ‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____
rwl_en      ____‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾____________________________________
precharge_b ________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________________________
latch_en    ________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________________________________
dout        ========xxxxxxxxxxxxxxxxxxxxxxxx================================  new word by 200 ns
ready       ________________________________________________________‾‾‾‾‾‾‾‾

write       P0      P1      P2      P3      P4      P5      P6      P7
clk         ‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____
float_en    ____‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾____________________________________________
wwl_en      ________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________________________________
ready       ________________________________________________________‾‾‾‾‾‾‾‾
```

Sleep and wake are counted in the same phases. The tile lowers vdd only while asleep is high.

```
            idle    hold    sleep   asleep          wake, 10 phases         idle
sleep_req   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________________________________
hold        ________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________
sleep       ________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________________________________
asleep      ________________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________________________________
vdd         ========================\____0.4 V___/==================================
ready       ‾‾‾‾‾‾‾‾________________________________________________________‾‾‾‾‾‾‾‾
```

## Timing and power

Read access time is measured from the clock edge of P0 to the time when every dout bit is within 10% of vdd of its
final value. In the benches the sequencer's outputs and the strobe that marks P0 reach the macro through the same
25 ns driver delay, so the access is timed from P0 as the macro sees it. Wake time is measured from the fall of sleep to the first read whose every bit is correct.

The figures below come from one `bash .ci/run` in a clean clone of commit 12b5f64 (2026-12-24). Seven
configurations ended SIGNOFF PASS and sram16x16 SIGNOFF OPEN, with two planted faults listed as misses (README,
Results). Every leaf extracted means every drawn block, extracted, joined through the schematic top level, whose
wire is an estimate in the benches until the top cell is drawn. Extracted cells and periphery means the drawn
bitcell extracted alone, with the rest of each line's wire in the bench, and the extracted periphery.

| figure | limit | worst | case | source |
|---|---|---|---|---|
| bit errors, every row written and read back | 0 | 0 | all five corners | every leaf extracted |
| bit errors, checkerboard and inverse on rows 0, 7, 8 and 15 at 2 MHz | 0 | 0 | all five corners | every leaf extracted |
| read access at 0.6 V | 200 ns | 145.7 ns (tt 85.9, ff_hot 73.5, sf_hot 83.4, fs_cold 112.2 ns) | ss_cold | every leaf extracted |
| slowest of 20 mismatch samples, column read from the P0 edge | 200 ns | 157.2 ns | ss_cold | extracted cells and periphery |
| write of both values on row 15, 30 mismatch samples | 250 ns | 246.3 ns (tt 178.6, ff_hot 166.3, sf_hot 185.2, fs_cold 188.6 ns) | ss_cold | extracted cells and periphery |
| hold SNM at 0.4 V, mean minus 3 sigma of 100 samples | 40 mV | 46.7 mV (fs_cold at 0 C 62.4, sf_hot at 0 C 106.4 mV) | fs_cold at 70 C | extracted cell |
| hold SNM at 0.3 V, mean minus 3 sigma (stretch) | 20 mV | -4.1 mV, missed (fs_cold at 0 C 10.2 mV) | fs_cold at 70 C | extracted cell |
| bit errors after 10 us asleep at 0.4 V | 0 | 0 | all five corners | every leaf extracted |
| sleep release to the first correct read | 1500 ns | 833.3 ns | ss_cold | every leaf extracted |
| vddp back within 10% of vdd after sleep release | 625 ns | 231.1 ns | ss_cold | extracted header |
| retention current at 0.4 V and 27 C | 50 nA | 6.06 nA | tt | every leaf extracted |
| dout while hold is high in the wake | 60 mV | 13.5 mV | fs_cold | extracted columns and decoder |
| model read access against the transistors at 0.6 V | 15% | 0.07% | tt | model and every leaf extracted |

### Read access against supply and corner

The whole-macro march gives the read access at 0.6 V on the extracted array (table above). Across the supply range
we take the single column instead, through the real level-downs, predecoders and row drivers from the P0 edge, with
the schematic cells and the line loads of the drawn array, without mismatch (`signoff sim signoff/sram16x16.toml
column_read --samples 0 --at vdd=0.6,0.65,0.7,0.75` at each corner, commit 6979f20, with the first-cut cell). Each figure is the slower of a
lone one and a lone zero read against the 15 other cells of the column.

| vdd | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.60 V | 84.2 ns | 136.0 ns | 71.5 ns |
| 0.65 V | 74.8 ns | 92.6 ns | 68.9 ns |
| 0.70 V | 70.8 ns | 78.6 ns | 67.4 ns |
| 0.75 V | 68.7 ns | 72.7 ns | 66.4 ns |

Above 0.65 V the access is set by the latch path (latch_en at P1 plus about 10 ns), not by the bit line.

### Retention current against temperature

The whole macro asleep at 0.4 V, with the checkerboard in the extracted array, the periphery header off and hold
high, averaged over the last 2 us of a 20 us transient (`signoff sim signoff/sram16x16.toml retention --corner tt
--at temp=0,27,70`, commit a14be64, typical models, with the first-cut cell):

| temperature | 0 C | 27 C | 70 C |
|---|---|---|---|
| retention current | 1.18 nA | 5.52 nA | 74.2 nA |

The specification's limit of 50 nA applies at 27 C.
The CI run of commit 5e522a9, after the core was widened, gives 84.4 nA at tt and 591.4 nA at ff_hot (0.4 V, 70 C).

### Lowest write supply

At tt a row is written within the 250 ns half period down to 0.475 V, with the row float or with float_en held
low, and completes late down to 0.45 V. At 0.4 V no write succeeds, which is why the macro is never written asleep.
The float is what lets the weak-NMOS, strong-PMOS corner write: at fs_cold and 0.6 V a single bit written with
float_en held low does not flip within the access, and with the float it takes 167.2 ns (write_float in the CI run
of commit 5e522a9, extracted cells). The figures at tt come from the write_far deck run by hand over vdd. The sweep over vdd is in the design
notes under Bitcell.

### Area

Every leaf block is drawn. The table gives each block's drawn size, from the GDS that `make layout` writes at commit
2a168c0, and the area of all its copies in the macro. The array includes its row headers and supply straps.

| block | size | copies | area |
|---|---|---|---|
| sram_array | 179.6 by 72.9 um | 1 | 13,097 um2 |
| read_column | 9.96 by 8.26 um | 16 | 1,316 um2 |
| write_driver | 9.96 by 4.39 um | 16 | 700 um2 |
| rowdec_row | 34.455 by 4.52 um | 16 | 2,492 um2 |
| rowdec_predecode | 21.42 by 10.515 um | 2 | 450 um2 |
| level_down | 7.2 by 3.11 um | 22 | 493 um2 |
| level_down_x2 | 7.2 by 4.39 um | 2 | 63 um2 |
| level_down_x4 | 7.2 by 6.95 um | 3 | 150 um2 |
| periphery_header | 31.86 by 96.4 um | 1 | 3,071 um2 |
| all blocks | | | 21,833 um2 |

The blocks together take 1.67 times the array alone, or 85.3 um2 a bit against 51.2 um2 for the array. The header,
almost all of it the 5.4 pF of vddp decoupling, is the largest single block. The array with its column periphery
and row slices, as tools/stack_columns.py places them, is 214.1 by 85.3 um. The macro's own outline comes with its
top cell, which places the predecoders, the level-downs and the header and wires them. The sequencer, routed on
sky130hd in its own block, is 79.3 um by 79.3 um (doc/flow.md).

## Plots

![Hold butterfly at 0.4 V](hold_butterfly.png)

![March reads at ss_cold with every leaf extracted](march_ss_cold.png)

![Drawn array](sram_array_layout.png)

![Column 0 under rows 0 and 1 of the array](column_layout.png)

The butterfly and the march reads are drawn from the run folders of the CI run above by
`PYTHONPATH=. python3 tools/plot_results.py --runs build/signoff/sram16x16/spec`, and the layout by
`make layout-plots`.
