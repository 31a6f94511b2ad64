# Bias mirrors started off after a supply step

Each bias branch mirrors the pin diode into a PMOS diode and mirrors that into the output's NMOS diode. In the first cut, with vdd stepped from 0 in 1 ns at ss_cold, the branches took 58 to 137 ns to come within 1% of their final voltage, against a settling budget of 10 ns.

The PMOS gates sit on their own source and well capacitance to vdd, so the supply step carried them up to about 1.4 V. The mirrors were off until the 5 uA legs pulled the gates down, and only then did the outputs charge at I/C into their loads (2.3 pF of tail gate on ntail).

Fix: a cap_mim_m3_1 from each PMOS gate to vss (288 to 968 fF) holds the gate low during the step, so every mirror starts on and kicks its output. A larger capacitor gives a stronger kick but a slower final approach, so the sizes are a compromise.

The 10 ns budget is still missed. Near the end each output settles with its own time constant, C/gm of the reference diode: about 8 ns for ntail (2.6 pF against 0.33 mS at 30 uA). A 1% current error in 10 ns needs that time constant near 2 ns, over 100 uA in the ntail branch alone, which does not fit in the 0.15 mA for the cell. Settling after the step, read from the consumer drain currents:

| Output | ss_cold, 1% of V | ss_cold, 1% of I | tt, 1% of I | ff_hot, 1% of I |
|---|---|---|---|---|
| ntail | 53 ns | 71 ns | 83 ns | 97 ns |
| ninj | 28 ns | 73 ns | 91 ns | 104 ns |
| nbuf | 49 ns | 102 ns | 139 ns | 155 ns |
| ndelay | 16 ns | 23 ns | 43 ns | 50 ns |

The corners here are the ss and ff transistor sections at 1.62 V, -40 C and 1.98 V, 105 C, with the consumer gates of the architecture as loads.

All figures here are from the schematic, in ngspice runs, outside signoff, of the bias cell with its consumers' gates.
