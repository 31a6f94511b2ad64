# Core start-up bench on the extracted core

The core_startup row is judged on the drawn core, with the bias cell, the trim bank and the tank buffer around it from their schematics. Two faults kept the row from being measured once the layout passed LVS.

## Cells around the core

The configuration listed bias, trim_bank and tank_buffer as cells with no layout, so that signoff would restore the .subckt lines that xschem comments out. signoff then refused the row with "bias, trim_bank, tank_buffer has no layout yet; not measured", and judged only the schematic. In a configuration of kind analog a listed cell is one that will be drawn, and bias and tank_buffer never will be.

Fix: the configuration lists ilo_core alone, and the bench wraps each neighbour's xschem netlist in its own .subckt and .ends lines, in the port order of the netlist's commented header. ngspice reads the commented header and the trailing .end of the included file as comments. On the schematic at tt the wrapped bench gives the same figures as before (start_ns = 8.772 ns, amp63_v = 0.621 V, `signoff sim signoff/ilo_core.toml core --corner tt --schematic` before and after the change).

## Run time

The extracted core has 631 transistors against 11 instances in the schematic, because Magic extracts every finger (192 per fixed capacitor side, 140 injector source units, 67 tail units). The first whole `signoff run` on the drawn core (layout of commit 9893022) ran out of its 15 minutes at every corner.

Most of the time went into steps forced by the noise source. Every trrandom sample is a breakpoint, after which ngspice restarts from a small step, so the 20 ps samples held the mean step near 4.5 ps whatever the step limit. The first 10 ns of the tt deck took 104 s of analysis with a 2 ps limit and still 41 s (2243 points) with a 20 ps limit.

Fix: the bench keeps the fixture's noise density, 4kT/608 ohm, but draws it in 50 ps samples (0.52 uA rms over 10 GHz, against 0.8 uA rms over 25 GHz), and limits the step to 10 ps, which is 40 points per period at 2.4 GHz. The figures barely move. Runs of the tt deck outside signoff, from copies of the one that `signoff sim signoff/ilo_core.toml core --corner tt` wrote (extracted rows from the layout of commit 9893022):

| View | Noise samples | Step limit | start0_ns | start63_ns | amp63_v | CPU time |
|---|---|---|---|---|---|---|
| schematic | 20 ps | 2 ps | 6.15 | 8.77 | 0.621 | 1.7 min |
| schematic | 50 ps | 10 ps | 5.59 | 9.88 | 0.620 | 0.4 min |
| extracted | 20 ps | 5 ps | 3.38 | 5.14 | 0.579 | 18.5 min |
| extracted | 50 ps | 10 ps | 3.38 | 5.15 | 0.579 | 8.6 min |

The run's limit is now 30 minutes, because signoff runs the three corners at once on a shared machine.
