# Pulse deck ran its transient twice

The `pulse` deck held both a `.tran` line and a `.control` block with `run`. ngspice ran the analysis twice, and on the second pass the parameter measures failed to insert their values, so `width_frac` read as failed.

Fix: the deck keeps `.tran` and its `.meas` lines and has no `.control` block. The thread count comes from the start-up file.
