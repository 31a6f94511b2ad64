# Offsets read as quadrature error

Mismatch runs of `bench/unit/lo_chain.sp` at tt (tt_mm section) first gave a spread of about 2.7 degrees (one sigma) in the I/Q phase taken from rising zero crossings, where the quadrature budget allows 1 degree.

Two offsets caused it:

- The tank buffer's output offset reached the I path only. The R branch of the polyphase passes DC to ip and in, while the C branch blocks it from qp and qn, so the offset moved the I crossings alone.
- The LO pair's offset (3.8 mV sigma for the W = 30 lvt pair) against about 0.25 V of differential input moves rising edges one way and falling edges the other. This is a duty-cycle error, and the mean of the rising and falling crossings stayed within 0.17 degrees sigma, but the quad bench takes rising crossings only.

Fix: the tank buffer's outputs go through 0.35 pF and sit at vcm on 20 kOhm, which took the spread to 1.3 degrees. Each LO buffer then AC-couples its inputs (0.5 pF) and biases each gate from the opposite output through 50 kOhm. This DC loop holds the output duty cycle at 50%, so rising crossings agree with the pulse centres.

| Corner (mismatch section) | Samples | Rising crossings, mean and sigma | Rising and falling, mean and sigma |
|---|---|---|---|
| tt_mm | 16 | 87.96, 0.34 deg | 87.99, 0.15 deg |
| ss_mm, 1.62 V, -40 C | 12 | 87.40, 0.31 deg | 87.51, 0.15 deg |
| ff_mm, 1.98 V, 105 C | 12 | 88.29, 0.34 deg | 88.44, 0.10 deg |

The polyphase alone contributes 0.13 degrees sigma.

The LO buffer now has two stages (`lo_chain_swing.md`), and each keeps this coupling and loop. Over 30 samples of the kit's tt_mm section the deck reads 88.51 degrees with a sigma of 0.41 degree from rising crossings, and 0.34 degree from rising and falling.

All figures here are from the schematic, in `bench/unit/lo_chain.sp` run directly in ngspice, outside signoff.
