# Trim bank switch-node bias

Every switch node of the bank (a0..a5 on the tank_p side, b0..b5 on the tank_n side) is pulled to vss by a pull-down while its bit is high, and held on a quiet rail, vbias, through res_high_po while its bit is low. Bit k's node has 300 kΩ / 2^k to vbias (9.4 kΩ on the MSB node). vbias is the source of a diode-connected nfet_01v8 (W = 20 µm, L = 0.5 µm) from vdd. Its body sits on vss, so body effect keeps the source well below vdd, and a 112 kΩ bleed to vss keeps it out of weak inversion when no bit is high.

| Figure (schematic, `signoff sim signoff/trim_bank.toml bank --schematic --samples 0`) | tt | ss_cold | ff_hot |
|---|---|---|---|
| vbias over codes 0 to 62 (V) | 0.79 to 1.01 | 0.63 to 0.81 | 0.94 to 1.21 |
| window 0.5 V to vdd - 0.4 V | 0.5 to 1.4 | 0.5 to 1.22 | 0.5 to 1.58 |

The high bits' resistors draw about 3 µA a unit and side into their pull-downs, at most about 0.35 mA at code 62, which the diode carries with a drop of a few hundred millivolts. At the trimmed code (about 28 at tt) the bank draws about 0.2 mA from vdd.

The off bank's conductance across the tank at 2.42 GHz, code 0, is printed by tune as bank_g0_us: 71.5 µS at tt, 71.0 µS at ss_cold and 72.8 µS at ff_hot (schematic, `signoff sim signoff/fennel_lock.toml tune --corner C --samples 0`), under 5% of the tank's 1.64 mS.

## Bias lines against the bit weighting

With one resistor a bit, the first resistive bias put the kit model's poly capacitance (half of the body at each end, about 6 fF for the LSB's 300 kΩ) on the LSB's node. The LSB then tuned less than its share, and every major carry stepped by the missing part. `tune` at tt gave 4.7 MHz for the LSB step and 8.9 MHz at 7 to 8 and 15 to 16 (schematic).

In silicon the line is distributed, and a line longer than about 44 kΩ looks like about 1.1 fF and 17 µS at 2.42 GHz from its end, whatever its length. We therefore draw and simulate bits 0 to 2 as chains of 37.5 kΩ segments, which puts the model's capacitance along the line. That gave 8.3 MHz at 7 to 8 at ss_cold (schematic), because bits 0 to 2 still carry the line's share on their nodes while the upper bits' short resistors do not.

Fix: the switches of bits 1 to 5 are wider than the LSB's 3 µm (3.5, 3.8 and 4 µm a unit), so that their junctions add about the same load a unit as the LSB's bias line. The wider switches also lower the on resistance of the upper bits.

| Row (schematic, `signoff sim signoff/fennel_lock.toml tune --corner C --samples 0`) | tt | ss_cold | ff_hot |
|---|---|---|---|
| tune_top (GHz) | 2.5625 | 2.5465 | 2.5786 |
| tune_bottom (GHz) | 2.2607 | 2.1952 | 2.3233 |
| tune_step (MHz) | 6.03 | 7.16 | 5.02 |
| tune_monotonic (MHz) | 3.81 | 4.31 | 3.31 |

Code 0 sits higher than before (2.560, 2.548 and 2.570 GHz), because the off nodes now rest near 1 V, which shrinks the junction capacitance under the off units.

## Gate oxide of the bank's devices

With minimum pull-downs (0.42/0.15 µm a unit) an on node rested only about 9 mV above vss, and the tank's swing coupled through the switch moved it by about ±25 mV. At ff_hot, code 63, the node reached -18 mV, which put 1.998 V across the gate oxide of the switch and pull-down, whose gates sit on the 1.98 V trim pins (30 ns transient from the tune_tran deck, schematic). The pull-downs are now 0.42/1 µm a unit, so the bias current lifts an on node to 1 to 68 mV and it never falls below vss (150 ns transient at ff_hot, code 63, schematic). An off node peaks near 1.5 V with its gates at vss.

tune_tran prints the largest gate-to-drain or gate-to-source voltage of the bank's 1.8 V devices from en to the end of both runs as bank_vgd_max_v. Before en, the fixture's operating point holds en at its dc value (vdd) while the transient starts it at 0 V, so the tail current stops at once and the inductor throws the tank to about 4.2 V at ff_hot in the first nanosecond of the code-63 run, which no device of the macro sees in a real power-up.

| Figure (schematic, `signoff sim signoff/fennel_lock.toml tune_tran --corner C --samples 0`) | tt | ff_hot |
|---|---|---|
| bank_vgd_max_v (V) | 1.807 | 1.980 |
| startup (ns) | 10.5 | 13.0 |
| tune_tran_top (GHz) | 2.570 | 2.584 |
| tune_tran_bottom (GHz) | 2.265 | 2.327 |

At ff_hot the largest figure is the pull-downs' gate-to-source voltage, the trim pin itself at 1.98 V. The switch nodes give at most 1.9786 V.
