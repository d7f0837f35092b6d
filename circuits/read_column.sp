* read_column: read bit line precharge, keeper, sense inverter, output latch and gated dout stage
.subckt read_column rbl wbl wblb precharge_b latch_en hold dout vddp vss
* wbl and wblb only pass through, from the array above to the write driver below.

* precharge
* Refills a fully discharged rbl in about 12 ns at ss_cold, well inside P5.
xprecharge rbl precharge_b vddp vddp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keeper
* Standard-Vt on purpose. Unread cells leak well under 1 nA from rbl even at sf_hot, while a
* low-Vt keeper, even at L = 8, outdrives a read cell at fs_cold and ss_cold.
xkeeper rbl sense vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sense inverter
* Low-Vt NMOS below L = 0.35 lose most of their current to the reverse short-channel effect
* (0.23 against 0.84 uA/um at ss_cold), so every NMOS in this block is drawn at 0.35.
* The 2:1 ratio raises the trip point, so a zero read needs less rbl swing. The strong PMOS
* at fs lifts it close to vddp, which sets the keeper margin: DC trip point (sense at half
* vddp, no mismatch) 384 mV at ss_cold, 534 mV at fs_cold and 563 mV at fs 70 C.
xsense_p sense rbl vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsense_n sense rbl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch enable inverse
xlatch_en_p latch_en_b latch_en vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_en_n latch_en_b latch_en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

* transparent while latch_en is high
xpass_n sense latch_en stored vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpass_p sense latch_en_b stored vddp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch loop, feedback only while latch_en is low
* At fs 70 C the closed pass PMOS leaks about 0.2 uA from a high stored node, which then sits
* 20 mV below vddp. forward_n is wide so that the forward inverter trips well below that
* level. At 0.42 um, 10 of 300 mismatch samples lost a held zero within 2 us.
xforward_p stored_b stored vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xforward_n stored_b stored vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_p1 hold_p stored_b vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_p2 stored latch_en hold_p vddp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_n2 stored latch_en_b hold_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_n1 hold_n stored_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dout stage, buffered NOR of stored and hold
* stored sees only the small forward inverter, and the buffer drives the NOR. hold comes
* from the always-on supply, so its NMOS keeps dout low through the whole sleep and wake,
* while the series PMOS stops the stage from fighting it once vddp is back.
xbuffer_p driven stored_b vddp vddp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_n driven stored_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdout_gate gated hold vddp vddp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdout_p dout driven gated vddp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdout_n dout driven vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdout_clamp dout hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends read_column
