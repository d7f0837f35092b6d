* level_down: 1.8 V control to the array supply, non-inverting, in three drive strengths

* Every width is a plain number. With expressions ngspice keeps every model bin of
* the kit's devices for each instance, which costs about 30 s and much memory a run.

.subckt level_down in out vsup vss

* input stage
* The 1.8 V swing sits on thin-oxide gates only. With in high the low-Vt PMOS
* sees +1.2 V to +1.6 V from gate to source and stays off.
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 mid in vsup vsup sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output stage
* NMOS at L = 0.35 for the reverse short-channel effect, as in the row decoder
xn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out mid vsup vsup sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends level_down

* precharge_b and latch_en, one load a column
.subckt level_down_x2 in out vsup vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 mid in vsup vsup sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 out mid vsup vsup sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends level_down_x2

* the three row enables, one NAND gate a row
.subckt level_down_x4 in out vsup vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 mid in vsup vsup sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 out mid vsup vsup sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends level_down_x4
