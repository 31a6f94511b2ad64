# Slow amplitude settling after enable

The first trim runs failed with "the amplitude settles at 58 ns, too late". The tank amplitude overshot to 0.85 V and decayed to 0.58 V with a time constant near 12 ns. When en closes the tail switch, the 400 um tail mirror leaves triode for saturation, and the change in its channel charge kicked ntail up by 100 mV. A 20 uA reference diode then needed about 15 ns to pull the 3.4 pF of tail gate back.

Fix: the ntail branch carries 100 uA in a diode five times wider. Its gm is five times higher, so the kick is gone within a few ns and the amplitude settles within 1% by about 20 ns after enable.
