v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CROSS-COUPLED PAIR} -340 -420 0 0 0.4 0.4 {}
T {lvt for gm at a 0.7 to 1.2 V source node: about 9 mS each at 1 mA, 2.7 times the 3.3 mS that the 608 ohm tank needs} -340 -380 0 0 0.2 0.2 {}
T {TAIL} -340 -20 0 0 0.4 0.4 {}
T {en switch: 40 um drops 0.18 to 0.28 V at 2 mA, which leaves the tail mirror at least 0.5 V at ss_cold} -120 40 0 0 0.2 0.2 {}
T {long-channel mirror: 67 units of the 30 uA ntail reference, 2 mA} -120 160 0 0 0.2 0.2 {}
T {INJECTOR} 400 -420 0 0 0.4 0.4 {}
T {switch: full vdd gate drive, sized so the source sets the current} 560 -330 0 0 0.2 0.2 {}
T {source: 140 units of the 10 uA ninj reference, 1.4 mA peak; the plan's 1.8 mA left the reference spur at -26.2 dBc at ff_hot} 560 -180 0 0 0.2 0.2 {}
T {dummy switch held off, so tank_n sees the injector's drain load} 560 -40 0 0 0.2 0.2 {}
T {FIXED TANK CAPACITANCE} 400 100 0 0 0.4 0.4 {}
T {thick-oxide gate, 30 x 18.9 um per node: code 0 near 2.555 GHz at tt; rated above the vdd + 0.4 V tank peak, and its area does not move with the MIM corners} 400 140 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -320 0 0 {name=p3 lab=tank_p}
C {devices/iopin.sym} -600 -280 0 0 {name=p4 lab=tank_n}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=pulse}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=en}
C {devices/ipin.sym} -600 -160 0 0 {name=p7 lab=ntail}
C {devices/ipin.sym} -600 -120 0 0 {name=p8 lab=ninj}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -250 0 0 {name=M1 W=24 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -280 0 1 {name=l1 lab=tank_p}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l2 lab=tank_n}
C {devices/lab_pin.sym} -280 -220 0 1 {name=l3 lab=source}
C {devices/lab_pin.sym} -280 -250 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -250 0 0 {name=M2 W=24 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -280 0 1 {name=l5 lab=tank_n}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l6 lab=tank_p}
C {devices/lab_pin.sym} -80 -220 0 1 {name=l7 lab=source}
C {devices/lab_pin.sym} -80 -250 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 40 0 0 {name=M3 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 10 0 1 {name=l9 lab=source}
C {devices/lab_pin.sym} -220 40 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} -180 70 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} -180 40 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 160 0 0 {name=M4 W=6 L=1 nf=1 mult=67 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 130 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} -220 160 0 0 {name=l14 lab=ntail}
C {devices/lab_pin.sym} -180 190 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -180 160 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -300 0 0 {name=M5 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l17 lab=tank_p}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l18 lab=pulse}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l19 lab=inject}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 -160 0 0 {name=M6 W=1 L=0.5 nf=1 mult=140 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 -190 0 1 {name=l21 lab=inject}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l22 lab=ninj}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -20 0 0 {name=M7 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 -50 0 1 {name=l25 lab=tank_n}
C {devices/lab_pin.sym} 460 -20 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 500 10 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 500 -20 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 220 0 0 {name=M8 W=30 L=18.9 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 190 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 460 220 0 0 {name=l30 lab=tank_p}
C {devices/lab_pin.sym} 500 250 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 500 220 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 220 0 0 {name=M9 W=30 L=18.9 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 700 190 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 660 220 0 0 {name=l34 lab=tank_n}
C {devices/lab_pin.sym} 700 250 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 700 220 0 1 {name=l36 lab=vss}
