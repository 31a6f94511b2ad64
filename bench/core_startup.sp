Oscillator core start-up from enable at trim codes 0 and 63, injection off
.include ../spice/tank_inductor.spice

* SCHEMATIC NETLISTS OF THE CELLS AROUND THE CORE
* xschem comments out a cell's own .subckt line, so each netlist is wrapped here in its port order.
* The row judges the drawn core alone, so these cells are not listed in the configuration and stay
* schematic even once they are drawn.
.subckt bias vdd vss ibias ntail ninj nbuf ndelay
.include ../build/xschem/bias.spice
.ends bias
.subckt trim_bank vdd vss tank_p tank_n trim5 trim4 trim3 trim2 trim1 trim0
.include ../build/xschem/trim_bank.spice
.ends trim_bank
.subckt tank_buffer vdd vss inp inn outp outn vcm en nbuf
.include ../build/xschem/tank_buffer.spice
.ends tank_buffer

.param t_en = 5n

* SUPPLY, BIAS PIN AND ENABLE
vsupply vdd 0 {vdd}
ibias_pin vdd ibias 50u
ven en 0 pwl(0 0 {t_en} 0 {t_en + 50p} {vdd})
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* TANK
* The slimmer holds pulse at vss while inj_en is low, so the injector gate sits at vss here.
xbias vdd 0 ibias ntail ninj nbuf ndelay bias
xcore vdd 0 tank_p tank_n 0 en ntail ninj ilo_core
xbank vdd 0 tank_p tank_n trim5 trim4 trim3 trim2 trim1 trim0 trim_bank
xinductor tank_p tank_n vdd tank_inductor
xbuffer vdd 0 tank_p tank_n buffer_p buffer_n vcm en nbuf tank_buffer

* WIRE LOADS OUTSIDE THE CORE
c_wire_tank_p tank_p 0 20f
c_wire_tank_n tank_n 0 20f
c_wire_buffer_p buffer_p 0 10f
c_wire_buffer_n buffer_n 0 10f

* TANK NOISE
* Seeded stand-in for the tank's noise with the macro fixture's density and 50 ps samples (1.24 uA
* rms over 10 GHz). Every sample is a breakpoint, and 20 ps samples made the extracted core's two
* runs take over 18 CPU minutes.
ikick tank_p tank_n dc 0 trrandom(2 50p 0 1.24u 0)

.control
set num_threads=1
save v(tank_p) v(tank_n)

* CODE 0
tran 1p 100n 0 10p
let tank = v(tank_p) - v(tank_n)
meas tran amp0 max tank from=80n to=100n
let level0 = 0.9*amp0
meas tran reach0 when tank=level0 rise=1
setplot const
let start0_ns = (tran1.reach0 - 5n)/1n

* CODE 63
alter vtrim5 dc = @vsupply[dc]
alter vtrim4 dc = @vsupply[dc]
alter vtrim3 dc = @vsupply[dc]
alter vtrim2 dc = @vsupply[dc]
alter vtrim1 dc = @vsupply[dc]
alter vtrim0 dc = @vsupply[dc]
tran 1p 100n 0 10p
let tank = v(tank_p) - v(tank_n)
meas tran amp63 max tank from=80n to=100n
let level63 = 0.9*amp63
meas tran reach63 when tank=level63 rise=1
setplot const
let start63_ns = (tran2.reach63 - 5n)/1n

let start_ns = max(start0_ns, start63_ns)
let amp0_v = tran1.amp0
let amp63_v = tran2.amp63
print start0_ns start63_ns start_ns amp0_v amp63_v
.endc
.end
