# Fennel-lock

Fennel-lock is a quadrature LO generator hard macro for a 2.36 to 2.484 GHz body-area radio on SKY130. It takes a CMOS reference at one seventh of the carrier (342.86 MHz for 2.4 GHz) and delivers I/Q LO signals that are injection-locked to the reference's seventh harmonic. A production trim sets a 6-bit MIM bank so that the oscillator's free-running frequency lies inside its lock range. The macro works from 1.62 to 1.98 V and from -40 to 105 C.

```
ref ─ 50 Ω ─> pulse_slimmer ─ pulse ─> ilo_core (injector on tank_p) ── tank_p/tank_n ─> tank_buffer ─> polyphase ─┬─> lo_buffer I ─> lo_ip, lo_in
               inj_en ┘                 │      │                                                                  └─> lo_buffer Q ─> lo_qp, lo_qn
                                        │   trim_bank <── trim5..trim0
ibias ─> bias ─ ntail, ninj, nbuf, ndelay (one branch each) ─> ilo_core, tank_buffer, lo_buffers, pulse_slimmer
en ────> tail switches in ilo_core and the buffers              tank_inductor (lumped, centre tap to vdd)
```

The pulse slimmer makes one pulse of about T/14 per reference period, which peaks its seventh harmonic. The pulse drives a bias-defined NMOS current injector on one tank node of an NMOS cross-coupled LC oscillator (nfet_01v8_lvt pair, long-channel tail, 4 nH centre-tapped inductor with a Q of 10). A resistively loaded buffer drives a single RC-CR polyphase stage, and two resistively loaded LO buffers drive the mixer switch gates. There is no feedback amplifier and no logic in the macro. Enable, injection enable and the trim code are static pins. Oscillator start-up is shown by the startup row.

## Results

{RESULTS}

## Set-up

The project needs ngspice, xschem, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and the sign-off command `signoff`, which is installed on the machine and judges every row of the specification. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
python3 -m pip install -r requirements.txt
make lock      # trim and a locked transient at tt: code, lock time, spur, supply current, LO swing
make test      # pytest, then signoff run on every configuration in signoff/
```

`make lock` netlists the schematics into `build/xschem`, runs the production trim at 2.42 GHz (`python3 -m fennel.trim` does the trim alone) and a 400 ns locked transient, and takes about 6 minutes of one core. `make sim BENCH=tune CORNER=ss_cold` runs one bench at one corner through signoff.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ref | input | CMOS reference, 337.14 to 354.86 MHz |
| ibias | input | 50 µA into the pin |
| en | input | high turns the oscillator and buffer tails on; the bias stays up with the supply |
| inj_en | input | high lets the pulse reach the injector, low during trim |
| trim5..trim0 | input | bank code, trim5 the MSB, a higher code gives a lower frequency |
| lo_ip, lo_in, lo_qp, lo_qn | output | I and Q, each output loaded by one mixer switch gate (nfet_01v8, W = 10 µm, L = 0.15 µm, nf = 5) |

## Files

| Folder | Contents |
|---|---|
| `xschem/` | the seven leaf cells as schematics: bias, pulse_slimmer, ilo_core, trim_bank, tank_buffer, polyphase, lo_buffer |
| `spice/` | the top level `fennel_lock.spice` with estimated wire loads, and the lumped `tank_inductor.spice` |
| `bench/` | the deck benches (pulse, tune, tune_tran), the fixture and .ac sweep they share with the command benches, and block decks in `bench/unit/` that are run by hand |
| `fennel/` | the production trim, the measurements, and the command benches quad, lock, detune and temp_hold |
| `tests/` | pytest for `fennel/`, and the planted fault in `tests/faults/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | the design review table and notes on design failures |

## Benches

Each command bench writes its own decks around the header and netlist that signoff hands it, runs one ngspice process at a time with one thread, and prints its CPU time as `cpu_s`.

{BENCHES}

## Open items

Everything not yet met or built is listed in `signoff/pending`, which CI prints. The drawn core, the Adler model and its rows, the second and third planted faults and the datasheet are not built yet. Every row marked "extracted core" is judged on the schematic until the core is drawn.
