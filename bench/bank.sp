Fennel-lock trim bank alone: differential capacitance at 2.42 GHz over all 64 codes
vsupply vdd 0 {vdd}
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xbank vdd 0 tank_p tank_n trim5 trim4 trim3 trim2 trim1 trim0 trim_bank

* The tank nodes sit at vdd through the inductor's centre tap; drive them differentially about it.
vtank_p tank_p vdd dc 0 ac 0.5
vtank_n tank_n vdd dc 0 ac 0.5 180

.control
set num_threads=1
setplot const
let vsup = @vsupply[dc]
let cdiff = vector(64)
let vbias_low = vsup
let vbias_high = 0
let code = 0
while code < 64
  alter vtrim5 dc = vsup*(floor(code/32))
  alter vtrim4 dc = vsup*(floor(code/16) - 2*floor(code/32))
  alter vtrim3 dc = vsup*(floor(code/8) - 2*floor(code/16))
  alter vtrim2 dc = vsup*(floor(code/4) - 2*floor(code/8))
  alter vtrim1 dc = vsup*(floor(code/2) - 2*floor(code/4))
  alter vtrim0 dc = vsup*(code - 2*floor(code/2))

  * Bias rail, at every code with a low bit
  op
  if const.code < 63
    let const.vbias_low = min(const.vbias_low, v(xbank.vbias))
    let const.vbias_high = max(const.vbias_high, v(xbank.vbias))
  end

  ac lin 1 2.42e9 2.42e9
  let const.cdiff[const.code] = imag(-i(vtank_p))/(2*pi*2.42e9)*1e15
  destroy all
  let const.code = const.code + 1
end
let steps = const.cdiff[1,63] - const.cdiff[0,62]
let c0_ff = const.cdiff[0]
let c63_ff = const.cdiff[63]
let step_min_ff = vecmin(steps)
let step_max_ff = vecmax(steps)
let vbias_min_v = vbias_low
let vbias_max_v = vbias_high
print c0_ff c63_ff step_min_ff step_max_ff vbias_min_v vbias_max_v
.endc
.end
