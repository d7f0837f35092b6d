* row_decoder: static 16-row decoder with rwl, wwl and flt drivers on vddp

* The row lines are active high. flt high turns the row header off and floats
* the row's virtual supply for a write.
* Every NMOS is drawn at L = 0.35. Shorter low-Vt NMOS lose most of their
* current at 0.6 V to the reverse short-channel effect (0.23 against 0.84 uA/um
* at ss_cold for a 1 um device), which costs more than the extra gate area.

* Widths are plain numbers, so that ngspice keeps only the model bin that each device uses.
.subckt rowdec_inv in out vddp vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rowdec_inv

* predecoder outputs and row selects
.subckt rowdec_inv2 in out vddp vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp out in vddp vddp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rowdec_inv2

.subckt rowdec_rwl_driver in out vddp vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp out in vddp vddp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends rowdec_rwl_driver

.subckt rowdec_wwl_driver in out vddp vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp out in vddp vddp sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends rowdec_wwl_driver

.subckt rowdec_flt_driver in out vddp vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp out in vddp vddp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends rowdec_flt_driver

* top is the input next to the output, so give it the later-arriving signal
.subckt rowdec_nand2 top bottom out vddp vss
xnt out top stack vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.3 pd=4.58 ps=2.3
xnb stack bottom vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.3 as=0.58 pd=2.3 ps=4.58
xpt out top vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb out bottom vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rowdec_nand2

.subckt rowdec_wwl_nand2 top bottom out vddp vss
xnt out top stack vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=0.6 pd=8.58 ps=4.3
xnb stack bottom vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=0.6 as=1.16 pd=4.3 ps=8.58
xpt out top vddp vddp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb out bottom vddp vddp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends rowdec_wwl_nand2

.subckt rowdec_flt_nand2 top bottom out vddp vss
xnt out top stack vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.3 pd=4.58 ps=2.3
xnb stack bottom vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.3 as=0.58 pd=2.3 ps=4.58
xpt out top vddp vddp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb out bottom vddp vddp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rowdec_flt_nand2

* 2-to-4 predecoder
* Each output runs the height of the array and feeds four row selects.
.subckt rowdec_predecode x0 x1 p0 p1 p2 p3 vddp vss
xi0 x0 x0b vddp vss rowdec_inv
xi1 x1 x1b vddp vss rowdec_inv
xn0 x0b x1b p0b vddp vss rowdec_nand2
xn1 x0 x1b p1b vddp vss rowdec_nand2
xn2 x0b x1 p2b vddp vss rowdec_nand2
xn3 x0 x1 p3b vddp vss rowdec_nand2
xo0 p0b p0 vddp vss rowdec_inv2
xo1 p1b p1 vddp vss rowdec_inv2
xo2 p2b p2 vddp vss rowdec_inv2
xo3 p3b p3 vddp vss rowdec_inv2

* wire estimate, 40 um of metal 1 each
cw0 p0 vss 8f
cw1 p1 vss 8f
cw2 p2 vss 8f
cw3 p3 vss 8f
.ends rowdec_predecode

* One row: select, then a NAND2 and inverter per line
* The enables arrive a phase after the address, so they take the top input
* and the select has already discharged the stack node. The wwl driver is the
* big one because wwl carries 32 access gates of about 5 fF each.
.subckt rowdec_row plow phigh rwl_en wwl_en float_en rwl wwl flt vddp vss
xsn plow phigh selb vddp vss rowdec_nand2
xsi selb sel vddp vss rowdec_inv2

xrn rwl_en sel rwlb vddp vss rowdec_nand2
xri rwlb rwl vddp vss rowdec_rwl_driver
xwn wwl_en sel wwlb vddp vss rowdec_wwl_nand2
xwi wwlb wwl vddp vss rowdec_wwl_driver

* The flt stage is sized for its fall, which starts the restore of the row supply.
xfn float_en sel fltb vddp vss rowdec_flt_nand2
xfi fltb flt vddp vss rowdec_flt_driver
.ends rowdec_row

.subckt row_decoder a0 a1 a2 a3 rwl_en wwl_en float_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ flt0 flt1 flt2 flt3 flt4 flt5 flt6 flt7 flt8 flt9 flt10 flt11 flt12 flt13 flt14 flt15
+ vddp vss

* predecoders
xpl a0 a1 pl0 pl1 pl2 pl3 vddp vss rowdec_predecode
xph a2 a3 ph0 ph1 ph2 ph3 vddp vss rowdec_predecode

* enable wires along the driver column
cwr rwl_en vss 8f
cww wwl_en vss 8f
cwf float_en vss 8f

* rows
xr0 pl0 ph0 rwl_en wwl_en float_en rwl0 wwl0 flt0 vddp vss rowdec_row
xr1 pl1 ph0 rwl_en wwl_en float_en rwl1 wwl1 flt1 vddp vss rowdec_row
xr2 pl2 ph0 rwl_en wwl_en float_en rwl2 wwl2 flt2 vddp vss rowdec_row
xr3 pl3 ph0 rwl_en wwl_en float_en rwl3 wwl3 flt3 vddp vss rowdec_row
xr4 pl0 ph1 rwl_en wwl_en float_en rwl4 wwl4 flt4 vddp vss rowdec_row
xr5 pl1 ph1 rwl_en wwl_en float_en rwl5 wwl5 flt5 vddp vss rowdec_row
xr6 pl2 ph1 rwl_en wwl_en float_en rwl6 wwl6 flt6 vddp vss rowdec_row
xr7 pl3 ph1 rwl_en wwl_en float_en rwl7 wwl7 flt7 vddp vss rowdec_row
xr8 pl0 ph2 rwl_en wwl_en float_en rwl8 wwl8 flt8 vddp vss rowdec_row
xr9 pl1 ph2 rwl_en wwl_en float_en rwl9 wwl9 flt9 vddp vss rowdec_row
xr10 pl2 ph2 rwl_en wwl_en float_en rwl10 wwl10 flt10 vddp vss rowdec_row
xr11 pl3 ph2 rwl_en wwl_en float_en rwl11 wwl11 flt11 vddp vss rowdec_row
xr12 pl0 ph3 rwl_en wwl_en float_en rwl12 wwl12 flt12 vddp vss rowdec_row
xr13 pl1 ph3 rwl_en wwl_en float_en rwl13 wwl13 flt13 vddp vss rowdec_row
xr14 pl2 ph3 rwl_en wwl_en float_en rwl14 wwl14 flt14 vddp vss rowdec_row
xr15 pl3 ph3 rwl_en wwl_en float_en rwl15 wwl15 flt15 vddp vss rowdec_row
.ends row_decoder
