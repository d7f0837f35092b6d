* rowdec_row: one row of the decoder, select, rwl, wwl and flt drivers and the row's sleep clamps

* The row lines are active high. flt high turns the row header off and floats the row's virtual
* supply for a write. Every low-Vt NMOS is drawn at L = 0.35 for the reverse short-channel
* effect, as in the predecoder. Widths are plain numbers.
.subckt rowdec_row plow phigh rwl_en wwl_en float_en hold rwl wwl flt vddp vss

* select
* The top input of each NAND gate sits next to its output, so it takes the later-arriving signal.
xselect_top selb plow select_stack vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.3 pd=4.58 ps=2.3
xselect_bottom select_stack phigh vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.3 as=0.58 pd=2.3 ps=4.58
xselect_ptop selb plow vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect_pbottom selb phigh vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect_n sel selb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_p sel selb vddp vddp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rwl
* The enables arrive a phase after the address, so they take the top input, and the select has
* already discharged the stack node.
xrwl_top rwlb rwl_en rwl_stack vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.3 pd=4.58 ps=2.3
xrwl_bottom rwl_stack sel vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.3 as=0.58 pd=2.3 ps=4.58
xrwl_ptop rwlb rwl_en vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrwl_pbottom rwlb sel vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrwl_n rwl rwlb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrwl_p rwl rwlb vddp vddp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wwl
* The biggest driver, since wwl carries 32 access gates of about 5 fF each.
xwwl_top wwlb wwl_en wwl_stack vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=0.6 pd=8.58 ps=4.3
xwwl_bottom wwl_stack sel vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=0.6 as=1.16 pd=4.3 ps=8.58
xwwl_ptop wwlb wwl_en vddp vddp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwwl_pbottom wwlb sel vddp vddp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwwl_n wwl wwlb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xwwl_p wwl wwlb vddp vddp sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* flt
* Sized for its fall, which starts the restore of the row supply.
xflt_top fltb float_en flt_stack vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.3 pd=4.58 ps=2.3
xflt_bottom flt_stack sel vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.3 as=0.58 pd=2.3 ps=4.58
xflt_ptop fltb float_en vddp vddp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflt_pbottom fltb sel vddp vddp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflt_n flt fltb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xflt_p flt fltb vddp vddp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sleep clamps
* hold comes from the always-on supply and holds the row lines low while vddp is down or rising.
* Standard-Vt at minimum size, since they only fight drivers that are off or unpowered.
xclamp_rwl rwl hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_wwl wwl hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_flt flt hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends rowdec_row
