# Sequencer flow

The sequencer (rtl/sequencer.sv) goes through the stock OpenROAD-flow-scripts flow in $FLOW_HOME on the sky130hd
platform with one command, `flow/run.sh`. The script runs the flow from synthesis to the finished block and prints the
three figures that the bench `flow` of signoff/sram16x16.toml holds to its rows. It works in build/flow/orfs, or under
$SIGNOFF_DIR when signoff starts it, and empties that folder first, so every run starts from the RTL and nothing
generated lands in the repository.

```
flow/run.sh
signoff sim signoff/sram16x16.toml flow --corner tt
```

## What the script does

Yosys reads the SystemVerilog directly with its built-in slang frontend (SYNTH_HDL_FRONTEND = slang), so the RTL is
not converted. `make finish` then runs floorplan, placement, clock tree, global and detailed routing, fill and the
final report, with the flow's output kept in flow.log. After the final report the flow sources flow/slack.tcl, which
writes the worst setup and hold slack of each corner and the die size to reports/.../sequencer_slack.txt. At that
point the session holds the routed block with its extracted parasitics (6_final.spef) and both Liberty corners.
Finally `python3 -m sram_meas.flow` reads that file and the route metrics and prints the figures.

| figure | how it is formed | row |
|---|---|---|
| flow.violations | detailedroute__route__drc_errors plus detailedroute__antenna__violating__nets, from 5_2_route.json | flow_violations, at most 0 |
| flow.setup_slack_ns | worst setup, recovery and output slack over the slow and fast corners | setup_slack, at least 0 ns |
| flow.hold_slack_ns | worst hold and removal slack over the slow and fast corners | hold_slack, at least 0 ns |

The script exits with 1 when make fails, when either file is missing, when a metric is not a count, when the slack
report has a line it does not know or lacks a corner, or when a slack is so large that no path was timed. The flow's
`make lvs` fails as installed on sky130hd, so the script never calls it.

## Settings

| setting | value |
|---|---|
| slow corner (SLOW_LIB_FILES) | sky130_fd_sc_hd__ss_n40C_1v60 |
| fast corner (FAST_LIB_FILES) | sky130_fd_sc_hd__ff_n40C_1v95 |
| HOLD_SLACK_MARGIN | 0.1 ns |
| derate | 0.95 early, 1.05 late, in the SDC and again in flow/slack.tcl |
| CORE_UTILIZATION | 30% |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 2 and 1 sites |
| NUM_CORES | 1 |

The two libraries are in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib. At 1.6 V the ss library at -40 C is slower
than the one at 100 C, so the pair brackets the 0 to 70 C range of the tile.

## Constraints

flow/sequencer.sdc puts a 62.5 ns clock (16 MHz) on clk with 0.1 ns of uncertainty. The inputs, rst_n among them,
come from the tile's rising-edge logic. They arrive at most 12.5 ns (a fifth of the period) and at least 0 ns after the
edge, through a sky130_fd_sc_hd__buf_2. Because the minimum is taken at the clock port while the flops see the tree's
latency, the flow adds hold buffers on the input paths.

Every output drives 20 fF and must settle within 6.25 ns (a tenth of the period) of the edge that launched it, so
that the phase table holds at the macro. rwl_en and float_en come from falling-edge flops, so their output delay is
referenced to the falling edge. Against the rising edge they would be judged half a period late. The paths from the
state registers into those two flops have half a period, which the timer takes from the clock edges without an
exception. For example, phase[2] reaches the D pin of the float_en flop 2.14 ns after the rising edge at the slow
corner, against 31.36 ns required.

## Results

The figures below come from `signoff sim signoff/sram16x16.toml flow --corner tt` on commit 8462c91, which printed
violations = 0, setup_slack_ns = 3.5724 and hold_slack_ns = 0.1924. The bench took 2.6 CPU-minutes on one thread
(148 s user, 9 s system), most of it in the router's pin access, which runs in global and in detailed routing.

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack | 3.5724 ns | 5.3959 ns | 3.5724 ns (output hold) |
| hold slack | 0.8647 ns | 0.1924 ns | 0.1924 ns (din_q[5], fast) |
| routing DRC and antenna violations | | | 0 |

The die is 79.33 um by 79.33 um (6,294 um2) with a core of 5,642 um2. Besides the fill it holds 303 cells of
2,846 um2: 40 flops, 98 logic gates, 8 cells of the clock tree, 72 tap cells and 85 buffers that the flow added
(24 at the inputs, 29 at the outputs and 27 for hold among them).
