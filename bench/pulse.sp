Fennel-lock injection pulse width at the injector gate, whole macro running
.param f_lo = 2.42e9
.param t_en = 5n
.param inj = 1
.param code = 26
.include fixture.spice

.tran 1p 25n 0 4p
.save v(xdut.pulse)

* Pulses 5 to 7, once the tank runs under the injector
.meas tran width5 trig v(xdut.pulse) val={vdd/2} rise=5 targ v(xdut.pulse) val={vdd/2} fall=5
.meas tran width6 trig v(xdut.pulse) val={vdd/2} rise=6 targ v(xdut.pulse) val={vdd/2} fall=6
.meas tran width7 trig v(xdut.pulse) val={vdd/2} rise=7 targ v(xdut.pulse) val={vdd/2} fall=7
.meas tran period trig v(xdut.pulse) val={vdd/2} rise=5 targ v(xdut.pulse) val={vdd/2} rise=7
.meas tran width_ps param='(width5 + width6 + width7)/3/1p'
.meas tran width_frac param='(width5 + width6 + width7)/3/t_ref'
.meas tran pulses_per_ref param='2*t_ref/period'

.end
