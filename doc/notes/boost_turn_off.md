# Start-up boost that disturbed the bias it was meant to speed up

The bias cell's start-up boost (doc/notes/bias_power_up.md) went through three faults before it settled the outputs faster than the kick capacitors alone. Each showed in the step deck of the bias cell at ss_cold as outputs that came close to their final values while the pulse was on and then moved away when it ended.

- Copies on the branch's own PMOS gate loaded it. The first cut put the boost PMOS mirrors straight on the branch's PMOS gate, switched at their sources. Their gate area, coupled to vdd, carried the gate further up at the supply step, so ntail stayed near vss for the first 5 ns, and the charge in their channels had to leave through that gate when they turned off. Fix: each output copy has a PMOS gate of its own at a higher density, with its own kick capacitor, and the mirror-gate copies sit on a node tied to the gate by a W=1 switch. Pull-ups turn the boost PMOS devices off at their gates once boost_on falls.
- The PMOS switches opened long before the NMOS switches. The first pulse drove the PMOS switches from an RC that rose from vss, and that rose past vdd less the PMOS threshold (about 0.6 V at ss_cold) within a few ns, while the NMOS switches stayed on for tens of ns. The boost legs then pulled the PMOS gates down with no boost diode against them, and the outputs overshot. Fix: a single RC, squared by four inverters into boost_on and boost_off, drives every switch.
- The boost legs released their gate charge onto ibias. When the 48 legs' sources float up at the end of the pulse, their channel charge goes to ibias, which the pin current source cannot absorb quickly. ibias rose by 93, 114 and 132 mV (ss_cold, tt, ff_hot) and lifted every main leg current with it, so bias_settle_ns read 68.4 ns at ss_cold, later than the 55 ns of the kick capacitors alone. Fix: Mcharge_comp, 22 leg units with source and drain on boost_on, forms its channel as boost_on falls and takes up most of that charge. bias_settle_ns then read 14.4 ns at ss_cold. It acts on the edge of boost_on, before the legs release their charge, so ibias still dips and recovers (doc/notes/bias_power_up.md).

Larger kick capacitors on the main PMOS gates helped at ss_cold but held the gates far below their final value at ff_hot, where the outputs then overshot by tens of percent. The main kick capacitors are left at their earlier sizes.

The ibias figures are from `bench/unit/bias_step.sh` on the schematic, and the bias_settle_ns figures from `signoff sim` of tune_tran with the extracted core. The first two faults and the kick capacitor sizes were seen in ngspice runs of the same step deck on trial netlists of the bias cell, outside signoff, which were not kept.
