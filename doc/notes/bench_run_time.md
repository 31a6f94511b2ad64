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

## Trim from the .ac estimate

The trim was the largest share left: lock, detune and temp_hold trim nine times between them, each time seven transients of 100 ns in a row, about 14 CPU-minutes a trim. The trim now runs the .ac sweep first (`bench/resonance.spice`, under half a minute), runs the code the sweep puts nearest the target, shifts the sweep by the error it finds there, and then runs the predicted code and the next one together. It ends when two neighbouring codes straddle the target, which is where the tester's binary search ends whenever the frequency falls with the code (tune_monotonic), so the code and its free-running frequency are the same. The transient reads 9 to 17 MHz above the .ac, two to four codes, and one measured code is enough to correct it: every trim of the run below took three transients, in two steps. `python3 -m fennel.trim --binary` still runs the tester's own search, and tests/test_trim.py checks that both end on the same code over both orders of error and an uneven bank.

`signoff sim signoff/fennel_lock.toml lock --corner tt` on commit 58ab247 (extracted core, schematic bank) chose codes 25, 38 and 12 for 2.42, 2.36 and 2.484 GHz, with the same free-running frequency at 2.42 GHz (residual +0.19 MHz) and the same lock times (41.2, 34.3 and 47.2 ns) as the CI run of commit beab26a, which had run the binary search.

## Agreement about the model's range

The bisection of model_agreement started from 5 and 15 MHz and took three rounds of four locked runs, 31 minutes after lock and detune had ended. It now starts from the model's own range: the first round runs 0.9 and 1.1 times it on each side, and a second round splits the bracket in three, which leaves 0.76 MHz, about 7% of the range. The bracket's outer ends, 0.8 and 1.33 times the model's range, lie outside the row's 20% on either side, so an edge the search cannot find there fails the row either way. An edge near the model takes eight runs in two rounds instead of twelve in three. The bench prints the error's bounds from the bracket beside its middle, because an edge within 3.3% of the model's range has the model's value as the middle of its bracket.

`signoff sim signoff/fennel_lock.toml agreement --corner tt` on commit 58ab247 (extracted core, schematic bank) bracketed the lower side between 11.08 and 11.84 MHz (model 11.46 MHz), so the error lies between -3.2 and +3.5%. The CI run of commit beab26a, with three rounds, had bracketed it between 11.11 and 11.67 MHz.

## Result

With both changes and the drawn bank, the local CI run of commit c60e240 took 2401 s for `make test` (2270 s for the macro's spec check), against 4117 s in the CI run of commit beab26a. The macro's command benches printed 242 CPU-minutes of `cpu_s` between them (lock 64, agreement 61, detune 55, quad 43, temp_hold 16, model 4), against 413 in that run, and the lock runs took 13 minutes instead of 25. Agreement still ends last, 37 minutes in, so it sets the run's length. All nine trims of the run took three transients. The CI run of commit 7d294b3, the same circuit, took 2701 s for `make test` with the same figures; a by-hand agreement run shared the machine during its first minutes.
