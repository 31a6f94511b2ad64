v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BINARY-WEIGHTED MIM BANK} -300 -500 0 0 0.4 0.4 {}
T {a high bit pulls both switch nodes to vss; a low bit leaves them on vbias through its bias resistors} -300 -460 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -320 0 0 {name=p3 lab=tank_p}
C {devices/iopin.sym} -600 -280 0 0 {name=p4 lab=tank_n}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=trim5}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=trim4}
C {devices/ipin.sym} -600 -160 0 0 {name=p7 lab=trim3}
C {devices/ipin.sym} -600 -120 0 0 {name=p8 lab=trim2}
C {devices/ipin.sym} -600 -80 0 0 {name=p9 lab=trim1}
C {devices/ipin.sym} -600 -40 0 0 {name=p10 lab=trim0}
T {BIT 5, 32 units} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 40 0 0 {name=C5P W=2.19 L=2.19 MF=32 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 10 0 1 {name=lC5Pt lab=tank_p}
C {devices/lab_pin.sym} 0 70 0 1 {name=lC5Pb lab=a5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 40 0 0 {name=C5N W=2.19 L=2.19 MF=32 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 100 10 0 1 {name=lC5Nt lab=tank_n}
C {devices/lab_pin.sym} 100 70 0 1 {name=lC5Nb lab=b5}
T {32 units of 2.19 um square} 30 60 0 0 0.15 0.15 {}
T {a unit tunes 8.5 fF a node} 30 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=M5 W=4 L=0.15 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 150 0 1 {name=lM5d lab=a5}
C {devices/lab_pin.sym} 180 180 0 0 {name=lM5g lab=trim5}
C {devices/lab_pin.sym} 220 210 0 1 {name=lM5s lab=b5}
C {devices/lab_pin.sym} 220 180 0 1 {name=lM5b lab=vss}
T {4 um a unit: about 1 fF more junction a unit than bit 0, its bias line share} 260 210 0 0 0.15 0.15 {}
T {on resistance near 200 to 260 ohm a unit, branch Q above 40} 260 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=M5DA W=0.42 L=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 350 0 1 {name=lM5DAd lab=a5}
C {devices/lab_pin.sym} -20 380 0 0 {name=lM5DAg lab=trim5}
C {devices/lab_pin.sym} 20 410 0 1 {name=lM5DAs lab=vss}
C {devices/lab_pin.sym} 20 380 0 1 {name=lM5DAb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=M5DB W=0.42 L=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 350 0 1 {name=lM5DBd lab=b5}
C {devices/lab_pin.sym} 180 380 0 0 {name=lM5DBg lab=trim5}
C {devices/lab_pin.sym} 220 410 0 1 {name=lM5DBs lab=vss}
C {devices/lab_pin.sym} 220 380 0 1 {name=lM5DBb lab=vss}
T {long and weak: the bias current lifts an on node above its swing, keeping it off the gate oxide} 30 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 560 0 0 {name=R5A W=0.35 L=8.47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 530 0 1 {name=lR5Ap lab=a5}
C {devices/lab_pin.sym} 0 590 0 1 {name=lR5Am lab=vbias}
C {devices/lab_pin.sym} -20 560 0 0 {name=lR5Ab lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 560 0 0 {name=R5B W=0.35 L=8.47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 530 0 1 {name=lR5Bp lab=b5}
C {devices/lab_pin.sym} 200 590 0 1 {name=lR5Bm lab=vbias}
C {devices/lab_pin.sym} 180 560 0 0 {name=lR5Bb lab=vss}
T {9.38 kohm, 300 kohm a unit} 260 540 0 0 0.15 0.15 {}
T {BIT 4, 16 units} 500 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 40 0 0 {name=C4P W=2.19 L=2.19 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 10 0 1 {name=lC4Pt lab=tank_p}
C {devices/lab_pin.sym} 500 70 0 1 {name=lC4Pb lab=a4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 40 0 0 {name=C4N W=2.19 L=2.19 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 10 0 1 {name=lC4Nt lab=tank_n}
C {devices/lab_pin.sym} 600 70 0 1 {name=lC4Nb lab=b4}
T {16 units of 2.19 um square} 530 60 0 0 0.15 0.15 {}
T {a unit tunes 8.5 fF a node} 530 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 180 0 0 {name=M4 W=4 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 150 0 1 {name=lM4d lab=a4}
C {devices/lab_pin.sym} 680 180 0 0 {name=lM4g lab=trim4}
C {devices/lab_pin.sym} 720 210 0 1 {name=lM4s lab=b4}
C {devices/lab_pin.sym} 720 180 0 1 {name=lM4b lab=vss}
T {4 um a unit: about 1 fF more junction a unit than bit 0, its bias line share} 760 210 0 0 0.15 0.15 {}
T {on resistance near 200 to 260 ohm a unit, branch Q above 40} 760 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 380 0 0 {name=M4DA W=0.42 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 350 0 1 {name=lM4DAd lab=a4}
C {devices/lab_pin.sym} 480 380 0 0 {name=lM4DAg lab=trim4}
C {devices/lab_pin.sym} 520 410 0 1 {name=lM4DAs lab=vss}
C {devices/lab_pin.sym} 520 380 0 1 {name=lM4DAb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 380 0 0 {name=M4DB W=0.42 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 350 0 1 {name=lM4DBd lab=b4}
C {devices/lab_pin.sym} 680 380 0 0 {name=lM4DBg lab=trim4}
C {devices/lab_pin.sym} 720 410 0 1 {name=lM4DBs lab=vss}
C {devices/lab_pin.sym} 720 380 0 1 {name=lM4DBb lab=vss}
T {long and weak: the bias current lifts an on node above its swing, keeping it off the gate oxide} 530 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 500 560 0 0 {name=R4A W=0.35 L=17.87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 530 0 1 {name=lR4Ap lab=a4}
C {devices/lab_pin.sym} 500 590 0 1 {name=lR4Am lab=vbias}
C {devices/lab_pin.sym} 480 560 0 0 {name=lR4Ab lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 560 0 0 {name=R4B W=0.35 L=17.87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 530 0 1 {name=lR4Bp lab=b4}
C {devices/lab_pin.sym} 700 590 0 1 {name=lR4Bm lab=vbias}
C {devices/lab_pin.sym} 680 560 0 0 {name=lR4Bb lab=vss}
T {18.75 kohm, 300 kohm a unit} 760 540 0 0 0.15 0.15 {}
T {BIT 3, 8 units} 1000 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 40 0 0 {name=C3P W=2.19 L=2.19 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 10 0 1 {name=lC3Pt lab=tank_p}
C {devices/lab_pin.sym} 1000 70 0 1 {name=lC3Pb lab=a3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 40 0 0 {name=C3N W=2.19 L=2.19 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 10 0 1 {name=lC3Nt lab=tank_n}
C {devices/lab_pin.sym} 1100 70 0 1 {name=lC3Nb lab=b3}
T {8 units of 2.19 um square} 1030 60 0 0 0.15 0.15 {}
T {a unit tunes 8.5 fF a node} 1030 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 180 0 0 {name=M3 W=4 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 150 0 1 {name=lM3d lab=a3}
C {devices/lab_pin.sym} 1180 180 0 0 {name=lM3g lab=trim3}
C {devices/lab_pin.sym} 1220 210 0 1 {name=lM3s lab=b3}
C {devices/lab_pin.sym} 1220 180 0 1 {name=lM3b lab=vss}
T {4 um a unit: about 1 fF more junction a unit than bit 0, its bias line share} 1260 210 0 0 0.15 0.15 {}
T {on resistance near 200 to 260 ohm a unit, branch Q above 40} 1260 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 380 0 0 {name=M3DA W=0.42 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 350 0 1 {name=lM3DAd lab=a3}
C {devices/lab_pin.sym} 980 380 0 0 {name=lM3DAg lab=trim3}
C {devices/lab_pin.sym} 1020 410 0 1 {name=lM3DAs lab=vss}
C {devices/lab_pin.sym} 1020 380 0 1 {name=lM3DAb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 380 0 0 {name=M3DB W=0.42 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 350 0 1 {name=lM3DBd lab=b3}
C {devices/lab_pin.sym} 1180 380 0 0 {name=lM3DBg lab=trim3}
C {devices/lab_pin.sym} 1220 410 0 1 {name=lM3DBs lab=vss}
C {devices/lab_pin.sym} 1220 380 0 1 {name=lM3DBb lab=vss}
T {long and weak: the bias current lifts an on node above its swing, keeping it off the gate oxide} 1030 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 560 0 0 {name=R3A W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 530 0 1 {name=lR3Ap lab=a3}
C {devices/lab_pin.sym} 1000 590 0 1 {name=lR3Am lab=vbias}
C {devices/lab_pin.sym} 980 560 0 0 {name=lR3Ab lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 560 0 0 {name=R3B W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 530 0 1 {name=lR3Bp lab=b3}
C {devices/lab_pin.sym} 1200 590 0 1 {name=lR3Bm lab=vbias}
C {devices/lab_pin.sym} 1180 560 0 0 {name=lR3Bb lab=vss}
T {37.5 kohm, 300 kohm a unit} 1260 540 0 0 0.15 0.15 {}
T {BIT 2, 4 units} 1500 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 40 0 0 {name=C2P W=2.19 L=2.19 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 10 0 1 {name=lC2Pt lab=tank_p}
C {devices/lab_pin.sym} 1500 70 0 1 {name=lC2Pb lab=a2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 40 0 0 {name=C2N W=2.19 L=2.19 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 10 0 1 {name=lC2Nt lab=tank_n}
C {devices/lab_pin.sym} 1600 70 0 1 {name=lC2Nb lab=b2}
T {4 units of 2.19 um square} 1530 60 0 0 0.15 0.15 {}
T {a unit tunes 8.5 fF a node} 1530 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 180 0 0 {name=M2 W=3.8 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 150 0 1 {name=lM2d lab=a2}
C {devices/lab_pin.sym} 1680 180 0 0 {name=lM2g lab=trim2}
C {devices/lab_pin.sym} 1720 210 0 1 {name=lM2s lab=b2}
C {devices/lab_pin.sym} 1720 180 0 1 {name=lM2b lab=vss}
T {3.8 um a unit: wider than bit 0 by the bias line load that its own line lacks} 1760 210 0 0 0.15 0.15 {}
T {on resistance near 200 to 260 ohm a unit, branch Q above 40} 1760 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 380 0 0 {name=M2DA W=0.42 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 350 0 1 {name=lM2DAd lab=a2}
C {devices/lab_pin.sym} 1480 380 0 0 {name=lM2DAg lab=trim2}
C {devices/lab_pin.sym} 1520 410 0 1 {name=lM2DAs lab=vss}
C {devices/lab_pin.sym} 1520 380 0 1 {name=lM2DAb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 380 0 0 {name=M2DB W=0.42 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 350 0 1 {name=lM2DBd lab=b2}
C {devices/lab_pin.sym} 1680 380 0 0 {name=lM2DBg lab=trim2}
C {devices/lab_pin.sym} 1720 410 0 1 {name=lM2DBs lab=vss}
C {devices/lab_pin.sym} 1720 380 0 1 {name=lM2DBb lab=vss}
T {long and weak: the bias current lifts an on node above its swing, keeping it off the gate oxide} 1530 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 560 0 0 {name=R2A0 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 530 0 1 {name=lR2A0p lab=a2}
N 1500 590 1500 630 {lab=r2a1}
C {devices/lab_pin.sym} 1480 560 0 0 {name=lR2A0b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 660 0 0 {name=R2A1 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 690 0 1 {name=lR2A1m lab=vbias}
C {devices/lab_pin.sym} 1480 660 0 0 {name=lR2A1b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 560 0 0 {name=R2B0 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 530 0 1 {name=lR2B0p lab=b2}
N 1700 590 1700 630 {lab=r2b1}
C {devices/lab_pin.sym} 1680 560 0 0 {name=lR2B0b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 660 0 0 {name=R2B1 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 690 0 1 {name=lR2B1m lab=vbias}
C {devices/lab_pin.sym} 1680 660 0 0 {name=lR2B1b lab=vss}
T {75.0 kohm, 300 kohm a unit, in 2 segments so that its poly capacitance lies along the line} 1760 540 0 0 0.15 0.15 {}
T {BIT 1, 2 units} 2000 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 40 0 0 {name=C1P W=2.19 L=2.19 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 10 0 1 {name=lC1Pt lab=tank_p}
C {devices/lab_pin.sym} 2000 70 0 1 {name=lC1Pb lab=a1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 40 0 0 {name=C1N W=2.19 L=2.19 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 10 0 1 {name=lC1Nt lab=tank_n}
C {devices/lab_pin.sym} 2100 70 0 1 {name=lC1Nb lab=b1}
T {2 units of 2.19 um square} 2030 60 0 0 0.15 0.15 {}
T {a unit tunes 8.5 fF a node} 2030 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 180 0 0 {name=M1 W=3.5 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 150 0 1 {name=lM1d lab=a1}
C {devices/lab_pin.sym} 2180 180 0 0 {name=lM1g lab=trim1}
C {devices/lab_pin.sym} 2220 210 0 1 {name=lM1s lab=b1}
C {devices/lab_pin.sym} 2220 180 0 1 {name=lM1b lab=vss}
T {3.5 um a unit: wider than bit 0 by the bias line load that its own line lacks} 2260 210 0 0 0.15 0.15 {}
T {on resistance near 200 to 260 ohm a unit, branch Q above 40} 2260 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 380 0 0 {name=M1DA W=0.42 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 350 0 1 {name=lM1DAd lab=a1}
C {devices/lab_pin.sym} 1980 380 0 0 {name=lM1DAg lab=trim1}
C {devices/lab_pin.sym} 2020 410 0 1 {name=lM1DAs lab=vss}
C {devices/lab_pin.sym} 2020 380 0 1 {name=lM1DAb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 380 0 0 {name=M1DB W=0.42 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 350 0 1 {name=lM1DBd lab=b1}
C {devices/lab_pin.sym} 2180 380 0 0 {name=lM1DBg lab=trim1}
C {devices/lab_pin.sym} 2220 410 0 1 {name=lM1DBs lab=vss}
C {devices/lab_pin.sym} 2220 380 0 1 {name=lM1DBb lab=vss}
T {long and weak: the bias current lifts an on node above its swing, keeping it off the gate oxide} 2030 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 560 0 0 {name=R1A0 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 530 0 1 {name=lR1A0p lab=a1}
N 2000 590 2000 630 {lab=r1a1}
C {devices/lab_pin.sym} 1980 560 0 0 {name=lR1A0b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 660 0 0 {name=R1A1 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
N 2000 690 2000 730 {lab=r1a2}
C {devices/lab_pin.sym} 1980 660 0 0 {name=lR1A1b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 760 0 0 {name=R1A2 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
N 2000 790 2000 830 {lab=r1a3}
C {devices/lab_pin.sym} 1980 760 0 0 {name=lR1A2b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 860 0 0 {name=R1A3 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 890 0 1 {name=lR1A3m lab=vbias}
C {devices/lab_pin.sym} 1980 860 0 0 {name=lR1A3b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 560 0 0 {name=R1B0 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 530 0 1 {name=lR1B0p lab=b1}
N 2200 590 2200 630 {lab=r1b1}
C {devices/lab_pin.sym} 2180 560 0 0 {name=lR1B0b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 660 0 0 {name=R1B1 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
N 2200 690 2200 730 {lab=r1b2}
C {devices/lab_pin.sym} 2180 660 0 0 {name=lR1B1b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 760 0 0 {name=R1B2 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
N 2200 790 2200 830 {lab=r1b3}
C {devices/lab_pin.sym} 2180 760 0 0 {name=lR1B2b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 860 0 0 {name=R1B3 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 890 0 1 {name=lR1B3m lab=vbias}
C {devices/lab_pin.sym} 2180 860 0 0 {name=lR1B3b lab=vss}
T {150.0 kohm, 300 kohm a unit, in 4 segments so that its poly capacitance lies along the line} 2260 540 0 0 0.15 0.15 {}
T {BIT 0, 1 unit} 2500 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 40 0 0 {name=C0P W=2.19 L=2.19 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 10 0 1 {name=lC0Pt lab=tank_p}
C {devices/lab_pin.sym} 2500 70 0 1 {name=lC0Pb lab=a0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 40 0 0 {name=C0N W=2.19 L=2.19 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 10 0 1 {name=lC0Nt lab=tank_n}
C {devices/lab_pin.sym} 2600 70 0 1 {name=lC0Nb lab=b0}
T {1 unit of 2.19 um square} 2530 60 0 0 0.15 0.15 {}
T {a unit tunes 8.5 fF a node} 2530 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 180 0 0 {name=M0 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 150 0 1 {name=lM0d lab=a0}
C {devices/lab_pin.sym} 2680 180 0 0 {name=lM0g lab=trim0}
C {devices/lab_pin.sym} 2720 210 0 1 {name=lM0s lab=b0}
C {devices/lab_pin.sym} 2720 180 0 1 {name=lM0b lab=vss}
T {3 um a unit: the reference: its node also carries the long bias line} 2760 210 0 0 0.15 0.15 {}
T {on resistance near 200 to 260 ohm a unit, branch Q above 40} 2760 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 380 0 0 {name=M0DA W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 350 0 1 {name=lM0DAd lab=a0}
C {devices/lab_pin.sym} 2480 380 0 0 {name=lM0DAg lab=trim0}
C {devices/lab_pin.sym} 2520 410 0 1 {name=lM0DAs lab=vss}
C {devices/lab_pin.sym} 2520 380 0 1 {name=lM0DAb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 380 0 0 {name=M0DB W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 350 0 1 {name=lM0DBd lab=b0}
C {devices/lab_pin.sym} 2680 380 0 0 {name=lM0DBg lab=trim0}
C {devices/lab_pin.sym} 2720 410 0 1 {name=lM0DBs lab=vss}
C {devices/lab_pin.sym} 2720 380 0 1 {name=lM0DBb lab=vss}
T {long and weak: the bias current lifts an on node above its swing, keeping it off the gate oxide} 2530 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2500 560 0 0 {name=R0A0 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 530 0 1 {name=lR0A0p lab=a0}
N 2500 590 2500 630 {lab=r0a1}
C {devices/lab_pin.sym} 2480 560 0 0 {name=lR0A0b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 660 0 0 {name=R0A1 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
N 2500 690 2500 730 {lab=r0a2}
C {devices/lab_pin.sym} 2480 660 0 0 {name=lR0A1b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 760 0 0 {name=R0A2 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
N 2500 790 2500 830 {lab=r0a3}
C {devices/lab_pin.sym} 2480 760 0 0 {name=lR0A2b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 860 0 0 {name=R0A3 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
N 2500 890 2500 930 {lab=r0a4}
C {devices/lab_pin.sym} 2480 860 0 0 {name=lR0A3b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 960 0 0 {name=R0A4 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
N 2500 990 2500 1030 {lab=r0a5}
C {devices/lab_pin.sym} 2480 960 0 0 {name=lR0A4b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 1060 0 0 {name=R0A5 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
N 2500 1090 2500 1130 {lab=r0a6}
C {devices/lab_pin.sym} 2480 1060 0 0 {name=lR0A5b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 1160 0 0 {name=R0A6 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
N 2500 1190 2500 1230 {lab=r0a7}
C {devices/lab_pin.sym} 2480 1160 0 0 {name=lR0A6b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 1260 0 0 {name=R0A7 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1290 0 1 {name=lR0A7m lab=vbias}
C {devices/lab_pin.sym} 2480 1260 0 0 {name=lR0A7b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 560 0 0 {name=R0B0 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 530 0 1 {name=lR0B0p lab=b0}
N 2700 590 2700 630 {lab=r0b1}
C {devices/lab_pin.sym} 2680 560 0 0 {name=lR0B0b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 660 0 0 {name=R0B1 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
N 2700 690 2700 730 {lab=r0b2}
C {devices/lab_pin.sym} 2680 660 0 0 {name=lR0B1b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 760 0 0 {name=R0B2 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
N 2700 790 2700 830 {lab=r0b3}
C {devices/lab_pin.sym} 2680 760 0 0 {name=lR0B2b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 860 0 0 {name=R0B3 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
N 2700 890 2700 930 {lab=r0b4}
C {devices/lab_pin.sym} 2680 860 0 0 {name=lR0B3b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 960 0 0 {name=R0B4 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
N 2700 990 2700 1030 {lab=r0b5}
C {devices/lab_pin.sym} 2680 960 0 0 {name=lR0B4b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 1060 0 0 {name=R0B5 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
N 2700 1090 2700 1130 {lab=r0b6}
C {devices/lab_pin.sym} 2680 1060 0 0 {name=lR0B5b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 1160 0 0 {name=R0B6 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
N 2700 1190 2700 1230 {lab=r0b7}
C {devices/lab_pin.sym} 2680 1160 0 0 {name=lR0B6b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 1260 0 0 {name=R0B7 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 1290 0 1 {name=lR0B7m lab=vbias}
C {devices/lab_pin.sym} 2680 1260 0 0 {name=lR0B7b lab=vss}
T {300.0 kohm, 300 kohm a unit, in 8 segments so that its poly capacitance lies along the line} 2760 540 0 0 0.15 0.15 {}
T {OFF-NODE BIAS} -400 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 180 0 0 {name=MBIAS W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 150 0 1 {name=lMBd lab=vdd}
C {devices/lab_pin.sym} -320 180 0 0 {name=lMBg lab=vdd}
C {devices/lab_pin.sym} -280 210 0 1 {name=lMBs lab=vbias}
C {devices/lab_pin.sym} -280 180 0 1 {name=lMBb lab=vss}
T {diode from vdd, its body effect holds vbias 0.6 to 1.2 V at every corner and code} -460 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -300 400 0 0 {name=RBLEED0 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 370 0 1 {name=lRB0p lab=vbias}
N -300 430 -300 470 {lab=bleed1}
C {devices/lab_pin.sym} -320 400 0 0 {name=lRB0b lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 500 0 0 {name=RBLEED1 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
N -300 530 -300 570 {lab=bleed2}
C {devices/lab_pin.sym} -320 500 0 0 {name=lRB1b lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 600 0 0 {name=RBLEED2 W=0.35 L=36.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 630 0 1 {name=lRB2m lab=vss}
C {devices/lab_pin.sym} -320 600 0 0 {name=lRB2b lab=vss}
T {about 10 uA keeps the diode out of weak inversion at code 0} -460 720 0 0 0.15 0.15 {}
