* row_header: switch from vdd to one row's virtual supply, off while the row writes
.subckt row_header flt vvdd vdd

* switch
xm1 vvdd flt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends row_header
