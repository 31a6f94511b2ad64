# Trim bank steps at the major carries

With one pull-up and one pull-down pair per bit, whatever the bit's weight, `tune` at tt gave steps of 13.4 MHz at 31 to 32, 12.1 MHz at 15 to 16 and 10 MHz at 7 to 8, against about 4.6 MHz elsewhere. The pull devices add the same junction and overlap capacitance to the off-state node of every bit, so a unit of the LSB lost more of its on/off ratio than a unit of the MSB.

Scaling the pulls with the bit (mult = 2^k) made the weighting exact, but the 4 um long pull-ups then coupled every switch node to its gate through the channel, 14 fF per unit against an 11 fF MIM, and code 0 fell to 2.46 GHz. A pull-up short enough to avoid that is a few kilohms, in series with the unit's 6 kohm MIM reactance, which would take the bank's Q down to about 1.

Fix: no pull-ups. Minimum-size NMOS pull-downs, scaled with the bit, hold the switch nodes at vss when the bit is on, and an off node rests at vss on its junctions. At tt the steps are then 3.9 to 5.7 MHz, largest at the top of the range as expected from the f^3 law.

All figures here are from the schematic, by `signoff sim` of `tune` at tt, with stand-in netlists for the bias, the slimmer and the LO path, which do not load the tank beyond a 20 fF buffer input.
