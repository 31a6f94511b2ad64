* .ac resonance of the tank at every code, printed as f_code in code order

* Differential test current; resonance is where the tank's admittance turns from inductive to capacitive.
iac_tank xdut.tank_n xdut.tank_p dc 0 ac 1

.control
set num_threads=1
setplot const
let vsup = @vsupply[dc]

* The sweep needs the pair and its tail on, while transients start with en low.
alter ven dc = vsup
let fres = vector(64)
let code = 0
while code < 64
  alter vtrim5 dc = vsup*(floor(code/32))
  alter vtrim4 dc = vsup*(floor(code/16) - 2*floor(code/32))
  alter vtrim3 dc = vsup*(floor(code/8) - 2*floor(code/16))
  alter vtrim2 dc = vsup*(floor(code/4) - 2*floor(code/8))
  alter vtrim1 dc = vsup*(floor(code/2) - 2*floor(code/4))
  alter vtrim0 dc = vsup*(code - 2*floor(code/2))
  * 10 MHz points: interpolating the admittance's zero between them errs by a few kHz.
  * The window holds every corner's and crossing's tuning range with 100 MHz to spare.
  ac lin 61 2.1e9 2.7e9
  let yim = imag(1/(v(xdut.tank_p) - v(xdut.tank_n)))
  meas ac f_code when yim=0 cross=1
  let const.fres[code] = f_code
  let code = code + 1
end
let steps = const.fres[0,62] - const.fres[1,63]
let fmax_ghz = const.fres[0]/1e9
let fmin_ghz = const.fres[63]/1e9
let step_max_mhz = vecmax(steps)/1e6
let step_min_mhz = vecmin(steps)/1e6
print fmax_ghz fmin_ghz step_max_mhz step_min_mhz
.endc
