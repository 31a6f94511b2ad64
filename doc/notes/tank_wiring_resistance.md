# The drawn tank's wiring resistance

Every row of the macro and of both drawn cells runs the core and the bank as Magic extracts them by default, with capacitance only. The kit's MOS models hold no channel resistance and that extraction holds no wire resistance, so no bench sees what the wiring between a tank pin and its devices costs. Every row passed on those netlists (the CI run of commit c60e240; the local CI run of commit ba52876 gave the same datasheet table, row for row).

## Run

`sh bench/unit/tank_wiring.sh` (outside CI, about 9 minutes of one core) copies the two layouts, their schematics' netlists and their configurations into a project root of its own under `build/unit/tank_wiring/`, adds `parasitics = "rc"` to each cell, and runs `signoff extract` there, so `build/extracted` keeps the capacitance-only netlists. The resistance extraction of ilo_core holds 17,861 resistors and that of trim_bank 10,859, at Magic's nominal sheet resistance with no temperature coefficient, so only tt is run. `bench/unit/tank_wiring.sp` then drives the tank pins through 1 F, 0.5 V ac on tank_p and -0.5 V on tank_n about vdd, and takes half the difference of the two pins' currents as the differential admittance:

- the core alone with en low (pair off), at 2.42 GHz, each pin biased at vdd through 1 H;
- the whole tank with en on: core and bank, the lumped inductor, the bias cell from its 50 µA pin and the tank buffer as load, swept from 1.8 to 3.6 GHz in 5 MHz steps at the operating point; the resonance is where the susceptance crosses zero, and the net conductance there must be negative for the oscillator to start.

Layout of commit ba52876, tt:

| Netlist | Core alone at 2.42 GHz: G (µS), C (fF), Q | Code 0: resonance (GHz), net G (mS) | Code 25 | Code 63 |
|---|---|---|---|---|
| capacitance-only | 7.3, 770, 1600 | 2.547, -2.54 | 2.409, -2.35 | 2.241, -2.07 |
| with resistance | 3354, 483, 2.2 | 3.041, +3.74 | 2.793, +3.86 | 2.523, +4.19 |

The capacitance-only column agrees with the benches: code 0 resonates within 5 MHz of tune_top's 2.5417 GHz and code 25 within 10 MHz of the trim's 2.41884 GHz, which the benches read with the rest of the macro attached.

## Failure

With its wiring's resistance the core alone loses 3.35 mS differentially at 2.42 GHz, twice the inductor's 1.64 mS (Q = 10), and a third of its capacitance no longer reaches the pins. The whole tank's net conductance turns from about -2.3 mS to about +3.9 mS, so the pair no longer makes up the losses at any code run, and the resonance moves 280 to 490 MHz up, out of the band. In silicon the drawn oscillator would not start. The fixed capacitor's channel loss (doc/notes/mos_capacitor_channel.md) is in neither netlist and would add to the loss.

Cause: the tank's current runs through narrow wiring. The plan's design review of the drawn core traced it to the core's tank_n fixed capacitor, strapped only to the right metal3 trunk while the port sits on the left one, the two joined by one metal2 bar 0.32 µm wide and about 99 µm long, and to the bank's tank buses and switch-node routes; the same wiring carries far more rms current than the kit's tech LEF allows at 90 C. This note's run did not separate the loss by path.

## Fix

Not made. The core and bank are to be redrawn with the tank on wide metal that reaches every device of its node from both sides, extracted with resistance, and every row judged on a reduction of that extraction that keeps the resistance of the tank paths and switch nodes. Until then the item stands in signoff/pending, and the README and datasheet say that the rows hold no wiring resistance.
