# Tank inductor read 1.33 nH instead of 4 nH

The first .ac run of the core put code 0 near 3.0 GHz with far too little reactance below resonance. Both halves of the lumped inductor were written from the tank node to the centre tap, so a differential current ran through them in opposite senses and the mutual term subtracted: 2 x 1.333 nH x (1 - 0.5) = 1.33 nH.

Fix: `l_n` is written from the centre outward, so the differential mode sees 2 x 1.333 nH x (1 + 0.5) = 4 nH and the common mode 1.33 nH, as in a centre-tapped spiral.

All figures here are from the schematic: an .ac deck, outside signoff, of ilo_core, trim_bank and the inductor at tt.
