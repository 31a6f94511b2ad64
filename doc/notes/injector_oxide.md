# Injector gate oxide

The first cut hung the injector switch and its dummy (nfet_01v8_lvt, gate at vss while idle) straight from the tank nodes. A tank node peaks at vdd plus half the differential amplitude, so the 1.8 V gate oxide of an idle switch saw about 2.27 V at ff_hot free-running, past its 1.98 V. signoff checks no voltage across a device, so nothing failed.

Each stack now has a cascode (nfet_01v8_lvt, 20 um, gate at vdd) between the tank node and its switch. The dummy has the same stack, so both tank nodes carry the same load. An idle switch's drain then rests one threshold below vdd.

## Results

Run `cd bench/unit && ngspice -b injector.sp`: the whole macro at code 26, locked at 2.42 GHz from enable (5 ns), 60 ns, schematic. The first columns are from the run when the cascodes went in; the last two are the same deck on commit a0f5df7, with the fixed capacitor of 39 fingers of 4.86 µm and the bank's wider units.

| Figure | tt | ff_hot | tt, a0f5df7 | ff_hot, a0f5df7 |
|---|---|---|---|---|
| tank node peak (V), start-up overshoot | 2.43 | 2.65 | 2.48 | 2.68 |
| largest gate-to-drain or gate-to-source voltage, pair (V) | 1.44 | 1.52 | 1.50 | 1.55 |
| same, injector switch (V) | 1.35 | 1.65 | 1.34 | 1.65 |
| same, dummy switch (V) | 1.59 | 1.72 | 1.60 | 1.72 |
| same, cascodes (V) | 1.14 | 1.17 | 1.18 | 1.22 |
| same, en switch (V), as en rises with its source at vss | | 1.96 | 1.72 | 1.96 |
| injected peak current (mA) | 3.43 | 4.05 | 3.77 | 4.32 |
| injected charge per reference period (fC) | 452 | 545 | 461 | 565 |

The macro with the extracted core and bank peaks at 2.70 V at ff_hot in the CI run of commit c60e240 (tank_peak_v of the lock bench), 25 mV above this schematic deck. The devices that see the tank keep at least 0.26 V below 1.98 V here (the dummy switch at 1.72 V), so the extracted tank's extra 25 mV leaves them inside it. The en switch's 1.96 V comes from en rising with its source at vss, not from the tank.

The same deck on the first cut's core (commit 8bab278) reads 4.19 mA peak and 486 fC per period at tt, so the cascode costs 7% of the injected charge and the injector still injects. `signoff sim signoff/fennel_lock.toml pulse --corner tt` reads a width of 0.0681 T.

Note that the tank now peaks higher than in the first cut (2.43 against 2.29 V at tt in the same deck), because the new fixed capacitor no longer adds the lumped device's loss. The trim bank's switches see the same tank nodes.
