Fennel-lock free-running tuning by .ac resonance over all 64 codes
.param f_lo = 2.42e9
.param t_en = 5n
.param inj = 0
.param code = 0
.include fixture.spice
.include resonance.spice
.end
