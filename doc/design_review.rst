Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below is a concrete case worked from the plan and the kit's model files without simulation, and the plan was changed before the first schematic. No limit of the specification was eased. The last column names the bench, test or run of this project that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bank sized for ff_hot steps 8.3 to 8.9 MHz at ss_cold, because the MIM unit grows 21.6% there while the simulated gate oxide does not move.
     - blocks tune_step
     - The fixed tank capacitance is thick-oxide MOS gate, MIM and junction stay near 10% of the code-0 tank, code 0 sits near 2.555 GHz and the LSB near 8.5 fF per node at tt.
     - ``tune`` at all three corners (tune_top, tune_bottom, tune_step, tune_monotonic)
   * - R2
     - A polyphase with only inp and inn can only be all-pass, whose I/Q phase of 2·atan(ωRC) moves by +13 and -14 degrees over the RC corners.
     - blocks quad_error
     - RC-CR polyphase whose grounded ends sit on vcm, the tank buffer's bypassed output common mode, so I and Q stay 90 degrees apart at any RC.
     - ``quad`` at all three corners, 30 mismatch samples each
   * - R3
     - Bias mirrors parked at vss while en is low reach the tails 45 to 120 ns after en, past the trim window and the start-up limit.
     - blocks startup and every trim
     - Every bias branch stays biased while the supply is up and en switches each tail in series.
     - ``tune_tran`` (startup) at every corner, and its bias_settle_ns figure for a 1 ns supply step
   * - R4
     - An injector source sharing the tail's bias lifts every tail about 38% for 200 ps each reference period, about -31 dBc at ±f_ref.
     - likely misses spur_ref
     - One mirror branch per consumer (ntail, ninj, nbuf, ndelay), each bypassed.
     - ``lock`` (spur_ref) at every corner
   * - R5
     - With injection off the netlist is balanced and ngspice is noiseless, so the oscillator leaves its operating point late or never, and the trim measures a growing tank.
     - blocks the trim and the tune_tran rows
     - A seeded trrandom current across the tank in every bench, and a trim that measures only once the amplitude is within 1% and fails if it never settles.
     - ``tune_tran`` (startup), ``tests/test_trim.py`` (never settles, settles too late)
   * - R6
     - Near the lock-range edge the phase rests within ±10 degrees for hundreds of ns between slips, so the band rule alone reads lock at 193 ns for a 4.9 MHz range at 5 MHz detuning.
     - false pass of detune_above and detune_below
     - Lock also needs the phase fitted over the last 200 ns to move by less than 1 degree.
     - ``tests/test_measure.py``: Adler waveforms at 4.9 MHz (unlocked, although the band rule alone passes) and 8 MHz (locked)
   * - R7
     - A 3.5 mA injector gives 15 to 19 MHz of lock range and about -24.4 dBc of reference spur.
     - likely misses spur_ref
     - A bias-defined injector for 7 to 10 MHz of one-sided lock range. The plan's 1.8 mA peak left the spur at -26.2 dBc at ff_hot (schematic, ``signoff sim`` of lock at commit 1e9cadb), so the source carries 1.4 mA.
     - ``lock`` (spur_ref) and ``detune`` at every corner; model_lock_range once the model is built
   * - R8
     - A 300 ohm polyphase loads the tank buffer to 88 mV per side, and 1.2 mA into 800 ohm cannot give 1 V peak-to-peak per side.
     - margin
     - A polyphase of about 1 kohm and 66 fF per branch, and LO buffers of about 1.35 mA into 1 kohm.
     - ``lock`` prints lo_swing_v at every corner
   * - R9
     - A whole sign-off run of about 230 CPU-minutes, with the agreement bench alone past a bench's time-out when run serially.
     - margin on CI time
     - The agreement bench runs four simulations at a time and sets its own time-out, and the README records the CI wall time and each bench's CPU time.
     - the CI run recorded in the README
   * - R10
     - A model that compares the one-sided injector current with the per-side current of the pair reads the lock range twice too high.
     - would fail model_agreement
     - The model compares the injector's seventh-harmonic current with (4/π) times the tail current.
     - model_agreement, met in the CI run recorded in the README

Review of the first cut
-----------------------

The first cut (every leaf cell as a schematic, every row met at tt, ss_cold and ff_hot) was reviewed from its netlists, its bench logs and a few small decks, and the changed plan once more by one reviewer with short hand decks. Each finding below is covered by a bench, test or run of this project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The fixed tank capacitor was one 30 × 18.9 µm thick-oxide device per node. The kit's MOS models are quasi-static, so its channel resistance is never simulated. With the channel as 20 series segments it reads 0.69 pF with a Q of 5.4 instead of 1.63 pF with a Q of 41, and in silicon the tank would not start. The tank buffer's vcm bypass has the same flaw by hand.
     - blocks every row in silicon
     - The shortest thick-oxide channel, L = 0.5 µm, in fingers of 5 µm with the gate contacted at both ends (43 fingers, four times, per node). A 10-section channel model taken from the kit device reads within 0.1% of the lumped capacitance with a Q of 64 to 67 at the three corners. The tank buffer's vcm bypass failed the same check and is now a MIM.
     - ``bench/unit/fixed_cap.sp`` (single device against the segmented channel, and C over the tank swing at ss_cold), then ``tune`` at every corner
   * - F2
     - The injector and its dummy were 1.8 V devices with the gate at vss under a tank node that peaks near vdd plus half the differential amplitude, about 2.27 V at ff_hot.
     - reliability
     - A cascode (nfet_01v8_lvt, gate at vdd) between each tank node and its switch, the dummy with the same stack. ``bench/unit/injector.sp`` reads at most 1.96 V across any 1.8 V oxide of the core at ff_hot.
     - ``lock`` prints tank_peak_v at every corner
   * - F3
     - Both plates of an off bank switch floated, because their pull-downs only pulled while the switch was on.
     - margin, silicon
     - A high bit pulls its switch nodes to vss. A low bit leaves them on vbias, a diode-connected NMOS rail between 0.63 and 1.21 V over every code and corner, through res_high_po of 300 kΩ per unit scaled by the bit's weight.
     - ``tune`` (monotonic, step) at every corner, bank_monotonic on the drawn bank, and the bank's conductance at code 0 printed by ``tune``
   * - F4
     - The polyphase's resistor bodies sat on vcm because the cell had no vss pin, so a drawn polyphase could not match in LVS.
     - blocks drawing the polyphase
     - A vss pin, with every resistor body on it.
     - ``tune`` and ``quad`` at every corner
   * - F5
     - With injection on before enable the tank starts in phase, and the lock time read 0.53 ns at tt before the LO amplitude had grown. Nothing measured injection meeting a running oscillator.
     - the row reads optimistic
     - Lock also needs the I output's amplitude, averaged over each reference period, within 10% of its mean over the last 50 ns. ``make relock`` switches inj_en onto the running oscillator with the reference delayed by k/8 of an LO period.
     - ``tests/test_measure.py`` (amplitude settling after the phase, ±12% ripple per cycle), ``make relock`` (recorded in the README)
   * - F6
     - The LO buffers got about 0.13 V per side from the polyphase and did not limit, so the LO outputs swung 0.83 (tt), 0.89 (ss_cold) and 0.60 V (ff_hot) peak-to-peak on the extracted core, against the 1 V that the mixer switches need.
     - mixer switches underdriven
     - Each LO buffer has a pre-amplifier (gain about 2.5) ahead of a limiting output pair, at 0.56 mA more supply current at tt. The tank's load is unchanged.
     - ``lock`` prints lo_swing_v and iq_ratio at every corner, ``bench/unit/lo_chain.sp`` at the crossings (doc/notes/lo_chain_swing.md)
   * - F7
     - The one-sided lock range was above 7 to 10 MHz. At ff_hot the first cut still locked with the tank 13.5 MHz above and 9.8 MHz below the harmonic, and the spur grew with the residual to -25.8 dBc two codes off the trim's choice.
     - margin on spur_ref
     - The injector's reference branch carries 9 µA instead of 10 µA, so its source gives 1.26 mA by the mirror ratio (about 3.3 mA peak in transient at tt, with the kick on ninj that doc/notes/adler_model.md describes). With the cascode and the lossless fixed capacitor this puts the one-sided lock range at 8.8 to 9.7 MHz by the detuned phases (schematic core, doc/notes/injection_strength.md). The off-code locks at ff_hot and ss_cold are in the README.
     - ``lock`` and ``detune`` at every corner (detune prints the Adler range from the two locked phases), and the off-code locks recorded in the README
   * - G1
     - Off plates pulled up by minimum PMOS put 1.77 mS across the tank, more than the inductor's 1.64 mS, and the tank did not start at code 0.
     - blocks startup and tune_top
     - Resistive pull-ups of about 300 kΩ per unit, scaled by each bit's weight.
     - ``tune`` prints the bank's conductance at code 0, ``tune_tran`` (startup) at every corner
   * - G2
     - Locked at ff_hot the cycle amplitude swings +9.5% and -6.2% within every reference period, so a 10% rule on single cycles could print no lock time for a locked oscillator.
     - likely misses lock_2g42
     - The amplitude is averaged over each reference period before the 10% rule.
     - ``tests/test_measure.py`` (±12% ripple per cycle reads locked)
   * - G3
     - Off plates at vdd reach 2.24 V at ff_hot while the switch gates sit at 0 V.
     - reliability
     - Off plates sit on a rail between 0.5 V and vdd - 0.4 V. An on node is held above its own swing by the bias current through pull-downs of L = 2 µm, so the switches see at most the supply, also at ff, 1.98 V, -40 C.
     - ``tune_tran`` prints the largest gate-to-drain voltage of the bank's 1.8 V devices; the crossing run is in the README (Crossed corners)
   * - G4
     - Eight inj_en instants within one reference period start the same oscillator within a few degrees, so a re-lock figure taken that way repeats one case.
     - re-lock figure passes falsely
     - A fixed inj_en instant and seed, the reference delayed by k/8 of an LO period, at least 400 ns after inj_en, and a run with no lock time counted as unlocked.
     - ``make relock``, recorded in the README
   * - G5
     - A core start-up bench with capacitors for the bank and a voltage on ntail would carry none of the bank's loss and no bias cell.
     - block row passes falsely
     - core_startup holds the bank's netlist at codes 0 and 63, the bias cell from its 50 µA pin, the tank buffer as load and the seeded noise kick.
     - core_startup at every corner (``signoff/ilo_core.toml``)
   * - G6
     - With inj_en high from power-up, the slimmer's ramp filter settles in 7.5 to 8.3 µs; an en raised earlier missed 200 ns.
     - lock_2g42 in use
     - Datasheet: inj_en low until en.
     - settling: ``bench/unit/slimmer_power_up.sh``; no bench powers up the macro
