# Mirror ratios moved with the finger count

The first bias cell took its 5 uA legs from a 50 uA pin diode drawn as one device of ten fingers, with each leg a single finger of the same width. At tt the branches carried about 20% less than intended (24 uA in a 30 uA ntail branch), while the PMOS ratios were exact.

The kit's nfet_01v8 model computes the narrow-width part of its threshold shift from the total W of the instance, while the BSIM bins use the finger width. Two devices with the same finger width but a different nf therefore carry different current per finger. With 2 um fingers at L = 2 and Vgs = 0.8 V (tt) we read 6.84, 6.29 and 7.66 uA per finger at nf = 1, 2 and 10.

Fix: every mirror in bias and pulse_slimmer is built from identical unit instances (the same W, L and nf = 1), and the ratio is set by mult. The model's mismatch term scales with the square root of W times mult, so a mult device still gets the right spread.

The same applies to the consumers of the bias outputs. The L = 0.5 references are all one unit (nfet_01v8, W = 1, L = 0.5, nf = 1, 10 uA), and ntail is a single W = 6, L = 1 finger carrying 30 uA. Currents with the drain at 0.6 V:

| Consumer | Drawn as | tt | ss, 1.62 V, -40 C | ff, 1.98 V, 105 C |
|---|---|---|---|---|
| tail (ntail), 2.0 mA planned | W = 400, L = 1, nf = 40 | 2.01 mA | 1.98 mA | 2.04 mA |
| injector source (ninj), 1.8 mA planned | W = 180, L = 0.5, nf = 18 | 2.23 mA | 2.44 mA | 2.05 mA |
| injector source (ninj) | unit, mult = 180 | 1.73 mA | 1.66 mA | 1.78 mA |
| tank buffer tail (nbuf), 1.3 mA planned | W = 130, L = 0.5, nf = 26 | 1.59 mA | 1.74 mA | 1.47 mA |
| tank buffer tail (nbuf) | unit, mult = 130 | 1.25 mA | 1.20 mA | 1.29 mA |
| LO buffer tail (nbuf), 1.35 mA planned | W = 135, L = 0.5, nf = 27 | 1.65 mA | 1.80 mA | 1.53 mA |

The remaining 4% below plan with the unit comes from the drain voltage (0.6 V against about 0.83 V on the reference diode).

All figures here are from the schematic, in ngspice decks, outside signoff, of the mirrors with their drains at 0.6 V.
