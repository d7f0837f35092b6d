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
| dout0 to dout15 | out | vdd | read data, held between reads, low while hold is high |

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

## Timing and power

Read access time is measured from the clock edge of P0 to the time when every dout bit is within 10% of vdd of its
final value. Wake time is measured from the fall of sleep to the first read whose every bit is correct. The figures
and the runs that made them are in the README.
