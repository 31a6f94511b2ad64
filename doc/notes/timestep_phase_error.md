# Locked phase moved with the time step

A lock run at 2.484 GHz and tt read a phase drift of 0.92 degrees over its last 200 ns, just inside the 1 degree rule. Averaged over each reference period, the phase sat at 151.4 degrees and then jumped by 0.6 degrees at 290 ns, settling with the loop's own 8 ns time constant. Nothing in the bias or the bank moved at that time, and a run with reltol = 1e-4 gave the same jump.

With the largest time step cut from 4 ps to 2 ps, the phase sat at 150.0 degrees throughout and the drift read 0.013 degrees. At 4 ps, about 1/100 of the LO period, the integration error is worth about 1.5 degrees of LO phase, and it moves when ngspice changes its step pattern.

Fix: every transient of the macro that is measured for frequency or phase runs with a 2 ps largest step. A 400 ns lock run takes about 1.6 times as long.

All figures here are from the schematic: the lock deck that `signoff sim` wrote at tt and 2.484 GHz (commit 5583dd5), run again directly in ngspice with each change.
