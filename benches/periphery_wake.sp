* periphery_wake: vddp rise after sleep release, refill sag and header off-current
.include $ROOT/circuits/periphery_header.sp
.include $ROOT/circuits/read_column.sp
.include $ROOT/circuits/write_driver.sp

.param t_wake=300n t_refill=1100n

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 10

* control driver
.subckt bench_driver in out vsup vss
xinput_p mid in vsup vsup sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput_n mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput_p out mid vsup vsup sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutput_n out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_driver

* stand-in for the row decoder and level-downs: 25 chains of 10 gates on vddp
.subckt logic_chain in vddp vss
xp0 n1 in vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn0 n1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1 n2 n1 vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2 n3 n2 vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp3 n4 n3 vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn3 n4 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp4 n5 n4 vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn4 n5 n4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp5 n6 n5 vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn5 n6 n5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp6 n7 n6 vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn6 n7 n6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp7 n8 n7 vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn7 n8 n7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp8 n9 n8 vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn8 n9 n8 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp9 n10 n9 vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn9 n10 n9 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends logic_chain

* sleep on the array supply, released at t_wake
vsleep sleep_src 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+2n} 0)
rsleep sleep_src sleep_in 1k
xdrive_sleep sleep_in sleep vdd 0 bench_driver

* header, with a meter on its supply pin
vmeter vdd header_supply 0
xheader sleep vddp header_supply 0 periphery_header

* precharge held off until t_refill, so every rbl is refilled at once
vprecharge precharge_src 0 pwl(0 {vdd} {t_refill} {vdd} {t_refill+2n} 0)
rprecharge precharge_src precharge_in 1k
xdrive_precharge precharge_in precharge_b vddp 0 bench_driver

* periphery behind the header
* The capacitors are estimated line loads: 16 cells and wire on each bit line, 20 fF on dout.
xread_0 rbl0 wbl0 wblb0 precharge_b 0 0 dout0 vddp 0 read_column
xwrite_0 0 wbl0 wblb0 dout0 vddp 0 write_driver
crbl0 rbl0 0 25f
cwbl0 wbl0 0 40f
cwblb0 wblb0 0 40f
cdout0 dout0 0 20f
xread_1 rbl1 wbl1 wblb1 precharge_b 0 0 dout1 vddp 0 read_column
xwrite_1 vddp wbl1 wblb1 dout1 vddp 0 write_driver
crbl1 rbl1 0 25f
cwbl1 wbl1 0 40f
cwblb1 wblb1 0 40f
cdout1 dout1 0 20f
xread_2 rbl2 wbl2 wblb2 precharge_b 0 0 dout2 vddp 0 read_column
xwrite_2 0 wbl2 wblb2 dout2 vddp 0 write_driver
crbl2 rbl2 0 25f
cwbl2 wbl2 0 40f
cwblb2 wblb2 0 40f
cdout2 dout2 0 20f
xread_3 rbl3 wbl3 wblb3 precharge_b 0 0 dout3 vddp 0 read_column
xwrite_3 vddp wbl3 wblb3 dout3 vddp 0 write_driver
crbl3 rbl3 0 25f
cwbl3 wbl3 0 40f
cwblb3 wblb3 0 40f
cdout3 dout3 0 20f
xread_4 rbl4 wbl4 wblb4 precharge_b 0 0 dout4 vddp 0 read_column
xwrite_4 0 wbl4 wblb4 dout4 vddp 0 write_driver
crbl4 rbl4 0 25f
cwbl4 wbl4 0 40f
cwblb4 wblb4 0 40f
cdout4 dout4 0 20f
xread_5 rbl5 wbl5 wblb5 precharge_b 0 0 dout5 vddp 0 read_column
xwrite_5 vddp wbl5 wblb5 dout5 vddp 0 write_driver
crbl5 rbl5 0 25f
cwbl5 wbl5 0 40f
cwblb5 wblb5 0 40f
cdout5 dout5 0 20f
xread_6 rbl6 wbl6 wblb6 precharge_b 0 0 dout6 vddp 0 read_column
xwrite_6 0 wbl6 wblb6 dout6 vddp 0 write_driver
crbl6 rbl6 0 25f
cwbl6 wbl6 0 40f
cwblb6 wblb6 0 40f
cdout6 dout6 0 20f
xread_7 rbl7 wbl7 wblb7 precharge_b 0 0 dout7 vddp 0 read_column
xwrite_7 vddp wbl7 wblb7 dout7 vddp 0 write_driver
crbl7 rbl7 0 25f
cwbl7 wbl7 0 40f
cwblb7 wblb7 0 40f
cdout7 dout7 0 20f
xread_8 rbl8 wbl8 wblb8 precharge_b 0 0 dout8 vddp 0 read_column
xwrite_8 0 wbl8 wblb8 dout8 vddp 0 write_driver
crbl8 rbl8 0 25f
cwbl8 wbl8 0 40f
cwblb8 wblb8 0 40f
cdout8 dout8 0 20f
xread_9 rbl9 wbl9 wblb9 precharge_b 0 0 dout9 vddp 0 read_column
xwrite_9 vddp wbl9 wblb9 dout9 vddp 0 write_driver
crbl9 rbl9 0 25f
cwbl9 wbl9 0 40f
cwblb9 wblb9 0 40f
cdout9 dout9 0 20f
xread_10 rbl10 wbl10 wblb10 precharge_b 0 0 dout10 vddp 0 read_column
xwrite_10 0 wbl10 wblb10 dout10 vddp 0 write_driver
crbl10 rbl10 0 25f
cwbl10 wbl10 0 40f
cwblb10 wblb10 0 40f
cdout10 dout10 0 20f
xread_11 rbl11 wbl11 wblb11 precharge_b 0 0 dout11 vddp 0 read_column
xwrite_11 vddp wbl11 wblb11 dout11 vddp 0 write_driver
crbl11 rbl11 0 25f
cwbl11 wbl11 0 40f
cwblb11 wblb11 0 40f
cdout11 dout11 0 20f
xread_12 rbl12 wbl12 wblb12 precharge_b 0 0 dout12 vddp 0 read_column
xwrite_12 0 wbl12 wblb12 dout12 vddp 0 write_driver
crbl12 rbl12 0 25f
cwbl12 wbl12 0 40f
cwblb12 wblb12 0 40f
cdout12 dout12 0 20f
xread_13 rbl13 wbl13 wblb13 precharge_b 0 0 dout13 vddp 0 read_column
xwrite_13 vddp wbl13 wblb13 dout13 vddp 0 write_driver
crbl13 rbl13 0 25f
cwbl13 wbl13 0 40f
cwblb13 wblb13 0 40f
cdout13 dout13 0 20f
xread_14 rbl14 wbl14 wblb14 precharge_b 0 0 dout14 vddp 0 read_column
xwrite_14 0 wbl14 wblb14 dout14 vddp 0 write_driver
crbl14 rbl14 0 25f
cwbl14 wbl14 0 40f
cwblb14 wblb14 0 40f
cdout14 dout14 0 20f
xread_15 rbl15 wbl15 wblb15 precharge_b 0 0 dout15 vddp 0 read_column
xwrite_15 vddp wbl15 wblb15 dout15 vddp 0 write_driver
crbl15 rbl15 0 25f
cwbl15 wbl15 0 40f
cwblb15 wblb15 0 40f
cdout15 dout15 0 20f
xchain_0 0 vddp 0 logic_chain
xchain_1 0 vddp 0 logic_chain
xchain_2 0 vddp 0 logic_chain
xchain_3 0 vddp 0 logic_chain
xchain_4 0 vddp 0 logic_chain
xchain_5 0 vddp 0 logic_chain
xchain_6 0 vddp 0 logic_chain
xchain_7 0 vddp 0 logic_chain
xchain_8 0 vddp 0 logic_chain
xchain_9 0 vddp 0 logic_chain
xchain_10 0 vddp 0 logic_chain
xchain_11 0 vddp 0 logic_chain
xchain_12 0 vddp 0 logic_chain
xchain_13 0 vddp 0 logic_chain
xchain_14 0 vddp 0 logic_chain
xchain_15 0 vddp 0 logic_chain
xchain_16 0 vddp 0 logic_chain
xchain_17 0 vddp 0 logic_chain
xchain_18 0 vddp 0 logic_chain
xchain_19 0 vddp 0 logic_chain
xchain_20 0 vddp 0 logic_chain
xchain_21 0 vddp 0 logic_chain
xchain_22 0 vddp 0 logic_chain
xchain_23 0 vddp 0 logic_chain
xchain_24 0 vddp 0 logic_chain

* asleep at the start, every read bit line discharged by the last read
.ic v(vddp)=0 v(rbl0)=0 v(rbl1)=0 v(rbl2)=0 v(rbl3)=0 v(rbl4)=0 v(rbl5)=0 v(rbl6)=0 v(rbl7)=0 v(rbl8)=0 v(rbl9)=0 v(rbl10)=0 v(rbl11)=0 v(rbl12)=0 v(rbl13)=0 v(rbl14)=0 v(rbl15)=0

.control
set num_threads=1
save v(vdd) v(vddp) v(sleep) v(xheader.gate) vmeter#branch
tran 0.2n 1400n 0 1n

meas tran supply_level find v(vdd) at=290n
let half = 0.5*supply_level
let ready = 0.9*supply_level
meas tran t_release when v(sleep)=$&half fall=1
meas tran t_ready when v(vddp)=$&ready rise=1
let t_wake_ns = (t_ready - t_release)*1e9

meas tran vddp_before find v(vddp) at=1095n
meas tran vddp_min min v(vddp) from=1100n to=1300n
let refill_sag_mv = (vddp_before - vddp_min)*1e3

* header current while asleep, with vddp still near ground
meas tran header_asleep avg vmeter#branch from=200n to=290n
let i_header_off_na = header_asleep*1e9

echo "t_wake_ns = $&t_wake_ns"
echo "refill_sag_mv = $&refill_sag_mv"
echo "i_header_off_na = $&i_header_off_na"
.endc
.end
