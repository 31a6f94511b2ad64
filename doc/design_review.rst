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
     - model_agreement, once the model is built (listed in signoff/pending)
