# Real-number model

The model (model/sram16x16_model.sv) has the macro's own ports, with the supply as a real input, and times each
access with the same steps as the read budget. A read is precharged while precharge_b is low and evaluates once it
rises. The read bit line of a column whose cell holds a zero starts to fall when both the row line is up and the
precharge device is off, and reaches the sense trip point after

    t_discharge = C_rbl (vdd - v_trip) / I_read

so that a read settles at

    t_settle = max(precharge_b + t_release, addr + t_decode, rwl_en + t_word_line) + t_discharge + t_sense

A column that reads a one keeps rbl high and shows its value t_latch after latch_en rises. The latch is transparent
while latch_en is high and holds its word when it falls. dout is held low while hold is high.

A write flips the addressed row t_flip after the last of its inputs is in place (wwl_en, din, float_en and the
decoded address), and only while the row floats:

    t_flipped = max(addr + t_decode, din, float_en, wwl_en) + t_flip

float_en must fall after the flip, and wwl_en may fall only once the row has settled on its restored supply,
t_restore after float_en falls. A write that breaks either rule leaves the row unknown. The periphery supply vddp
comes back after sleep falls, with the header gate turning on and then an RC rise through the header resistance into
the vddp capacitance, so the periphery counts as up t_header_on + R C ln 10 after the release. Data is kept while
vdd stays at or above the retention floor, and reads and writes need vdd at or above the operating floor.

## Unknown outputs

dout is x whenever the transistors would not give a known, settled word. Examples:

- a zero bit from the latch opening until its read has settled, and every bit for t_latch after latch_en rises
- a read whose word line falls or whose address moves before the trip point
- a row after a write without the float, a write cut short, or wwl_en falling before the row supply is restored
- every row after vdd falls below the retention floor, or after hold falls while vddp is not up
- anything with rwl_en and wwl_en high together, or an unknown enable while hold is low
- hold low with vddp not up, or vdd below the operating floor

The zero bits are shown unknown until the full sense delay has passed, which is also when a zero bit's dout
falls in the transistors if that output was high before.

## Parameters

The model bench (`model` in signoff/sram16x16.toml, model/bench.py) runs a small deck for each group of parameters
at the corner it is given, through the same models and netlists as the transistor read, and passes every figure to
Icarus. No parameter keeps its default there. The defaults in the model are only for benches that run it alone, such
as the sequencer bench.

The decks take the drawn cell as extracted alone, which already holds the wire inside it, and add only the extracted
wire of each line beyond its cells. For example rbl0 has 14.12 fF of wire in the extracted array, and the 16 cells on
it carry 14.30 fF between them, so the path deck adds nothing to rbl. The write deck has a single cell on each bit
line, so it adds 14.5 fF to every wbl and wblb.

| parameter | figure | deck | measurement |
|---|---|---|---|
| RblCapFf | c_rbl_ff | rbl | AC current into rbl0 at 0.8 vdd, extracted array with a read column, row 0 selected |
| ReadCurrentNa, SenseTrip | i_read_na, v_trip | cell | DC sweep of rbl from vdd to 0 on a read column with 16 cells, row 0 holding a zero. v_trip is where the sense inverter's output crosses half the supply, and the current is the swing over the integral of dV / I down to v_trip |
| ReadDecadeV | read_decade_v | cell | the same sweep 50 mV higher |
| DecodeNs | t_decode_ns | path | address input to rwl0 at 90% of vdd with rwl_en up, through the level-downs and the row decoder, rwl0 loaded by 16 cells |
| WordLineNs | t_word_line_ns | path | rwl_en input to rwl0 at 90% of vdd |
| ReleaseNs | t_release_ns | path | precharge_b input to its level-down output at 90% of vdd |
| SenseNs | t_sense_ns | path | rbl at v_trip to dout within 10% of vdd of ground |
| LatchNs | t_latch_ns | path | latch_en input to dout within 10% of vdd, on a column that reads a one |
| HeaderOhm | header_ohm | header | vddp held 20 mV below vdd, current through the periphery header after release |
| PeripheryCapPf | c_vddp_pf | header | AC current into vddp with the header off |
| HeaderTurnOnNs | t_header_on_ns | header | sleep input to the header gate at half of vdd |
| FlipNs | t_flip_ns | write | wwl_en input to the last falling storage node of a flipping bit within 10% of vdd of ground, slowest of four writes |
| RestoreNs | t_restore_ns | write | float_en input falling to the whole row within 10% of its rails with the row supply above 90% of vdd, slowest of four writes |
| OperateMinV | operate_min_v | write | the same deck 25 mV lower each time, down to the last supply at which every write flips before float_en falls and settles before wwl_en falls |
| RetentionMinV | retention_min_v | retention | hold butterfly of one cell with its lines clamped as in sleep, from vdd down to 50 mV in 25 mV steps, and the supply at which the hold SNM falls to 40 mV |

The write deck holds row 7 with its row header, the 16 write drivers, the row decoder and the level-downs, and
stands one access device of 15 times the width of the cell's for the other cells on each bit line. Row 7 starts at
aaaa, bit 0 alone is flipped each way, then every bit each way, one write every 300 ns. float_en (mid P0 to mid P2)
and wwl_en (P1 to the end of P3) follow the sequencer's phase table, copied in WRITE_PHASES in model/bench.py, which
must change with it. The single-bit write is the slower flip, because the other 15 cells hold
the floating row supply up, while the whole-row write is the slower restore.

The 40 mV of the retention floor is the hold SNM that the specification asks of the worst mismatch sample at 0.4 V.
The floor is taken on the nominal cell, so the worst of the 256 cells still has some margin there (100 samples at
0.4 V, fs and 70 C gave a sigma of 4.4 mV). The sense trip is the DC trip point of the sense inverter from the cell
deck, for example 0.428 V at tt and 0.531 V at fs_cold.

## Comparison with the transistors

The same bench runs the sequencer and the whole macro on the extracted array in ngspice for the operations of
tests/cases/model_read.ops, and times each read as the read access row does (sram_meas/reads.py). Row 7 is written
with the inverse of the word and read, then written with the word and read again. The compared read is the last
one, in which every output moves, so that a zero bit cannot settle early by never leaving ground. The model runs
the same operations file through the same bench driver in Icarus (model/model_bench.sv), and its access is the last
change of dout after the P0 edge of the last read. error_pct is the difference over the transistor access.

`signoff sim signoff/sram16x16.toml model --corner tt -j 1` on the committed bench gave:

| figure | value |
|---|---|
| c_rbl_ff | 22.09 fF |
| c_rbl_wire_ff, c_rwl_wire_ff (beyond the cells) | 0 fF, 0 fF |
| i_read_na, read_decade_v | 953 nA, 0.152 V |
| v_trip | 0.428 V |
| t_discharge_ns | 3.99 ns |
| t_decode_ns, t_word_line_ns | 18.71 ns, 7.80 ns |
| t_release_ns, t_sense_ns, t_latch_ns | 0.98 ns, 14.01 ns, 10.92 ns |
| header_ohm, c_vddp_pf, t_header_on_ns | 581 ohm, 5.63 pF, 12.5 ns |
| t_flip_ns, t_restore_ns | 14.83 ns, 17.05 ns |
| operate_min_v | 0.500 V |
| retention_min_v | 0.172 V |
| model access | 81.48 ns |
| transistor access | 81.62 ns |
| error_pct | 0.16 % (limit 15 %, met) |

At tt the access is the wait for P1 (62.5 ns), then about 4 ns of discharge and 14 ns of sense. The write deck
at 0.475 V needs 139 ns for the single-bit flip against the 94 ns from wwl_en to the end of the float, which is why
the operating floor is 0.5 V there. The run took 4.6 CPU-minutes and 2 min 55 s of wall time, the transistor read
beside the block decks, on 8 cores that were running other mismatch simulations at the same time.

## Planted fault

tests/faults/read_buffer_standard_vt.patch gives M7 of the bitcell schematic the standard-Vt device. It was caught
while the model took its cell from the schematic and the transistor read took the drawn array: on a patched copy of
commit b462de6 the model read in 104.1 ns against 74.32 ns (error_pct = 40.12). Now that the cell is drawn and
extracted alone, the model and the transistor read use the same cell, and the fault is no longer caught by
model_agreement:

| patched copy | what the model bench gave |
|---|---|
| layout redrawn from the patched schematic | i_read_na = 241.1, t_sense_ns = 24.94, model 104.9 ns against 105.9 ns, error_pct = 0.99, row met |
| layout of the clean build, as a fault copy holds it | the extracted cell no longer matches the schematic, its storage nodes lose their names, and the path deck stops with "no fall through 0.428 V", which is a crash and not a catch |

The first line is the model doing its job, since it follows the read current down by a factor of four. The fault
needs a new form, one that moves the transistor read and a model figure apart, and until then model_agreement has
no planted fault that it catches.
