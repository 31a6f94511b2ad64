Injector current and the gate-oxide voltages of the core's 1.8 V devices, whole macro locked at 2.42 GHz
* Run from bench/unit once build/unit/cells.spice holds the cell netlists with their subckt lines
* restored (sed 's/^\*\*\.\(subckt\|ends\)/.\1/' build/xschem/*.spice).

.control
set num_threads=1
foreach corner tt ff_hot
  circbyline injector at $corner
  circbyline .lib corners.lib $corner
  circbyline .include injector.cir
  circbyline .end
  save xdut.tank_p xdut.tank_n xdut.pulse en xdut.ntail xdut.ninj vdd
  save xdut.xcore.source xdut.xcore.tail xdut.xcore.cascode_p xdut.xcore.cascode_n xdut.xcore.inject
  save @m.xdut.xcore.xm10.msky130_fd_pr__nfet_01v8_lvt[id]
  tran 1p 60n 0 2p
  echo $corner

  * INJECTED CURRENT
  * Ten reference periods from 30 ns, once the lock has settled
  let t_ref = 7/2.42e9
  let t_stop = 30n + 10*t_ref
  let injected = @m.xdut.xcore.xm10.msky130_fd_pr__nfet_01v8_lvt[id]
  meas tran injected_peak max injected from=30n to=$&t_stop
  meas tran injected_charge integ injected from=30n to=$&t_stop
  let peak_ma = injected_peak/1m
  let charge_fc = injected_charge/10/1f
  echo $corner injected_peak_ma = $&peak_ma injected_charge_fc = $&charge_fc

  * GATE OXIDE
  let tank_p = v(xdut.tank_p)
  let tank_n = v(xdut.tank_n)
  let source = v(xdut.xcore.source)
  let tail_node = v(xdut.xcore.tail)
  let cascode_p = v(xdut.xcore.cascode_p)
  let cascode_n = v(xdut.xcore.cascode_n)
  let inject = v(xdut.xcore.inject)
  let m1 = max(abs(tank_n - tank_p), abs(tank_n - source))
  let m2 = max(abs(tank_p - tank_n), abs(tank_p - source))
  let m3 = max(abs(v(en) - source), abs(v(en) - tail_node))
  let m4 = max(abs(v(xdut.ntail) - tail_node), abs(v(xdut.ntail)))
  let m10 = max(abs(v(vdd) - tank_p), abs(v(vdd) - cascode_p))
  let m5 = max(abs(v(xdut.pulse) - cascode_p), abs(v(xdut.pulse) - inject))
  let m6 = max(abs(v(xdut.ninj) - inject), abs(v(xdut.ninj)))
  let m11 = max(abs(v(vdd) - tank_n), abs(v(vdd) - cascode_n))
  let m7 = abs(cascode_n)
  echo $corner gate oxide, largest gate-to-drain or gate-to-source voltage of each device
  foreach device m1 m2 m3 m4 m10 m5 m6 m11 m7
    meas tran {$device}_max max {$device} from=5n to=60n
  end
  meas tran tank_peak max tank_p from=5n to=60n
  echo $corner tank_peak_v = $&tank_peak
  destroy all
  remcirc
end
.endc
.end
