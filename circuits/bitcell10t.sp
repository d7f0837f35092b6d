* bitcell10t: 10T sub-threshold cell, 6T core on the row's virtual supply, 4T read buffer on vdd
.subckt bitcell10t wbl wblb wwl rwl rbl vvdd vdd vss

* storage core
* Low-Vt devices throughout. In this PDK the low-Vt NMOS is strongest per gate area near
* L = 0.5 (halo raises Vt at L = 0.15). Pull-ups at L = 1 are weak enough to keep the 0.4 V
* trip point below 0.3 V at fs_cold and still charge a new high node within the write at
* ss_cold. Pull-downs are 2.4 times the pull-up width. Both are wider than the first cut, which
* cuts mismatch and speeds a write's restore, since the new high node charges through a
* pull-up while the node's wire and read buffer gates stay as they are. Wider pull-downs alone
* would raise hold SNM at fs and 70 C but slow that restore past 250 ns at ss_cold.
xm1 q qb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm2 qb q vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm3 q qb vvdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 qb q vvdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* write access
* Small on purpose. At fs_cold the typical cell cannot flip against its pull-up with the
* header on (at 1.1 um and below), and needs the droop of the floating vvdd to win.
xm5 wbl wwl q vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm6 wblb wwl qb vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78

* read buffer
* Low-Vt throughout: the standard-Vt stack sank under 2 nA at ss_cold and never pulled rbl
* to the sense threshold within the read. M8 and M10 are wide because they do not load rbl
* and set most of the read current. M7 is kept small, since its drain sits on rbl. M8 at
* 1.5 um sped the write's restore by 2 to 6 ns but cost 16 ns of read at ss_cold.
xm7 rbl rwl qbb vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.35 ad=0.186 as=0.186 pd=1.86 ps=1.86
xm8 qbb qb n10 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 n10 rwl vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 qbb qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bitcell10t
