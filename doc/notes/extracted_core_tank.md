# Tank frequency on the extracted core

With the drawn core in the macro, the tank lost about 9% of its frequency. The fixed capacitor had been sized on the schematic with 20 fF of estimated wire load per tank node, and the extracted core puts about 195 fF on each tank node (of which about 95 fF sit in the capacitor blocks' own gate straps), plus the coupling between the two nodes.

| Core | Bank | Code 0 at tt (GHz) | Largest step (MHz) | Run |
|---|---|---|---|---|
| schematic, 48 fingers | schematic | 2.5625 | 6.03 | `signoff sim signoff/fennel_lock.toml tune --corner tt` (schematic) |
| extracted, 48 fingers | extracted | 2.333 | 11.8 | the same with both layout keys (extracted) |
| extracted, 45 fingers | schematic | 2.4875 | 5.52 | the same, core only (extracted core) |
| extracted, 42 fingers | schematic | 2.5575 | 5.98 | the same (extracted core) |
| extracted, 43 fingers | schematic | 2.5335 | 5.82 | the same (extracted core) |

Fix: the fixed capacitor has 43 fingers of 5 µm, four times, per node, and the estimated tank wire load in spice/fennel_lock.spice is down to 10 fF for the routes between the cells. We chose 43 rather than 42 because the schematic had missed tune_bottom with slow transistors and low capacitors (2.3337 GHz, `signoff sim` of a scratch configuration with that corner), which needs the whole band about 0.5% lower.

With 43 fingers (extracted core, schematic bank, `signoff sim ... tune --corner C --samples 0` on the tree of commit 7601b08; the CI run of commit 11d6212 read the same at the three locked corners):

| Corner | Code 0 (GHz) | Code 63 (GHz) | Largest step (MHz) | Smallest step (MHz) |
|---|---|---|---|---|
| tt | 2.5335 | 2.2411 | 5.82 | 3.71 |
| ss_cold | 2.5331 | 2.1871 | 7.04 | 4.26 |
| ff_hot | 2.5325 | 2.2897 | 4.76 | 3.16 |
| ss, 1.62 V, -40 C, res and cap low | 2.5453 | 2.3112 | 4.56 | 3.08 |
| ff, 1.98 V, 105 C, res and cap high | 2.5234 | 2.1688 | 7.25 | 4.32 |
| ff, 1.98 V, -40 C | 2.5276 | 2.2857 | 4.74 | 3.15 |

Code 0 keeps 3.4 MHz above 2.52 GHz when fast transistors meet high capacitors, the thinnest margin of the band.

The fourth bank layout stayed out of the macro, because its extracted wiring loaded the low bits' switch nodes more, relative to their units, than the high bits', and the largest step at tt grew to 11.8 MHz. The fifth layout went in, with the fixed capacitor cut to 39 fingers of 4.95 µm for its 160 fF at code 0, and with it the crossing of fast transistors and high capacitors lost the margin above: code 0 reads 2.5119 GHz there (doc/notes/trim_bank_layout.md, README, Crossed corners).

The crossings of passives against transistors then needed more range than the fifth layout's bank gave. Its units went from 2.19 to 2.37 µm wide (bit 0 2.48 µm) and the fixed capacitor's fingers from 4.95 to 4.86 µm, and code 0 reads 2.5246 GHz with fast transistors and high capacitors at 1.98 V and 105 C, 4.6 MHz above the row (doc/notes/crossing_tuning_band.md).
