# .ac resonance taken with the oscillator off

The first `tune` runs agreed too well with a passive tank. The en source was a PWL that starts at 0 V, and .op and .ac take a PWL source's value at time zero, so the pair and its tail were off during the .ac sweep.

Fix: `ven` carries `dc {vdd}` beside its PWL. The .ac sweep now sees the running pair's capacitance, and code 0 by .ac agrees with the transient within about 3 MHz.

All figures here are from the schematic, by `signoff sim` of `tune` and `tune_tran` at tt with stand-in netlists for the LO path.
