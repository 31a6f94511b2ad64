# Tank load asymmetry from the core's trunks

In the first clean layout (commit 9893022) every net had its metal3 trunk at the same distance from the axis on both sides, and the metal2 bars that join the two trunks were stacked in the same net order. Both tank nodes therefore had different neighbours: tank_p ran beside vdd, and tank_n beside the tail's source node, on both sides and along the joining bars. The extracted core (`signoff extract signoff/ilo_core.toml ilo_core`) gave:

| Coupling | tank_p | tank_n |
|---|---|---|
| to vdd | 21.8 fF | 2.5 fF |
| to source | 8.8 fF | 28.7 fF |
| to vss | 142.6 fF | 143.1 fF |

A differential tank with 20 fF more on one side shifts the crossing points of the two outputs, which the quadrature path sees as a phase error.

Fix: the right-hand trunks are the mirror image of the left-hand ones with the halves' nets exchanged (tank_p with tank_n, cascode_p with cascode_n), and a second vss bar sits above the tank_n bar, so that each tank bar has the other tank bar on one side and a vss bar on the other. The same extraction now gives 2.5 fF to vdd, 15.5 and 15.7 fF to source, and 156.0 and 156.1 fF to vss on tank_p and tank_n.

The asymmetric tank also started faster, because the enable step reached the two sides through different couplings and gave the tank a differential kick. With the mirrored trunks the core starts from the seeded noise alone, and core_startup on the extracted core rose from 5.15 to 11.68 ns at tt, from 5.27 to 11.02 ns at ss_cold and from 5.50 to 13.18 ns at ff_hot (two whole `signoff run signoff/ilo_core.toml`, before and after the fix). The later figures are the ones that count against the 100 ns limit.

About 95 fF of each tank node's load to vss comes from the fixed capacitor cells themselves (gate contacts and poly heads beside the vss stripes), as a Magic extraction of one capacitor block of 4 × 48 fingers alone shows, outside signoff. The rest is the trunks, straps and the pair and cascode drains. This is well above the 20 fF per tank node that spice/fennel_lock.spice estimates for the wires, so the tank frequency will be lower once the drawn core replaces the schematic in the macro.
