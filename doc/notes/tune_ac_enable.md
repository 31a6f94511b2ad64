# .ac resonance taken with the oscillator off

The first `tune` runs agreed too well with a passive tank. The en source was a PWL that starts at 0 V, and .op and .ac take a PWL source's value at time zero, so the pair and its tail were off during the .ac sweep.

Fix: `ven` carries `dc {vdd}` beside its PWL. The .ac sweep now sees the running pair's capacitance, and code 0 by .ac then agreed with the transient within about 3 MHz. That transient ran with a 10 ps largest step. With the 2 ps step that every transient now uses, the CI run of commit 33e7253 read code 0 at 2.569 GHz by transient against 2.560 GHz by .ac at tt, and code 63 at 2.265 against 2.261 GHz.

All figures here are from the schematic. The first ones come from `signoff sim` of `tune` and `tune_tran` at tt with stand-in netlists for the LO path, the last from the CI run named above.
