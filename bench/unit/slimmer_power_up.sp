fennel-lock pulse slimmer: sink gate after power-up, with inj_en low and with it high
.lib corners.lib tt
.include bias.spice
.include pulse_slimmer.spice

* SUPPLIES, STEPPED FROM 0 IN 1 NS
Vsupply vdd 0 pwl(0 0 1n {vdd})
Ipin vdd ibias 50u

* BIAS AND SLIMMER
* The reference is held low: its edges kick ndelay by about 10 mV and would hide the slow settling.
Xbias vdd 0 ibias ntail ninj nbuf ndelay bias
Xslimmer vdd 0 0 inj_en ndelay pulse pulse_slimmer
Vinj_en inj_en 0 pwl(0 0 1u 0 1.001u {vdd})
Vinj_en_high inj_en_high 0 pwl(0 0 1n {vdd})
Xslimmer_always vdd 0 0 inj_en_high ndelay pulse_always pulse_slimmer

.control
set num_threads=1
tran 0.5n 12u 0 10n uic
let gate_low_first = v(xslimmer.sink_gate)
let gate_high = v(xslimmer_always.sink_gate)
let final_low_first = gate_low_first[length(gate_low_first) - 1]
let final_high = gate_high[length(gate_high) - 1]
meas tran at_inj_en find v(xslimmer.sink_gate) at=1u
let offset_at_inj_en_pct = 100 * (at_inj_en - final_low_first) / final_low_first
let away_low = abs(gate_low_first - final_low_first) - 0.01 * final_low_first
meas tran settle_low when away_low=0 fall=1
let settle_inj_en_low_ns = settle_low * 1e9
let band = 0.01 * final_high
let away = abs(gate_high - final_high) - band
meas tran settle_high when away=0 fall=last
let settle_inj_en_high_us = settle_high * 1e6
print final_low_first final_high settle_inj_en_low_ns offset_at_inj_en_pct settle_inj_en_high_us
.endc
.end
