.param f_lo = 2.42e9
.param t_en = 5n
.param inj = 1
.param code = 26
.include ../fixture.spice
.include ../../build/unit/cells.spice
