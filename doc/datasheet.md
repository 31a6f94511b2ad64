# Fennel-lock datasheet

Fennel-lock is a quadrature LO generator hard macro for the 2.36 to 2.484 GHz band on SKY130. A CMOS reference at one seventh of the carrier drives a pulse slimmer, which makes one pulse of about T/14 per reference period to peak its seventh harmonic. The pulse switches a bias-defined current injector on one node of an NMOS cross-coupled LC oscillator, which locks to the seventh harmonic. A production trim sets a 6-bit MIM bank so that the free-running frequency lies inside the lock range. A resistively loaded buffer drives a single RC-CR polyphase stage, and two LO buffers drive the mixer switch gates with I and Q. The oscillator core and the trim bank are drawn, and every transistor row below is taken with the core and bank as extracted from their layouts, capacitance only. Extracted with their wiring's resistance, the drawn core and bank give the tank a positive net conductance at codes 0, 25 and 63 at tt (+3.74 to +4.19 mS, against -2.07 to -2.54 mS capacitance-only; `bench/unit/tank_wiring.sh`, layout of commit ba52876), so the drawn oscillator would not start in silicon. That is open, and no row below holds the wiring's resistance.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ref | input | CMOS reference, 337.14 to 354.86 MHz, from 50 Ω |
| ibias | input | 50 µA into the pin |
| en | input | high turns the oscillator and buffer tails on |
| inj_en | input | high lets the pulse reach the injector; low during trim, and at power-up until en is raised |
| trim5..trim0 | input | bank code, trim5 the MSB; a higher code gives a lower frequency |
| lo_ip, lo_in, lo_qp, lo_qn | output | I and Q, each output loaded by one mixer switch gate (nfet_01v8, W = 10 µm, L = 0.15 µm, nf = 5) |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| LO frequency | 2.36 to 2.484 GHz, seven times the reference |
| Corners of the rows below | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 105 C, resistors and capacitors low) |

At power-up, inj_en is held low for at least 1 µs after the supply and ibias are up, and en is raised with it or later. The slimmer's ramp filter settles within 0.2 to 0.34 µs with inj_en low, but in 7.5 to 8.3 µs with inj_en already high, and the pulse width follows it; every bench of the rows below starts with the filter settled. These are the sink gate's times to come within 1% of its final value after a supply step from 0 in 1 ns, with the reference held low; with inj_en low the gate is 0.34 to 0.50% from its final value when inj_en rises at 1 µs (`bench/unit/slimmer_power_up.sh`, schematic, ss_cold, tt and ff_hot, commit 298d4d1). No bench of this project powers up the whole macro, so a lock after power-up has no figure here, in this sequence or with inj_en high from power-up.

## Figures

Every row of the specification, with the worst value at each corner, from the local CI run of commit c60e240 (clean clone, empty HOME, 8 cores), with the core and the trim bank extracted (table written by `doc/datasheet_table.py` from that run's spec/values.csv). In that run all three configurations ended in SIGNOFF PASS. A stretch row gates nothing.

| Row | Unit | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|---|
| pulse_width | T | 0.05 to 0.1 | 0.07067 | 0.07659 | 0.07851 | transistors, extracted core and bank, other cells from their schematics |
| tune_top | GHz | at least 2.52 | 2.542 | 2.539 | 2.543 | transistors, extracted core and bank, other cells from their schematics |
| tune_bottom | GHz | at most 2.33 | 2.236 | 2.178 | 2.29 | transistors, extracted core and bank, other cells from their schematics |
| tune_step | MHz | at most 8 | 6.289 | 7.704 | 5.119 | transistors, extracted core and bank, other cells from their schematics |
| tune_monotonic | MHz | at least 0 | 3.426 | 3.964 | 2.915 | transistors, extracted core and bank, other cells from their schematics |
| tune_tran_top | GHz | at least 2.52 | 2.559 | 2.562 | 2.552 | transistors, extracted core and bank, other cells from their schematics |
| tune_tran_bottom | GHz | at most 2.33 | 2.247 | 2.189 | 2.297 | transistors, extracted core and bank, other cells from their schematics |
| startup | ns | at most 100 | 9.067 | 9.296 | 9.714 | transistors, extracted core and bank, other cells from their schematics |
| quad_error, mean ± 3σ of 30 samples | deg | -5 to 5 | -1.88 to 0.579 | -1.13 to 2.08 | -1.63 to 0.0777 | transistors, extracted core and bank, other cells from their schematics |
| lock_2g42 | ns | at most 200 | 39.1 | 38.41 | 44.81 | transistors, extracted core and bank, other cells from their schematics |
| lock_2g36 | ns | at most 200 | 34.27 |  |  | transistors, extracted core and bank, other cells from their schematics |
| lock_2g484 | ns | at most 200 | 46.43 |  |  | transistors, extracted core and bank, other cells from their schematics |
| detune_above | ns | at most 200 | 44.83 | 27.64 | 53.4 | transistors, extracted core and bank, other cells from their schematics |
| detune_below | ns | at most 200 | 45.8 | 49.21 | 46.13 | transistors, extracted core and bank, other cells from their schematics |
| spur_ref | dBc | at most -26 | -45.86 | -42.28 | -37.68 | transistors, extracted core and bank, other cells from their schematics |
| supply_current | mA | at most 7.5 | 6.872 |  |  | transistors, extracted core and bank, other cells from their schematics |
| model_agreement | % | -20 to 20 | 0 |  |  | model against a transistor bisection, extracted core and bank |
| model_lock_range | MHz | at least 5 | 11.45 | 8.498 | 12.4 | model, parameters from block runs on the extracted core and bank |
| temp_hold, stretch | ns | at most 200 | 44.9 |  |  | transistors, extracted core and bank, other cells from their schematics |
| phase_noise_1m, stretch | dB | at most 3 | 2.167 | 2.49 | 2.435 | model, parameters from block runs on the extracted core and bank |
| trim_yield, stretch | % | printed | 100 | 100 | 100 | model, parameters from block runs on the extracted core and bank |

## Lock range and LO drive

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| one-sided lock range at the trimmed code, bisection (MHz) | 11.39 | 8.06 | 13.06 | `make lockrange`, commit bed3dc0, extracted core, bank from its schematic |
| one-sided lock range at the .ac code nearest 2.42 GHz, model (MHz) | 11.45 | 8.50 | 12.40 | model bench, the CI run of commit c60e240 |
| trim code, residual (MHz) | 25, -1.16 | 20, +0.85 | 30, -0.25 | lock bench, the CI run of commit c60e240 |
| LO swing, smallest of the four outputs (V peak-to-peak) | 1.37 | 1.28 | 1.22 | lock bench, the CI run of commit c60e240 |
| I over Q amplitude | 1.001 | 0.990 | 1.071 | lock bench, the CI run of commit c60e240 |
| supply current, locked at 2.42 GHz (mA) | 6.87 | 6.01 | 7.59 | lock bench, the CI run of commit c60e240 |

## Plots

Each plot names the run that made it. They are drawn by `doc/plots.py` from the figures in `doc/data/`, which `doc/collect_data.py` copies out of a sign-off run folder (`make datasheet-data`, then `make datasheet-plots`), and from `doc/data/lockrange.csv`, which `make lockrange` writes.

| Plot | What it shows |
|---|---|
| ![tuning](tuning.png) | Free-running frequency over the 64 codes at the three corners, by .ac (line) and by the trim's transients (dots) |
| ![lock](lock_transient.png) | Lock at 2.42 GHz at tt: the I output's phase against the seventh harmonic and its cycle peak, each averaged over a reference period |
| ![spectrum](lo_spectrum.png) | The I output's spectrum near the carrier, locked at 2.42 GHz at tt, with the reference spurs at ±345.7 MHz |
| ![phase noise](phase_noise.png) | Locked phase noise at tt by the model, an estimate from .noise |
| ![quadrature](quad_error.png) | Quadrature error of the 30 mismatch samples at each corner |
| ![spur](spur_residual.png) | Reference spur against the detuning of the harmonic from the free-running frequency, from the lock-range bisection |
| ![core](ilo_core.png) ![bank](trim_bank.png) | The drawn oscillator core and trim bank |
