# Pulse width followed the squaring inverter at ss_cold

The pulse width is set by a current from ndelay discharging a MOS gate capacitor. The first cut detected the ramp with a plain inverter and combined the delayed edge with the buffered reference in a NOR. It gave 313 ps at ss_cold, 244 ps at tt and 206 ps at ff_hot, a ratio of 1.52 where the window allows 2 and the budget (T/14 within 20%) about 1.5.

The ramp slope itself held within 7% over the corners. The spread came from the detection. At 1.62 V and -40 C, the nfet_01v8 and pfet_01v8 thresholds add up to about 1.8 V. The squaring inverter therefore switched only once the ramp was near 0.3 V at ss_cold, against 0.8 V at ff_hot, and took 150 ps with a slow input.

Fix:

- The ramp is detected by an NMOS (Mtrip_n, 3 um) against a PMOS that conducts only while the reference is high (Mtrip_p, 1 um). The trip point then follows the NMOS threshold, and the ramp span grows with vdd, which offsets the faster gates at ff_hot.
- The direct edge passes through one inverter from the same node that starts the ramp, so the gate delays in the two paths mostly cancel. About one gate delay is left uncancelled, which balances the remaining tilt.

Widths now read by `bench/unit/slimmer.sp` (ss and ff transistor sections):

| Corner | Width | Fraction of T at 345.7 MHz | Delay capacitor doubled |
|---|---|---|---|
| tt | 194 ps | 0.067 | 317 ps, 0.110 |
| ss, 1.62 V, -40 C | 220 ps | 0.076 | 327 ps, 0.113 |
| ff, 1.98 V, 105 C | 207 ps | 0.071 | 344 ps, 0.119 |

Eight mismatch samples of the same deck (ss_mm and ff_mm sections) gave 202 to 231 ps at ss and 195 to 208 ps at ff.

All figures here are from the schematic, in `bench/unit/slimmer.sp` run directly in ngspice, outside signoff.
