# Locked record cut to 300 ns

To save CI time the locked runs of lock, detune and temp_hold were cut from 400 to 300 ns. In the CI run of commit 7bb052f, detune at ss_cold then printed no lock time 5 MHz below the free-running frequency: the phase fitted over the last 200 ns moved by 1.09 degrees, against the rule's 1 degree, and the bench failed detune_below.

The run was locked. Averaged over each reference period, the I output's phase against the harmonic went from -25.0 degrees at 110 ns to -26.5 degrees at 284 ns, and each step was smaller than the last (0.59, 0.32, 0.18 and 0.11 degrees per 17 ns up to 180 ns, then 0.03). A 300 ns record puts the drift window at 100 to 300 ns, where this tail is still worth a degree. From 200 ns on it is worth about 0.4 degree.

Fix: the locked runs record 400 ns again (`fennel/locking.py`), as in the CI run of commit 11d6212, where the same case locked in 54.9 ns. The drift rule stays as it is, because it is what tells a slow slip near the edge of the lock range from a lock.
