# Small bias devices spread the pulse width

The slimmer's sink copies the ndelay reference, and the width goes as one over that current. With the first bias cell, which had 0.5 to 2.5 um² devices in every stage of the ndelay chain, 16 mismatch samples (ss_mm, 1.62 V, -40 C) put the sink current at 15% one sigma. The width spread was similar, 176 to 272 ps in six samples.

Fix: the pin diode and the legs became L = 2 units (W = 2), the PMOS diodes and mirrors L = 1 units (W = 5), and ndelay carries 20 uA in two reference units. The sink spread dropped to about 8%, and with mult devices correctly weighted in the mismatch term the width now spans 202 to 231 ps at ss and 195 to 208 ps at ff over eight samples.

All figures here are from the schematic, in `bench/unit/slimmer.sp` run directly in ngspice, outside signoff.
