# Channel loss of the MOS capacitors

The first cut's fixed tank capacitor was one nfet_g5v0d10v5 of 30 x 18.9 um per node, with its gate on the tank and its channel at vss. The kit's MOS models are quasi-static (trnqsmod = acnqsmod = 0), so ngspice sees the channel as one lumped node and reads 1.62 pF with a Q of 20 at 2.42 GHz (with the xschem diffusion squares). In silicon the inversion charge must flow in from the two channel ends through the channel's own resistance, which the model never shows. The tank would have run far above the band with its Q set by the capacitor.

## Segmented check

bench/unit/fixed_cap.sp compares the kit's lumped device with its channel drawn as 10 T sections. The nfet_g5v0d10v5 bins start at L = 0.5 um, so a short channel cannot be cut into 10 kit devices. We take the section values from the kit's own device instead, at the same corner and gate bias:

- the channel resistance from the device's drain current at 1 mV, less the diffusion resistance (rsh times nrd) that the model adds at each end and that stays lumped there;
- the gate capacitance from the device at 1 MHz, all of it spread over the sections, overlap included, which is slightly pessimistic;
- the gate poly in series, a twelfth of one finger's resistance (sw_rp1, 48.2 ohm per square) over all fingers, because the kit generator contacts each gate at both ends.

Splitting the old device into 10 or 20 kit devices in series (as a first check did) adds two diffusion ends and two overlaps to every section and reads 0.69 pF with a Q of 5.4, which is an artefact of the split rather than the channel.

## Results

Run `cd bench/unit && ngspice -b fixed_cap.sp`, models from libs.tech/combined as signoff loads them (bench/unit/corners.lib), gate at vdd, 2.42 GHz. All figures are from the schematic sizes.

| Device | Corner | Lumped C (pF) | Lumped Q | Segmented C (pF) | Segmented Q |
|---|---|---|---|---|---|
| first cut, 30 x 18.9 um | tt | 1.622 | 20 | 0.149 | 0.69 |
| first cut, 30 x 18.9 um | ss_cold | 1.623 | 20 | 0.157 | 0.70 |
| first cut, 30 x 18.9 um | ff_hot | 1.621 | 20 | 0.134 | 0.66 |
| earlier sizing, 4 x 48 fingers of 5 x 0.5 um | tt | 1.623 | 652 | 1.622 | 67 |
| earlier sizing, 4 x 48 fingers of 5 x 0.5 um | ss_cold | 1.598 | 662 | 1.597 | 64 |
| earlier sizing, 4 x 48 fingers of 5 x 0.5 um | ff_hot | 1.650 | 642 | 1.649 | 67 |

Over the tank swing at ss_cold (gate from 1.22 to 2.02 V) the earlier sizing reads 1.586 to 1.604 pF segmented, with a Q of 38 at the lowest gate voltage and 75 at the highest.

The core then had 39 fingers of 4.95 um a row, because the drawn core and bank add their wiring to the tank, and now 39 fingers of 4.86 um, since the bank's units were widened for the crossings of passives against transistors (doc/notes/crossing_tuning_band.md). `bench/unit/fixed_cap.cir` holds the sizes drawn now, and the same run on commit 66d6662 gives (schematic sizes, gate at vdd, 2.42 GHz):

| Device | Corner | Lumped C (pF) | Lumped Q | Segmented C (pF) | Segmented Q |
|---|---|---|---|---|---|
| drawn, 4 x 39 fingers of 4.86 x 0.5 um | tt | 1.281 | 653 | 1.281 | 68 |
| drawn, 4 x 39 fingers of 4.86 x 0.5 um | ss_cold | 1.262 | 663 | 1.261 | 65 |
| drawn, 4 x 39 fingers of 4.86 x 0.5 um | ff_hot | 1.303 | 643 | 1.302 | 68 |

Over the tank swing at ss_cold it reads 1.252 to 1.266 pF segmented, with a Q of 38.5 at the lowest gate voltage and 77 at the highest. At 4.95 um it had read 1.305, 1.285 and 1.327 pF with a Q of 67, 64 and 67.

The channel's loss grows with L squared, so the fix is the shortest thick-oxide channel, 0.5 um, with 960 um of width per node. Without the gate poly the channel alone gives a Q of 102 at tt, so the fingers are kept to 5 um. A MIM fixed part would move with the cap corners by about 20% and push the end codes out of the tuning rows.

## Tank buffer vcm bypass

The vcm bypass (nfet_01v8, W = 20 um, L = 3.5 um, gate at vcm, taken as vdd - 0.6 V) fails the same check: 0.54 pF lumped but 0.33 pF with a Q of 1.4 segmented at tt, 0.32 pF and 1.35 at ss_cold, 0.32 pF and 1.34 at ff_hot. It is now a cap_mim_m3_1 of 16.5 um square, 0.55 pF at tt (0.63 at ss_cold, 0.49 at ff_hot), with no channel and no bias dependence.

## Tuning after the change

With the new capacitor and the injector's cascode (see injector_oxide.md) the tuning rows hold at every corner. Figures from `signoff sim signoff/fennel_lock.toml tune --corner C` and `tune_tran --corner tt`, schematic:

| Corner | Code 0 (GHz) | Code 63 (GHz) | Largest step (MHz) | Smallest step (MHz) |
|---|---|---|---|---|
| tt | 2.559 | 2.261 | 5.68 | 3.96 |
| ss_cold | 2.565 | 2.206 | 7.09 | 4.58 |
| ff_hot | 2.550 | 2.309 | 4.44 | 3.33 |

tune_tran at tt reads 2.570 GHz at code 0, 2.267 GHz at code 63 and a start-up of 8.5 ns.
