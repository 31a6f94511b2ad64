Fixed tank capacitor and vcm bypass: the kit's lumped device against its channel in 10 sections, at 2.42 GHz
* Run from bench/unit: ngspice -b fixed_cap.sp

.control
set num_threads=1
set omega = 1.5205e10

* EVERY CORNER, GATE AT THE TANK'S MEAN AND AT VCM
foreach corner tt ss_cold ff_hot
  circbyline fixed capacitor at $corner
  circbyline .lib corners.lib $corner
  circbyline .include fixed_cap.cir
  circbyline .end

  * Resistance at 1 mV and quasi-static gate capacitance, each from the kit's own device
  op
  let fixed_rdc = 1m/(-i(vfixed_probe_drain))
  set fixed_rdc = "$&fixed_rdc"
  let first_rdc = 1m/(-i(vfirst_probe_drain))
  set first_rdc = "$&first_rdc"
  let bypass_rdc = 1m/(-i(vbypass_probe_drain))
  set bypass_rdc = "$&bypass_rdc"
  ac lin 1 1e6 1e6
  let fixed_cch = imag(-i(vfixed_single))/(2*pi*1e6)
  set fixed_cch = "$&fixed_cch"
  let first_cch = imag(-i(vfirst_single))/(2*pi*1e6)
  set first_cch = "$&first_cch"
  let bypass_cch = imag(-i(vbypass_single))/(2*pi*1e6)
  set bypass_cch = "$&bypass_cch"
  alterparam fixed_rdc = $fixed_rdc
  alterparam fixed_cch = $fixed_cch
  alterparam first_rdc = $first_rdc
  alterparam first_cch = $first_cch
  alterparam bypass_rdc = $bypass_rdc
  alterparam bypass_cch = $bypass_cch
  reset

  ac lin 1 2.42e9 2.42e9
  foreach part fixed first bypass
    let y_single = -i(v{$part}_single)
    let y_ladder = -i(v{$part}_ladder)
    let c_single_pf = imag(y_single)/$omega/1p
    let q_single = imag(y_single)/real(y_single)
    let c_ladder_pf = imag(y_ladder)/$omega/1p
    let q_ladder = imag(y_ladder)/real(y_ladder)
    let c_ratio = c_ladder_pf/c_single_pf
    echo $corner $part c_single_pf = $&c_single_pf q_single = $&q_single c_ladder_pf = $&c_ladder_pf q_ladder = $&q_ladder ratio = $&c_ratio
  end
  let y_mim = -i(vmim)
  let c_mim_pf = imag(y_mim)/$omega/1p
  echo $corner mim c_pf = $&c_mim_pf
  destroy all
  remcirc
end

* CAPACITANCE OVER THE TANK SWING AT SS_COLD
* The gate is stepped over vdd +- 0.4 V, past half the differential amplitude at the node.
foreach offset -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4
  circbyline fixed capacitor over swing
  circbyline .lib corners.lib ss_cold
  circbyline .include fixed_cap.cir
  circbyline .end
  alterparam voffset = $offset
  reset
  op
  let fixed_rdc = 1m/(-i(vfixed_probe_drain))
  set fixed_rdc = "$&fixed_rdc"
  ac lin 1 1e6 1e6
  let fixed_cch = imag(-i(vfixed_single))/(2*pi*1e6)
  set fixed_cch = "$&fixed_cch"
  alterparam fixed_rdc = $fixed_rdc
  alterparam fixed_cch = $fixed_cch
  reset
  ac lin 1 2.42e9 2.42e9
  let y_single = -i(vfixed_single)
  let y_ladder = -i(vfixed_ladder)
  let c_single_pf = imag(y_single)/$omega/1p
  let c_ladder_pf = imag(y_ladder)/$omega/1p
  let q_ladder = imag(y_ladder)/real(y_ladder)
  echo swing offset = $offset c_single_pf = $&c_single_pf c_ladder_pf = $&c_ladder_pf q_ladder = $&q_ladder
  destroy all
  remcirc
end
.endc
.end
