# Slow amplitude settling after enable

The first trim runs failed with "the amplitude settles at 58 ns, too late". The tank amplitude overshot to 0.85 V and decayed to 0.58 V with a time constant near 12 ns. When en closes the tail switch, the 400 um tail mirror leaves triode for saturation, and the change in its channel charge kicks ntail up by 75 to 100 mV. The ntail reference diode then needs C/gm, several ns per e-fold, to pull the tail gate back.

A five times stronger ntail branch (100 uA) settled the amplitude within 20 ns in a trial with an ideal bias, but it does not fit the 0.15 mA bias budget, so the bias cell's ntail branch carries 30 uA. With it the tank amplitude is within 1% of final at 51 ns into the run at tt (enable at 5 ns) and at 53.5 to 57 ns at ff_hot, where the trim failed again with its 70 ns record.

Fix for now: the trim's record is 100 ns, which leaves the 20 ns frequency window after settling at every corner. The kick itself stays. Keeping the tail mirror out of triode while en is low, or a lower-impedance ntail branch within the budget, would remove it.

All figures here are from the schematic. The first figures come from trim runs with a stand-in bias of ideal current sources, the 53.5 ns from the first whole `signoff run` (commit 5583dd5), and the 51 to 57 ns from the CI run of commit 33e7253.
