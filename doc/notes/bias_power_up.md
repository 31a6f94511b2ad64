# Bias mirrors started off after a supply step

Each bias branch mirrors the pin diode into a PMOS diode and mirrors that into the output's NMOS diode. The plan asks every branch to settle within 1% in 10 ns of a supply step at ss_cold. tune_tran steps a second bias cell's supply from 0 in 1 ns, loads its outputs with the consumers' gates, and prints bias_settle_ns, the last time any output's voltage is 1% away from its value at 145 ns.

## Kick capacitors

In the first cut the branches took 58 to 137 ns to come within 1% of their final voltage at ss_cold. The PMOS gates sit on their own source and well capacitance to vdd, so the supply step carried them up to about 1.4 V. The mirrors were off until the 5 uA legs pulled the gates down, and only then did the outputs charge at I/C into their loads (2.3 pF of tail gate on ntail).

Fix: a cap_mim_m3_1 from each PMOS gate to vss (288 to 968 fF) holds the gate low during the step, so every mirror starts on and kicks its output. A larger capacitor gives a stronger kick but a slower final approach, so the sizes are a compromise.

That left the budget missed. Near the end each output settles with its own time constant, C/gm of the reference diode: about 8 ns for ntail (2.6 pF against 0.33 mS at 30 uA). A 1% current error in 10 ns needs that time constant near 2 ns, over 100 uA in the ntail branch alone, which does not fit in the 0.15 mA for the cell. Settling after the step, read from the consumer drain currents:

| Output | ss_cold, 1% of V | ss_cold, 1% of I | tt, 1% of I | ff_hot, 1% of I |
|---|---|---|---|---|
| ntail | 53 ns | 71 ns | 83 ns | 97 ns |
| ninj | 28 ns | 73 ns | 91 ns | 104 ns |
| nbuf | 49 ns | 102 ns | 139 ns | 155 ns |
| ndelay | 16 ns | 23 ns | 43 ns | 50 ns |

The corners here are the ss and ff transistor sections at 1.62 V, -40 C and 1.98 V, 105 C, with the consumer gates of the architecture as loads. These figures are from the schematic, in ngspice runs, outside signoff, of the bias cell with its consumers' gates. tune_tran read bias_settle_ns of 55 (ss_cold), 94 (tt) and 105 ns (ff_hot) with these capacitors in the CI runs of commits 11d6212 and 7bb052f.

## Start-up boost

The steady currents cannot grow, so we add gm only while the supply comes up. A power-on pulse switches scaled copies of each branch in parallel with it, and switches them out again once the outputs are close to their final values.

- Pulse: Cpor (1.25 pF) lifts por with vdd, and Rpor (res_high_po, about 32 kΩ) discharges it to vss. Four inverters square the falling edge into boost_on and boost_off, so every switch opens within a fraction of a ns of the others. Once por is at vss the pulse draws nothing.
- Mirror gates: every branch gets 8 legs and 8 PMOS diodes at its own density on a node of their own, tied to the branch's PMOS gate by a W=1 switch. While the pulse is on, the gate has nine times the gm at the same voltage. The legs are switched at their sources, and a pull-up holds the node at vdd afterwards.
- Outputs: tail, inj and buf each get a copy of the branch at 2 uA/um, six, six and ten times its current, into as many copies of the output diode. The copy's output node is tied to the branch output by an lvt switch of W=20, so that the switch conducts at 0.8 to 0.9 V with a 1.62 V gate, and a half-size dummy on boost_off takes back its channel charge. A MIM holds each copy's PMOS gate low at the step, so the copy slews the output. ndelay, with its small load, has the mirror-gate boost only.
- ibias: when the pulse ends, the 48 boost legs lose their channels and release their gate charge onto ibias, which then lifts every main leg current. Mcharge_comp, 22 leg units with source and drain on boost_on, forms its channel as boost_on falls and takes up most of that charge.

The steady currents of the branches and their device sizes are those of the kick-capacitor design, and the kick capacitors stay as they were.

## Results

We simulated two versions: the boost without Mcharge_comp, and the boost with it (xschem/bias.sch of commit 18b26f5). bias_settle_ns from `signoff sim signoff/fennel_lock.toml tune_tran` (extracted core, the other cells as schematics):

| Design | ss_cold | tt | ff_hot |
|---|---|---|---|
| Kick capacitors only (CI runs of commits 11d6212 and 7bb052f) | 55 | 94 | 105 |
| Boost without Mcharge_comp | 68.4 | not run | not run |
| Boost with Mcharge_comp | 14.4 | 40.1 | 34.8 |

The budget is still missed at every corner. In the same runs of the boost with Mcharge_comp, the rows that tune_tran holds stay met: startup 9.27, 8.62 and 9.71 ns (9.3, 9.0 and 9.7 in the CI run of commit 7bb052f), tune_tran_top 2.5557, 2.5513 and 2.5419 GHz and tune_tran_bottom 2.1982, 2.2518 and 2.2974 GHz (ss_cold, tt, ff_hot), the last two as in that CI run to the digits it printed. The run without Mcharge_comp printed the same three figures at ss_cold. The macro's own bias cell has its supply on from the operating point, so its boost never fires in these benches.

`bench/unit/bias_step.sh` runs the same step and loads on the cell alone, at the three corners of the macro. It also reads the current of one consumer unit per output with its drain at 0.9 V, and compares the stepped cell's supply current with that of a cell whose supply is on from the operating point. Settling in ns, as 1% of the voltage (what tune_tran reads) and 1% of the consumer current:

| Output | ss_cold, V | ss_cold, I | tt, V | tt, I | ff_hot, V | ff_hot, I |
|---|---|---|---|---|---|---|
| ntail, kick capacitors only | 55.1 | 75.2 | 52.6 | 87.1 | 66.6 | 95.7 |
| ninj, kick capacitors only | 48.6 | 84.1 | 61.6 | 91.9 | 67.9 | 95.8 |
| nbuf, kick capacitors only | 55.3 | 106.1 | 94.1 | 189.9 | 105.2 | 166.6 |
| ndelay, kick capacitors only | 19.5 | 36.6 | 28.0 | 44.0 | 31.7 | 46.7 |
| ntail, boost without Mcharge_comp | 68.4 | 113.8 | 66.9 | 107.4 | 68.0 | 105.5 |
| ninj, boost without Mcharge_comp | 66.8 | 113.5 | 65.5 | 106.7 | 65.9 | 103.9 |
| nbuf, boost without Mcharge_comp | 17.3 | 245.3 | 15.6 | 119.2 | 27.0 | 118.5 |
| ndelay, boost without Mcharge_comp | 65.6 | 92.7 | 57.3 | 82.7 | 53.2 | 78.5 |
| ntail, boost with Mcharge_comp | 10.9 | 97.8 | 23.5 | 88.6 | 26.6 | 88.4 |
| ninj, boost with Mcharge_comp | 8.2 | 97.0 | 24.6 | 87.8 | 26.6 | 87.0 |
| nbuf, boost with Mcharge_comp | 12.8 | 81.7 | 17.9 | 72.6 | 19.7 | 60.7 |
| ndelay, boost with Mcharge_comp | 14.5 | 91.9 | 39.9 | 81.8 | 34.7 | 78.1 |

The voltage figures of the deck agree with tune_tran's to within 0.2 ns for every design and corner that both ran.

The consumer currents tell a less favourable story than the voltages. At these bias points a 1% error in current is a much smaller step of the gate voltage than a 1% error in voltage, and the boost does not reach that accuracy. The slowest branch does reach 1% of its current sooner at every corner (97.8 against 106.1 ns at ss_cold, 88.6 against 189.9 ns at tt, 88.4 against 166.6 ns at ff_hot), but ntail, ninj and ndelay reach it later at ss_cold than with the kick capacitors alone, and ndelay later at every corner. Two things are left after the pulse, and the branches then settle at their own C/gm as before:

- While the pulse is on, the copies hold the PMOS gates a few mV from their final value (tail_pgate 3 mV high at ss_cold). The copies' legs see a few mV across their 10 um source switches, and their ratio to the main legs is off by that much.
- The turn-off still moves ibias. Without Mcharge_comp ibias rose by 93, 114 and 132 mV (ss_cold, tt, ff_hot). With it ibias first falls by 71, 88 and 105 mV and then rises by 20, 35 and 51 mV, because Mcharge_comp acts on the edge of boost_on and the legs release their charge only as their sources float up. With the kick capacitors alone ibias moved by less than 0.4 mV.

Supply current, from the same deck:

| Corner | steady, kick capacitors only (uA) | steady, boost (uA) | stepped cell at 390 to 400 ns, boost (uA) | peak after the step, kick capacitors only (mA) | peak after the step, boost (mA) |
|---|---|---|---|---|---|
| ss_cold | 135.36 | 135.36 | 135.49 | 0.90 | 3.47 |
| tt | 138.299 | 138.301 | 138.42 | 1.40 | 5.19 |
| ff_hot | 140.50 | 141.45 | 141.58 | 1.90 | 6.81 |

The boost adds 2 nA at tt, where the supply_current row is held, and 0.95 uA of leakage at ff_hot. After a step the cell returns to its steady current to within 0.12 to 0.13 uA at 400 ns. That remainder has not been traced. The stepped cell draws more than 0.2 mA until 72.7, 52.4 and 42.0 ns after the step (ss_cold, tt, ff_hot).

## Not taken into the macro

xschem/bias.sch keeps the kick capacitors alone, and the boost stays on record in commit 18b26f5. It shortens the voltage figure that tune_tran reads, but not the consumer currents, which are what the budget is about, and it brings three hazards of its own:

- The power-on pulse comes from Cpor charging with vdd. It fires on the 1 ns step of the bench, but a supply that ramps over microseconds would give little or no pulse, so the boost would not act where it is most needed.
- Its turn-off moves ibias by up to 105 mV, which the kick capacitors alone never did.
- ntail, ninj and ndelay reach 1% of their current later at ss_cold than without it.

## Other changes

- Splitting the gate loads from a reference diode with a resistor was not simulated. The diode's own node would settle fast, but every consumer gate still charges from the same mirror current through the resistor, so the consumers' gate voltages and currents would settle no sooner.
- Larger source switches on the boost legs were tried on a trial netlist in the same deck. With 40 um switches the voltages settled at 12.9, 25.1 and 34.9 ns and the slowest current at 102.9, 94.1 and 92.6 ns (ss_cold, tt, ff_hot), and ndelay moved by tens of ns as Mcharge_comp was resized, so the change was not kept. Legs switched at their gates, with the released charge taken to vss, have not been simulated.

The figures in the first section are from the schematic, in ngspice runs outside signoff. In the later sections the bias_settle_ns and row figures are from `signoff sim` of tune_tran with the extracted core, and the rest are from `bench/unit/bias_step.sh` on the schematic of the bias cell alone, run on the boost's bias.sch, on the bias.sch of commit 52716c9 (kick capacitors only) and on the same boost without Mcharge_comp (`BIAS_NETLIST=...`). The 3 mV on tail_pgate and the 40 um trial come from ngspice runs by hand of the same step circuit, on this netlist and on the trial netlist.
