* row_header: switch from vdd to one row's virtual supply, off while the row writes
.subckt row_header flt vvdd vdd

* switch
xm1 vvdd flt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* vvdd reservoir
* About 1 pF of MIM, tied to vdd because the header has no ground. A whole-row write at
* ss_cold charges 16 new high nodes from the floating vvdd, and with no reservoir vvdd falls
* to 0.4 V, where the long pull-ups cannot finish before P4 (255 ns). The price is a small
* droop in a single-bit write, about 23 mV at fs_cold.
xcres vvdd vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends row_header
