Fennel-lock free-running tuning by .ac resonance over all 64 codes
.param f_lo = 2.42e9
.param t_en = 5n
.param inj = 0
.param code = 0
.include fixture.spice
.include resonance.spice

* OFF BANK CONDUCTANCE
* A second bank with every bit low, driven differentially about vdd, where the inductor's centre tap holds the tank.
xbank_off vdd 0 off_p off_n 0 0 0 0 0 0 trim_bank
vbank_p off_p vdd dc 0 ac 0.5
vbank_n off_n vdd dc 0 ac 0.5 180

.control
set num_threads=1
ac lin 1 2.42e9 2.42e9
let bank_g0_us = real(-i(vbank_p))*1e6
let bank_c0_ff = imag(-i(vbank_p))/(2*pi*2.42e9)*1e15
print bank_g0_us bank_c0_ff
.endc
.end
