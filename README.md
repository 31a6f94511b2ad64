# Fennel-lock

Fennel-lock is a quadrature LO generator hard macro for a 2.36 to 2.484 GHz body-area radio on SKY130. It takes a CMOS reference at one seventh of the carrier (342.86 MHz for 2.4 GHz) and delivers I/Q LO signals that are injection-locked to the reference's seventh harmonic. A production trim sets a 6-bit MIM bank so that the oscillator's free-running frequency lies inside its lock range. The macro works from 1.62 to 1.98 V and from -40 to 105 C.

```
ref ─ 50 Ω ─> pulse_slimmer ─ pulse ─> ilo_core (injector on tank_p) ── tank_p/tank_n ─> tank_buffer ─> polyphase ─┬─> lo_buffer I ─> lo_ip, lo_in
               inj_en ┘                 │      │                                                                  └─> lo_buffer Q ─> lo_qp, lo_qn
                                        │   trim_bank <── trim5..trim0
ibias ─> bias ─ ntail, ninj, nbuf, ndelay (one branch each) ─> ilo_core, tank_buffer, lo_buffers, pulse_slimmer
en ────> tail switches in ilo_core and the buffers              tank_inductor (lumped, centre tap to vdd)
```

The pulse slimmer makes one pulse of about T/14 per reference period, which peaks its seventh harmonic. The pulse drives a bias-defined NMOS current injector, through a cascode, on one tank node of an NMOS cross-coupled LC oscillator (nfet_01v8_lvt pair, long-channel tail, 4 nH centre-tapped inductor with a Q of 10, short-channel thick-oxide fixed capacitors). A resistively loaded buffer drives a single RC-CR polyphase stage, and two LO buffers, each a resistively loaded pre-amplifier ahead of a limiting output pair, drive the mixer switch gates. There is no feedback amplifier and no logic in the macro. Enable, injection enable and the trim code are static pins once the power-up sequence of the datasheet (Operating conditions) is done. Oscillator start-up is shown by the startup and core_startup rows.

The oscillator core and the trim bank are drawn, and every bench of the macro runs both as extracted (see Drawn cells). Those extractions hold capacitance only. Extracted with their wiring's resistance, the drawn core and bank give the tank a positive net conductance at every code run, so the drawn oscillator would not start in silicon: the layout is not yet fit for silicon (Drawn cells, Open items).

## Results

The figures below are from the local CI run of commit c60e240 (`.ci/run` on a clean clone with an empty HOME, 8 cores, nothing else running), unless a row says otherwise. Every bench of the macro ran the oscillator core and the trim bank as extracted from their layouts (with their parallel fingers and units merged), and the other cells as schematics, with junction areas and the estimated wire loads of the routes between cells in `spice/fennel_lock.spice`. The model rows take their parameters from block runs on the same netlists. quad_error is one run per sample of the same netlist.

How the figures moved over earlier runs is in doc/notes/figure_history.md.

That run ended in SIGNOFF PASS for fennel_lock, ilo_core and trim_bank, and all three planted faults were caught. `.ci/run` took 2402 s of wall time (40.0 minutes) and `make test` 2401 s (see Benches). signoff's own table and values.csv label each macro row's netlist `schematic`, because five of the seven cells run from their schematics; the run's netlist folder (`build/signoff/fennel_lock/netlists/`) holds the reduced extractions of ilo_core and trim_bank, which those benches included.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| pulse_width (T) | 0.05 to 0.10 | 0.0707 | 0.0766 | 0.0785 | met |
| tune_top (GHz) | at least 2.52 | 2.5417 | 2.5394 | 2.5431 | met |
| tune_bottom (GHz) | at most 2.33 | 2.2364 | 2.1780 | 2.2897 | met |
| tune_step (MHz) | at most 8 | 6.29 | 7.70 | 5.12 | met |
| tune_monotonic (MHz) | at least 0 | 3.43 | 3.96 | 2.92 | met |
| tune_tran_top (GHz) | at least 2.52 | 2.559 | 2.562 | 2.552 | met |
| tune_tran_bottom (GHz) | at most 2.33 | 2.247 | 2.189 | 2.297 | met |
| startup (ns) | at most 100 | 9.1 | 9.3 | 9.7 | met |
| quad_error (deg), mean ±3σ of 30 samples | -5 to 5 | -1.89 to 0.58 | -1.13 to 2.08 | -1.63 to 0.08 | met |
| lock_2g42 (ns) | at most 200 | 39.1 | 38.4 | 44.8 | met |
| lock_2g36 (ns) | at most 200, tt only | 34.3 | | | met |
| lock_2g484 (ns) | at most 200, tt only | 46.4 | | | met |
| detune_above (ns) | at most 200 | 44.8 | 27.6 | 53.4 | met |
| detune_below (ns) | at most 200 | 45.8 | 49.2 | 46.1 | met |
| spur_ref (dBc) | at most -26 | -45.9 | -42.3 | -37.7 | met |
| supply_current (mA) | at most 7.5, tt only | 6.87 | | | met |
| model_agreement (%) | -20 to 20, tt only | 0.00 (-3.23 to +3.45) | | | met |
| model_lock_range (MHz) | at least 5 | 11.45 | 8.50 | 12.40 | met |
| temp_hold (ns), stretch | at most 200, tt only | 44.9 | | | met |
| phase_noise_1m (dB), stretch | at most 3 | 2.17 | 2.49 | 2.44 | met |
| trim_yield (%), stretch | printed | 100 | 100 | 100 | printed |

The lock times count the amplitude too, averaged over each reference period, and injection is on from the start of each run. The same run printed these figures, which the plan budgets but the specification does not hold:

| Figure | Plan's budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trim code at 2.42 GHz, residual (MHz) | residual at most 3.9 | 25, -1.16 | 20, +0.85 | 30, -0.25 |
| one-sided lock range by the detuned phases (MHz) | 7 to 10 | 9.73 | 7.53 | 10.96 |
| LO swing, smallest of the four outputs (V peak-to-peak) | at least 1 | 1.37 | 1.28 | 1.22 |
| I over Q amplitude | | 1.001 | 0.990 | 1.071 |
| largest tank-node voltage, locked (V) | thick-oxide and cascoded parts only | 2.46 | 2.21 | 2.70 |
| supply current (mA) | 6.4 at tt | 6.87 | 6.01 | 7.59 |
| off bank's conductance at code 0 (µS) | under 80 | 59.9 | 61.2 | 58.5 |
| largest gate voltage of the bank's 1.8 V devices (V) | at most 1.98 | 1.80 | 1.62 | 1.98 |
| bias settling after a 1 ns supply step (ns) | at most 10 at ss_cold | 94 | 55 | 105 |
| quadrature error, mean of 30 samples (deg) | at most 1 | -0.65 | +0.47 | -0.78 |

At ff_hot the macro draws 7.59 mA, which the specification does not limit. The tank peaks at 2.70 V at ff_hot, where only the thick-oxide fixed capacitors, the pair's drains and the injector cascodes' drains see it, and bench/unit/injector.sp reads at most 1.96 V across any 1.8 V oxide of the core (doc/notes/injector_oxide.md).

## Adler model

`fennel/model.py` is first-order Adler locking, and `fennel/blocks.py` takes its parameters from block runs at the corner that signoff hands the `model` bench (doc/notes/adler_model.md has the method). The one-sided lock range is f0/(2Q) times the injected seventh-harmonic current over (4/π) times the tail current. Q comes from an .ac of the tank with the pair's tail held off, the injected harmonic from a transient of the reference, bias cell, slimmer and injector into a tank held at vdd, and the tail current from a free-running transient, all at the code whose .ac resonance lies nearest 2.42 GHz. The locked phase noise is an estimate from .noise.

Figures from the CI run of commit c60e240 (model, parameters from the extracted core and bank):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code, f0 by .ac (GHz) | 22, 2.4188 | 17, 2.4224 | 28, 2.4194 |
| loaded Q | 9.38 | 9.32 | 9.43 |
| injected seventh harmonic (µA) | 225.4 | 157.1 | 255.3 |
| injector peak (mA) | 3.33 | 2.18 | 3.85 |
| tail current (mA) | 1.994 | 1.887 | 2.076 |
| one-sided lock range (MHz), model_lock_range | 11.45 | 8.50 | 12.40 |
| one-sided lock range from detune's locked phases, transistors (MHz) | 9.73 | 7.53 | 10.96 |
| slimmer's part at 1 MHz (dBc/Hz) | -130.4 | -129.7 | -129.8 |
| locked phase noise at 1 MHz (dBc/Hz) | -125.9 | -125.6 | -125.7 |
| pn_excess (dB), stretch row at most 3 | 2.17 | 2.49 | 2.44 |
| trim yield (%) | 100 | 100 | 100 |

The injector peaks at 3.3 mA at tt, not the 1.26 mA of its mirror ratio, because each pulse kicks ninj through the source's overlap and wiring. The transistor bisection at tt brackets the range between 11.07 and 11.83 MHz at code 22, so the model's 11.45 MHz lies within -3.2 to +3.5% of it (model_agreement prints the bracket's middle, which falls on the model's value whenever the edge lies within 3.3% of it). The model reads 13 to 18% above the estimate from detune's locked phases, which reads low against the bisection too. About half of that is first-order Adler against a single injected tone, and the rest is the sixth and eighth harmonics that the pulse also injects. No factor is fitted. The slimmer's part is small because an RC filter of about 80 kHz on its ramp sink's gate keeps the delay branch's flicker noise off the pulse centre (doc/notes/adler_model.md). The planted fault (the injector source at a quarter of its multiplier, in the layout and the schematic together) drops the model's range to 2.1 to 2.8 MHz and is caught by model_lock_range.

## Lock range

`make lockrange` trims at 2.42 GHz at each corner and bisects the one-sided lock range above and below the free-running frequency, outside CI. Each point is a locked run of the whole macro with the seventh harmonic at f_free ± offset, recorded for 500 ns, in which Adler's equation still shows a lock at 96.5% of a 7.3 MHz range. A run that prints no lock time counts as unlocked. The search starts from 5 MHz (locked) and 15 MHz (run in the first round) and takes three rounds of two points a side, which leaves a bracket of 0.56 MHz. Its points, with the spur of every run, are in `doc/data/lockrange.csv`, and `doc/spur_residual.png` plots them. The corners ran side by side on commit bed3dc0 (the circuit of the CI run of commit 7bb052f, extracted core, bank from its schematic). It has not been run again with the drawn bank; the agreement bench of the CI run brackets the tt edges on it (below).

| Corner | Trim code, residual (MHz) | Above: locks at, not at (MHz) | Below: locks at, not at (MHz) | One-sided range (MHz) | Margin over the 5 MHz detuning (MHz) | Worst spur while locked (dBc) |
|---|---|---|---|---|---|---|
| tt | 25, -1.75 | 11.11, 11.67 | 11.11, 11.67 | 11.39 | 6.39 | -29.2 (11.11 MHz below) |
| ss_cold | 20, +2.81 | 7.78, 8.33 | 7.78, 8.33 | 8.06 | 3.06 | -32.0 (7.78 MHz below) |
| ff_hot | 29, -0.25 | 12.78, 13.33 | 12.78, 13.33 | 13.06 | 8.06 | -28.1 (12.78 MHz below) |

The agreement bench of the CI run of commit c60e240, with the drawn bank and the bracket about the model's range (doc/notes/bench_run_time.md), bisected tt at the model's code and read above between 11.83 and 12.59 MHz and below between 11.07 and 11.83 MHz at code 22 (2.43303 GHz). The model's ranges in the CI run of commit 7bb052f, the circuit that the table ran (11.37, 8.12 and 12.55 MHz, at the .ac code), lie within 4% of the bisected ranges in the table at every corner. At tt and ff_hot the range is above the plan's 7 to 10 MHz, because the injector peaks near 3.3 mA rather than the 1.26 mA of its mirror (Adler model). The spur rises toward the edge of the range, and every locked point stays below the specification's -26 dBc, the worst at -28.1 dBc 12.8 MHz below at ff_hot.


## Drawn cells

The oscillator core and the trim bank are drawn by short Magic Tcl scripts in `layout/` with the kit's device generators. `make layout` writes their GDS into `build/layout`, and `make extracted` runs Magic's extraction and the LVS match through `signoff extract`, then merges parallel fingers and units for simulation (`layout/reduce_extracted.py`, see `doc/notes/extracted_netlist_speed.md`). Each cell has a configuration of kind analog with one row on the block alone.

| Cell | Area (µm²) | Matching | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| ilo_core | 11,674 | pair, fixed capacitors, injector and dummy mirrored about the tank axis; the two tank nodes load within 0.1 fF of each other | core_startup (ns, at most 100) | 6.82 | 7.00 | 7.06 |
| trim_bank | 37,344 | 10 × 18 unit MIMs (2.37 × 2.19 µm, bit 0's 2.48 µm wide) in two halves of five rows about a row of switch blocks, each b-unit mirrored above its a-unit, a ring of dummies, each bit's units symmetric about the centre column (bit 0 half a column off), switch nodes on the top plates | bank_monotonic (fF, at least 0, smallest of 30 samples) | 3.67 | 4.61 | 2.86 |

The figures are from the extracted cells. core_startup and the tt samples of bank_monotonic come from the CI run of commit c60e240, in which both configurations ended in SIGNOFF PASS (`signoff run` of both on commit 66d6662 read the same). core_startup runs with the noise kick sized from the model bench's .noise (1.24 µA rms). `signoff run` takes the row's 30 mismatch samples at tt only. The ss_cold and ff_hot figures of bank_monotonic come from `signoff sim signoff/trim_bank.toml bank --corner C --samples 30` on commit 66d6662, the same layout. Both cells pass DRC in the kit's KLayout deck and in Magic's full rules and match in LVS. The planted layout fault (a bit-5 unit wired to bit 4's switch node) is caught by LVS. Pictures: `doc/ilo_core.png` and `doc/trim_bank.png`, rendered from the GDS by `make plots` (`doc/render_layout.py`).

The macro's benches run both cells as extracted. A switch node's wiring is a fixed load that takes weight off its bit, so the bank keeps each switch node short: the tank_p half of the array lies below a row of switch blocks and the tank_n half above it, each b-unit straight above its a-unit, and a low bit's node runs a few micrometres from its units to its switch, pull-downs and the head of its bias resistor. In the macro, bits 0 and 1 still came out 11% and 3% light, so their switches were narrowed to 1.5 and 2.5 µm a unit, which brought every bit within 5% of its binary share, and bit 0's unit is now 2.48 µm wide against the others' 2.37 µm, which evens the largest steps at the top of the band (`doc/notes/trim_bank_layout.md`). Bit 5 carries a metal3 plate over vss that gives it the wiring of the other bits a unit.

The drawn cells add their wiring to the tank, and the drawn bank holds about 160 fF at code 0 against the schematic's 76 fF, so the core's fixed capacitor has 39 fingers of 4.86 µm a row (`doc/notes/extracted_core_tank.md`, `doc/notes/crossing_tuning_band.md`).

Those extractions, and every row above, hold no wiring resistance. `sh bench/unit/tank_wiring.sh` extracts the same two layouts again with it (parasitics = "rc", in a scratch configuration under its run folder) and compares the tank's differential admittance at tt, the tank pins driven about vdd, each cell's wiring at Magic's nominal sheet resistance (layout of commit ba52876, outside CI):

| Netlist | Core alone, pair off, at 2.42 GHz: G (µS), C (fF), Q | Whole tank, en on, code 0: resonance (GHz), net G (mS) | code 25 | code 63 |
|---|---|---|---|---|
| capacitance-only extraction (as the benches run) | 7.3, 770, 1600 | 2.547, -2.54 | 2.409, -2.35 | 2.241, -2.07 |
| resistance extraction | 3354, 483, 2.2 | 3.041, +3.74 | 2.793, +3.86 | 2.523, +4.19 |

The whole tank is the extracted core and bank with the lumped inductor, the bias cell and the tank buffer as load, by .ac at the operating point with en on; a negative net conductance at resonance is what lets the oscillator start. With the wiring's resistance the core alone loses twice the inductor's 1.64 mS, the net conductance turns positive at every code run, and resonance leaves the band, so the drawn oscillator would not start. The fixed capacitor's channel loss, which the kit's quasi-static model leaves out, would add to this. The fix is not made: the core and bank are to be redrawn for the tank's current and loss and every row judged on a reduction of the resistance extraction (doc/notes/tank_wiring_resistance.md, signoff/pending).

## Re-lock and off-code locks

Both runs are outside CI, on the extracted core and bank, with the other cells from their schematics.

`make relock` enables the free-running macro at 5 ns with injection off, switches inj_en on at 100 ns, and records 420 ns after it. The reference is delayed by k/8 of an LO period (k = 0 to 7), with the seventh harmonic 5 MHz above and 5 MHz below the free-running frequency at the code that the trim chooses at tt (code 25, 2.41884 GHz, as in the CI run of commit c60e240). A run that prints no lock time counts as unlocked. The starting phase is the I output's phase against the harmonic at inj_en, less its locked phase.

The sixteen runs below are of commit cf2ddc9 (`python3 -m fennel.relock --extracted --jobs 6 --code 25`, 133 CPU-minutes):

| Harmonic | k | Starting phase (deg) | Lock time after inj_en (ns) |
|---|---|---|---|
| 5 MHz above | 0 | -172.0 | 54.2 |
| 5 MHz above | 1 | +143.0 | 68.7 |
| 5 MHz above | 2 | +98.0 | 56.8 |
| 5 MHz above | 3 | +53.1 | 36.6 |
| 5 MHz above | 4 | +8.1 | 4.9 |
| 5 MHz above | 5 | -36.9 | 22.7 |
| 5 MHz above | 6 | -81.9 | 37.2 |
| 5 MHz above | 7 | -126.9 | 45.9 |
| 5 MHz below | 0 | -109.5 | 65.9 |
| 5 MHz below | 1 | -154.5 | 66.8 |
| 5 MHz below | 2 | +160.6 | 52.8 |
| 5 MHz below | 3 | +115.7 | 46.7 |
| 5 MHz below | 4 | +70.7 | 38.0 |
| 5 MHz below | 5 | +25.7 | 20.7 |
| 5 MHz below | 6 | -19.3 | 17.0 |
| 5 MHz below | 7 | -64.4 | 43.1 |

Every run locks, within 68.7 ns of inj_en, from starting phases spread over the whole circle in steps of 45 degrees, including those next to the unstable point of G4.

`make offcode` trims at 2.42 GHz at ff_hot and ss_cold and locks at the codes two and one below and above the trim's choice. The run below is of commit cf2ddc9 (400 ns records, 33 CPU-minutes a corner):

| Corner | Code | Residual (MHz) | Locked | Lock time (ns) | Reference spur (dBc) | Largest tank-node voltage (V) |
|---|---|---|---|---|---|---|
| ff_hot | 30 (trim) | -0.25 | | | | |
| ff_hot | 28 | +8.12 | yes | 54.3 | -30.4 | 2.705 |
| ff_hot | 29 | +4.09 | yes | 46.0 | -33.7 | 2.702 |
| ff_hot | 31 | -4.12 | yes | 50.6 | -36.7 | 2.693 |
| ff_hot | 32 | -8.62 | yes | 68.0 | -32.0 | 2.684 |
| ss_cold | 20 (trim) | +0.85 | | | | |
| ss_cold | 18 | +13.65 | no | | -27.1 (not locked) | 2.222 |
| ss_cold | 19 | +7.25 | yes | 68.9 | -32.3 | 2.217 |
| ss_cold | 21 | -5.54 | yes | 2.5 | -37.9 | 2.206 |
| ss_cold | 22 | -12.11 | no | | -29.3 (not locked) | 2.202 |

The residual is the free-running frequency less 2.42 GHz. At ff_hot every code within two of the trim's choice locks, with the spur below -30 dBc, because the one-sided lock range there is about 11 to 12 MHz. At ss_cold the tank locks 7.25 MHz above and 5.54 MHz below the harmonic but not 12 to 14 MHz away, which agrees with the one-sided range of 7.5 MHz from detune's locked phases and 8.5 MHz by the model there. Code 21 at ss_cold reads 2.5 ns because the tank, started with the injection on, already rises near its locked phase: read from the run's waveform, the I output's phase averaged over a reference period is 62.5 degrees at 8.7 ns against 63.3 degrees locked, and its amplitude per reference period lies within 5.5% of its final 1.24 V from the first whole reference period, inside the rule's 10%, so both rules hold from the first crossings after enable.

## Crossed corners

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow, with no mismatch. The corners of the locked configuration stay as they are. The res and cap crossings come from a scratch configuration under `build/` that includes the locked limits and adds the two corners. The first block of figures is from the schematic with the core repair of commit 579cdda and the bank repair of commit 38613c2, before the core was drawn; it is the last run of these rows at the crossings, and its tuning columns are superseded by the drawn cells' table under With the drawn bank.

| Crossing | pulse_width (T) | quad_error (deg) | tune top / bottom (GHz) | largest step (MHz) | tune_tran bottom (GHz) | startup (ns) | bias settling (ns) | LO swing (V pp) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 105 C, res and cap high | 0.0716 | -0.71 | 2.5693 / 2.2109 | 7.36 | 2.2153 | 15.3 | 108 | 0.61 |
| ff, 1.98 V, -40 C, res and cap low | 0.0714 | -2.58 | 2.5527 / 2.3044 | 4.88 | 2.3128 | 7.3 | 76 | 0.60 |
| ff, 1.62 V, 105 C, res and cap low | 0.0627 | -1.69 | 2.5587 / 2.3115 | 4.85 | 2.3159 | 11.6 | 88 | 0.45 |
| ss, 1.62 V, -40 C, res and cap low | 0.0772 | -2.41 | 2.5754 / **2.3337** | 4.71 | **2.3432** | 8.1 | 83 | 0.51 |
| ff, 1.98 V, 105 C, res and cap high | 0.0717 | -1.28 | 2.5490 / 2.1851 | 7.46 | 2.1885 | 12.7 | 115 | 0.67 |

What failed: with slow transistors and low capacitors, code 63 stayed above 2.33 GHz (tune_bottom 2.3337 GHz by .ac and tune_tran_bottom 2.3432 GHz by transient). On the first cut, tune_tran_bottom had also read 2.3307 GHz at ff, 1.62 V, 105 C, which the repaired core already met. Every other row held at every crossing. Bias settling misses the plan's budget there as it does at the locked corners (signoff/pending). The LO swing column is from the single-stage LO buffer of that time. With the two-stage buffer, bench/unit/lo_chain.sp reads 1.14, 1.35, 1.05, 1.26 and 1.32 V at these five crossings in the order of the table (schematic, doc/notes/lo_chain_swing.md). The bank's largest gate voltage read 2.20 V at ff, 1.98 V, -40 C, while the fixture still threw the tank at the first step (doc/notes/enable_operating_point.md); that crossing was not run again.

At ff, 1.98 V, -40 C the switch nodes of the bank's on bits rang a few mV below vss with the tank, so tune_tran printed a largest gate-to-drain voltage of 1.9894 V on the bank's 1.8 V switches, over the 1.98 V they may see. The pull-downs' bias current lifts an on node above its swing, and longer pull-downs lift it further: 1.9809 V at L = 1.5 µm and 1.9800 V at L = 2 µm, which the bank now has (`signoff sim signoff/fennel_lock.toml tune_tran --corner ff_hot --at temp=-40 --samples 0`, extracted core, schematic bank, the pull-down length edited in the netlist, commit 1163fbf). At 1.9800 V the drain no longer goes below vss, and the gate sees the supply. With the drawn bank in the macro the same run printed 1.9800 V again (commit 66d6662, extracted core and bank, see below).

### With the drawn bank

With the drawn bank in the macro two crossings had missed a tuning row, because the bank's wiring raises every code's capacitance by about the same amount (doc/notes/crossing_tuning_band.md).

The fix is more bank range: every unit 2.37 µm wide instead of 2.19 µm, bit 0's 2.48 µm, and the fixed capacitor's fingers cut to 4.86 µm (doc/notes/crossing_tuning_band.md). The same runs on commit 66d6662 (extracted core and bank, `--samples 0`), with the locked corners for comparison:

| Corner | tune top / bottom (GHz) | largest step (MHz) | tune_tran top / bottom (GHz) |
|---|---|---|---|
| tt | 2.5418 / 2.2364 | 6.29 | |
| ss_cold | 2.5394 / 2.1780 | 7.70 | |
| ff_hot | 2.5431 / 2.2897 | 5.12 | |
| ss, 1.62 V, 105 C, res and cap high | 2.5448 / 2.1819 | 7.75 | |
| ff, 1.98 V, -40 C, res and cap low | 2.5384 / 2.2862 | 5.07 | 2.5577 / 2.2997 |
| ff, 1.62 V, 105 C, res and cap low | 2.5439 / 2.2917 | 5.11 | |
| ss, 1.62 V, -40 C, res and cap low | 2.5602 / 2.3085 | 5.10 | 2.5832 / 2.3230 |
| ff, 1.98 V, 105 C, res and cap high | 2.5246 / 2.1622 | 7.69 | 2.5338 / 2.1679 |

Every tuning row now holds at every crossing, the thinnest margins being 4.6 MHz at code 0 with fast transistors and high capacitors, 7.0 MHz at code 63 by transient with slow transistors and low capacitors, and 0.25 MHz on the step at 1.62 V and 105 C with slow transistors and high capacitors. At ff, 1.98 V, -40 C, tune_tran printed a largest gate-to-drain voltage of 1.9800 V on the bank's 1.8 V switches, start-up in 6.7 ns and bias settling in 76 ns. The locked corners' own figures from CI are in the results table.

## Pulse width under mismatch

`signoff sim signoff/fennel_lock.toml pulse --corner C --samples 30`, outside CI, on commit beab26a with the filtered slimmer. The row takes the nominal run only, so the samples' widths were read from their run logs. Every sample lies within 0.05 to 0.10 T.

| Corner | Mean (T) | Sigma (T) | Least (T) | Greatest (T) |
|---|---|---|---|---|
| tt | 0.0707 | 0.0042 | 0.0601 | 0.0777 |
| ss_cold | 0.0760 | 0.0073 | 0.0592 | 0.0897 |
| ff_hot | 0.0786 | 0.0039 | 0.0682 | 0.0850 |


## Set-up

The project needs ngspice, xschem, Magic, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and the sign-off command `signoff`, which is installed on the machine and judges every row of the specification. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
python3 -m pip install -r requirements.txt
make lock       # trim and a locked transient at tt on the extracted core and bank: code, lock time, spur, current, swing, tank peak
make test       # pytest, then signoff run on every configuration in signoff/, side by side
make relock     # inj_en switched onto the running oscillator, 16 starting phases at tt (outside CI)
make offcode    # locks at the trimmed code +-1 and +-2 at ff_hot and ss_cold (outside CI)
make lockrange  # bisection of the lock range above and below at tt, ss_cold and ff_hot (outside CI)
make plots      # the layout pictures in doc/
make datasheet-data LABEL='the CI run of commit ...'   # figures for the datasheet from a sign-off run folder
make datasheet-plots                                     # the datasheet's plots (needs doc/requirements.txt)
```

`make netlists` writes the schematics' netlists into `build/xschem`, `make layout` the GDS into `build/layout`, and `make extracted` the extracted netlists into `build/extracted`. `make sim BENCH=tune CORNER=ss_cold` runs one bench at one corner through signoff.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ref | input | CMOS reference, 337.14 to 354.86 MHz |
| ibias | input | 50 µA into the pin |
| en | input | high turns the oscillator and buffer tails on; the bias stays up with the supply |
| inj_en | input | high lets the pulse reach the injector; low during trim, and at power-up until en is raised |
| trim5..trim0 | input | bank code, trim5 the MSB, a higher code gives a lower frequency |
| lo_ip, lo_in, lo_qp, lo_qn | output | I and Q, each output loaded by one mixer switch gate (nfet_01v8, W = 10 µm, L = 0.15 µm, nf = 5) |

## Files

| Folder | Contents |
|---|---|
| `xschem/` | the seven leaf cells as schematics: bias, pulse_slimmer, ilo_core, trim_bank, tank_buffer, polyphase, lo_buffer |
| `spice/` | the top level `fennel_lock.spice` with the estimated wire loads of the routes between cells, and the lumped `tank_inductor.spice` |
| `layout/` | the Magic Tcl scripts of ilo_core and trim_bank, and the reduction of extracted netlists |
| `bench/` | the deck benches (pulse, tune, tune_tran, core_startup, bank), the fixture and .ac sweep they share with the command benches, and block decks in `bench/unit/` that run directly in ngspice, outside CI |
| `fennel/` | the production trim, the measurements, the Adler model (`model.py`) with its block runs (`blocks.py`), the command benches quad, lock, detune, temp_hold, model and agreement, and the relock, offcode and lockrange runs |
| `tests/` | pytest for `fennel/` and the netlist reduction, and the planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the three configurations and the pending list |
| `doc/` | the datasheet with its plots, their generators and the figures they read (`doc/data/`), the design review table, notes on design failures, and the layout pictures with their generator |

## Benches

Each command bench writes its own decks around the header and netlist that signoff hands it, runs one ngspice process at a time with one thread, except the trim, which runs two transients at a time, and agreement, which runs four, and prints its CPU time as `cpu_s`.

The times are from the CI run of commit c60e240, with locked runs of 400 ns. For the command benches they are the `cpu_s` lines summed over corners and samples. For the decks, which print no CPU time, they are the wall time of one corner's run, from its files.

| Bench | Kind | Rows | Runs | Time |
|---|---|---|---|---|
| pulse | deck, whole macro | pulse_width | 25 ns transient | under 1 min wall a corner |
| tune | deck, whole macro | tune_top, tune_bottom, tune_step, tune_monotonic | .ac at all 64 codes, and the off bank at code 0 | under 1 min wall a corner |
| tune_tran | deck, whole macro, injection off | tune_tran_top, tune_tran_bottom, startup | two 150 ns transients, and a supply step of a second bias cell | 7.0 min wall a corner |
| quad | command, whole macro free-running at the code nearest 2.42 GHz by .ac | quad_error | .ac sweep and a 40 ns transient with a 4 ps step, 30 samples at each corner | 43 CPU-min |
| lock | command | lock_2g42, lock_2g36, lock_2g484, spur_ref, supply_current | trim (the .ac sweep, then 100 ns runs from the code it predicts, three in every trim of this run), and a locked transient | 64 CPU-min |
| detune | command | detune_above, detune_below | trim, then locks at f_free ± 5 MHz | 55 CPU-min |
| temp_hold | command | temp_hold (stretch) | trim at 27 C, locks at 0 and 85 C | 16 CPU-min |
| model | command, block runs and the Adler model | model_lock_range, phase_noise_1m, trim_yield | .ac sweep, .ac of the tank, a free-running and an injection transient, two .noise runs | 4 CPU-min |
| agreement | command, four ngspice at a time | model_agreement | the model's block runs, then two rounds of four 500 ns locks above and below at the model's code, about the model's range | 61 CPU-min, 16 min wall |
| core | deck, drawn core alone (signoff/ilo_core.toml) | core_startup | two transients (codes 0 and 63) | under 2 min wall a corner |
| bank | deck, drawn bank alone (signoff/trim_bank.toml) | bank_monotonic | .ac at 2.42 GHz over 64 codes, 30 samples | under 1 min wall a sample |

The fennel_lock configuration's spec check took 37.8 minutes of wall time (2270 s), `make test` 2401 s (40.0 minutes) and the whole of `.ci/run` 2402 s, against the 60 minutes we allow. The three configurations run side by side. Signoff starts the benches in the order of the locked rows: pulse, tune, tune_tran and the 90 quad samples first, then the eight lock and detune runs at 8 minutes, and agreement, model and temp_hold as the lock runs end, 21 minutes in. Agreement then ends last, at 37 minutes. The macro's benches took about 242 CPU-minutes of `cpu_s` (`doc/notes/bench_run_time.md` has how it came down). Every transient that is measured for frequency or phase runs with a 2 ps largest step (`doc/notes/timestep_phase_error.md`).

## Open items

Everything not yet met or built is listed in `signoff/pending`, which CI prints: the plan's budget for bias settling, and the tank's wiring resistance, with which the drawn core and bank would not start (Drawn cells).
