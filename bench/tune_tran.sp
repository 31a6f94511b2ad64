Fennel-lock free-running frequency and start-up by transient at codes 0 and 63, injection off
.param f_lo = 2.42e9
.param t_en = 5n
.param inj = 0
.param code = 0
.include fixture.spice

* BIAS SETTLING
* A second bias cell on its own supply, stepped from 0 in 1 ns, loaded by its consumers' gates
vstep vdd_step 0 pwl(0 0 1n {vdd})
istep vdd_step ibias_step 50u
xbias_step vdd_step 0 ibias_step ntail_step ninj_step nbuf_step ndelay_step bias
xload_tail 0 ntail_step 0 0 sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=67
xload_inj 0 ninj_step 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=140
xload_buf 0 nbuf_step 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=400
xload_delay 0 ndelay_step 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12

.control
set num_threads=1
save v(xdut.tank_p) v(xdut.tank_n) v(ntail_step) v(ninj_step) v(nbuf_step) v(ndelay_step)
save v(vdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.xbank.vbias)
save v(xdut.xbank.a5) v(xdut.xbank.a4) v(xdut.xbank.a3) v(xdut.xbank.a2) v(xdut.xbank.a1) v(xdut.xbank.a0)
save v(xdut.xbank.b5) v(xdut.xbank.b4) v(xdut.xbank.b3) v(xdut.xbank.b2) v(xdut.xbank.b1) v(xdut.xbank.b0)

* CODE 0
tran 1p 150n 0 2p
let tank = v(xdut.tank_p) - v(xdut.tank_n)
meas tran amp0 max tank from=130n to=150n
meas tran edge0_a when tank=0 rise=1 from=125n
meas tran edge0_b when tank=0 rise=41 from=125n
let level0 = 0.9*amp0
meas tran reach0 when tank=level0 rise=1
meas tran ntail_end find v(ntail_step) at=145n
meas tran ninj_end find v(ninj_step) at=145n
meas tran nbuf_end find v(nbuf_step) at=145n
meas tran ndelay_end find v(ndelay_step) at=145n
let ntail_error = abs(v(ntail_step)/ntail_end - 1)
let ninj_error = abs(v(ninj_step)/ninj_end - 1)
let nbuf_error = abs(v(nbuf_step)/nbuf_end - 1)
let ndelay_error = abs(v(ndelay_step)/ndelay_end - 1)
meas tran ntail_settle when ntail_error=0.01 cross=last
meas tran ninj_settle when ninj_error=0.01 cross=last
meas tran nbuf_settle when nbuf_error=0.01 cross=last
meas tran ndelay_settle when ndelay_error=0.01 cross=last

* Every 1.8 V device of the bank has its gate on a trim pin or on vdd, and its drain and source on a
* switch node, vss or vbias, so the largest gate-to-drain or gate-to-source voltage is the largest of
* |trim_k - a_k|, |trim_k - b_k|, the trim pins themselves and vdd - vbias, from en to the end of the
* run. Codes 0 and 63 cover every bit off and every bit on; mixed codes are not run here. The window
* opens at en (5 ns) because ngspice turns a failed operating point into a transient one, which can
* start the second run's tank far above the supply before en.
let window = time ge 5n
let vg_max0 = vecmax(abs(v(vdd) - v(xdut.xbank.vbias))*window)
foreach bit 5 4 3 2 1 0
  let vg_max0 = max(vg_max0, vecmax(abs(v(trim$bit))*window))
  let vg_max0 = max(vg_max0, vecmax(abs(v(trim$bit) - v(xdut.xbank.a$bit))*window))
  let vg_max0 = max(vg_max0, vecmax(abs(v(trim$bit) - v(xdut.xbank.b$bit))*window))
end
setplot const
let fmax_ghz = 40/(tran1.edge0_b - tran1.edge0_a)/1e9
let start0_ns = (tran1.reach0 - 5n)/1n
let bias_settle_ns = max(max(tran1.ntail_settle, tran1.ninj_settle), max(tran1.nbuf_settle, tran1.ndelay_settle))/1n

* CODE 63
alter vtrim5 dc = @vsupply[dc]
alter vtrim4 dc = @vsupply[dc]
alter vtrim3 dc = @vsupply[dc]
alter vtrim2 dc = @vsupply[dc]
alter vtrim1 dc = @vsupply[dc]
alter vtrim0 dc = @vsupply[dc]
tran 1p 150n 0 2p
let tank = v(xdut.tank_p) - v(xdut.tank_n)
meas tran amp63 max tank from=130n to=150n
meas tran edge63_a when tank=0 rise=1 from=125n
meas tran edge63_b when tank=0 rise=41 from=125n
let level63 = 0.9*amp63
meas tran reach63 when tank=level63 rise=1
let window = time ge 5n
let vg_max63 = vecmax(abs(v(vdd) - v(xdut.xbank.vbias))*window)
foreach bit 5 4 3 2 1 0
  let vg_max63 = max(vg_max63, vecmax(abs(v(trim$bit))*window))
  let vg_max63 = max(vg_max63, vecmax(abs(v(trim$bit) - v(xdut.xbank.a$bit))*window))
  let vg_max63 = max(vg_max63, vecmax(abs(v(trim$bit) - v(xdut.xbank.b$bit))*window))
end
setplot const
let fmin_ghz = 40/(tran2.edge63_b - tran2.edge63_a)/1e9
let start63_ns = (tran2.reach63 - 5n)/1n

let start_ns = max(start0_ns, start63_ns)
let bank_vgd_max_v = max(tran1.vg_max0, tran2.vg_max63)
print fmax_ghz fmin_ghz start0_ns start63_ns start_ns bias_settle_ns bank_vgd_max_v
.endc
.end
