Fennel-lock free-running frequency and start-up by transient at codes 0 and 63, injection off
.param f_lo = 2.42e9
.param t_en = 5n
.param inj = 0
.param code = 0
.include fixture.spice

.control
set num_threads=1
save v(xdut.tank_p) v(xdut.tank_n)

* CODE 0
tran 2p 150n 0 10p
let tank = v(xdut.tank_p) - v(xdut.tank_n)
meas tran amp0 max tank from=130n to=150n
meas tran edge0_a when tank=0 rise=1 from=125n
meas tran edge0_b when tank=0 rise=41 from=125n
let level0 = 0.9*amp0
meas tran reach0 when tank=level0 rise=1
setplot const
let fmax_ghz = 40/(tran1.edge0_b - tran1.edge0_a)/1e9
let start0_ns = (tran1.reach0 - 5n)/1n

* CODE 63
alter vtrim5 dc = @vsupply[dc]
alter vtrim4 dc = @vsupply[dc]
alter vtrim3 dc = @vsupply[dc]
alter vtrim2 dc = @vsupply[dc]
alter vtrim1 dc = @vsupply[dc]
alter vtrim0 dc = @vsupply[dc]
tran 2p 150n 0 10p
let tank = v(xdut.tank_p) - v(xdut.tank_n)
meas tran amp63 max tank from=130n to=150n
meas tran edge63_a when tank=0 rise=1 from=125n
meas tran edge63_b when tank=0 rise=41 from=125n
let level63 = 0.9*amp63
meas tran reach63 when tank=level63 rise=1
setplot const
let fmin_ghz = 40/(tran2.edge63_b - tran2.edge63_a)/1e9
let start63_ns = (tran2.reach63 - 5n)/1n

let start_ns = max(start0_ns, start63_ns)
print fmax_ghz fmin_ghz start0_ns start63_ns start_ns
.endc
.end
