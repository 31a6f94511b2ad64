# Tuning band at the crossings of passives against transistors

With the fifth bank layout in the macro (the layout of commit 744b243, extracted core and bank), two crossings outside the locked corners missed a tuning row. With slow transistors and low res and cap at 1.62 V and -40 C, code 63 ran at 2.3359 GHz by transient against the 2.33 GHz of tune_tran_bottom. With fast transistors and high res and cap at 1.98 V and 105 C, code 0 ran at 2.5119 GHz by .ac against the 2.52 GHz of tune_top. The bank's wiring had raised every code's capacitance by about the same amount, so the band itself, not its place, was about 14 MHz (0.6%) short of what the two crossings need together. A retune of the fixed capacitor moves both ends the same way and could mend only one of them.

Cause: the bank's range. Low capacitors narrow the band at its bottom and high capacitors at its top, and the 6-bit bank of 2.19 µm units covered the locked corners with 7 to 10 MHz to spare at code 0 but had nothing left for the crossings. The transient also reads code 63 about 15 MHz above its .ac resonance with slow transistors and low capacitors, so the bottom needs the larger share.

Limit on the fix: the bank's range and its largest step grow together, and the largest step is held to 8 MHz. It falls at the top of the band, where the frequency moves most for a femtofarad, and it was 7.22 MHz at ss_cold with the fifth layout, on the step from code 1 to 2, because bit 0 weighed 4 to 5% under its share.

Fix: every unit 2.37 µm wide instead of 2.19 µm (2.19 µm high as before), about 10% more bank range, bit 0's unit 2.48 µm wide so that the steps from code 0 to 1 and from 1 to 2 come out even, and the fixed capacitor's fingers cut from 4.95 to 4.86 µm to put the band back about the targets. The widths came from copies of the tune deck with the MIM sizes and the fixed capacitor's finger count edited (not committed), then from the drawn cells: with bit 0 at 2.5 µm the largest step at ss_cold was 7.77 MHz from code 0 to 1, and at 2.45 µm 7.72 MHz from code 1 to 2, so 2.48 µm sits between them. The layout script moves every feature right of a unit's top plate with its width, and each unit's bottom-plate tab is now as high as its via's pad, because bit 0's wider plate left a 0.27 µm metal3 notch beside the pad (m3.2 in KLayout, met3.2 in Magic).

`signoff sim` of tune (.ac) and tune_tran on commit 66d6662, extracted core and bank, `--samples 0`; the res and cap crossings through a scratch configuration under build/ (signoff/fennel_lock.toml with the two corners added), the others with `--at` on the locked corners:

| Corner | tune top / bottom (GHz) | largest step (MHz) | tune_tran top / bottom (GHz) |
|---|---|---|---|
| tt | 2.5418 / 2.2364 | 6.29 | |
| ss_cold | 2.5394 / 2.1780 | 7.70 | |
| ff_hot | 2.5431 / 2.2897 | 5.12 | |
| ss, 1.62 V, -40 C, res and cap low | 2.5602 / 2.3085 | 5.10 | 2.5832 / 2.3230 |
| ff, 1.98 V, 105 C, res and cap high | 2.5246 / 2.1622 | 7.69 | 2.5338 / 2.1679 |
| ss, 1.62 V, 105 C, res and cap high | 2.5448 / 2.1819 | 7.75 | |
| ff, 1.98 V, -40 C, res and cap low | 2.5384 / 2.2862 | 5.07 | |
| ff, 1.62 V, 105 C, res and cap low | 2.5439 / 2.2917 | 5.11 | |

Every tuning row now holds at every crossing: code 0 keeps 4.6 MHz above 2.52 GHz by .ac with fast transistors and high capacitors, code 63 keeps 7.0 MHz under 2.33 GHz by transient with slow transistors and low capacitors, and the largest step is 7.75 MHz, at 1.62 V and 105 C with slow transistors and high capacitors. The bank alone (`signoff sim signoff/trim_bank.toml bank --corner C --samples 0`) steps 0.84, 0.85 and 0.81 times its mean at least and 1.11, 1.10 and 1.13 times at most at tt, ss_cold and ff_hot, against 0.88, 0.90 and 0.86 at least and 1.17, 1.16 and 1.19 at most for the fifth layout as it was in the macro (doc/notes/trim_bank_layout.md).
