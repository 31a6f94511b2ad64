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

ROWS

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
