# LO buffers do not limit

The LO buffers are meant to switch fully, so that each output swings at least 1 V peak-to-peak at ff_hot and the I/Q amplitude split of the polyphase off its pole is removed. In `bench/unit/lo_chain.sp` they do neither. This is not fixed.

| Corner | LO swing per side, I and Q (V peak-to-peak) |
|---|---|
| tt, 2.42 GHz | 0.91, 0.88 |
| tt, 2.36 and 2.484 GHz | 0.93, 0.88 and 0.89, 0.88 |
| ss transistors, 1.62 V, -40 C | 1.01, 0.94 |
| ff transistors, 1.98 V, 105 C | 0.72, 0.73 |
| ss_cold with res and cap high | 1.02, 1.07 |
| ff_hot with res and cap low | 0.68, 0.53 |

The gates see too little signal. The polyphase output is 3 dB below its input at the pole, and the LO input capacitance (about 40 fF per side) on ip and qp takes another 2 to 3 dB, so 0.26 V per side from the tank buffer arrives as about 0.12 V per side on the LO gates. Steering 0.68 mA per side fully takes roughly 0.2 V at ff_hot, where the mobility is lowest. Three limits stand in the way of more drive:

- The tank buffer cannot be driven harder without the harmonics that bend the I/Q phase, as the note on the limiting tank buffer shows.
- Its load (950 Ohm) cannot grow, because its gates sit at vcm, its drain common mode, and the tail mirror reaches the edge of saturation at ss_cold.
- A wider LO pair lowers the overdrive but adds input capacitance in proportion, and the gate signal falls about as fast.

What was done: cross-coupled 6 fF MIM capacitors neutralize most of the pair's Miller capacitance, which cut the load on ip and qp from 57 to 40 fF per side at tt. More LO drive needs more current in the tank buffer or a gain stage ahead of each LO pair, and neither fits the current budget.

All figures here are from the schematic, in `bench/unit/lo_chain.sp` run directly in ngspice, outside signoff. In the whole macro, the lock bench of the CI run of commit 33e7253 read 0.74 V (tt), 0.82 V (ss_cold) and 0.50 V (ff_hot) as the smallest of the four outputs.

The table above predates the last changes to the LO chain. The same deck with the repairs of commits 579cdda and 38613c2 reads 0.74 and 0.70 V at tt, and 0.45 to 0.67 V at the crossings of the corners. The other rows of the table were not run again.
