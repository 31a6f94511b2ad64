# Fennel-lock datasheet

Fennel-lock is a quadrature LO generator hard macro for the 2.36 to 2.484 GHz band on SKY130. A CMOS reference at one seventh of the carrier drives a pulse slimmer, which makes one pulse of about T/14 per reference period to peak its seventh harmonic. The pulse switches a bias-defined current injector on one node of an NMOS cross-coupled LC oscillator, which locks to the seventh harmonic. A production trim sets a 6-bit MIM bank so that the free-running frequency lies inside the lock range. A resistively loaded buffer drives a single RC-CR polyphase stage, and two LO buffers drive the mixer switch gates with I and Q. The oscillator core and the trim bank are drawn, and every transistor row below is taken with the core as extracted from its layout.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ref | input | CMOS reference, 337.14 to 354.86 MHz, from 50 Ω |
| ibias | input | 50 µA into the pin |
| en | input | high turns the oscillator and buffer tails on |
| inj_en | input | high lets the pulse reach the injector, low during trim |
| trim5..trim0 | input | bank code, trim5 the MSB; a higher code gives a lower frequency |
| lo_ip, lo_in, lo_qp, lo_qn | output | I and Q, each output loaded by one mixer switch gate (nfet_01v8, W = 10 µm, L = 0.15 µm, nf = 5) |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| LO frequency | 2.36 to 2.484 GHz, seven times the reference |
| Corners of the rows below | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 105 C, resistors and capacitors low) |

## Figures

Every row of the specification, with the worst value at each corner, from the local CI run of commit beab26a (table written by `doc/datasheet_table.py` from that run's spec/values.csv). In that run all three configurations ended in SIGNOFF PASS. A stretch row gates nothing.

| Row | Unit | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|---|
| pulse_width | T | 0.05 to 0.1 | 0.07068 | 0.07658 | 0.0785 | transistors, extracted core, other cells from their schematics |
| tune_top | GHz | at least 2.52 | 2.536 | 2.535 | 2.535 | transistors, extracted core, other cells from their schematics |
| tune_bottom | GHz | at most 2.33 | 2.243 | 2.189 | 2.291 | transistors, extracted core, other cells from their schematics |
| tune_step | MHz | at most 8 | 5.833 | 7.054 | 4.764 | transistors, extracted core, other cells from their schematics |
| tune_monotonic | MHz | at least 0 | 3.716 | 4.267 | 3.172 | transistors, extracted core, other cells from their schematics |
| tune_tran_top | GHz | at least 2.52 | 2.553 | 2.558 | 2.544 | transistors, extracted core, other cells from their schematics |
| tune_tran_bottom | GHz | at most 2.33 | 2.253 | 2.2 | 2.299 | transistors, extracted core, other cells from their schematics |
| startup | ns | at most 100 | 9.034 | 9.264 | 9.704 | transistors, extracted core, other cells from their schematics |
| quad_error, mean ± 3σ of 30 samples | deg | -5 to 5 | -1.7 to 0.41 | -0.884 to 1.81 | -1.5 to -0.0294 | transistors, extracted core, other cells from their schematics |
| lock_2g42 | ns | at most 200 | 41.16 | 36.36 | 44.8 | transistors, extracted core, other cells from their schematics |
| lock_2g36 | ns | at most 200 | 34.28 |  |  | transistors, extracted core, other cells from their schematics |
| lock_2g484 | ns | at most 200 | 47.22 |  |  | transistors, extracted core, other cells from their schematics |
| detune_above | ns | at most 200 | 44.8 | 27.67 | 53.36 | transistors, extracted core, other cells from their schematics |
| detune_below | ns | at most 200 | 45.77 | 49.25 | 48.58 | transistors, extracted core, other cells from their schematics |
| spur_ref | dBc | at most -26 | -42.38 | -51.9 | -36.13 | transistors, extracted core, other cells from their schematics |
| supply_current | mA | at most 7.5 | 6.872 |  |  | transistors, extracted core, other cells from their schematics |
| model_agreement | % | -20 to 20 | 0.6 |  |  | model against a transistor bisection, extracted core |
| model_lock_range | MHz | at least 5 | 11.46 | 8.498 | 12.38 | model, parameters from block runs on the extracted core |
| temp_hold, stretch | ns | at most 200 | 44.9 |  |  | transistors, extracted core, other cells from their schematics |
| phase_noise_1m, stretch | dB | at most 3 | 2.167 | 2.491 | 2.435 | model, parameters from block runs on the extracted core |
| trim_yield, stretch | % | printed | 100 | 100 | 100 | model, parameters from block runs on the extracted core |

## Lock range and LO drive

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| one-sided lock range at the trimmed code, bisection (MHz) | 11.39 | 8.06 | 13.06 | `make lockrange`, commit bed3dc0, extracted core |
| one-sided lock range at the .ac code nearest 2.42 GHz, model (MHz) | 11.46 | 8.50 | 12.38 | model bench, local CI run of commit beab26a |
| trim code, residual (MHz) | 25, +0.19 | 21, -1.12 | 29, +1.65 | lock bench, local CI run of commit beab26a |
| LO swing, smallest of the four outputs (V peak-to-peak) | 1.37 | 1.28 | 1.22 | lock bench, local CI run of commit beab26a |
| I over Q amplitude | 1.002 | 0.990 | 1.072 | lock bench, local CI run of commit beab26a |
| supply current, locked at 2.42 GHz (mA) | 6.87 | 6.01 | 7.58 | lock bench, local CI run of commit beab26a |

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
