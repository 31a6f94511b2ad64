# Limiting tank buffer bent the I/Q phase

The first cut of the tank buffer took nearly the whole tank swing on its gates (0.29 V per side through 100 fF) and switched hard. It gave 0.28 V per side into the polyphase, but `bench/unit/lo_chain.sp` read an I/Q phase of 81 degrees at the LO outputs at tt, and 76.5 degrees at the polyphase outputs. With the tank drive cut to 0.05 V per side the same chain read 89.9 degrees.

The RC-CR stage holds 90 degrees for the fundamental only. The low-pass I branch suppresses the third harmonic of a clipped sine and the high-pass Q branch passes it, so the zero crossings of I and Q move in opposite directions. At the LO outputs each percent of third harmonic costs about 0.4 degrees.

Fix: a 24 fF coupling capacitor into about 33 fF of gate passes 40% of the tank swing, which keeps the pair out of hard limiting. The outputs still reach 0.26 V per side at tt with 4.7% third harmonic, and the systematic error is -1.6 to -2.6 degrees over the corners with a pure sine on the tank nodes. The tank's own harmonics add to this in the macro.

All figures here are from the schematic, in `bench/unit/lo_chain.sp` run directly in ngspice, outside signoff.

## Coupling cut to 15.5 fF

With the two-stage LO buffer in place, the tank buffer no longer needs 40% of the tank swing, because the limiting output pair restores the LO swing. The coupling capacitors were cut from 3.3 to 2.6 um square (24 to 15.5 fF), which passes about a third of the tank swing and puts 10.5 fF on each tank node instead of 14 fF.

`bench/unit/lo_chain.sp` with a pure sine on the tank (schematic, run directly in ngspice, commit 52716c9 with the netlist edited):

| Coupling | I/Q phase tt (deg) | ss_cold | ff_hot | smallest LO swing at ff_hot (V pp) |
|---|---|---|---|---|
| 3.3 um, 24 fF | 88.60 | 89.24 | 89.15 | 1.17 |
| 2.8 um | 89.29 | 90.04 | 89.69 | 1.11 |
| 2.7 um | 89.41 | 90.19 | 89.79 | 1.09 |
| 2.6 um, 15.5 fF | 89.51 | 90.32 | 89.87 | 1.07 |
| 2.4 um | 89.67 | 90.55 | 90.03 | 1.03 |

In the macro, quad without mismatch (`signoff sim signoff/fennel_lock.toml quad --corner C --samples 0`, extracted core, schematic bank, the circuit of commit bc0a51f) read errors of -0.61 (tt), +0.54 (ss_cold) and -0.74 degrees (ff_hot) with 2.6 um, against means of -1.61, -0.48 and -1.55 degrees over 30 samples with 3.3 um in the CI run of commit 7bb052f. The 2.4 um size would centre the error better at tt, but leaves the ff_hot swing too close to 1 V.

In the local CI run of commit beab26a, quad read means of -0.65 (tt), +0.46 (ss_cold) and -0.76 degrees (ff_hot) over 30 samples each, within the plan's 1 degree, and the lock bench read the smallest LO swing at 1.37, 1.28 and 1.22 V peak-to-peak.
