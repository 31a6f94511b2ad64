# Trim bank layout

layout/trim_bank.tcl draws the bank with the kit's generators and paints the wiring. The array holds 10 rows of 18 unit cap_mim_m3_1 (2.37 µm wide and 2.19 µm high, bit 0's unit 2.48 µm wide), rows 3.9 µm apart and columns 9.8 µm, in two halves of five rows with a row of switch blocks between them. The tank_p half (a side) lies below the blocks and the tank_n half (b side) above them, drawn as its mirror image. The outer ring of each half is dummies, with both plates on vss.

Each unit's top plate (capm, reached through its metal4 contact) is the switch node, and its bottom plate (metal3, with the generator's metal4 tab) is the tank node. The tank node may carry fixed wiring, because the core's fixed capacitor is tuned for it, while the switch nodes carry only what they must. The schematic lists every MIM with its switch node first, to match.

## Floorplan

Every b-unit sits straight above its a-unit, so each bit's switch, pull-downs and first bias resistors lie between its two sides, a few micrometres from its units in the rows next to the blocks. In each half, counting rows from the outer ring towards the blocks:

| Row | Columns 1 to 16 |
|---|---|
| 1, 2 | bit 5 |
| 3 | 4 4 4 4 3 3 2 1 1 2 3 3 4 4 4 4 |
| 4 (next to the blocks) | 4 4 4 4 3 3 2 0 d 2 3 3 4 4 4 4 |

Each row is symmetric about the array's centre column line except bit 0 and the inner dummy (d, both plates on its half's tank), so every bit's centroid lies on the array's centre, bit 0's half a column off. A bit's a-units and b-units are mirror images about the blocks, so a gradient across the blocks moves the two series capacitors of a bit in opposite directions, and the differential capacitance only to second order, as with the halves side by side in the earlier layouts.

We first meant to interleave the halves within each row and drop each bit's tracks to devices under the array. A track from the array's centre down to a device row below it is 20 µm or more, about 1.7 fF at the 80 to 90 aF/µm that the area and fringe values of Magic's sky130 tech file give a narrow line over the substrate, which alone would spoil bit 0. The a and b bars of one row would also have to cross each other's tongues. Putting the blocks between the halves brings all the low bits next to their devices instead.

- Every unit has a metal4 tongue into the gap on the blocks' side of it. Bit 5 has a 0.4 µm metal4 bar in the gap after each of rows 1 and 2, row 3's segments have theirs in the gap between rows 3 and 4, and row 4's segments of more than one unit have theirs 0.46 µm from the row.
- Bit 0 rises in metal4 straight from its tongue to its block. Bits 1 to 3 rise from row 3 in metal4 through a channel beside row 4. Bits 2 and 3 each join their left and right units in one metal3 line over row 4, 1.6 and 3.2 µm from the row's plates, clear of capm by more than 1.34 µm.
- Bit 4's outer segments of rows 3 and 4 are joined by metal4 risers in the channels left of columns 3 and 14 and one metal5 line across the array, 4.4 µm from row 4. Bit 5 reaches its block through two metal5 tracks in the channels left of columns 1 and 2.
- Each block is a stack of a-side pull-down, switch and b-side pull-down. The a line (metal2) runs between the a-side pull-down and the switch, the b line between the switch and the b-side pull-down, and the vss rails outside, tapped onto two metal1 vss lines across the whole row. The three gates of a block are joined in metal3 at its left edge, where its trim pin is labelled. From left to right the blocks are bits 5, 2, 0, 1, 3 and 4, each over its own units.
- The first segment of every bias chain hangs from its block's a line: for bits 0 to 3 in a channel of the array beside the block (left of columns 8, 9, 6 and 11 on each side), for bits 4 and 5 beside the array. The rest of the chains of bits 0 to 2 stand in 2 µm slots below the a half and above the b half, between two metal2 vbias lines. The bleed and the bias device are on the a side only.
- Each bottom plate leaves on metal3, on the side of its tab, to a metal2 tank track right of its column. The tracks run outwards to one metal3 tank bus a half, outside the ring, where tank_p and tank_n are labelled. A vss bus and a vbias bus follow, and metal2 vss and metal4 vbias columns at both ends of the blocks join the two halves.
- The ring is joined in metal4 along the gap after row 0 and over the tabs of columns 0 and 17, and its corners reach the vss bus.
- Bit 5's node has the least wiring a unit, because each of its bars serves a whole row and lies mostly over its own tank's plates. Left alone it carried 1.94 fF a unit besides its own tank against 2.7 to 4.1 fF for the other bits, and the bank stepped 3.38 to 11.01 fF at tt, the largest step at code 32 (the script without the plate, not committed, through `signoff extract` and `signoff sim signoff/trim_bank.toml bank --corner tt --samples 0`). A 14 × 17 µm metal3 plate on a5 (b5 on the b side) over a vss metal2 plate, at the left end of the blocks, brings bit 5 to 2.74 fF a unit. It costs about 6 fF of range at tt.
- The only substrate tie is the bit-5 a-side pull-down's guard ring, under the vss line.
- The cell is about 214 × 174 µm (37,344 µm² in the area figure of `signoff run signoff/trim_bank.toml`, 37,313 µm² before the units were widened), against 20,088 µm² for the fourth layout in the README, because the chains now stand below and above the halves and the blocks and the bit-5 plate reach past the array's ends.

## Failures met while drawing

- The vbias lines over and under the resistor chains overlapped the generators' terminal metal1, which shorted every chain end to vbias (LVS: 10 nets in the layout against 23). The lines now run 0.4 µm clear of the terminals.
- Metal3 between neighbouring ring units, and bottom-plate stubs on the side of the capacitor, broke capm.11 (unrelated metal3 within 1.34 µm of capm) and capm.2b. Bottom plates now leave on the side of their metal4 tab, the ring is joined in metal4, rows are 3.9 µm apart and columns 9.8 µm.
- A via4 on the capacitor contact split the MIM contact (Magic, via3.1 + 2 via3.4, 756 errors). The via now sits on the tongue, in the gap.
- The b-side resistor block first stood over the ring column's vss track, which shorted b4 to vss (LVS).
- The first tank_n tracks sat at the same place in their channels as the tank_p tracks. b3's track then fell 0.12 µm from bit 0's lane, and LVS found b0's unit on b3. The lanes and risers of every lower bit pass the level where a track drops to its bus, so every track is now at least 1.2 µm from them.
- Metal5 bars of 1.6 µm ending on 1.7 µm via4 pads left notches narrower than the 1.6 µm metal5 spacing wherever a pad sat near the next unit's via (m5.2 in KLayout, met5.2 in Magic). Bars and pads then had the same width.
- Switch bars in metal5, at its 1.6 µm minimum width in gaps 3.9 µm apart, coupled neighbouring rows. A Magic extraction of the array alone, labelled at the track ends and run outside signoff, read 12.2 fF from a4 to a5 and 1.17 fF from a0 to a4 inside the array. The bars were moved to metal4, the tracks to metal5 and the tongues cut back to the bar, which dropped a4's coupling to the other switch nodes (b4 included) from 40.1 to 28.2 fF in the full extraction.
- The pull-downs went from L = 1 to 2 µm to hold the bias lift on an on node at ff, 1.98 V, -40 C. The rows of bits 0 to 3 then reached about 24 µm from the centre, into the resistor blocks at 20 µm, and LVS found vss and trim3 shorted through the substrate. The blocks now start at 28 µm.
- With the blocks at 27 µm, b0's riser (45 µm from the centre) crossed the via stack where b5's track drops to its bus (44.3 µm), which put b0's unit and resistor chain on b5. At 28 µm the riser clears the via pad by 0.8 µm, and no riser or lane comes within 1.7 µm of the track of a bit whose bus it passes (worked out from the script's coordinates).
- Bit 5's lanes moved out to 85.8 µm from the centre, past the end of the vss bus, so the a-side vss lane and the substrate tie on it were cut off from vss (LVS: untied substrate). The vss bus is now drawn to the outermost vss lane on each side.
- In the fifth layout's first arrangement, bit 3 was spread over rows 3 and 4 and bits 1 and 2 over row 4, and bits 1 to 3 were each joined by a metal3 line over row 4, the three lines 0.8 µm apart. The nested lines coupled a1 to a2 by 3.0 fF and a2 to a3 by 4.7 fF, and the bank stepped 3.37 to 11.42 fF at tt. In the arrangement drawn now, bit 1 takes the two centre columns of row 3 with one bar in the gap, and bits 2 and 3 sit in compact groups either side of the centre, each joined by one metal3 line, the two lines 1.6 µm apart. C_p of a1 fell from 9.3 to 6.0 fF and of a2 from 18.0 to 12.6 fF (both runs through `signoff extract` and `signoff sim ... --corner tt --samples 0`, not committed).
- Block 5 was first placed from block 2's edge rather than from bit 2's resistor, which stands between them. The resistor's guard ring overlapped block 5's b-side pull-down, and signoff found vss shorted to trim5 (b5 on vss as well). Block 5 now ends 1.45 µm short of that resistor's centre, like every block beside a resistor.
- Bit 4's feed first landed on its a line half over a switch strip, which left a 0.125 µm notch in metal2 (m2.2 in KLayout, met2.2 in Magic). The feed now lands on a pull-down strip, which its via pad covers on both sides.
- The vss plates under bit 5's a and b plates first ended 0.58 µm apart with the vss column running between them (met2.3a, metal2 within 0.28 µm of wide metal2). The two plates now meet on the blocks' centre line.

## Extracted node loading

`signoff extract signoff/trim_bank.toml trim_bank` followed by `signoff sim signoff/trim_bank.toml bank --corner tt --samples 0` gives the rows below. The wiring columns are each node's total extracted capacitance.

| Layout | a0 wiring (fF) | a5 wiring (fF) | smallest step (fF) | largest step (fF) | code 0 (fF) |
|---|---|---|---|---|---|
| resistors beside the array, buses 0.8 µm apart | 37 | 169 | 1.42 | 18.3 | 158 |
| resistors under the buses, LSB row on top | 23 | 171 | 1.96 | 16.5 | 162 |
| rows of bits 0 to 3 between the resistor blocks | 16 | 173 | 2.35 | 13.0 | 156 |
| switch nodes on the top plates, metal5 bars (commit 2011830) | 15.6 | 131 | 2.55 | 10.7 | 158 |
| switch nodes on the top plates, metal4 bars, metal5 tracks | 15.5 | 113 | 2.54 | 11.7 | 157 |
| pull-downs at L = 2 µm, resistor blocks 28 µm from the centre | 16.4 | 118 | 2.47 | 11.2 | 159 |
| fifth: halves either side of the switch blocks, without the bit-5 plate (not committed) | 4.81 | 96.0 | 3.38 | 11.0 | 153.5 |
| fifth, with the bit-5 plate, switches of bits 0 and 1 at 3 and 3.5 µm (commit not in this history) | 4.81 | 121.3 | 3.38 | 5.16 | 159.8 |
| schematic | | | 4.08 | 4.96 | 76 |

The fourth layout at the three corners, `--samples 0`:

| Corner | code 0 (fF) | mean step (fF) | smallest step (fF) | largest step (fF) | smallest / mean | largest / mean |
|---|---|---|---|---|---|---|
| tt | 157.2 | 4.02 | 2.54 | 11.67 | 0.63 | 2.91 |
| ss_cold | 168.3 | 4.97 | 3.27 | 13.79 | 0.66 | 2.77 |
| ff_hot | 146.3 | 3.20 | 1.95 | 9.71 | 0.61 | 3.03 |

The mean step is (code 63 − code 0) / 63. The target of a largest step within 1.5 times the mean is missed by about a factor of 2 at every corner, and the smallest step holds 0.6 times the mean only just.

The fifth layout as first drawn (bits 0 and 1 at 3 and 3.5 µm a unit) at the three corners, `--samples 0`:

| Corner | code 0 (fF) | code 63 (fF) | range (fF) | mean step (fF) | smallest step (fF) | largest step (fF) | smallest / mean | largest / mean |
|---|---|---|---|---|---|---|---|---|
| tt | 159.77 | 414.72 | 254.95 | 4.05 | 3.378 | 5.164 | 0.83 | 1.28 |
| ss_cold | 170.18 | 486.19 | 316.01 | 5.02 | 4.269 | 6.247 | 0.85 | 1.25 |
| ff_hot | 149.50 | 352.43 | 202.93 | 3.22 | 2.634 | 4.229 | 0.82 | 1.31 |

It meets the step target at every corner, the largest step within 1.5 times the mean and the smallest above 0.6 times. The range is 254.95 fF at tt against 251.2 fF for the fourth layout at L = 2 µm (316.0 against 311.3 fF at ss_cold, 202.9 against 200.0 fF at ff_hot). Code 0 is 0.8 fF higher at tt. In a copy of the tt deck that prints every step, the largest steps are at codes 4 and 20, where bit 2 turns on against bits 0 and 1, and the smallest at codes 31 and 63.

bank_monotonic on the extracted bank, 30 mismatch samples a corner:

| Corner | smallest step (fF) | run |
|---|---|---|
| tt | 2.536 to 2.554 | `signoff run signoff/trim_bank.toml` |
| ss_cold | 3.258 to 3.280 | `signoff sim -j 1 signoff/trim_bank.toml bank --corner ss_cold --samples 30` |
| ff_hot | 1.946 to 1.961 | `signoff sim -j 1 signoff/trim_bank.toml bank --corner ff_hot --samples 30` |

The row's mismatch samples run at tt alone in `signoff run`, so the two other corners come from `signoff sim`.

The same for the fifth layout as first drawn, with bits 0 and 1 at 3 and 3.5 µm a unit, before their switches were narrowed; the commit of those runs is not in this history. At ss_cold and ff_hot the largest step over the 30 samples stays within 1.33 times the mean step without mismatch. `signoff run` prints only the smallest.

| Corner | smallest step (fF) | largest step (fF) | run |
|---|---|---|---|
| tt | 3.3625 to 3.3937 | not printed | `signoff run signoff/trim_bank.toml` |
| ss_cold | 4.2425 to 4.2796 | 6.2069 to 6.2966 | `signoff sim -j 2 signoff/trim_bank.toml bank --corner ss_cold --samples 30` |
| ff_hot | 2.6212 to 2.6473 | 4.1990 to 4.2662 | `signoff sim -j 2 signoff/trim_bank.toml bank --corner ff_hot --samples 30` |

### Pull-downs at L = 2 µm

The pull-downs are drawn at L = 2 µm because at ff, 1.98 V and -40 C a shorter channel pulls an on node too low, and the bank's 1.8 V gates see more than 1.98 V. The macro's tune_tran, run on the bank's schematic with `signoff sim ... tune_tran --corner ff_hot --at temp=-40`, printed bank_vgd_max_v of 1.9894 V at L = 1 µm, 1.9809 V at 1.5 µm and 1.9800 V at 2 µm. With the sixth layout drawn in the macro (commit 66d6662, extracted core and bank), the same run printed 1.9800 V, with code 63 at 2.2997 GHz and start-up in 6.7 ns.

The longer pull-downs widen every row, which moved the resistor blocks out from 20 to 28 µm (see the failures above). The array did not change. `signoff sim signoff/trim_bank.toml bank --corner C --samples 0` on the extracted bank, before (L = 1 µm, the fourth layout) and after:

| Corner | L (µm) | code 0 (fF) | code 63 (fF) | mean step (fF) | smallest step (fF) | largest step (fF) | smallest / mean | largest / mean |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 157.23 | 410.30 | 4.02 | 2.544 | 11.67 | 0.63 | 2.91 |
| tt | 2 | 159.00 | 410.20 | 3.99 | 2.466 | 11.19 | 0.62 | 2.81 |
| ss_cold | 1 | 168.33 | 481.65 | 4.97 | 3.270 | 13.79 | 0.66 | 2.77 |
| ss_cold | 2 | 170.25 | 481.59 | 4.94 | 3.175 | 13.29 | 0.64 | 2.69 |
| ff_hot | 1 | 146.29 | 347.95 | 3.20 | 1.955 | 9.71 | 0.61 | 3.03 |
| ff_hot | 2 | 147.90 | 347.87 | 3.17 | 1.889 | 9.27 | 0.60 | 2.92 |

Code 0 rises by 1.6 to 1.9 fF, and a5, whose row and lanes grew most, carries 118 fF of extracted wiring against 113 fF. The smallest step falls by about 3% at every corner. bank_monotonic in `signoff run signoff/trim_bank.toml` read 2.454 to 2.478 fF over 30 samples at tt. The 30-sample runs at ss_cold and ff_hot have not been repeated at L = 2 µm.

### Switch nodes and tank nodes

From build/extracted/trim_bank.spice of the fifth layout as first drawn, with bits 0 and 1 at 3 and 3.5 µm a unit, before their switches were narrowed; the commit of those runs is not in this history, in fF. The own partner is the other node of the same bit (the switch's own coupling), and the total also holds the trim gates, vbias and the resistor chains' inner nodes. C_p is the node's capacitance to everything but its own tank, and C_u the bit's MIM, 10.95 fF a unit at nominal cap. Bit 5's vss column includes its plate.

| Node | vss | own tank | other tank | own partner | other bits' nodes | total | C_u / (C_u + C_p) | same, fourth layout |
|---|---|---|---|---|---|---|---|---|
| a0 | 2.05 | 0.72 | 0.00 | 0.63 | 0.72 | 4.81 | 0.73 | 0.44 |
| b0 | 1.97 | 0.72 | 0.00 | 0.63 | 0.73 | 4.87 | 0.73 | 0.44 |
| a1 | 2.69 | 2.08 | 0.00 | 1.33 | 1.14 | 8.09 | 0.78 | 0.55 |
| b1 | 3.18 | 2.08 | 0.00 | 1.33 | 1.14 | 8.83 | 0.76 | 0.58 |
| a2 | 5.26 | 4.22 | 0.00 | 2.81 | 3.07 | 16.84 | 0.78 | 0.62 |
| b2 | 5.82 | 4.22 | 0.00 | 2.81 | 3.04 | 17.63 | 0.77 | 0.64 |
| a3 | 9.46 | 7.17 | 0.00 | 5.85 | 4.35 | 30.13 | 0.79 | 0.72 |
| b3 | 10.08 | 7.17 | 0.00 | 5.85 | 4.34 | 30.95 | 0.79 | 0.72 |
| a4 | 20.04 | 15.07 | 0.00 | 11.67 | 5.31 | 58.59 | 0.80 | 0.76 |
| b4 | 20.76 | 15.07 | 0.00 | 11.67 | 5.27 | 59.24 | 0.80 | 0.76 |
| a5 | 49.08 | 33.79 | 0.00 | 24.05 | 4.35 | 121.34 | 0.80 | 0.81 |
| b5 | 49.66 | 33.79 | 0.00 | 24.05 | 4.33 | 122.13 | 0.80 | 0.81 |

The tank nodes carry 140.05 fF each (tank_p and tank_n agree within 0.01 fF), against 129.7 and 133.8 fF in the fourth layout. Of this, 76.7 fF is to vss.

C_p is now 2.7 to 3.4 fF a unit for bits 1 to 5 and 4.1 fF for bit 0, against 2.5 fF (bit 5) to 15.5 fF (bit 0) a unit in the fourth layout. C_u / (C_u + C_p) is 0.73 to 0.80 for every bit, against 0.44 to 0.81 before, so the low bits' off nodes are much lighter than in the fourth layout and bits 4 and 5 about as light. An off node's swing follows this ratio, with the junctions added, and the bank's largest gate voltage, 1.98 V at ff_hot, is at the limit for its 1.8 V devices. That figure came from the macro with the bank's schematic, whose off nodes swing more than any drawn bank's. In a scratch .ac deck at ff_hot, code 0 and no mismatch, with the bank alone driven as in the bank bench, the fifth layout's off nodes swing 0.575 (a0), 0.641 (a1), 0.650 (a2), 0.651 (a3), 0.652 (a4) and 0.646 (a5) times the tank's swing, against 0.703 to 0.767 for the schematic in the same deck. The same deck gave a5 0.615 and 0.661 and a4 0.632 and 0.643 for the third and fourth layouts, and the low bits were not taken then. Every node of the fifth layout stays below the schematic's, which set the 1.98 V. The macro's benches have not been run with this layout as first drawn. With the sixth layout in the macro, tune_tran prints bank_vgd_max_v of 1.98 V at ff_hot (the supply on an on switch's gate, its drain at vss) in the CI run of commit c60e240, and 1.9800 V at ff, 1.98 V, -40 C (below).

### What sets the steps

In the fourth layout the steps were set by the low bits' fixed wiring, most of it outside the array. A Magic extraction of the first top-plate layout without its array (outside signoff, switch nodes labelled on their buses, the wiring below the array as it then was) read 9.2 fF on a0, 12.4 fF on a1 and 16.5 fF on a2 from the buses, risers, lanes and device rows. With the metal4 bars a0 carries 14.0 fF besides its own tank and a5 80.3 fF, which is 2.5 fF a unit. The units of one bit lay about 70 µm apart across the two halves, so bit 0 needed at least that much wire in that floorplan.

The bank deck was also run outside signoff, in ngspice on a copy of the tt deck, with the fourth layout's extracted netlist edited:

| Change to the extracted netlist | smallest / mean | largest / mean |
|---|---|---|
| none | 0.63 | 2.91 |
| every switch node's wiring removed except to its own tank | 0.96 | 1.26 |
| only the wiring to the own tank and to the own partner kept | 0.91 | 1.24 |
| couplings between different bits' nodes removed | 0.73 | 2.97 |
| every switch node's wiring to vss removed | 0.78 | 1.38 |

Removing the couplings between bits does not help, and removing the wiring to vss does, so the fixed load to vss of bits 0 to 3 is what broke the weighting. On the first top-plate layout (commit 8da6e3a), a wiring load in proportion to each bit's weight gave 1.28 times the mean, and a fixed 2 fF a node on top of it already gave 1.59 times. To meet 1.5 times, bits 0 to 3 must carry within about 2 fF of their share of bit 5's wiring a unit. That needs each bit's p and n units next to each other with the switch, pull-downs and bias resistor under them, so that a low bit's node is a few micrometres long.

In the fifth layout the low bits' nodes are 4.8 to 30 fF in all, and what sets the steps is how evenly C_p is spread over the units. Bit 5's step at code 32 is its own weight against the sum of all lower bits, so a difference in C_p a unit between bit 5 and the rest counts 32 times, and 1 fF a unit less on bit 5 weighs like 32 fF, far more than any low bit's fixed load. With C_p within 2.7 to 3.4 fF a unit for bits 1 to 5 (bit 5's plate included), the remaining error is bit 0's 4.1 fF, most of it the 6.4 µm rise from its tongue to the a line and its share of the block. It shows as the largest steps at codes 4 and 20.

The macro then took the fifth layout, with narrower switches on bits 0 and 1 (The fifth layout in the macro, below), and now takes the sixth, with wider units.

### Switch widths against the wiring

The switch widths can trade the weights back: a wider switch adds junction to its node and lowers the bit's weight, a narrower one raises it. With the fourth layout redrawn at widths of 2, 2, 2, 4, 5.5 and 6 µm a unit for bits 0 to 5 (`signoff sim signoff/trim_bank.toml bank --corner C --samples 0`, extracted, commit 426b3a7 with `switch_w` edited and not committed), the bank alone stepped 1.53 to 5.93 fF at tt, 2.09 to 7.17 fF at ss_cold and 1.06 to 4.84 fF at ff_hot, within 1.57 times the mean at tt. Its range fell from 253 to 238 fF at tt, because the wider switches add to code 0.

In the macro the range is what fails. Both cells drawn, `signoff sim` of tune through a scratch configuration under build/ with the bank's layout added (fixed capacitor of 43 fingers) read code 0 at 2.4202, 2.4167 and 2.4226 GHz and the largest step at 6.51, 7.80 and 5.34 MHz (tt, ss_cold, ff_hot). Retuned outside signoff, on copies of those decks with the fixed capacitor's fingers and the bank's switch widths edited in the netlist and the run's own .spiceinit, every set of widths that holds code 0 above 2.527 GHz at every corner misses one of two rows:

| Bits 0 to 5 (µm a unit) | largest step tt / ss_cold / ff_hot (MHz) | code 63 at ff_hot (GHz) |
|---|---|---|
| 3, 3.5, 3.8, 4, 4, 4 | 6.96 / 8.42 / 5.65 | 2.3110 |
| 2, 2, 2, 4, 5.5, 6 | 7.43 / 8.88 / 6.12 | 2.3196 |
| 2, 2, 3.5, 5.5, 7, 7.5 | 6.59 / 7.88 / 5.45 | 2.3326 |
| 1.5, 3.5, 5, 7, 8.5, 9 | 6.14 / 7.38 / 5.07 | 2.3459 |

Two of these sets were then redrawn from the same commit, extracted and run in the macro the same way (`signoff sim` of tune with both cells drawn, then retuned on copies of its decks):

| Bits 0 to 5, redrawn (µm a unit) | fixed capacitor (units of 5 µm a node) | code 0 tt / ss_cold / ff_hot (GHz) | largest step tt / ss_cold / ff_hot (MHz) | code 63 at ff_hot (GHz) |
|---|---|---|---|---|
| 2, 2.5, 4.5, 4.5, 5, 5.5 | 150 | 2.5356 / 2.5300 / 2.5401 | 7.42 / 8.73 / 6.17 | 2.3196 |
| 2, 2.5, 4, 5, 6, 6 | 149 | 2.5331 / 2.5261 / 2.5388 | 6.21 / 7.54 / 5.05 | 2.3239 |

The second set meets every tune row by .ac, by 6 MHz at code 0 at ss_cold, 6 MHz at code 63 at ff_hot and 0.46 MHz on the step at ss_cold. It does not hold tune_tran_bottom, because the transient reads code 63 about 7 MHz above the .ac at ff_hot (2.297 against 2.2897 GHz in the CI run of commit 7bb052f), which would put it at about 2.331 GHz.

The ss_cold range is about 1.45 times the ff_hot range, and the steps in MHz grow with the cube of the frequency towards code 0, so the bank must step within about 1.3 times its mean in fF near code 0 to hold 8 MHz at ss_cold with 190 MHz of range at ff_hot. Widening the upper bits buys the steps with range. The fifth layout takes the low bits' wiring below the array away instead.

### The fourth layout with traded widths in the macro

The set of 2, 2.5, 4, 5, 6 and 6 µm was then drawn into the fourth layout with the fixed capacitor cut to 37 fingers of 5.1 µm, both cells extracted, and run in the macro through `signoff sim` of tune and tune_tran on a branch from commit 5b64904 that was not merged. Code 0 read 2.5285, 2.5215 and 2.5343 GHz by .ac (tt, ss_cold, ff_hot), the largest step 5.86, 7.15 and 4.72 MHz, and code 63 at ff_hot 2.3218 GHz by .ac and 2.3298 GHz by transient. Every tune row was met, but with 1.5 MHz at code 0 at ss_cold and 0.2 MHz at code 63 at ff_hot, which is all the range that the fourth layout leaves. The fifth layout replaced it.

### The fifth layout in the macro

With the fifth layout's bank and the core's 43 fingers, code 0 fell to about 2.43 GHz at every corner, because the drawn bank holds about 160 fF at code 0 against the schematic's 76 fF. A least-squares fit of the bank's capacitance over the 64 codes, taken from the tune run's resonances as (f0 / f)^2 - 1, put bit 0 at 0.89 and bit 1 at 0.97 of their binary share, and bits 2 to 5 within 0.5% of theirs. So bit 0 weighed 11% too little and set the largest step, at code 3 to 4 (7.01 MHz at ss_cold at 2.43 GHz).

The bit-0 switch is now 1.5 µm and the bit-1 switch 2.5 µm a unit (3 and 3.5 before), because a smaller junction lightens the node and gives the bit back its weight. A larger bit-0 MIM would have raised it too, but it would have moved the unit's contacts in the array (the sixth layout below does that). The fixed capacitor went from 43 to 39 fingers of 4.95 µm, which puts code 0 about 7 MHz above the 2.52 GHz of tune_top at ss_cold, the lowest corner. On the extracted core and bank (`signoff sim signoff/fennel_lock.toml tune --corner C --samples 0`, on the layout of commit 744b243):

| Corner | code 0 (GHz) | code 63 (GHz) | largest step (MHz) | smallest step (MHz) | bit 0 to 5, share of binary weight |
|---|---|---|---|---|---|
| tt | 2.5296 | 2.2511 | 5.94 | 3.35 | 0.955, 1.026, 0.995, 0.991, 1.000, 1.003 |
| ss_cold | 2.5273 | 2.1955 | 7.22 | 3.89 | 0.960, 1.022, 0.994, 0.992, 1.001, 1.002 |
| ff_hot | 2.5308 | 2.3015 | 4.83 | 2.83 | 0.948, 1.030, 0.998, 0.990, 0.999, 1.003 |

The bank alone (`signoff sim signoff/trim_bank.toml bank --corner C --samples 0`, same layout):

| Corner | code 0 (fF) | code 63 (fF) | mean step (fF) | smallest step (fF) | largest step (fF) | smallest / mean | largest / mean |
|---|---|---|---|---|---|---|---|
| tt | 159.01 | 414.70 | 4.06 | 3.580 | 4.757 | 0.88 | 1.17 |
| ss_cold | 169.30 | 486.15 | 5.03 | 4.507 | 5.811 | 0.90 | 1.16 |
| ff_hot | 148.85 | 352.41 | 3.23 | 2.791 | 3.854 | 0.86 | 1.19 |

### The sixth layout: wider units

The crossings of passives against transistors needed about 14 MHz more band than the fifth layout gave (doc/notes/crossing_tuning_band.md). Every unit is now 2.37 µm wide instead of 2.19 µm, bit 0's 2.48 µm, and the units keep their 2.19 µm height, so rows, gaps, bars and blocks stay where they were. Everything right of a unit's top plate (its bottom-plate tab, the dummies' ties, the tank tracks and the ring's column) moves right with the unit, and the tab of every unit inside the ring is now as high as its via's pad (0.5 µm), because bit 0's wider plate left a 0.27 µm metal3 notch beside the pad. The two ring tabs that tie the corner dummies to vss keep the 0.4 µm height, as their plates are the common width (layout/trim_bank.tcl, RING). The cell's area went from 37,313 to 37,344 µm².

The bank alone on commit 66d6662 (`signoff sim signoff/trim_bank.toml bank --corner C --samples 0`, extracted):

| Corner | code 0 (fF) | code 63 (fF) | range (fF) | mean step (fF) | smallest step (fF) | largest step (fF) | smallest / mean | largest / mean |
|---|---|---|---|---|---|---|---|---|
| tt | 162.06 | 443.21 | 281.15 | 4.46 | 3.728 | 4.965 | 0.84 | 1.11 |
| ss_cold | 172.24 | 518.95 | 346.71 | 5.50 | 4.689 | 6.049 | 0.85 | 1.10 |
| ff_hot | 152.01 | 377.03 | 225.02 | 3.57 | 2.901 | 4.033 | 0.81 | 1.13 |

The range is 9 to 11% wider than the fifth layout's as it was in the macro (255.69, 316.85 and 203.56 fF), and code 0 is 2.9 to 3.2 fF higher. The bank's schematic reads 76.76 fF at code 0 and 371.43 fF at code 63 at tt, 9.4 fF a unit and node.

bank_monotonic on the same layout, 30 mismatch samples a corner:

| Corner | smallest step (fF) | largest step (fF) | run |
|---|---|---|---|
| tt | 3.6746 to 3.7617 | not printed | `signoff run signoff/trim_bank.toml` |
| ss_cold | 4.6097 to 4.6975 | 6.0167 to 6.0728 | `signoff sim -j 2 signoff/trim_bank.toml bank --corner ss_cold --samples 30` |
| ff_hot | 2.8565 to 2.9437 | 4.0136 to 4.0551 | `signoff sim -j 2 signoff/trim_bank.toml bank --corner ff_hot --samples 30` |

In the macro (`signoff sim signoff/fennel_lock.toml tune --corner C --samples 0`, the same commit, with the fixed capacitor's fingers at 4.86 µm), code 0 reads 2.5418, 2.5394 and 2.5431 GHz and code 63 2.2364, 2.1780 and 2.2897 GHz at tt, ss_cold and ff_hot, with the largest step 6.29, 7.70 and 5.12 MHz, on the step from code 0 to 1 or 1 to 2. Bit 0's unit was drawn at 2.5 µm first, which made the step from code 0 to 1 the largest at ss_cold (7.77 MHz), and at 2.45 µm the step from 1 to 2 (7.72 MHz).

The least-squares fit of the fifth layout, run on these tune runs, puts bit 0 at 1.086 to 1.102 and bit 1 at 1.054 to 1.072 of their binary shares and bits 2 to 5 within 1.4% of theirs. The fit weighs every code alike, and at the top of the band, where the largest steps are, the steps from code 0 to 1 and from 1 to 2 lie within 1.4% of each other at every corner and crossing, so it is the steps, not the fit, that set bit 0's width.

The kit's MOS models are quasi-static, so the switches' loss was checked on its own: `cd bench/unit && ngspice -b bank_branch.sp` drives one on unit of each bit (MIM, switch, MIM, with the pull-downs on) differentially about vdd at 2.42 GHz, schematic sizes, on commit a0f5df7. The branch Q is 43.5, 46.2 and 61.8 for bits 3 to 5 (4 µm a unit) at ss_cold, tt and ff_hot, 41.2, 43.9 and 52.6 for bit 2 (3.8 µm), 26.6, 31.9 and 38.0 for bit 1 (2.5 µm) and 14.7, 17.7 and 21.2 for bit 0 (1.5 µm), with 7.09, 5.89 and 4.84 fF in series for a 2.37 µm unit. Bit 0 is one unit in 63, and the narrow switches of bits 0 and 1 are what weigh them right against their wiring. The tank's loaded Q at the model's code reads 9.38 at tt in the CI run of commit c60e240.
