# Sign-off run time

The CI run of commit 11d6212 took about 109 minutes against the 60 we allow, and the lock, detune and quad benches alone used over 350 CPU-minutes. A locked transient of the whole macro on the extracted core costs about 1.2 s of CPU per ns, so the time went where the benches simulated most nanoseconds:

- The trim searched the six bits by transient, 6 to 8 runs of 100 ns before every lock, and lock, detune and temp_hold trim five times between them at each corner.
- Each locked run records 400 ns.
- The tank's noise current took a new sample every 20 ps. Every sample is a breakpoint, and about 13,000 of the 33,000 points of a 50 ns run were the short steps after one.
- quad ran a 121-point .ac sweep over 64 codes and a 40 ns transient with a 2 ps step for each of its 90 samples.

Fixes:

- The noise current comes in 50 ps samples over 10 GHz, and its hold is down by 0.2 dB at 2.4 GHz. A 50 ns free-running run at tt went from 32,749 to 28,233 points and from 60 to 45 s of CPU.
- The .ac sweep runs 61 points from 2.1 to 2.7 GHz, still 10 MHz apart, which holds every corner's and crossing's tuning range with 100 MHz to spare.
- quad's transient runs with a 4 ps step. I and Q share the tank's integration error, so the phase between them does not move: at tt and code 22 the I/Q lead read 87.967 degrees with a 2 ps step and 87.972 degrees with 4 ps (25 to 40 ns window), in 69 against 34 s of wall time. The frequency read 0.55 MHz lower with 4 ps, which quad does not judge.

Locked runs were cut to 300 ns too, which failed detune at ss_cold and was undone (`doc/notes/lock_record_length.md`). Frequency and lock phase are still measured with the 2 ps step of `doc/notes/timestep_phase_error.md`. The trim keeps its binary search by transient, because that is the production procedure whose code the lock rows take: six bits and one neighbour, 100 ns each, since the amplitude settles to 1% about 50 ns after enable at tt.

The figures are from runs by hand at tt on the extracted core of commit 3f6b361 (`fennel.spicerun.by_hand`), on a machine shared with other runs, so only their ratios carry.
