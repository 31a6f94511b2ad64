# Limiting tank buffer bent the I/Q phase

The first cut of the tank buffer took nearly the whole tank swing on its gates (0.29 V per side through 100 fF) and switched hard. It gave 0.28 V per side into the polyphase, but `bench/unit/lo_chain.sp` read an I/Q phase of 81 degrees at the LO outputs at tt, and 76.5 degrees at the polyphase outputs. With the tank drive cut to 0.05 V per side the same chain read 89.9 degrees.

The RC-CR stage holds 90 degrees for the fundamental only. The low-pass I branch suppresses the third harmonic of a clipped sine and the high-pass Q branch passes it, so the zero crossings of I and Q move in opposite directions. At the LO outputs each percent of third harmonic costs about 0.4 degrees.

Fix: a 24 fF coupling capacitor into about 33 fF of gate passes 40% of the tank swing, which keeps the pair out of hard limiting. The outputs still reach 0.26 V per side at tt with 4.7% third harmonic, and the systematic error is -1.6 to -2.6 degrees over the corners with a pure sine on the tank nodes. The tank's own harmonics add to this in the macro.

All figures here are from the schematic, in `bench/unit/lo_chain.sp` run directly in ngspice, outside signoff.
