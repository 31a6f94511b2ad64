# Pulse width on the drawn core

With the extracted core in the macro (its layout of commit 7601b08) the injection pulse narrowed to 0.0567 T at tt and 0.0502 T at ss_cold, against 0.068 and 0.078 T on the schematic. The drawn core's pulse wiring adds about 64 fF to the injector gate, on top of the 10 fF that the top level still estimates for the route from the slimmer. The slimmer's 8 and 4 µm driver then gave slow edges, and the width read at vdd/2 shrank.

Fix: the driver is 16 and 8 µm in two fingers. `signoff sim signoff/fennel_lock.toml pulse --corner C --samples 0` on the extracted core of commit 7601b08 then reads 0.0678 (tt), 0.0744 (ss_cold) and 0.0745 T (ff_hot), and the CI run of commit 11d6212 gave the same figures.
