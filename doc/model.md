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

A write flips the addressed row t_flip after wwl_en, din and float_en are all in place, and only while the row floats
(float_en). float_en must fall first, and the row supply is restored t_restore later, before wwl_en may fall. The
periphery supply vddp comes back after sleep falls, with the header gate turning on and then an RC rise through the
header resistance into the vddp capacitance, so the periphery counts as up t_header_on + R C ln 10 after the release.
The data is kept while vdd stays at or above the retention minimum.

## Unknown outputs

dout is x whenever the transistors would not give a known, settled word. Examples:

- a zero bit from the latch opening until its read has settled, and every bit for t_latch after latch_en rises
- a read whose word line falls or whose address moves before the trip point
- a row after a write without the float, a write cut short, or wwl_en falling before the row supply is restored
- every row after vdd falls below the retention minimum, or after hold falls while vddp is not up
- anything with rwl_en and wwl_en high together, or an unknown enable while hold is low
- hold low with vddp not up, or vdd below the lowest operating supply

The zero bits are shown unknown until the full sense delay has passed. In the transistors a zero bit whose dout was
already low may never leave the 10% band, since rbl trips before the output moves, so the model's read access is
the longer of the two by about the sense delay less the latch delay.

## Parameters

The model bench (`model` in signoff/sram16x16.toml, model/bench.py) makes each figure at the corner it runs and
passes it to Icarus. The write times and the supply limits are not measured there and keep their defaults.

| parameter | figure | source |
|---|---|---|
| RblCapFf | c_rbl_ff | AC current of rbl0 at 0.8 vdd on the extracted array with its read column, row 0 selected |
| ReadCurrentNa, SenseTrip | i_read_na, v_trip | DC sweep of rbl from vdd to 0 on one read column with 16 schematic cells, row 0 holding a zero; the effective current is the swing over the integral of dV / I down to the sense trip |
| ReadDecadeV | read_decade_v | the same sweep 50 mV higher |
| DecodeNs | t_decode_ns | address input to rwl0 at 90% of vdd with rwl_en up, schematic level-downs and decoder, rwl0 loaded by 16 cells and its extracted wire |
| WordLineNs | t_word_line_ns | rwl_en input to rwl0 at 90% of vdd, same deck |
| ReleaseNs | t_release_ns | precharge_b input to its level-down output at 90% of vdd, same deck |
| SenseNs | t_sense_ns | rbl at the trip point to dout within 10% of vdd of ground, same deck |
| LatchNs | t_latch_ns | latch_en input to dout within 10% of vdd on a column that reads a one, same deck |
| HeaderOhm | header_ohm | vddp held 20 mV below vdd, current through the periphery header after release |
| PeripheryCapPf | c_vddp_pf | AC current of vddp with the header off |
| HeaderTurnOnNs | t_header_on_ns | sleep input to the header gate at half of vdd |
| FlipNs, RestoreNs | none | defaults (60 ns and 20 ns) |
| RetentionMinV, OperateMinV | none | defaults (0.39 V and 0.57 V) |

The bench also prints the extracted wire capacitance of rbl0 and rwl0 (c_rbl_wire_ff, c_rwl_wire_ff), which the
schematic path deck adds as wire load.

## Comparison with the transistors

The same bench runs the sequencer and the whole macro on the extracted array in ngspice for one write and one read
of row 7 (tests/cases/model_read.ops), and times the read as the read access row does (sram_meas/reads.py). The
model runs the same operations file through the same bench driver in Icarus (model/model_bench.sv), and its access
is the last change of dout after the P0 edge. error_pct is the difference over the transistor access.

Run `signoff sim signoff/sram16x16.toml model --corner tt` on commit 9c39746:

| figure | value |
|---|---|
| c_rbl_ff | 22.09 fF (14.12 fF of it extracted wire) |
| i_read_na | 953 nA |
| v_trip | 0.428 V |
| t_discharge_ns | 3.99 ns |
| t_decode_ns, t_word_line_ns | 18.52 ns, 7.62 ns |
| t_release_ns, t_sense_ns, t_latch_ns | 0.98 ns, 13.98 ns, 10.90 ns |
| header_ohm, c_vddp_pf, t_header_on_ns | 581 ohm, 5.63 pF, 12.5 ns |
| model access | 81.46 ns |
| transistor access | 74.32 ns |
| error_pct | 9.6 % (limit 15 %, met) |

At tt the discharge is only about 4 ns of the access, which is dominated by the wait for P1 (62.5 ns) and the
sense and latch stages. The run took 4 min 18 s of user CPU time (3 min 18 s wall, the transistor read beside the block decks), under the 6 CPU-minutes allowed for this bench.

## Planted fault

tests/faults/read_buffer_standard_vt.patch gives M7 of the schematic bitcell the standard-Vt device while the drawn
array keeps the low-Vt one. The read current of the schematic cell falls from 953 nA to 241 nA (the cell deck alone
at tt), which lengthens the model's read while the transistor read of the extracted array stays where it was, so
model_agreement fails. On a patched copy of commit b462de6, the same `signoff sim` command printed i_read_na = 241.1,
t_sense_ns = 24.87, a model access of 104.1 ns against 74.32 ns and error_pct = 40.12, and the row was missed. M8 drawn at L = 1 was tried first and moves the read current only to 875 nA, because M7 sets
most of the current, so it would not be caught.
