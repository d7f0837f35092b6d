* rowdec_predecode: 2-to-4 predecoder of two address bits, on vddp

* Every NMOS is drawn at L = 0.35. Shorter low-Vt NMOS lose most of their current at 0.6 V to the
* reverse short-channel effect (0.23 against 0.84 uA/um at ss_cold for a 1 um device).
* Widths are plain numbers, so that ngspice keeps only the model bin that each device uses.
.subckt rowdec_predecode x0 x1 p0 p1 p2 p3 vddp vss

* address inverses, four NAND gates each
* The decode settles after rwl_en rises, so its delay is read time. Each inverse drives two NAND
* inputs and about 6 fF of drawn address line. At 1/0.84 um the 11 to 00 decode took 26.9 ns to
* half of vddp at ss_cold, against 24.0 ns at this size.
xinvert0_n x0b x0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvert0_p x0b x0 vddp vddp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvert1_n x1b x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvert1_p x1b x1 vddp vddp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decode NAND gates, x0 side next to the output
* The series NMOS are twice the inverter width, so that the pull-down matches one inverter's.
xnand0_top p0b x0b stack0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.3 pd=4.58 ps=2.3
xnand0_bottom stack0 x1b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.3 as=0.58 pd=2.3 ps=4.58
xnand0_ptop p0b x0b vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand0_pbottom p0b x1b vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand1_top p1b x0 stack1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.3 pd=4.58 ps=2.3
xnand1_bottom stack1 x1b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.3 as=0.58 pd=2.3 ps=4.58
xnand1_ptop p1b x0 vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand1_pbottom p1b x1b vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand2_top p2b x0b stack2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.3 pd=4.58 ps=2.3
xnand2_bottom stack2 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.3 as=0.58 pd=2.3 ps=4.58
xnand2_ptop p2b x0b vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand2_pbottom p2b x1 vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand3_top p3b x0 stack3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.3 pd=4.58 ps=2.3
xnand3_bottom stack3 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.3 as=0.58 pd=2.3 ps=4.58
xnand3_ptop p3b x0 vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand3_pbottom p3b x1 vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output drivers
* Each output runs the height of the array and feeds four row selects.
xdrive0_n p0 p0b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive0_p p0 p0b vddp vddp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive1_n p1 p1b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive1_p p1 p1b vddp vddp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive2_n p2 p2b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive2_p p2 p2b vddp vddp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive3_n p3 p3b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive3_p p3 p3b vddp vddp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rowdec_predecode
