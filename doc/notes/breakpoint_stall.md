# Lock runs that never finished

Some long transients of the macro ran for hours where their neighbours took ten minutes: a re-lock run 5 MHz above the harmonic at k = 0, and a lock-range point 11.667 MHz below it at tt. They were first put down to a loaded machine (`doc/notes/wrapper_time_out.md`). The re-lock deck, run again alone with its progress printed, went from 0 to 76.6 ns in about a minute and then advanced by 10 fs in the next three minutes.

Cause: two breakpoints 20 fs apart. The tank's noise current took a new sample every 50 ps, and every sample is a breakpoint. The reference at 2.42325 GHz / 7 ends a falling edge at 76.60002 ns, next to the sample at 76.60000 ns. ngspice's step control then creeps between the two and never recovers. It aborts only when the step falls below its minimum, which this never does. `.option minbreak=1e-12` did not help. Removing the noise source, or moving its grid by 7 ps, took the same deck past the point. The chance of such a pair is small for one edge, but a 500 ns record has about 700 reference edges.

Fix: the noise samples fall on a grid of t_ref/58 that starts half a sample late (`bench/fixture.spice`), so each reference edge lies 25 ps from the nearest sample. The re-lock's reference delays of k/56 of a reference period keep every edge at least 12 ps from a sample. The same deck then ran through its 520 ns without a stall.

The stalled deck is `relock_above_k0` of `make relock` at tt, code 25, extracted core at commit 7c94ba1, run by hand outside signoff.
