hold_snm: butterfly of one bitcell10t in retention
.include $ROOT/circuits/bitcell10t.sp

.param ropen = 1e15

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10

* lines as the sleep clamps hold them
rwbl wbl 0 10k
rwblb wblb 0 10k
rwwl wwl 0 10k
rrwl rwl 0 10k
rrbl rbl vdd 10k

x1 wbl wblb wwl rwl rbl vdd vdd 0 bitcell10t

* loop breakers
* Each storage node is forced in turn through a resistor that is switched between
* 1 ohm and 1e15 ohm, so that both curves come from the same mismatch draw.
vforce_q fq 0 0
rforce_q fq x1.q {ropen}
vforce_qb fqb 0 0
rforce_qb fqb x1.qb {ropen}

.control
set num_threads=1
set wr_vecnames
op
let vmax = v(vdd)
let vstep = vmax / 100
set vmax = $&vmax
set vstep = $&vstep

alter rforce_q = 1
dc vforce_q 0 $vmax $vstep
wrdata butterfly_q.txt v(x1.qb)

alter rforce_q = 1e15
alter rforce_qb = 1
dc vforce_qb 0 $vmax $vstep
wrdata butterfly_qb.txt v(x1.q)
.endc
.end
