* row_header: switch from vdd to one row's virtual supply, off while the row writes
.subckt row_header flt vvdd vdd

* switch
xm1 vvdd flt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vvdd reservoir
* About 1 pF of MIM over the row, tied to vdd because the header has no ground. It keeps
* vvdd near 0.55 V at ss_cold while every cell of the row flips and charges its new high
* node from the floating supply. Without it that write settles in 300 ns instead of 215 ns.
xcres vvdd vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends row_header
