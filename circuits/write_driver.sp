* write_driver: complementary write bit line drivers for one column
.subckt write_driver din wbl wblb dout vddp vss
* dout only passes through, from the read column above to the macro's bottom edge.

* wblb, also drives the wbl stage
* Each stage carries about 30 fF of bit line (16 access junctions and the wire). The NMOS is
* twice the PMOS width because the low-Vt NMOS is the weaker device at fs_cold and ss_cold.
xinvert_p wblb din vddp vddp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvert_n wblb din vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wbl
xtrue_p wbl wblb vddp vddp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrue_n wbl wblb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends write_driver
