* periphery_header: sleep switch from vdd to vddp, with vddp decoupling
.subckt periphery_header sleep vddp vdd vss

* gate driver on vdd
* The switch gate is about 3 pF, far more than a level-down stage can turn in the wake time.
* The first PMOS is long because it leaks from vdd for the whole sleep.
xbuffer_p sleep_b sleep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer_n sleep_b sleep vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdriver_p gate sleep_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdriver_n0 gate sleep_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdriver_n1 gate sleep_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdriver_n2 gate sleep_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdriver_n3 gate sleep_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch, 20 fingers of 15 um
* L = 1 rather than 0.35 costs a factor 10 in on-current at ss_cold and saves a factor 70 in
* off-current at 0.4 V. At 300 um vddp is within 10% of vdd 210 ns after sleep falls at ss_cold,
* and the whole header draws about 1 nA asleep at 0.4 V, tt, 27 C.
xswitch_0 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_1 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_2 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_3 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_4 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_5 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_6 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_7 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_8 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_9 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_10 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_11 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_12 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_13 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_14 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_15 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_16 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_17 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_18 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch_19 vddp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* vddp decoupling, MIM over the periphery
* 5.4 pF holds the sag of a 16-column refill (0.24 pC) to 20 mV at ss_cold, against 30 mV with 1.8 pF.
xdecap_0 vddp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_1 vddp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_2 vddp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends periphery_header
