# Injection strength and lock range

The first cut locked far outside the 5 MHz detuning rows, at ff_hot with the tank 13.5 MHz above and 9.8 MHz below the harmonic, and its reference spur grew with the residual. We want the one-sided lock range at 7 to 10 MHz at every corner, so that the 5 MHz rows keep their margin while the spur stays low.

The detune bench now prints an estimate of the one-sided lock range from its two locked phases. Adler's equation holds the locked phase at asin(df/f_L), so the runs with the harmonic 5 MHz above and below the free-running frequency lie 2 asin(5 MHz/f_L) apart. tests/test_measure.py checks the estimate on Adler-integrated waveforms at 6, 8 and 12 MHz.

| Injector reference | Core and bank | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| 10 µA | repaired core, first-cut bank | 9.43 | 9.05 | about 9.9 | `signoff sim signoff/fennel_lock.toml detune --samples 0` (schematic) |
| 9 µA | repaired core and bank | 9.19 | 8.83 | 9.73 | the same (schematic) |

Figures are in MHz. The repaired core alone brought the range into the window, because its fixed capacitor no longer loads the tank with the first cut's lumped loss. The higher tank Q narrows the range for the same injected current. At 10 µA the ff_hot runs printed no lock time: both phases crept by about 1.1 degrees over the last 200 ns, the same way on both sides, so the estimate there is read from the phases at 300 ns. That run still had the first-cut bank, whose off switch nodes floated, and we did not look further. With the repaired bank and 9 µA both ff_hot runs lock with a drift under 0.05 degree.

Fix: the injector's reference branch carries 9 µA (two 4.5 µm PMOS units against the 5 µm diode), for 1.26 mA from the injector source by the mirror ratio. Each pulse kicks ninj through the source's overlap and wiring, so the source peaks at about 3.3 mA at tt in transient (doc/notes/adler_model.md). The CI run's detune bench prints the range at every corner on the extracted core (README).
