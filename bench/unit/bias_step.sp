Bias cell after a supply step, with tune_tran's loads, and its static supply current
.lib corners.lib tt
.include bias.spice

* STEPPED CELL
* Supply, pin current and gate loads as in bench/tune_tran.sp
vstep vdd_step 0 pwl(0 0 1n {vdd})
istep vdd_step ibias_step 50u
xbias_step vdd_step 0 ibias_step ntail_step ninj_step nbuf_step ndelay_step bias
xload_tail 0 ntail_step 0 0 sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=67
xload_inj 0 ninj_step 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=140
xload_buf 0 nbuf_step 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=400
xload_delay 0 ndelay_step 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12

* CONSUMER CURRENT
* One unit of each consumer with its drain at 0.9 V reads the current the loads would carry.
vsense sense 0 0.9
vsense_tail sense sense_tail 0
vsense_inj sense sense_inj 0
vsense_buf sense sense_buf 0
vsense_delay sense sense_delay 0
xsense_tail sense_tail ntail_step 0 0 sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
xsense_inj sense_inj ninj_step 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xsense_buf sense_buf nbuf_step 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xsense_delay sense_delay ndelay_step 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* STEADY CELL
* Its own supply is on from the operating point, as in the macro's benches.
vsteady vdd_steady 0 {vdd}
isteady vdd_steady ibias_steady 50u
xbias_steady vdd_steady 0 ibias_steady ntail_steady ninj_steady nbuf_steady ndelay_steady bias

.control
set num_threads=1
save v(ntail_step) v(ninj_step) v(nbuf_step) v(ndelay_step) i(vsense_tail) i(vsense_inj) i(vsense_buf) i(vsense_delay)
save v(ibias_step) i(vstep) i(vsteady)
tran 2p 400n 0 10p

* The final values are read at 145 ns, as tune_tran reads them.
foreach out tail inj buf delay
  meas tran v_end find v(n{$out}_step) at=145n
  meas tran i_end find i(vsense_{$out}) at=145n
  let v_error = abs(v(n{$out}_step)/v_end - 1)
  let i_error = abs(i(vsense_{$out})/i_end - 1)
  meas tran v_settle when v_error=0.01 cross=last
  meas tran i_settle when i_error=0.01 cross=last
  let v_settle_ns = v_settle/1n
  let i_settle_ns = i_settle/1n
  echo "n$out settle_v_ns = $&v_settle_ns settle_i_ns = $&i_settle_ns"
end
* ibias moves when the leg devices on it change state.
meas tran ibias_end find v(ibias_step) at=145n
meas tran ibias_max max v(ibias_step) from=5n to=145n
meas tran ibias_min min v(ibias_step) from=5n to=145n
let ibias_rise_mv = (ibias_max - ibias_end)/1m
let ibias_fall_mv = (ibias_end - ibias_min)/1m
print ibias_rise_mv ibias_fall_mv

* The last time the stepped cell draws more than 0.2 mA marks the end of any start-up current.
meas tran high_current_end when i(vstep)=-200u cross=last
let high_current_end_ns = high_current_end/1n
meas tran idd_step_peak min i(vstep) from=0 to=400n
meas tran idd_step_end avg i(vstep) from=390n to=400n
meas tran idd_steady avg i(vsteady) from=390n to=400n
let idd_step_peak_ua = -idd_step_peak/1u
let idd_step_end_ua = -idd_step_end/1u
let idd_steady_ua = -idd_steady/1u
print high_current_end_ns idd_step_peak_ua idd_step_end_ua idd_steady_ua
.endc
.end
