v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BINARY-WEIGHTED MIM BANK} -800 -700 0 0 0.4 0.4 {}
T {a high bit pulls both switch nodes to vss; a low bit leaves them on vbias through its bias resistors} -800 -650 0 0 0.2 0.2 {}
T {BIT 5, 32 units} -60 -520 0 0 0.3 0.3 {}
T {32 units of 2.37 x 2.19 um} 120 -320 0 0 0.15 0.15 {}
T {a unit tunes 9.4 fF a node at tt} 120 -295 0 0 0.15 0.15 {}
T {4 um a unit: on resistance against junction; the drawn bit weighs within 1% of its share of the bank} 110 -120 0 0 0.15 0.15 {}
T {on resistance near 200 to 260 ohm a unit, branch Q 43.5 to 62 over the three corners (bench/unit/bank_branch.sp)} 110 -95 0 0 0.15 0.15 {}
T {long and weak, L = 2: the bias current lifts an on node above its swing, keeping it off the gate oxide. A shorter channel pulls the node too low at ff, 1.98 V, -40 C} 170 90 0 0 0.15 0.15 {}
T {9.38 kohm, 300 kohm a unit} 240 -45 0 0 0.15 0.15 {}
T {BIT 4, 16 units} 740 -520 0 0 0.3 0.3 {}
T {16 units of 2.37 x 2.19 um} 920 -320 0 0 0.15 0.15 {}
T {a unit tunes 9.4 fF a node at tt} 920 -295 0 0 0.15 0.15 {}
T {4 um a unit: on resistance against junction; the drawn bit weighs within 1% of its share of the bank} 910 -120 0 0 0.15 0.15 {}
T {on resistance near 200 to 260 ohm a unit, branch Q 43.5 to 62 over the three corners (bench/unit/bank_branch.sp)} 910 -95 0 0 0.15 0.15 {}
T {long and weak, L = 2: the bias current lifts an on node above its swing, keeping it off the gate oxide. A shorter channel pulls the node too low at ff, 1.98 V, -40 C} 970 90 0 0 0.15 0.15 {}
T {18.75 kohm, 300 kohm a unit} 1040 -45 0 0 0.15 0.15 {}
T {BIT 3, 8 units} 1540 -520 0 0 0.3 0.3 {}
T {8 units of 2.37 x 2.19 um} 1720 -320 0 0 0.15 0.15 {}
T {a unit tunes 9.4 fF a node at tt} 1720 -295 0 0 0.15 0.15 {}
T {4 um a unit: on resistance against junction; the drawn bit weighs within 1% of its share of the bank} 1710 -120 0 0 0.15 0.15 {}
T {on resistance near 200 to 260 ohm a unit, branch Q 43.5 to 62 over the three corners (bench/unit/bank_branch.sp)} 1710 -95 0 0 0.15 0.15 {}
T {long and weak, L = 2: the bias current lifts an on node above its swing, keeping it off the gate oxide. A shorter channel pulls the node too low at ff, 1.98 V, -40 C} 1770 90 0 0 0.15 0.15 {}
T {37.5 kohm, 300 kohm a unit} 1840 -45 0 0 0.15 0.15 {}
T {BIT 2, 4 units} 2340 -520 0 0 0.3 0.3 {}
T {4 units of 2.37 x 2.19 um} 2520 -320 0 0 0.15 0.15 {}
T {a unit tunes 9.4 fF a node at tt} 2520 -295 0 0 0.15 0.15 {}
T {3.8 um a unit: the drawn bit weighs within 1% of its share of the bank} 2510 -120 0 0 0.15 0.15 {}
T {on resistance near 200 to 260 ohm a unit, branch Q 41 to 53 over the three corners (bench/unit/bank_branch.sp)} 2510 -95 0 0 0.15 0.15 {}
T {long and weak, L = 2: the bias current lifts an on node above its swing, keeping it off the gate oxide. A shorter channel pulls the node too low at ff, 1.98 V, -40 C} 2570 90 0 0 0.15 0.15 {}
T {75.0 kohm, 300 kohm a unit, in 2 segments so that its poly capacitance lies along the line} 2640 -45 0 0 0.15 0.15 {}
T {BIT 1, 2 units} 3140 -520 0 0 0.3 0.3 {}
T {2 units of 2.37 x 2.19 um} 3320 -320 0 0 0.15 0.15 {}
T {a unit tunes 9.4 fF a node at tt} 3320 -295 0 0 0.15 0.15 {}
T {2.5 um a unit: the drawn bit 1 came out 3% light at 3.5 um; with its smaller junction it weighed 2 to 3% over its share in the fifth layout (doc/notes/trim_bank_layout.md)} 3310 -120 0 0 0.15 0.15 {}
T {on resistance near 320 to 420 ohm a unit, branch Q 27 to 38 over the three corners (bench/unit/bank_branch.sp)} 3310 -95 0 0 0.15 0.15 {}
T {long and weak, L = 2: the bias current lifts an on node above its swing, keeping it off the gate oxide. A shorter channel pulls the node too low at ff, 1.98 V, -40 C} 3370 90 0 0 0.15 0.15 {}
T {150.0 kohm, 300 kohm a unit, in 4 segments so that its poly capacitance lies along the line} 3440 -45 0 0 0.15 0.15 {}
T {BIT 0, 1 unit} 3940 -520 0 0 0.3 0.3 {}
T {1 unit of 2.48 x 2.19 um, wider than the others because its node carries the most wiring for its weight} 4120 -320 0 0 0.15 0.15 {}
T {the unit tunes 9.8 fF a node at tt} 4120 -295 0 0 0.15 0.15 {}
T {1.5 um a unit: the drawn bit 0 came out 11% light at 3 um, because its node carries the most wiring for its weight; with its smaller junction it still weighed 4 to 5% under its share, which its wider unit makes up} 4110 -120 0 0 0.15 0.15 {}
T {on resistance near 530 to 700 ohm, branch Q 14.7 at ss_cold to 21 at ff_hot (bench/unit/bank_branch.sp): one unit in 63, so the tank hardly sees it} 4110 -95 0 0 0.15 0.15 {}
T {long and weak, L = 2: the bias current lifts an on node above its swing, keeping it off the gate oxide. A shorter channel pulls the node too low at ff, 1.98 V, -40 C} 4170 90 0 0 0.15 0.15 {}
T {300.0 kohm, 300 kohm a unit, in 8 segments so that its poly capacitance lies along the line} 4240 -45 0 0 0.15 0.15 {}
T {OFF-NODE BIAS} -860 -420 0 0 0.3 0.3 {}
T {diode from vdd, its body effect holds vbias 0.6 to 1.2 V at every corner and code} -860 -120 0 0 0.15 0.15 {}
T {about 10 uA keeps the diode out of weak inversion at code 0} -860 350 0 0 0.15 0.15 {}
N -740 -200 -770 -200 {lab=vdd}
N -770 -200 -770 -270 {lab=vdd}
N -770 -270 -700 -270 {lab=vdd}
N -700 -270 -700 -230 {lab=vdd}
N -700 -170 -700 -100 {lab=vbias}
N -700 -100 -700 -30 {lab=vbias}
N -700 30 -700 70 {}
N -700 130 -700 170 {}
N 0 -400 0 -330 {lab=tank_p}
N 0 130 0 200 {lab=tank_n}
N 0 -270 0 -200 {lab=a5}
N 0 -200 0 -130 {lab=a5}
N 0 -70 0 0 {lab=b5}
N 0 0 0 70 {lab=b5}
N 0 -200 140 -200 {lab=a5}
N 140 -200 240 -200 {lab=a5}
N 0 0 140 0 {lab=b5}
N 140 0 240 0 {lab=b5}
N 800 -400 800 -330 {lab=tank_p}
N 800 130 800 200 {lab=tank_n}
N 800 -270 800 -200 {lab=a4}
N 800 -200 800 -130 {lab=a4}
N 800 -70 800 0 {lab=b4}
N 800 0 800 70 {lab=b4}
N 800 -200 940 -200 {lab=a4}
N 940 -200 1040 -200 {lab=a4}
N 800 0 940 0 {lab=b4}
N 940 0 1040 0 {lab=b4}
N 1600 -400 1600 -330 {lab=tank_p}
N 1600 130 1600 200 {lab=tank_n}
N 1600 -270 1600 -200 {lab=a3}
N 1600 -200 1600 -130 {lab=a3}
N 1600 -70 1600 0 {lab=b3}
N 1600 0 1600 70 {lab=b3}
N 1600 -200 1740 -200 {lab=a3}
N 1740 -200 1840 -200 {lab=a3}
N 1600 0 1740 0 {lab=b3}
N 1740 0 1840 0 {lab=b3}
N 2400 -400 2400 -330 {lab=tank_p}
N 2400 130 2400 200 {lab=tank_n}
N 2400 -270 2400 -200 {lab=a2}
N 2400 -200 2400 -130 {lab=a2}
N 2400 -70 2400 0 {lab=b2}
N 2400 0 2400 70 {lab=b2}
N 2400 -200 2540 -200 {lab=a2}
N 2540 -200 2640 -200 {lab=a2}
N 2700 -200 2740 -200 {}
N 2400 0 2540 0 {lab=b2}
N 2540 0 2640 0 {lab=b2}
N 2700 0 2740 0 {}
N 3200 -400 3200 -330 {lab=tank_p}
N 3200 130 3200 200 {lab=tank_n}
N 3200 -270 3200 -200 {lab=a1}
N 3200 -200 3200 -130 {lab=a1}
N 3200 -70 3200 0 {lab=b1}
N 3200 0 3200 70 {lab=b1}
N 3200 -200 3340 -200 {lab=a1}
N 3340 -200 3440 -200 {lab=a1}
N 3500 -200 3540 -200 {}
N 3600 -200 3640 -200 {}
N 3700 -200 3740 -200 {}
N 3200 0 3340 0 {lab=b1}
N 3340 0 3440 0 {lab=b1}
N 3500 0 3540 0 {}
N 3600 0 3640 0 {}
N 3700 0 3740 0 {}
N 4000 -400 4000 -330 {lab=tank_p}
N 4000 130 4000 200 {lab=tank_n}
N 4000 -270 4000 -200 {lab=a0}
N 4000 -200 4000 -130 {lab=a0}
N 4000 -70 4000 0 {lab=b0}
N 4000 0 4000 70 {lab=b0}
N 4000 -200 4140 -200 {lab=a0}
N 4140 -200 4240 -200 {lab=a0}
N 4300 -200 4340 -200 {}
N 4400 -200 4440 -200 {}
N 4500 -200 4540 -200 {}
N 4600 -200 4640 -200 {}
N 4700 -200 4740 -200 {}
N 4800 -200 4840 -200 {}
N 4900 -200 4940 -200 {}
N 4000 0 4140 0 {lab=b0}
N 4140 0 4240 0 {lab=b0}
N 4300 0 4340 0 {}
N 4400 0 4440 0 {}
N 4500 0 4540 0 {}
N 4600 0 4640 0 {}
N 4700 0 4740 0 {}
N 4800 0 4840 0 {}
N 4900 0 4940 0 {}
N -300 -400 0 -400 {lab=tank_p}
N 0 -400 800 -400 {lab=tank_p}
N 800 -400 1600 -400 {lab=tank_p}
N 1600 -400 2400 -400 {lab=tank_p}
N 2400 -400 3200 -400 {lab=tank_p}
N 3200 -400 4000 -400 {lab=tank_p}
N -300 200 0 200 {lab=tank_n}
N 0 200 800 200 {lab=tank_n}
N 800 200 1600 200 {lab=tank_n}
N 1600 200 2400 200 {lab=tank_n}
N 2400 200 3200 200 {lab=tank_n}
N 3200 200 4000 200 {lab=tank_n}
C {devices/iopin.sym} -1100 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1100 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -1100 -320 0 0 {name=p3 lab=tank_p}
C {devices/iopin.sym} -1100 -280 0 0 {name=p4 lab=tank_n}
C {devices/ipin.sym} -1100 -240 0 0 {name=p5 lab=trim5}
C {devices/ipin.sym} -1100 -200 0 0 {name=p6 lab=trim4}
C {devices/ipin.sym} -1100 -160 0 0 {name=p7 lab=trim3}
C {devices/ipin.sym} -1100 -120 0 0 {name=p8 lab=trim2}
C {devices/ipin.sym} -1100 -80 0 0 {name=p9 lab=trim1}
C {devices/ipin.sym} -1100 -40 0 0 {name=p10 lab=trim0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 2 0 {name=C5P W=2.37 L=2.19 MF=32 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -400 0 0 {name=l1 lab=tank_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C5N W=2.37 L=2.19 MF=32 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -300 200 0 0 {name=l2 lab=tank_n}
C {sky130_fd_pr/nfet_01v8.sym} -20 -100 0 0 {name=M5 W=4 L=0.15 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l3 lab=trim5}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l5 lab=a5}
C {devices/lab_pin.sym} 0 0 0 0 {name=l6 lab=b5}
C {sky130_fd_pr/nfet_01v8.sym} 120 -170 0 0 {name=M5DA W=0.42 L=2 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l7 lab=trim5}
C {devices/lab_pin.sym} 140 -170 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 140 -140 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 30 0 0 {name=M5DB W=0.42 L=2 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 100 30 0 0 {name=l10 lab=trim5}
C {devices/lab_pin.sym} 140 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 140 60 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 270 -200 3 0 {name=R5A W=0.35 L=8.47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 270 -180 1 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 300 -200 0 1 {name=l14 lab=vbias}
C {sky130_fd_pr/res_high_po.sym} 270 0 3 0 {name=R5B W=0.35 L=8.47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 270 20 1 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 300 0 0 1 {name=l16 lab=vbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 2 0 {name=C4P W=2.37 L=2.19 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C4N W=2.37 L=2.19 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 -100 0 0 {name=M4 W=4 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l17 lab=trim4}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 800 -200 0 0 {name=l19 lab=a4}
C {devices/lab_pin.sym} 800 0 0 0 {name=l20 lab=b4}
C {sky130_fd_pr/nfet_01v8.sym} 920 -170 0 0 {name=M4DA W=0.42 L=2 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l21 lab=trim4}
C {devices/lab_pin.sym} 940 -170 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 940 -140 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 30 0 0 {name=M4DB W=0.42 L=2 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 30 0 0 {name=l24 lab=trim4}
C {devices/lab_pin.sym} 940 30 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 940 60 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1070 -200 3 0 {name=R4A W=0.35 L=17.87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1070 -180 1 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1100 -200 0 1 {name=l28 lab=vbias}
C {sky130_fd_pr/res_high_po.sym} 1070 0 3 0 {name=R4B W=0.35 L=17.87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1070 20 1 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l30 lab=vbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -300 2 0 {name=C3P W=2.37 L=2.19 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 100 0 0 {name=C3N W=2.37 L=2.19 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -100 0 0 {name=M3 W=4 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 -100 0 0 {name=l31 lab=trim3}
C {devices/lab_pin.sym} 1600 -100 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1600 -200 0 0 {name=l33 lab=a3}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l34 lab=b3}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -170 0 0 {name=M3DA W=0.42 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -170 0 0 {name=l35 lab=trim3}
C {devices/lab_pin.sym} 1740 -170 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1740 -140 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 30 0 0 {name=M3DB W=0.42 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l38 lab=trim3}
C {devices/lab_pin.sym} 1740 30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1740 60 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1870 -200 3 0 {name=R3A W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1870 -180 1 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1900 -200 0 1 {name=l42 lab=vbias}
C {sky130_fd_pr/res_high_po.sym} 1870 0 3 0 {name=R3B W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1870 20 1 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l44 lab=vbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -300 2 0 {name=C2P W=2.37 L=2.19 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 100 0 0 {name=C2N W=2.37 L=2.19 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -100 0 0 {name=M2 W=3.8 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 -100 0 0 {name=l45 lab=trim2}
C {devices/lab_pin.sym} 2400 -100 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2400 -200 0 0 {name=l47 lab=a2}
C {devices/lab_pin.sym} 2400 0 0 0 {name=l48 lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -170 0 0 {name=M2DA W=0.42 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2500 -170 0 0 {name=l49 lab=trim2}
C {devices/lab_pin.sym} 2540 -170 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 2540 -140 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 30 0 0 {name=M2DB W=0.42 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l52 lab=trim2}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 2540 60 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2670 -200 3 0 {name=R2A0 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2670 -180 1 1 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2770 -200 3 0 {name=R2A1 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2770 -180 1 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 2800 -200 0 1 {name=l57 lab=vbias}
C {sky130_fd_pr/res_high_po.sym} 2670 0 3 0 {name=R2B0 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2670 20 1 1 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2770 0 3 0 {name=R2B1 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2770 20 1 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2800 0 0 1 {name=l60 lab=vbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -300 2 0 {name=C1P W=2.37 L=2.19 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 100 0 0 {name=C1N W=2.37 L=2.19 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -100 0 0 {name=M1 W=2.5 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3160 -100 0 0 {name=l61 lab=trim1}
C {devices/lab_pin.sym} 3200 -100 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 3200 -200 0 0 {name=l63 lab=a1}
C {devices/lab_pin.sym} 3200 0 0 0 {name=l64 lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 3320 -170 0 0 {name=M1DA W=0.42 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 -170 0 0 {name=l65 lab=trim1}
C {devices/lab_pin.sym} 3340 -170 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 3340 -140 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3320 30 0 0 {name=M1DB W=0.42 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l68 lab=trim1}
C {devices/lab_pin.sym} 3340 30 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 3340 60 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3470 -200 3 0 {name=R1A0 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3470 -180 1 1 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3570 -200 3 0 {name=R1A1 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3570 -180 1 1 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3670 -200 3 0 {name=R1A2 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3670 -180 1 1 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3770 -200 3 0 {name=R1A3 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3770 -180 1 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 3800 -200 0 1 {name=l75 lab=vbias}
C {sky130_fd_pr/res_high_po.sym} 3470 0 3 0 {name=R1B0 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3470 20 1 1 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3570 0 3 0 {name=R1B1 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3570 20 1 1 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3670 0 3 0 {name=R1B2 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3670 20 1 1 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3770 0 3 0 {name=R1B3 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3770 20 1 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 3800 0 0 1 {name=l80 lab=vbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -300 2 0 {name=C0P W=2.48 L=2.19 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 100 0 0 {name=C0N W=2.48 L=2.19 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3980 -100 0 0 {name=M0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3960 -100 0 0 {name=l81 lab=trim0}
C {devices/lab_pin.sym} 4000 -100 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 4000 -200 0 0 {name=l83 lab=a0}
C {devices/lab_pin.sym} 4000 0 0 0 {name=l84 lab=b0}
C {sky130_fd_pr/nfet_01v8.sym} 4120 -170 0 0 {name=M0DA W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4100 -170 0 0 {name=l85 lab=trim0}
C {devices/lab_pin.sym} 4140 -170 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 4140 -140 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4120 30 0 0 {name=M0DB W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4100 30 0 0 {name=l88 lab=trim0}
C {devices/lab_pin.sym} 4140 30 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 4140 60 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4270 -200 3 0 {name=R0A0 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4270 -180 1 1 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4370 -200 3 0 {name=R0A1 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4370 -180 1 1 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4470 -200 3 0 {name=R0A2 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4470 -180 1 1 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4570 -200 3 0 {name=R0A3 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4570 -180 1 1 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4670 -200 3 0 {name=R0A4 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4670 -180 1 1 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4770 -200 3 0 {name=R0A5 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4770 -180 1 1 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4870 -200 3 0 {name=R0A6 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4870 -180 1 1 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4970 -200 3 0 {name=R0A7 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4970 -180 1 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 5000 -200 0 1 {name=l99 lab=vbias}
C {sky130_fd_pr/res_high_po.sym} 4270 0 3 0 {name=R0B0 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4270 20 1 1 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4370 0 3 0 {name=R0B1 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4370 20 1 1 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4470 0 3 0 {name=R0B2 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4470 20 1 1 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4570 0 3 0 {name=R0B3 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4570 20 1 1 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4670 0 3 0 {name=R0B4 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4670 20 1 1 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4770 0 3 0 {name=R0B5 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4770 20 1 1 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4870 0 3 0 {name=R0B6 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4870 20 1 1 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4970 0 3 0 {name=R0B7 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4970 20 1 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 5000 0 0 1 {name=l108 lab=vbias}
C {sky130_fd_pr/nfet_01v8.sym} -720 -200 0 0 {name=MBIAS W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -700 -270 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} -700 -200 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} -700 -100 0 1 {name=l111 lab=vbias}
C {sky130_fd_pr/res_high_po.sym} -700 0 0 0 {name=RBLEED0 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -720 0 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -700 100 0 0 {name=RBLEED1 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -720 100 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -700 200 0 0 {name=RBLEED2 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -720 200 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} -700 230 0 1 {name=l115 lab=vss}
