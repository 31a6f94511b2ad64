# Adler model and its block runs

The model in `fennel/model.py` is first-order Adler locking. Its one-sided lock range is f0/(2Q) times the injected seventh-harmonic current over (4/π) times the tail current, because the pair's differential current is a square wave of the whole tail current while the injector draws from tank_p alone. The locked phase noise is the reference's plus 20·log10(7), with the slimmer's edge noise, low-passed at the lock range, plus the free-running tank's noise high-passed at the same corner. The model's reference is 345.714 MHz with -145 dBc/Hz at 1 MHz over a -150 dBc/Hz floor. Its 1/f² part is set so that the sum is exactly -145 dBc/Hz at 1 MHz, which puts the 1/f² part alone at -146.65 dBc/Hz there.

`fennel/blocks.py` takes every parameter from the circuit as netlisted at the corner that signoff hands it, and `python3 -m fennel.modelbench` (bench `model`) prints them with the model's figures.

| Parameter | Run | How it is taken |
|---|---|---|
| code, f0 | .ac of the whole macro, en high, all 64 codes | the code whose resonance lies nearest 2.42 GHz, as in quad |
| Q, C | .ac of the whole macro at that code, ntail held at vss through 1 mΩ | parallel RLC fit within ±3% of resonance, Q = ω0·C/G |
| i_inj7 | transient of the reference (50 Ω, 50 ps edges), bias cell, slimmer and core, inj_en high, en low, both tank nodes held at vdd | Fourier sum over the whole reference periods after the per-period harmonic stays within 1% of the last 8 |
| i_tail, amplitude | 100 ns free-running transient of the whole macro at the code | mean centre-tap current over the last 10 ns, settled differential peak |
| tank noise | .noise of the whole macro at the code, pair on | input-referred to the differential test current, at f0 |
| slimmer noise | .noise of the bias cell and slimmer with ref high and the ramp held at vdd/2 | noise of the ramp current at 1 MHz and 1 GHz, turned into timing noise of the pulse centre |

Holding ntail at vss leaves the pair without current, so Q counts the inductor, the fixed capacitors, the bank's switches and the buffer's input, and not the pair's negative conductance. The buffer keeps its bias because en stays high.

The .noise runs use the sparse solver, because KLU breaks .noise. Two checks guard them:

- With the pair off, the tank's noise should be 4kTG of its own losses. A fully-on nfet_g5v0d10v5 gets too little or negative thermal noise in the kit, and the core's fixed capacitors are such devices. A shortfall of up to 10% is added back to the tank's noise, and a larger one fails the bench. The pair-off tank reads 0.990 of 4kTG at tt on the extracted core and 0.995 on the schematic, so the correction is about 0.2% of the tank's noise with the pair on.
- A res_high_po of the tank buffer's size must give 4kT/R within 10% in the slimmer's .noise run.

The slimmer's trailing edge ends the ramp, so its delay moves by t_d·δI/I. We take t_d as the measured pulse width. The white part of the ramp current's noise is integrated over the ramp once a period, and the excess at 1 MHz (flicker from the sink and the ndelay mirror) moves the delay quasi-statically. The pulse centre moves by half the trailing edge, and the centre sets the harmonic's phase. The leading edge's inverter noise is left out, so the slimmer's figure is a lower bound.

## Results

`signoff sim signoff/fennel_lock.toml model --corner C`, extracted core at commit 08dea2c, with the bank and the other cells as schematics. The transistor row is `adler_range_mhz` of the detune bench from the CI run of commit 11d6212 (extracted core), except at ff_hot, where it comes from the schematic core (README).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code | 22 | 17 | 27 |
| f0 (GHz) | 2.4180 | 2.4230 | 2.4188 |
| Q | 9.34 | 9.30 | 9.42 |
| i_inj7 (µA) | 223.1 | 149.8 | 258.3 |
| injector peak (mA) | 3.33 | 2.08 | 3.85 |
| i_tail (mA) | 1.994 | 1.887 | 2.076 |
| amplitude, differential peak (V) | 0.747 | 0.715 | 0.767 |
| lock range, model (MHz) | 11.37 | 8.12 | 12.55 |
| lock range from detune's phases, transistors (MHz) | 9.63 | 7.27 | 9.73 |
| free-running tank at 1 MHz (dBc/Hz) | -118.1 | -119.2 | -116.9 |
| slimmer at 1 MHz (dBc/Hz) | -122.8 | -121.6 | -122.5 |
| locked at 1 MHz (dBc/Hz) | -121.7 | -120.7 | -121.4 |
| pn_excess (dB) | 6.4 | 7.4 | 6.7 |
| trim yield (%) | 100 | 100 | 100 |
| CPU time (s) | 139 | 126 | 135 |

## Findings

- The model reads the lock range 18% above the transistors at tt and 12% above at ss_cold. The model is consistent with its own runs: the current-limited amplitude (2/π)·I_tail/G is 0.738 V at tt against the 0.747 V measured. We also drove both tank nodes with the free-running swing (0.374 V a side) with the pulse centre at the minimum of tank_p and 90 degrees either side, and subtracted a run with inj_en low. The seventh harmonic read 219 to 224 µA, the same as with the nodes held at vdd.
- To split the difference we replaced the pulse by a single tone: a sinusoidal current of 223.1 µA drawn from tank_p at the free-running frequency ±5 MHz (code 25, 2.41827 GHz, extracted core, inj low, 400 ns at tt, run by hand with an ideal source as a diagnostic only). Its locked phases, read as detune reads them, give 10.50 MHz. So about half of the gap (11.37 to 10.50 MHz) is first-order Adler against the same tone on transistors, and the other half (10.50 to 9.63 MHz) is the pulse, which also injects the sixth and eighth harmonics one reference frequency either side, where the tank still passes about a third of its peak. No factor is fitted.
- The injector draws 3.3 mA peak at tt, not the 1.26 mA of its mirror. During each pulse ninj rises by 83 mV (0.825 to 0.908 V, extracted core, run by hand at tt), coupled from the inject node through the source's gate overlap and the extracted wiring (67 fF between inject and ninj), and the 140 units follow it. The schematic core does the same (3.7 mA peak, 199.9 µA at the seventh harmonic, 10.39 MHz lock range by the model at tt, against 9.19 MHz from detune's phases on the schematic in injection_strength.md). The lock and spur rows already include the kick, because they run the circuit.
- With the slimmer of commit 08dea2c the locked noise at 1 MHz missed the stretch row by 3.4 to 4.4 dB. The slimmer's ramp current carried about 76 pA/√Hz at 1 MHz on 109 to 122 µA, which moves the pulse centre and landed at -121.6 to -122.8 dBc/Hz, above the reference's -128.1 dBc/Hz after multiplication. The RC filter on the sink's gate (see Slimmer noise) brings it within the row. The free-running tank adds little at 1 MHz, because the lock range is 8 to 12.5 MHz.
- Trim yield is 100% at every corner. The bank's bit mismatch (0.21% a unit MIM, from sw_mm_cmim) moves the steps by a few kHz, and the injector's sigma of 6% (Vth mismatch of its mirror chain at an assumed gm/Id of 10 per volt) does not bring an 8 to 12.5 MHz range near a residual of at most half a step.

## Slimmer noise

The ramp current's noise at 1 MHz comes almost entirely from the bias cell's delay branch, not from the sink. We split the model's slimmer .noise run by device (bias cell and slimmer schematics, ramp held at vdd/2, run by hand at commit 52716c9 with the corner's process, supply and temperature but without the res and cap corners):

| Device | tt (pA/√Hz) | share at tt | share at ss_cold | share at ff_hot |
|---|---|---|---|---|
| Mref_delay (ndelay diode, 2 units) | 53.5 | 48.9% | 53.8% | 44.2% |
| Mleg_delay (5 µA leg) | 41.2 | 29.0% | 25.5% | 32.0% |
| Mpdiode_delay | 22.7 | 8.8% | 7.5% | 10.4% |
| Msink (12 units) | 21.9 | 8.2% | 8.6% | 7.7% |
| Mpin | 13.0 | 2.9% | 2.7% | 3.1% |
| Mpmirror_delay | 11.5 | 2.2% | 1.9% | 2.6% |
| total on 116.5 µA | 76.5 | | | |

Everything upstream of the sink is mirrored up to the ramp, so it carries 91 to 92% of the noise power. Half of the leg's part is channel thermal noise, because a 5 µA leg is mirrored 24 times, and no change of area lowers that.

We made three attempts. Each was run with `signoff sim signoff/fennel_lock.toml BENCH --corner C` on the extracted core, with the bias cell and slimmer as schematics. The baseline is the same bench at commit 52716c9: pn_excess 6.435 dB, lock range 11.373 MHz, slimmer -122.84 dBc/Hz and ramp noise 76.49 pA/√Hz at tt.

1. An RC low-pass on the sink's gate inside the slimmer (commit 2fe5dec). Rfilter is a res_high_po of W 0.35 and L 540 (538 kΩ at tt) from ndelay to the sink's gate, and Mfilter_cap is ten nfet_01v8 of W 10 and L 5 as a capacitor to vss (3.70 pF at 0.835 V, tt). The corner is 80 kHz, so the delay branch's noise falls by a factor of 12.9 in amplitude at 1 MHz. What is left is the sink's own flicker noise (84%) and the resistor's thermal noise (10%), 23.8 pA/√Hz in all at tt. This attempt is kept. The kit's MOS model leaves out the capacitor's channel resistance. By hand, at 0.83 V on the gate (about 0.33 V over threshold, µnCox near 270 µA/V²) the channel is near 11 kΩ a square, about 0.46 kΩ a device from both ends and 46 Ω for the ten, far below the 538 kΩ that feeds it, so the filter holds from 80 kHz up to the reference's edges.
2. The filter of attempt 1 with a sink of 5.3 times the gate area: 8 units of W 2 and L 1 (120 µA at tt) instead of 12 units of W 1 and L 0.5. With the delay capacitor unchanged the width fell to 0.029 T at tt, because the larger sink loads the ramp through the switch. The delay capacitor had to grow to W 3 and L 1 (0.0692, 0.0680 and 0.0847 T). Two units of W 2 gave 0.096 T and three gave 0.140 T, so the width moves steeply with it. This attempt ran as an edit of the netlist (`-D netlists=` a patched copy) and the schematic was not changed.
3. A larger ndelay diode in the bias cell without the filter: Mref_delay 8 units instead of 2, fed 80 µA by Mpmirror_delay at 16 units instead of 4, so the sink's ratio to the diode keeps the same unit and the ramp current stays at 116.5 µA. It costs 60 µA of supply current. This attempt also ran as an edit of the netlist. A first try with 2 diode units of W 2 and L 1 lowered the ramp current to 71 µA and left the relative noise unchanged (6.60e-7 against 6.57e-7 per √Hz, .noise by hand at tt only).

| Attempt | Corner | pulse width (T) | ramp current (µA) | ramp noise at 1 MHz (pA/√Hz) | slimmer at 1 MHz (dBc/Hz) | locked at 1 MHz (dBc/Hz) | pn_excess (dB) | lock range (MHz) | i_inj7 (µA) |
|---|---|---|---|---|---|---|---|---|---|
| baseline | tt | 0.0678 | 116.5 | 76.5 | -122.84 | -121.66 | 6.435 | 11.373 | 223.1 |
| 1, RC filter | tt | 0.0707 | 116.5 | 23.8 | -130.44 | -125.93 | 2.168 | 11.488 | 225.4 |
| 1, RC filter | ss_cold | 0.0766 | 108.7 | 23.8 | -129.70 | -125.61 | 2.490 | 8.516 | 157.1 |
| 1, RC filter | ff_hot | 0.0785 | 122.3 | 23.6 | -129.79 | -125.66 | 2.435 | 12.409 | 255.3 |
| 2, filter and larger sink | tt | 0.0692 | 120.3 | 16.0 | -132.59 | -126.57 | 1.527 | 11.434 | 224.3 |
| 2, filter and larger sink | ss_cold | 0.0680 | 127.5 | 16.8 | -133.36 | -126.53 | 1.571 | 6.764 | 124.8 |
| 2, filter and larger sink | ff_hot | 0.0847 | 115.2 | 15.3 | -130.85 | -126.03 | 2.072 | 12.014 | 247.2 |
| 3, larger diode | tt | 0.0681 | 116.5 | 60.0 | -124.68 | -122.98 | 5.121 | 11.386 | 223.4 |

The baseline pulse widths at ss_cold and ff_hot are 0.0744 and 0.0745 T. The pulse width is from the pulse bench, and every other figure is from the model bench.

Attempt 1 meets the stretch row at every corner and keeps the pulse width and the model's lock range. It is the committed design. With it, `signoff sim -j 1 signoff/fennel_lock.toml lock --corner tt` (commit 2fe5dec, 43 CPU-minutes) locked in 42.0, 36.4 and 46.0 ns at 2.42, 2.36 and 2.484 GHz, with the spur at -50.0 dBc and the supply current at 6.886 mA. The CI run of commit 7bb052f read 42.0, 36.8 and 46.4 ns, -50.3 dBc and 6.88 mA. Attempt 2 reads 0.6 dB lower at tt, but we did not keep it:

- Its ramp current moves with the corner differently from the diode's (108.7 to 127.5 µA at ss_cold), and its width at ss_cold falls to 0.0680 T. The injected harmonic at ss_cold drops from 157 to 125 µA and the model's lock range from 8.52 to 6.76 MHz, against a 5 MHz detuning row whose transistor figure at ss_cold was already 7.24 MHz.
- A delay capacitor of 26 fF rather than 17 fF makes the ramp slower, which raises the trip inverter's own timing noise. The model leaves that noise out, so the gain in the model's figure overstates the real one.

Attempt 3 helps by 1.3 dB only, because the leg's thermal noise stays and becomes the largest part (47%).

With the filter the width rises by 3 to 5% at every corner. The sink's gate no longer takes the ramp's kicks. On ndelay they reach 10.5 mV at each switching edge and average 1.8 mV above the mean while the pulse is high. On the filtered gate they reach 1.2 mV and average 0.3 mV (bias cell and slimmer with a 110 fF load, 30 ns at tt, run by hand). This accounts for part of the rise. The planted fault that doubles the delay capacitor still breaks pulse_width with the filter in place (0.123, 0.127 and 0.132 T at tt, ss_cold and ff_hot, pulse bench on a netlist with the fault applied), and its patch was moved to the new line numbers.

The filter's time constant is about 2 µs, and at power-up the sink's gate would take 7.5 to 8.3 µs to settle within 1%, with the pulse width following it. An lvt switch of 4 µm (Mbypass) therefore shorts the filter resistor while inj_en is low, driven by a minimum inverter. With inj_en low from power-up, the sink's gate settles within 1% in 339 (ss_cold), 198 (tt) and 231 ns (ff_hot), most of it the ndelay branch charging the filter capacitor, and it stays within 0.5% of its final value when inj_en rises at 1 µs. With inj_en already high at power-up the slow settling remains (`bench/unit/slimmer_power_up.sh`, schematic, supply stepped from 0 in 1 ns with the reference held low). A plain nfet_01v8 of 4 µm as the switch was still 2.3% away 1 µs after power-up at ss_cold, because its gate is only 0.74 V over the sink gate there. Every bench of the macro starts from an operating point with the supply and ibias already on and inj_en high, so the switch is off in every row. The plan's bias settling after a supply step was not run again.

## Injector fault

With the injector source at 35 units instead of 140, on the schematic core (`signoff sim` of a scratch configuration with the patched netlist, `--schematic`, commit 3456867), the model reads 2.11 MHz at tt and 2.02 MHz at ff_hot, so model_lock_range catches it. A run by hand of the injection deck on the extracted core with only the multiplier changed read 88.6 µA, or about 4.5 MHz with the tt parameters above. That run keeps the full injector's wiring, and with it most of the ninj kick. The drawn core takes its injector size from `injector_units` in layout/ilo_core.tcl, with 4 rows, so a quarter (35 units) needs 5 or 7 rows there, and the schematic must change with it to pass LVS.
