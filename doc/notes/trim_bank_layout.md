# Trim bank layout

layout/trim_bank.tcl draws the bank with the kit's generators and paints the wiring. The array holds 10 rows of 18 unit cap_mim_m3_1 (2.19 µm square), rows 3.9 µm apart and columns 9.8 µm. The outer ring is dummies, with both plates on vss. The tank_p half is columns 1 to 8 and the tank_n half columns 9 to 16, with the same bit assignment mirrored.

Each unit's top plate (capm, reached through its metal4 contact) is the switch node, and its bottom plate (metal3, with the generator's metal4 tab) is the tank node. The tank node may carry fixed wiring, because the core's fixed capacitor is tuned for it, while the switch nodes carry only what they must. The schematic lists every MIM with its switch node first, to match.

## Floorplan

Each bit takes whole row segments, so that its wiring runs along the rows. In each half, counting rows from the bottom and columns from the array's outer side:

| Row | Columns 1 to 8 |
|---|---|
| 1, 2, 7, 8 | bit 5 |
| 3, 6 | bit 4 |
| 4 | 3 3 2 1 0 2 3 3 |
| 5 | 3 3 2 d 1 2 3 3 |

Rows 4 and 5 are point mirrors of each other about the half's centre, so every bit's centroid is the half's centre, except bit 0, whose single unit sits next to it with the inner dummy (d) as its mirror. The inner dummy has both plates on its half's tank.

- Every unit has a metal4 tongue into the gap above it. A 0.4 µm metal4 bar a row segment runs across the tongues, 0.3 µm above the tank tabs, and reaches over to its bit's track.
- The switch tracks are metal5, 1.6 µm wide, in the column channels, and drop to the bit's bus below the array through via4 and via3. Bit 5 runs in channel 3, bit 4 in the middle channel (a4 and b4 side by side), bit 1 in channel 4 and bit 0 in channel 5, where channel c lies between columns c and c + 1 of the half. The row 4 and row 5 segments of bits 2 and 3 lie at both ends of the half, so those bits take two tracks each (channels 2 and 6, and 1 and 7), joined on their bus.
- The units are not mirrored, so a track sits at the right of its channel in the tank_p half and at the left in the tank_n half. The two halves' tracks are within 7.2 µm of a mirror image.
- Each bottom plate leaves on metal3, on the side of its tab, to a metal2 tank track right of its column. The tracks rise to one metal3 bus a half, 2.4 µm above the ring's capm, where tank_p and tank_n are labelled.
- The ring is joined in metal4 along the gaps above rows 0 and 9 and over the tabs of columns 0 and 17, and its two bottom corners reach the vss bus.
- Below the array there is one metal3 bus a bit and side and one for vss, 2 µm apart. The bias resistors stand under the buses in 2 µm slots, the two blocks starting 28 µm either side of the centre, each chain's first segment rising in metal4 to its bus. Rows of a-side pull-down, switch and b-side pull-down follow, one a bit with the LSB on top, bits 0 to 3 between the two resistor blocks and bits 4 and 5 under them, each reaching the buses through metal4 lanes.
- The pull-downs are L = 2 µm at a 2.29 µm finger pitch, so bit 5's row is about 172 µm wide and its lanes fall under the ring columns. The vss bus runs out to every vss lane.
- The only substrate tie is the bit-5 a-side pull-down's guard ring, on vss.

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
| schematic | | | 4.08 | 4.96 | 76 |

The fourth layout at the three corners, `--samples 0`:

| Corner | code 0 (fF) | mean step (fF) | smallest step (fF) | largest step (fF) | smallest / mean | largest / mean |
|---|---|---|---|---|---|---|
| tt | 157.2 | 4.02 | 2.54 | 11.67 | 0.63 | 2.91 |
| ss_cold | 168.3 | 4.97 | 3.27 | 13.79 | 0.66 | 2.77 |
| ff_hot | 146.3 | 3.20 | 1.95 | 9.71 | 0.61 | 3.03 |

The mean step is (code 63 − code 0) / 63. The target of a largest step within 1.5 times the mean is missed by about a factor of 2 at every corner, and the smallest step holds 0.6 times the mean only just.

bank_monotonic on the extracted bank, 30 mismatch samples a corner:

| Corner | smallest step (fF) | run |
|---|---|---|
| tt | 2.536 to 2.554 | `signoff run signoff/trim_bank.toml` |
| ss_cold | 3.258 to 3.280 | `signoff sim -j 1 signoff/trim_bank.toml bank --corner ss_cold --samples 30` |
| ff_hot | 1.946 to 1.961 | `signoff sim -j 1 signoff/trim_bank.toml bank --corner ff_hot --samples 30` |

The row's mismatch samples run at tt alone in `signoff run`, so the two other corners come from `signoff sim`.

### Pull-downs at L = 2 µm

The pull-downs are drawn at L = 2 µm because at ff, 1.98 V and -40 C a shorter channel pulls an on node too low, and the bank's 1.8 V gates see more than 1.98 V. The macro's tune_tran, run on the bank's schematic with `signoff sim ... tune_tran --corner ff_hot --at temp=-40`, printed bank_vgd_max_v of 1.9894 V at L = 1 µm, 1.9809 V at 1.5 µm and 1.9800 V at 2 µm. The macro's benches have not been run with the drawn bank at L = 2 µm.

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

From build/extracted/trim_bank.spice of the fourth layout, in fF. The own partner is the other node of the same bit (the switch's own coupling), and the total also holds the trim gates, vbias and the resistor chains' inner nodes. C_p is the node's capacitance to everything but its own tank, and C_u the bit's MIM, 10.95 fF a unit at nominal cap.

| Node | vss | own tank | other tank | own partner | other bits' nodes | total | C_u / (C_u + C_p) | same, third layout |
|---|---|---|---|---|---|---|---|---|
| a0 | 8.25 | 1.51 | 0.00 | 0.58 | 4.03 | 15.46 | 0.44 | 0.42 |
| b0 | 8.68 | 1.93 | 0.00 | 0.58 | 4.31 | 16.07 | 0.44 | 0.42 |
| a1 | 9.07 | 2.56 | 0.00 | 1.27 | 6.12 | 20.16 | 0.55 | 0.48 |
| b1 | 7.91 | 3.32 | 0.00 | 1.27 | 6.12 | 19.36 | 0.58 | 0.49 |
| a2 | 14.66 | 4.79 | 0.00 | 2.73 | 7.87 | 31.63 | 0.62 | 0.60 |
| b2 | 13.81 | 6.39 | 0.00 | 2.73 | 7.47 | 31.56 | 0.64 | 0.61 |
| a3 | 17.12 | 8.31 | 0.00 | 5.72 | 9.08 | 42.75 | 0.72 | 0.70 |
| b3 | 16.47 | 9.86 | 0.06 | 5.72 | 10.32 | 44.51 | 0.72 | 0.71 |
| a4 | 21.56 | 18.46 | 0.04 | 13.56 | 14.63 | 72.79 | 0.76 | 0.66 |
| b4 | 20.93 | 17.04 | 0.15 | 13.56 | 15.65 | 71.40 | 0.76 | 0.67 |
| a5 | 38.26 | 32.47 | 0.00 | 22.90 | 10.78 | 112.78 | 0.81 | 0.72 |
| b5 | 37.84 | 33.72 | 0.13 | 22.90 | 11.05 | 113.74 | 0.81 | 0.72 |

The tank nodes carry 129.7 fF (tank_p) and 133.8 fF (tank_n) of wiring, against 115.4 fF each in the third layout. Of this, 60.9 and 61.2 fF are to vss, and the rest is to their own half's switch nodes.

The fourth layout takes a third of the wiring off bits 4 and 5 (a5 from 173 to 113 fF in all) but little off bits 0 to 3 (a0 from 16.4 to 15.5 fF), so the MSB nodes are lighter. Their C_u / (C_u + C_p) rose from 0.72 to 0.81 for bit 5 and from 0.67 to 0.76 for bit 4. An off node's swing follows this ratio, with the junctions added, and the bank's largest gate voltage, 1.98 V at ff_hot, is at the limit for its 1.8 V devices. That figure came from the macro with the bank's schematic, whose off nodes swing more than either drawn bank's. In a scratch .ac deck at ff_hot, code 0 and no mismatch, with the bank alone driven as in the bank bench, a5 swings 0.615 times the tank's swing in the third layout, 0.661 times in the fourth and 0.767 times in the schematic (a4: 0.632, 0.643 and 0.765). The fourth layout therefore stays below the schematic that set the 1.98 V. The macro's benches have not been run with this layout.

### What sets the steps

The steps are set by the low bits' fixed wiring, most of which lies outside the array. A Magic extraction of the first top-plate layout without its array (outside signoff, switch nodes labelled on their buses, the wiring below the array as now) read 9.2 fF on a0, 12.4 fF on a1 and 16.5 fF on a2 from the buses, risers, lanes and device rows. With the metal4 bars a0 carries 14.0 fF besides its own tank and a5 80.3 fF, which is 2.5 fF a unit. The units of one bit lie about 70 µm apart across the two halves, so bit 0 needs at least that much wire in this floorplan.

The bank deck was also run outside signoff, in ngspice on a copy of the tt deck, with the fourth layout's extracted netlist edited:

| Change to the extracted netlist | smallest / mean | largest / mean |
|---|---|---|
| none | 0.63 | 2.91 |
| every switch node's wiring removed except to its own tank | 0.96 | 1.26 |
| only the wiring to the own tank and to the own partner kept | 0.91 | 1.24 |
| couplings between different bits' nodes removed | 0.73 | 2.97 |
| every switch node's wiring to vss removed | 0.78 | 1.38 |

Removing the couplings between bits does not help, and removing the wiring to vss does, so the fixed load to vss of bits 0 to 3 is what breaks the weighting. On the first top-plate layout (commit 8da6e3a), a wiring load in proportion to each bit's weight gave 1.28 times the mean, and a fixed 2 fF a node on top of it already gave 1.59 times. To meet 1.5 times, bits 0 to 3 must carry within about 2 fF of their share of bit 5's wiring a unit. That needs each bit's p and n units next to each other with the switch, pull-downs and bias resistor under them, so that a low bit's node is a few micrometres long.

Until then the macro must not take the extracted bank for tune, tune_tran and the lock rows.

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

The ss_cold range is about 1.45 times the ff_hot range, and the steps in MHz grow with the cube of the frequency towards code 0, so the bank must step within about 1.3 times its mean in fF near code 0 to hold 8 MHz at ss_cold with 190 MHz of range at ff_hot. Widening the upper bits buys the steps with range. The widths stay at 3, 3.5, 3.8, 4, 4 and 4 µm, which suit the schematic that the macro takes, and the fix remains the low bits' wiring below the array.
