fennel-lock tank: net admittance at tt with the drawn core and bank extracted capacitance-only and with their wiring's resistance
* Run by tank_wiring.sh, which extracts both netlists into its run folder.
* ilo_core_c and trim_bank_c are the capacitance-only extractions that the macro's benches run;
* ilo_core_rc and trim_bank_rc the same layouts extracted with parasitics = "rc" (Magic writes its
* resistors at nominal sheet resistance, with no temperature coefficient, so only tt is run).
* Each tank pin is driven through 1 F, 0.5 V ac on tank_p and -0.5 V on tank_n, and the
* differential admittance is half the difference of the two pins' currents.
.lib corners.lib tt
.include bias.spice
.include tank_buffer.spice
.include tank_inductor.spice
.include ilo_core_c.spice
.include ilo_core_rc.spice
.include trim_bank_c.spice
.include trim_bank_rc.spice
.param code=25

* SUPPLY, BIAS AND PINS
Vdd vdd 0 {vdd}
Ipin vdd ibias 50u
Xbias vdd 0 ibias ntail ninj nbuf ndelay bias
Ven en 0 {vdd}
Voff off 0 0
Vpulse pulse 0 0
* trim5..trim0 from the code's bits
Vtrim5 trim5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
Vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}

* THE CORE ALONE, PAIR OFF (en low), TANK PINS BIASED AT VDD THROUGH 1 H
Xcore_c vdd 0 core_pc core_nc pulse off ntail ninj ilo_core_c
Lcore_pc vdd core_pc 1
Lcore_nc vdd core_nc 1
Ccore_pc core_pc s_core_pc 1
Ccore_nc core_nc s_core_nc 1
Vcore_pc s_core_pc 0 dc 0 ac 0.5
Vcore_nc s_core_nc 0 dc 0 ac -0.5
Xcore_r vdd 0 core_pr core_nr pulse off ntail ninj ilo_core_rc
Lcore_pr vdd core_pr 1
Lcore_nr vdd core_nr 1
Ccore_pr core_pr s_core_pr 1
Ccore_nr core_nr s_core_nr 1
Vcore_pr s_core_pr 0 dc 0 ac 0.5
Vcore_nr s_core_nr 0 dc 0 ac -0.5

* THE WHOLE TANK, EN ON: CORE, BANK, INDUCTOR AND THE TANK BUFFER AS ITS LOAD
Xtank_core_c vdd 0 pc nc pulse en ntail ninj ilo_core_c
Xtank_bank_c vdd 0 pc nc trim5 trim4 trim3 trim2 trim1 trim0 trim_bank_c
Xtank_ind_c pc nc vdd tank_inductor
Xtank_buf_c vdd 0 pc nc buf_pc buf_nc vcm_c en nbuf tank_buffer
Cpc pc s_pc 1
Cnc nc s_nc 1
Vpc s_pc 0 dc 0 ac 0.5
Vnc s_nc 0 dc 0 ac -0.5
Xtank_core_r vdd 0 pr nr pulse en ntail ninj ilo_core_rc
Xtank_bank_r vdd 0 pr nr trim5 trim4 trim3 trim2 trim1 trim0 trim_bank_rc
Xtank_ind_r pr nr vdd tank_inductor
Xtank_buf_r vdd 0 pr nr buf_pr buf_nr vcm_r en nbuf tank_buffer
Cpr pr s_pr 1
Cnr nr s_nr 1
Vpr s_pr 0 dc 0 ac 0.5
Vnr s_nr 0 dc 0 ac -0.5

.control
set num_threads=1
* the core alone at 2.42 GHz
ac lin 1 2.42e9 2.42e9
let w = 2 * pi * 2.42e9
let y_c = (-i(vcore_pc) + i(vcore_nc)) / 2
let y_r = (-i(vcore_pr) + i(vcore_nr)) / 2
let core_g_us_c = real(y_c) * 1e6
let core_c_ff_c = imag(y_c) / w * 1e15
let core_q_c = imag(y_c) / real(y_c)
let core_g_us_rc = real(y_r) * 1e6
let core_c_ff_rc = imag(y_r) / w * 1e15
let core_q_rc = imag(y_r) / real(y_r)
print core_g_us_c core_c_ff_c core_q_c core_g_us_rc core_c_ff_rc core_q_rc
destroy all
* the whole tank's resonance and its net conductance there; a positive net conductance does not start
foreach code 0 25 63
  alterparam code = $code
  reset
  ac lin 361 1.8e9 3.6e9
  let g_c = real((-i(vpc) + i(vnc)) / 2)
  let b_c = imag((-i(vpc) + i(vnc)) / 2)
  let g_r = real((-i(vpr) + i(vnr)) / 2)
  let b_r = imag((-i(vpr) + i(vnr)) / 2)
  meas ac f_c when b_c=0 cross=1
  meas ac f_r when b_r=0 cross=1
  meas ac gf_c find g_c at=f_c
  meas ac gf_r find g_r at=f_r
  let f_ghz_c = f_c / 1e9
  let g_ms_c = gf_c * 1e3
  let f_ghz_rc = f_r / 1e9
  let g_ms_rc = gf_r * 1e3
  echo code_$code f_ghz_c = $&f_ghz_c g_ms_c = $&g_ms_c f_ghz_rc = $&f_ghz_rc g_ms_rc = $&g_ms_rc
  destroy all
end
.endc
.end
