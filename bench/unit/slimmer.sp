fennel-lock pulse slimmer and bias unit deck
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bias.spice
.include pulse_slimmer.spice
.temp 27
.param vdd=1.8
.param fref=345.714e6
.param tref={1/fref}
.csparam vdd={vdd}
.csparam tref={tref}

* SUPPLIES
Vbias_supply vdd_bias 0 {vdd}
Vslimmer_supply vdd_slimmer 0 {vdd}
Vtank_supply vdd_tank 0 {vdd}
Vconsumer_drains consumer_drains 0 0.6

* BIAS
Ipin vdd_bias ibias 50u
Xbias vdd_bias 0 ibias ntail ninj nbuf ndelay bias

* REFERENCE AND ENABLE
Vref ref_source 0 pulse(0 {vdd} 0.3n 50p 50p {tref/2-50p} {tref})
Rref ref_source ref 50
Vinj_en inj_en 0 {vdd}

* SLIMMER
Xslimmer vdd_slimmer 0 ref inj_en ndelay pulse pulse_slimmer

* INJECTOR AND WIRE
XMinjector vdd_tank pulse injector_source 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMinjector_source injector_source ninj 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=180 nf=36
+ ad=26.1 as=27.55 pd=190.44 ps=201.02 nrd=0.001611 nrs=0.001611 sa=0 sb=0 sd=0 mult=1 m=1
Cwire pulse 0 10f

* CONSUMER GATES ON THE BIAS OUTPUTS
XMtail consumer_drains ntail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=400 nf=80
+ ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0 mult=1 m=1
XMbuffer consumer_drains nbuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=130 nf=26
+ ad=18.85 as=20.3 pd=137.54 ps=148.12 nrd=0.002231 nrs=0.002231 sa=0 sb=0 sd=0 mult=1 m=1
XMlo_buffer_i consumer_drains nbuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=135 nf=27
+ ad=20.3 as=20.3 pd=148.12 ps=148.12 nrd=0.002148 nrs=0.002148 sa=0 sb=0 sd=0 mult=1 m=1
XMlo_buffer_q consumer_drains nbuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=135 nf=27
+ ad=20.3 as=20.3 pd=148.12 ps=148.12 nrd=0.002148 nrs=0.002148 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save v(ref) v(pulse) vbias_supply#branch vslimmer_supply#branch
let half = vdd/2

* INJECTION ON
tran 2p 25n
meas tran width5 trig v(pulse) val=$&half rise=5 targ v(pulse) val=$&half fall=5
meas tran width6 trig v(pulse) val=$&half rise=6 targ v(pulse) val=$&half fall=6
meas tran width7 trig v(pulse) val=$&half rise=7 targ v(pulse) val=$&half fall=7
meas tran width8 trig v(pulse) val=$&half rise=8 targ v(pulse) val=$&half fall=8
meas tran window_start when v(ref)=$&half rise=5
meas tran window_stop when v(ref)=$&half rise=9
meas tran bias_current avg vbias_supply#branch from=window_start to=window_stop
meas tran slimmer_current avg vslimmer_supply#branch from=window_start to=window_stop
let width = (width5 + width6 + width7 + width8) / 4
let width_ps = width * 1e12
let width_frac = width / tref
let ibias_cell_ua = -bias_current * 1e6
let islimmer_ua = -slimmer_current * 1e6
echo "width_ps = $&width_ps"
echo "width_frac = $&width_frac"
echo "ibias_cell_ua = $&ibias_cell_ua"
echo "islimmer_ua = $&islimmer_ua"

* INJECTION OFF
alter vinj_en dc=0
tran 2p 25n
meas tran pulse_peak max v(pulse) from=10n to=25n
let pulse_peak_off_v = pulse_peak
echo "pulse_peak_off_v = $&pulse_peak_off_v"
.endc
.end
