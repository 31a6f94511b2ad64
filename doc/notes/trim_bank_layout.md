# Trim bank layout

layout/trim_bank.tcl draws the bank with the kit's generators and paints the wiring. The array holds 10 rows of 18 unit cap_mim_m3_1 (2.19 µm square). The outer ring is dummies, with both plates on vss. The tank_p half is columns 1 to 8 and the tank_n half columns 9 to 16, mirrored. In each half, cells mirrored through the half's centre take the same bit, the nearest pair the LSB (with one dummy), then bit 1, then 2, 4, 8 and 16 pairs for bits 2 to 5, so every bit's centroid is the half's centre.

- Bottom plates leave on metal3 to a metal2 track in the channel right of each column, and the tracks drop to one metal3 bus a net below the array (2 µm apart).
- Top plates leave on a metal4 tongue into the gap above the unit, clear of the capacitor contact, and join one metal5 bar a row and half. The bars meet over the ring column, where tank_p and tank_n are labelled.
- Bias resistors stand under the buses in 2 µm slots, each chain's first segment rising in metal4 to its bus. Rows of a-side pull-down, switch and b-side pull-down follow, one a bit with the LSB on top, bits 0 to 3 between the two resistor blocks. Each row reaches the buses through metal4 lanes just outside the rows above it.
- The only substrate tie is the bit-5 a-side pull-down's guard ring, on vss.

## Failures met while drawing

- The vbias lines over and under the resistor chains overlapped the generators' terminal metal1, which shorted every chain end to vbias (LVS: 10 nets in the layout against 23). The lines now run 0.4 µm clear of the terminals.
- Metal3 between neighbouring ring units, and bottom-plate stubs on the side of the capacitor, broke capm.11 (unrelated metal3 within 1.34 µm of capm) and capm.2b. Bottom plates now leave on the side of their metal4 tab, the ring is joined in metal4, rows are 3.9 µm apart and columns 9.8 µm.
- A via4 on the capacitor contact split the MIM contact (Magic, via3.1 + 2 via3.4, 756 errors). The via now sits on the tongue, in the gap.
- The b-side resistor block first stood over the ring column's vss track, which shorted b4 to vss (LVS).

## Extracted node loading

The array's wiring puts a fixed load on every switch node, so the low bits lose more of their weight than the schematic shows. `signoff extract signoff/trim_bank.toml trim_bank` followed by `signoff sim signoff/trim_bank.toml bank --corner tt --samples 0` gives:

| Layout | a0 wiring (fF) | a5 wiring (fF) | smallest step (fF) | largest step (fF) | code 0 (fF) |
|---|---|---|---|---|---|
| resistors beside the array, buses 0.8 µm apart | 37 | 169 | 1.42 | 18.3 | 158 |
| resistors under the buses, LSB row on top | 23 | 171 | 1.96 | 16.5 | 162 |
| rows of bits 0 to 3 between the resistor blocks | 16 | 173 | 2.35 | 13.0 | 156 |
| schematic | | | 4.08 | 4.96 | 76 |

bank_monotonic on the extracted bank, 30 mismatch samples a corner:

| Corner | smallest step (fF) | run |
|---|---|---|
| tt | 2.339 to 2.360 | `signoff run signoff/trim_bank.toml` |
| ss_cold | 3.036 to 3.062 | `signoff sim signoff/trim_bank.toml bank --corner ss_cold --samples 30` |
| ff_hot | 1.773 to 1.789 | `signoff sim signoff/trim_bank.toml bank --corner ff_hot --samples 30` |

The row's mismatch samples run at tt alone in `signoff run`, so the two other corners come from `signoff sim`. The row holds with this margin, but a step of 13 fF at the major carry is about three LSBs, and the tank's 115 fF of wiring a node moves code 0 down. Until the bank's node wiring is cut further (for example by placing each bit's p and n units next to each other so that a switch sits under its units), the macro must not take the extracted bank for tune, tune_tran and the lock rows.
