LO chain: tank buffer, polyphase and both LO buffers driven as from the tank
.param vdd=1.8
.param f_lo=2.42e9
.param tank_peak=0.38
.csparam f_lo={f_lo}
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* Cell netlists from build/xschem with their subckt lines restored (sed 's/^\*\*\.\(subckt\|ends\)/.\1/').
.include tank_buffer.spice
.include polyphase.spice
.include lo_buffer.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0
vtank_buffer vdd vdd_tank_buffer 0
vlo_i vdd vdd_lo_i 0
vlo_q vdd vdd_lo_q 0
venable en 0 {vdd}

* NBUF STAND-IN
* The bias cell's own reference device, a single 10 uA unit of the tails' mirrors. A wider diode
* reads the tails about 20% low through the narrow-width effect of the W = 1 units.
ibias vdd nbuf 10u
xbias_diode nbuf nbuf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xbias_bypass vss nbuf vss vss sky130_fd_pr__nfet_01v8 L=10 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* TANK DRIVE
vtank_p tank_source_p 0 dc {vdd} ac 1 sin({vdd} {tank_peak} {f_lo})
vtank_n tank_source_n 0 dc {vdd} ac 1 180 sin({vdd} {-tank_peak} {f_lo})
rtank_p tank_source_p tank_p 25
rtank_n tank_source_n tank_n 25

* CHAIN
xtank_buffer vdd_tank_buffer vss tank_p tank_n buf_p buf_n vcm en nbuf tank_buffer
xpolyphase vss buf_p buf_n vcm ip in qp qn polyphase
xlo_i vdd_lo_i vss ip in lo_ip lo_in en nbuf lo_buffer
xlo_q vdd_lo_q vss qp qn lo_qp lo_qn en nbuf lo_buffer

* MIXER SWITCH GATES
xmix_ip vss lo_ip vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xmix_in vss lo_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xmix_qp vss lo_qp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xmix_qn vss lo_qn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* WIRE ESTIMATE
* As in spice/fennel_lock.spice
cwire_buf_p buf_p vss 10f
cwire_buf_n buf_n vss 10f
cwire_ip ip vss 8f
cwire_in in vss 8f
cwire_qp qp vss 8f
cwire_qn qn vss 8f
cwire_lo_ip lo_ip vss 10f
cwire_lo_in lo_in vss 10f
cwire_lo_qp lo_qp vss 10f
cwire_lo_qn lo_qn vss 10f

.control
set num_threads=1

* INPUT CAPACITANCE AT THE TANK
ac lin 1 $&f_lo $&f_lo
let tank_cin_ff = 1e15 * imag(-i(vtank_p) / v(tank_p)) / (2 * pi * f_lo)
print tank_cin_ff

* TRANSIENT
save tank_p buf_p buf_n vcm lo_ip lo_in lo_qp lo_qn xlo_i.sink xlo_i.pre_sink i(vtank_buffer) i(vlo_i) i(vlo_q)
tran 1p 15n 0 2p
let period = 1 / f_lo
let start = 15n - 12 * period
meas tran tank_max max v(tank_p) from=$&start to=15n
meas tran tank_min min v(tank_p) from=$&start to=15n
meas tran buf_p_max max v(buf_p) from=$&start to=15n
meas tran buf_p_min min v(buf_p) from=$&start to=15n
meas tran buf_n_max max v(buf_n) from=$&start to=15n
meas tran buf_n_min min v(buf_n) from=$&start to=15n
meas tran lo_ip_max max v(lo_ip) from=$&start to=15n
meas tran lo_ip_min min v(lo_ip) from=$&start to=15n
meas tran lo_in_max max v(lo_in) from=$&start to=15n
meas tran lo_in_min min v(lo_in) from=$&start to=15n
meas tran lo_qp_max max v(lo_qp) from=$&start to=15n
meas tran lo_qp_min min v(lo_qp) from=$&start to=15n
meas tran lo_qn_max max v(lo_qn) from=$&start to=15n
meas tran lo_qn_min min v(lo_qn) from=$&start to=15n
meas tran vcm_average avg v(vcm) from=$&start to=15n
meas tran lo_mirror_vds_min min v(xlo_i.sink) from=$&start to=15n
meas tran pre_mirror_vds_min min v(xlo_i.pre_sink) from=$&start to=15n
meas tran idd_tank_buffer avg i(vtank_buffer) from=$&start to=15n
meas tran idd_lo_i avg i(vlo_i) from=$&start to=15n
meas tran idd_lo_q avg i(vlo_q) from=$&start to=15n

* I/Q PHASE
* Rising crossings as the quad bench takes them, and the mean of rising and falling, which
* a duty-cycle error cannot move. Q leads I, so Q's next rising crossing comes 3/4 period later.
let lo_i = v(lo_ip) - v(lo_in)
let lo_q = v(lo_qp) - v(lo_qn)
let window = 15n - 10 * period
meas tran i_rise_1 when lo_i=0 rise=1 td=$&window
meas tran i_rise_8 when lo_i=0 rise=8 td=$&window
meas tran q_rise_1 when lo_q=0 rise=1 td=$&i_rise_1
meas tran q_rise_8 when lo_q=0 rise=8 td=$&i_rise_1
meas tran i_fall_1 when lo_i=0 fall=1 td=$&i_rise_1
meas tran i_fall_8 when lo_i=0 fall=8 td=$&i_rise_1
meas tran q_fall_1 when lo_q=0 fall=1 td=$&i_fall_1
meas tran q_fall_8 when lo_q=0 fall=8 td=$&i_fall_1
let lag_rise = ((q_rise_1 + q_rise_8) - (i_rise_1 + i_rise_8)) / 2
let lag_fall = ((q_fall_1 + q_fall_8) - (i_fall_1 + i_fall_8)) / 2
let iq_phase_deg = 360 - 360 * lag_rise / period
let iq_phase_mid_deg = 360 - 180 * (lag_rise + lag_fall) / period

* FIGURES
let tank_peak_v = (tank_max - tank_min) / 2
let buf_peak_p = (buf_p_max - buf_p_min) / 2
let buf_peak_n = (buf_n_max - buf_n_min) / 2
let lo_ip_pp = lo_ip_max - lo_ip_min
let lo_in_pp = lo_in_max - lo_in_min
let lo_qp_pp = lo_qp_max - lo_qp_min
let lo_qn_pp = lo_qn_max - lo_qn_min
let vcm_dc = vcm_average
let idd_tank_buffer_ma = 1000 * idd_tank_buffer
let idd_lo_i_ma = 1000 * idd_lo_i
let idd_lo_q_ma = 1000 * idd_lo_q
print tank_peak_v
print buf_peak_p
print buf_peak_n
print lo_ip_pp
print lo_in_pp
print lo_qp_pp
print lo_qn_pp
print iq_phase_deg
print iq_phase_mid_deg
print vcm_dc
print lo_mirror_vds_min
print pre_mirror_vds_min
print idd_tank_buffer_ma
print idd_lo_i_ma
print idd_lo_q_ma
.endc
.end
