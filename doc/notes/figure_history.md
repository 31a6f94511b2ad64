# Earlier figures of the README

The README gives each figure from its latest run. The passages below stood in the README before, with the runs that made them, and are kept here as they were written, under the README section they came from. Each names its commit and view; none was run again for this note.

## Results

The CI run of commit 7d294b3, the same circuit and benches, printed the same values of every row, and so did the local CI run of commit f7057dc (clean clone, empty HOME, 8 cores, nothing else running), which ended in SIGNOFF PASS for all three configurations with all three faults caught, in 1914 s of `.ci/run` and 1911 s of `make test`; its spec check of fennel_lock took 1818 s.

Since the CI run of commit 7bb052f, five changes moved the figures of the results table (the CI run of commit c60e240):

- The macro takes the drawn trim bank, and the core's fixed capacitor went from 43 fingers of 5 µm to 39 of 4.95 µm for it. Code 0 ran 4 to 8 MHz lower and code 63 7 to 10 MHz higher than with the bank's schematic, and the off bank's conductance fell from about 72 to 57 µS (the fifth bank layout, as in commit 744b243; doc/notes/trim_bank_layout.md).
- The bank's units are 2.37 µm wide instead of 2.19 µm (bit 0's 2.48 µm), and the fixed capacitor's fingers 4.86 µm, so that the band holds at the crossings of passives against transistors (Crossed corners). Against the fifth layout, code 0 runs about 12 MHz higher and code 63 12 to 18 MHz lower, the largest step grew by 0.3 to 0.5 MHz to 7.70 MHz at ss_cold, and the off bank's conductance rose by about 3 µS. The trim still chooses codes 25, 20 and 30.
- The tank buffer's coupling capacitors were cut from 24 to 15.5 fF, so the polyphase sees less third harmonic. The mean quadrature error fell from -1.61, -0.48 and -1.55 degrees to within 0.8 degrees at every corner, and the smallest LO swing at ff_hot from 1.28 to 1.22 V, because the two-stage LO buffers restore the swing (doc/notes/lo_chain_harmonics.md).
- The slimmer's ramp sink takes its gate through an RC filter of about 80 kHz, which keeps the delay branch's flicker noise off the pulse centre, so phase_noise_1m is met. The pulse widens by 3 to 5%. An lvt switch shorts the filter while inj_en is low, so after a supply step the sink's gate settles within 1% in 0.2 to 0.34 µs, but in 7.5 to 8.3 µs if inj_en is already high (`bench/unit/slimmer_power_up.sh`, schematic, commit 298d4d1, doc/notes/adler_model.md). The bias-settling figure of tune_tran still loads ndelay with the sink gates of before the filter, so it does not show this (signoff/pending).
- The bank's pull-downs are 2 µm long, which keeps the switches' gate-to-drain voltage at the supply at ff, 1.98 V, -40 C (Crossed corners).

## Adler model

In the CI run of commit 7bb052f the locked phase noise missed the stretch row by 3.4 to 4.4 dB, because the slimmer's ramp current carried flicker noise at 1 MHz from the delay branch of the bias cell, which moved the pulse centre. The RC filter on the sink's gate took the slimmer's part from -122.8 to -130.4 dBc/Hz at tt. Two other changes were tried and are recorded in doc/notes/adler_model.md.

## Lock range

The agreement bench of the CI run of commit 7bb052f bisected tt the same way at the model's code (22, 2.43245 GHz free-running): above between 11.67 and 12.22 MHz, below between 10.56 and 11.11 MHz, so 10.83 MHz one-sided, with spurs of -29.2 to -32.0 dBc at its locked points. In the local CI run of commit beab26a, with the filtered slimmer and the smaller buffer coupling, it read above between 11.67 and 12.22 MHz and below between 11.11 and 11.67 MHz at code 22 (2.43441 GHz), so 11.39 MHz one-sided. In the CI run of commit c60e240, with the drawn bank and the bracket about the model's range (doc/notes/bench_run_time.md), it read

An earlier run at tt (commit 3dded86, before the fix of doc/notes/breakpoint_stall.md) stopped when one of its runs stalled, after locking 10 MHz above and below.

## Drawn cells

The four bank layouts before the one in the macro left bits 0 to 3 with 9 to 17 fF of wiring below the array, and the bank stepped up to 2.9 times its mean.

The drawn cells add their wiring to the tank, and the drawn bank holds about 160 fF at code 0 against the schematic's 76 fF, so the core's fixed capacitor went from 48 fingers a row to 43 once the core was drawn (`doc/notes/extracted_core_tank.md`), to 39 fingers of 4.95 µm with the drawn bank, and to 39 fingers of 4.86 µm with the wider bank units that the crossed corners need (Crossed corners).

## Re-lock and off-code locks

On commit a9a4664, with the bank's schematic and code 25 at 2.41827 GHz, all sixteen had locked too, within 67.2 ns, after the fix of `doc/notes/breakpoint_stall.md`. Earlier attempts on older commits were stopped by a wall-clock limit of the simulation wrapper or by the stall (doc/notes/wrapper_time_out.md).

With the bank's schematic (commit 52716c9) the same run had locked at ss_cold only at code 21, 3.0 MHz from the harmonic, while codes 19 and 22 lay 9.2 and 9.1 MHz away, beyond the 8.06 MHz one-sided range that `make lockrange` found there.

## Crossed corners

The fix is the fixed capacitor's retune for the drawn core, which put the band about 1% lower. On the extracted core (`signoff sim` of tune, schematic bank, `--samples 0`):

| Crossing | tune top / bottom (GHz) | largest / smallest step (MHz) | tune_tran bottom (GHz) |
|---|---|---|---|
| ss, 1.62 V, -40 C, res and cap low | 2.5453 / 2.3112 | 4.56 / 3.08 | 2.3261 |
| ff, 1.98 V, 105 C, res and cap high | 2.5234 / 2.1688 | 7.25 / 4.32 | |
| ff, 1.98 V, -40 C, res and cap low | 2.5276 / 2.2857 | 4.74 / 3.15 | |

### With the drawn bank

With the drawn bank in the macro the tuning band was narrower, because the bank's wiring raises every code's capacitance by about the same amount, and the fixed capacitor is set for the locked corners. `signoff sim` of tune at the five crossings, and of tune_tran at the two res and cap crossings, through a scratch configuration under `build/` with both cells drawn (the fifth bank layout and 39 fingers of 4.95 µm, as in commit 744b243, extracted core and bank, `--samples 0`):

| Crossing | tune top / bottom (GHz) | largest / smallest step (MHz) | tune_tran top / bottom (GHz) |
|---|---|---|---|
| ss, 1.62 V, 105 C, res and cap high | 2.5327 / 2.1994 | 7.34 / 3.94 | |
| ff, 1.98 V, -40 C, res and cap low | 2.5261 / 2.2979 | 4.78 / 2.83 | |
| ff, 1.62 V, 105 C, res and cap low | 2.5317 / 2.3036 | 4.82 / 2.80 | |
| ss, 1.62 V, -40 C, res and cap low | 2.5486 / 2.3210 | 4.81 / 2.79 | 2.5712 / **2.3359** |
| ff, 1.98 V, 105 C, res and cap high | **2.5119** / 2.1789 | 7.24 / 3.94 | 2.5211 / 2.1849 |

Two crossings missed: with slow transistors and low capacitors code 63 ran 5.9 MHz above the 2.33 GHz of tune_tran_bottom, and with fast transistors and high capacitors code 0 ran 8.1 MHz below the 2.52 GHz of tune_top by .ac. Together the band was about 14 MHz, 0.6%, short of what these two crossings need, so a retune of the fixed capacitor could not mend both.

## Pulse width under mismatch

The same runs on the schematic with the repairs of commits 579cdda and 38613c2, before the slimmer's driver was widened for the drawn core and before the ramp filter, read sigmas of 0.0026, 0.0039 and 0.0026 T. With the filter taken out of the netlist (resistor shorted, capacitor and switch removed), ss_cold read a sigma of 0.0064 T over 30 samples (least 0.0653, greatest 0.0858 T), so most of the wider spread came with the driver. The two netlists do not draw the same mismatch samples, and 30 samples leave a sigma uncertain by about 13%.

## Benches

The macro's benches took about 242 CPU-minutes of `cpu_s` in the CI run of commit c60e240, against 445 in the CI run of commit beab26a, because the trim starts from the .ac sweep and takes three transients instead of seven, and agreement brackets the edge about the model's range in two rounds instead of three (`doc/notes/bench_run_time.md`).
