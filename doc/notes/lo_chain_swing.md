# LO buffers did not limit

Each LO buffer was a single resistively loaded pair (nfet_01v8_lvt, W = 30, 1.35 mA, 950 Ohm). It got about 0.12 V per side on its gates and did not switch, so its outputs followed the drive. The lock bench of the CI run of commit 11d6212 read 0.83 (tt), 0.89 (ss_cold) and 0.60 V (ff_hot) as the smallest of the four outputs, where we budget at least 1 V peak-to-peak at every corner.

## Cause

The drive is fixed ahead of the LO buffers. The tank buffer gives about 0.24 V per side and cannot give more, because its gates sit at its drain common mode: a larger output swing takes its pair into triode and adds the third harmonic that bends the I/Q phase (`lo_chain_harmonics.md`). The polyphase passes 0.707 of it at its pole, and the LO gates and the wire estimates take it down to about 0.13 V per side.

A single pair cannot switch 1.35 mA on that. A wider pair needs less drive but loads the polyphase in proportion, and a narrower one the reverse. The same holds with a stage added: in a sweep of `bench/unit/lo_chain.sp` at ff, 1.62 V, 105 C on an earlier sizing with the currents held, the smallest swing fell from 0.95 to 0.88 V as the pre-amplifier grew from 12 to 36 um, and from 0.95 to 0.78 V as the output pair grew from 16 to 45 um. Neither stage gains from width, so more swing costs current.

## Fix

Each LO buffer now has a pre-amplifier ahead of its output pair.

| Stage | Pair (nfet_01v8_lvt) | Tail | Load | Input |
|---|---|---|---|---|
| pre-amplifier | W = 12, nf = 4 | 0.5 mA | 2.5 kOhm | 0.5 pF from the polyphase |
| output | W = 16, nf = 4 | 1.3 mA | 1.6 kOhm | 0.5 pF from the pre-amplifier |

The pre-amplifier gains about 2.5 at 2.42 GHz and does not limit. The output pair then gets about 0.45 to 0.85 V peak-to-peak per side on its gates and switches. Its load gives about twice the 1 V we need, in res_high_po of 1.41 um for less capacitance, so the off side still comes near vdd within a half period at res low.

Each stage biases its gates from its own drains through 50 kOhm, as the single stage did. The coupling capacitors between the stages let the output gates sit below the pre-amplifier's drains (0.94 against 1.20 V at tt), which leaves room for the output pair's tail, and the output stage's own loop still holds the duty cycle. Both pairs keep their 6 fF neutralizing capacitors.

The tank buffer and the polyphase are unchanged, and so is the tank's load: the deck reads 14.18 fF into each tank node at tt with either LO buffer, and the two differ by at most 0.03 fF at the other corners and crossings.

Note that the output pair leaves its mirror only 85 mV at ss_cold (0.11 V at ss, 1.62 V, 105 C), so its tail current falls there (1.36 against 1.56 mA per buffer at tt) and the supply sets the swing. The pre-amplifier's mirror keeps 0.19 V.

## The unit deck

Two changes to `bench/unit/lo_chain.sp` make it read closer to the macro, and both lower the old buffer's figures:

- The nbuf stand-in was a W = 4 diode at 40 uA, which read the tails about 20% low through the narrow-width effect of the W = 1 mirror units. It is now the bias cell's own W = 1 unit at 10 uA.
- The wire estimates of `spice/fennel_lock.spice` on the tank buffer's and the polyphase's outputs were missing.

`bench/unit/lo_chain_corners.sh` runs the deck at the three corners and at the crossings of supply, temperature and the res and cap corners, or at the kit's mismatch sections with a seed, one ngspice run at a time, after `make netlists`.

## Results

All figures in this section are from the netlists of commit ce35bd1, whose LO buffer later commits change in comments only. The deck figures are from the schematic, `bench/unit/lo_chain_corners.sh` with the tank driven at 0.38 V per side, against the single-stage buffer of commit 3f6b361 in the same deck. The swing is the smallest of the four outputs, and the I/Q phase is taken from rising crossings as the quad bench takes it.

| Corner | Swing before (V pp) | Swing after (V pp) | I/Q phase before (deg) | I/Q phase after (deg) | Current per LO buffer after (mA) |
|---|---|---|---|---|---|
| tt | 0.78 | 1.36 | 88.08 | 88.58 | 1.56 |
| ss_cold | 0.90 | 1.28 | 88.28 | 89.17 | 1.36 |
| ff_hot | 0.49 | 1.17 | 88.25 | 89.17 | 1.71 |
| ss, 1.62 V, 105 C, res and cap high | 0.67 | 1.14 | 89.77 | 91.40 | 1.25 |
| ff, 1.98 V, -40 C, res and cap low | 0.61 | 1.35 | 86.84 | 88.38 | 1.72 |
| ff, 1.62 V, 105 C, res and cap low | 0.45 | 1.05 | 88.24 | 89.27 | 1.51 |
| ss, 1.62 V, -40 C, res and cap low | 0.62 | 1.26 | 86.90 | 87.68 | 1.53 |
| ff, 1.98 V, 105 C, res and cap high | 0.67 | 1.32 | 89.03 | 89.52 | 1.58 |

The single-stage buffer took 1.28 mA at tt in the same deck. The I/Q phase from rising and falling crossings together agrees with the rising crossings within 0.12 degree in every case, so the duty cycle stays at 50%. The worst phase error over the cases fell from 3.2 to 2.3 degrees. The I/Q amplitude split of the polyphase off its pole no longer reaches the outputs.

With mismatch (the kit's tt_mm section, seeds 1 to 30) the deck reads an I/Q phase of 88.51 degrees with a sigma of 0.41 degree, against 88.09 and 0.37 degree for the single-stage buffer.

On the whole macro we ran `signoff sim signoff/fennel_lock.toml lock --corner C --at lo_ghz=2.42` at the three corners, with the extracted core and the bank's schematic. The `--at` keeps the run to the 2.42 GHz row. The figures before are from the CI run of commit 11d6212.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| trim code | 25 | 25 | 20 | 20 | 29 | 29 |
| lo_swing_v (V pp) | 0.83 | 1.37 | 0.89 | 1.28 | 0.60 | 1.28 |
| idd_ma (mA) | 6.32 | 6.88 | 5.69 | 6.01 | 6.83 | 7.58 |
| lock_ns (ns) | 44.9 | 42.0 | 46.6 | 45.8 | 47.7 | 44.8 |
| spur_dbc (dBc) | -38.2 | -50.4 | -36.2 | -38.0 | -33.1 | -41.8 |

The supply current at tt stays under the specification's 7.5 mA. It exceeds the plan's total of 6.4 mA, and the LO buffers take about 0.3 mA more each out of its 1.1 mA reserve. The limiting outputs carry no amplitude modulation, so the reference spur reads lower. The lock bench's amplitude rule now also sees a limited output.

`signoff sim signoff/fennel_lock.toml quad --corner C --samples 0` (no mismatch) reads a smaller quadrature error at every corner. The figures before come from the same bench with the single-stage buffer's netlist in place of the new one (`-D netlists=` a folder holding it).

| Corner | Code | Error before (deg) | Error after (deg) |
|---|---|---|---|
| tt | 22 | -2.03 | -1.57 |
| ss_cold | 17 | -1.90 | -0.36 |
| ff_hot | 27 | -1.86 | -1.53 |

quad was not run with mismatch on the macro.
