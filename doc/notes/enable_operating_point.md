# Enable high at the transient operating point

`ven` carried `dc {vdd}` beside its PWL so that the .ac sweep of tune saw the running pair (tune_ac_enable.md). ngspice takes the dc value for the operating point of a transient too, so every transient started from an operating point with the tail on, and en then dropped to 0 V at the first step. The tail current stopped at once and the inductor threw the tank to 4.18 V at ff_hot in the first nanosecond of tune_tran's code-63 run (schematic, seen while checking the bank's oxide voltage).

Fix: the fixture's en source is a plain PWL that starts at 0 V, and bench/resonance.spice sets `alter ven dc` to the supply before its sweep. tune reads the same frequencies to the printed digits at tt (extracted core, `signoff sim signoff/fennel_lock.toml tune --corner tt` on the tree of commit 7601b08). At ff_hot, tune_tran then reads a start-up of 11.3 ns and bank_vgd_max_v of 1.98 V (extracted core, the same tree, and again in the CI run of commit 11d6212).
