# Reference spur at the limit at ff_hot

With the injector source at 180 units (1.8 mA peak), the first whole-corner lock runs met spur_ref with -28.9 dBc at tt and -30.7 dBc at ss_cold, but only -26.16 dBc at ff_hot against the -26 dBc limit. The injected current is bias-defined, but the tank's loaded Q and the slimmer's pulse are higher at ff_hot, so the lock range there is the largest of the three corners (about 15 MHz by the plan's spur rule), and the spur follows it.

Fix: 140 units (1.4 mA peak). The spur then reads -27.8 (ff_hot), -30.5 (tt) and -32.2 dBc (ss_cold), and the 5 MHz detuning rows still lock at every corner, the slowest in 19.5 ns at ff_hot. The margin at ff_hot is still under the plan's -30 dBc budget.

All figures here are from the schematic. With 1.8 mA, tt and ss_cold come from the first whole `signoff run` (commit 5583dd5) and ff_hot from `signoff sim` of lock and detune at commit 1e9cadb. The 1.4 mA figures come from `signoff sim` of lock and detune at the three corners on the circuit of commit 33e7253, and the CI run of that commit gave the same values.
