* Fennel-lock bench surroundings: supply, bias pin, reference, static pins and the mixer switch loads
.include ../spice/fennel_lock.spice

* The including deck sets f_lo, t_en, inj and code before this file.
.param f_ref = {f_lo/7}
.param t_ref = {1/f_ref}
.param bit5 = {floor(code/32)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}

* SUPPLY AND BIAS PIN
vsupply vdd 0 {vdd}
ibias_pin vdd ibias 50u

* REFERENCE
* 50 ohm source with 50 ps edges; its first rising edge is centred at 25 ps.
vref ref_source 0 pulse(0 {vdd} 0 50p 50p {t_ref/2 - 50p} {t_ref})
rref ref_source ref 50

* STATIC PINS
ven en 0 pwl(0 0 {t_en} 0 {t_en + 50p} {vdd})
vinj_en inj_en 0 {inj*vdd}
vtrim5 trim5 0 {bit5*vdd}
vtrim4 trim4 0 {bit4*vdd}
vtrim3 trim3 0 {bit3*vdd}
vtrim2 trim2 0 {bit2*vdd}
vtrim1 trim1 0 {bit1*vdd}
vtrim0 trim0 0 {bit0*vdd}

xdut vdd 0 ref ibias en inj_en trim5 trim4 trim3 trim2 trim1 trim0 lo_ip lo_in lo_qp lo_qn fennel_lock

* MIXER SWITCH GATES
xmixer_ip 0 lo_ip 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 nrd=0.029 nrs=0.029
xmixer_in 0 lo_in 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 nrd=0.029 nrs=0.029
xmixer_qp 0 lo_qp 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 nrd=0.029 nrs=0.029
xmixer_qn 0 lo_qn 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 nrd=0.029 nrs=0.029

* TANK NOISE
* The netlist is balanced and ngspice's devices are silent in transient, so a seeded differential
* current stands in for the tank's noise. The model bench's .noise reads 12.4 pA/rtHz at f0 with
* the pair on at tt, 5.4 times 4kTG of the tank's own losses, which over the 10 GHz band of a 50 ps
* sample is 1.24 uA rms. Each new sample is a breakpoint, and 20 ps samples cost a quarter of the
* run time for no difference at 2.4 GHz, where the hold's sinc is down by 0.2 dB.
* The samples fall on a grid of t_ref/58, half a sample away from the reference's edges. A sample
* within femtoseconds of a reference edge stalled ngspice's step control for good.
.param t_kick = {t_ref/58}
ikick xdut.tank_p xdut.tank_n dc 0 trrandom(2 {t_kick} {t_kick/2} 1.24u 0)
