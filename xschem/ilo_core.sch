v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CROSS-COUPLED PAIR} -420 -520 0 0 0.4 0.4 {}
T {lvt for gm at a 0.7 to 1.2 V source node: about 9 mS each at 1 mA, 2.7 times the 3.3 mS that the 608 ohm tank needs} -420 -490 0 0 0.2 0.2 {}
T {TAIL} -420 -160 0 0 0.4 0.4 {}
T {en switch: 40 um drops 0.18 to 0.28 V at 2 mA, which leaves the tail mirror at least 0.5 V at ss_cold} -140 -140 0 0 0.2 0.2 {}
T {long-channel mirror: 67 units of the 30 uA ntail reference, 2 mA} -140 -20 0 0 0.2 0.2 {}
T {INJECTOR} 400 -520 0 0 0.4 0.4 {}
T {DUMMY} 700 -520 0 0 0.4 0.4 {}
T {cascode, gate at vdd: the tank peaks at 2.65 V at ff_hot, locked from enable, which the switch's 1.8 V oxide would see whole with its gate at vss} 820 -390 0 0 0.2 0.2 {}
T {bench/unit/injector.sp at ff_hot: no 1.8 V device of the core sees more than 1.96 V gate to drain or source (M3 as en rises), the switches 1.72 V at most. The cascode costs 7% of the injected charge, 452 against 486 fC per reference period at tt} 820 -360 0 0 0.2 0.2 {}
T {switch: full vdd gate drive, sized so the source sets the current} 820 -220 0 0 0.2 0.2 {}
T {source: 140 units of the 9 uA ninj reference, 1.26 mA by the mirror ratio; each pulse kicks ninj by about 80 mV, so the peak is about 3.3 mA at tt (doc/notes/adler_model.md). With the cascode this sets the one-sided lock range near 7 to 10 MHz} 820 -100 0 0 0.2 0.2 {}
T {dummy stack, switch held off, so tank_n sees the injector's load} 820 -270 0 0 0.2 0.2 {}
T {FIXED TANK CAPACITANCE} 160 -780 0 0 0.4 0.4 {}
T {thick oxide, rated past the vdd + 0.45 V tank peak. L = 0.5 um, the kit's shortest, because the channel's loss grows with L squared: the first cut's 30 x 18.9 um read 1.62 pF lumped but 0.15 pF with a Q of 0.7 once segmented} 160 -720 0 0 0.2 0.2 {}
T {39 fingers of 4.86 um, four times, 758 um per node: code 0 at 2.5394 GHz at ss_cold, the lowest of the three corners, and 2.5246 GHz with fast transistors and high res and cap at 1.98 V, 105 C, the lowest crossing, with the core and bank both extracted, their wiring included (signoff sim of tune; README, Crossed corners; doc/notes/crossing_tuning_band.md). A finger of 4.86 um sets the capacitance between whole fingers. Short fingers with the gate contacted at both ends keep the poly's loss below the channel's} 160 -690 0 0 0.2 0.2 {}
T {bench/unit/fixed_cap.sp at these sizes, 10-section channel with gate poly against the lumped device at 2.42 GHz, gate at vdd: tt 1.281 against 1.281 pF, Q 68; ss_cold 1.261 against 1.262 pF, Q 65; ff_hot 1.302 against 1.303 pF, Q 68} 160 -660 0 0 0.2 0.2 {}
T {over vdd +- 0.4 V at ss_cold: 1.252 to 1.266 pF, Q at least 38} 160 -630 0 0 0.2 0.2 {}
N -280 -280 -280 -400 {lab=tank_p}
N -280 -400 0 -400 {lab=tank_p}
N 0 -400 0 -250 {lab=tank_p}
N 0 -250 -40 -250 {lab=tank_p}
N -80 -280 -80 -420 {lab=tank_n}
N -360 -250 -320 -250 {lab=tank_n}
N -80 -420 -360 -420 {lab=tank_n}
N -360 -420 -360 -250 {lab=tank_n}
N -280 -220 -180 -220 {lab=source}
N -180 -220 -80 -220 {lab=source}
N -180 -220 -180 -160 {lab=source}
N -180 -100 -180 -70 {lab=tail}
N -180 -70 -180 -40 {lab=tail}
N 0 -400 250 -400 {lab=tank_p}
N 250 -400 500 -400 {lab=tank_p}
N 500 -400 500 -360 {lab=tank_p}
N -80 -420 250 -420 {lab=tank_n}
N 250 -420 740 -420 {lab=tank_n}
N 740 -420 740 -360 {lab=tank_n}
N 250 -400 250 -350 {lab=tank_p}
N 250 -420 250 -470 {lab=tank_n}
N 220 -310 220 -280 {lab=vss}
N 220 -280 250 -280 {lab=vss}
N 250 -280 280 -280 {lab=vss}
N 280 -280 280 -310 {lab=vss}
N 250 -310 250 -280 {lab=vss}
N 220 -510 220 -540 {lab=vss}
N 220 -540 250 -540 {lab=vss}
N 250 -540 280 -540 {lab=vss}
N 280 -540 280 -510 {lab=vss}
N 250 -510 250 -540 {lab=vss}
N 500 -300 500 -270 {lab=cascode_p}
N 500 -270 500 -240 {lab=cascode_p}
N 500 -180 500 -150 {lab=inject}
N 500 -150 500 -120 {lab=inject}
N 740 -300 740 -270 {lab=cascode_n}
N 740 -270 740 -240 {lab=cascode_n}
C {devices/iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 -320 0 0 {name=p3 lab=tank_p}
C {devices/iopin.sym} -700 -280 0 0 {name=p4 lab=tank_n}
C {devices/ipin.sym} -700 -240 0 0 {name=p5 lab=pulse}
C {devices/ipin.sym} -700 -200 0 0 {name=p6 lab=en}
C {devices/ipin.sym} -700 -160 0 0 {name=p7 lab=ntail}
C {devices/ipin.sym} -700 -120 0 0 {name=p8 lab=ninj}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -250 0 0 {name=M1 W=24 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l1 lab=tank_p}
C {devices/lab_pin.sym} -280 -250 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -280 -220 0 0 {name=l3 lab=source}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -60 -250 0 1 {name=M2 W=24 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -360 -420 0 0 {name=l4 lab=tank_n}
C {devices/lab_pin.sym} -80 -250 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -130 0 0 {name=M3 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -220 -130 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l8 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -200 -10 0 0 {name=M4 W=6 L=1 nf=1 mult=67 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -220 -10 0 0 {name=l9 lab=ntail}
C {devices/lab_pin.sym} -180 20 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -180 -10 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -330 0 0 {name=M10 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l14 lab=cascode_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -210 0 0 {name=M5 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 -210 0 0 {name=l15 lab=pulse}
C {devices/lab_pin.sym} 500 -210 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 500 -150 0 1 {name=l17 lab=inject}
C {sky130_fd_pr/nfet_01v8.sym} 480 -90 0 0 {name=M6 W=1 L=0.5 nf=1 mult=140 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 -90 0 0 {name=l18 lab=ninj}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 500 -90 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -330 0 1 {name=M11 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -330 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 740 -330 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 740 -270 0 0 {name=l23 lab=cascode_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -210 0 1 {name=M7 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -210 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 740 -180 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 740 -210 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 -330 1 0 {name=M8 W=189.54 L=0.5 nf=39 mult=4 model=nfet_g5v0d10v5 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -280 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 -490 3 0 {name=M9 W=189.54 L=0.5 nf=39 mult=4 model=nfet_g5v0d10v5 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -540 0 1 {name=l28 lab=vss}
