v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BINARY-WEIGHTED MIM BANK} -300 -500 0 0 0.4 0.4 {}
T {unit: 2.19 um square MIM, 11 fF on each side, for about 8.5 fF per node and code} -300 -460 0 0 0.2 0.2 {}
T {switch unit: 3 um at L = 0.15, about 260 ohm on, so each branch's Q is about 45 against its 5.5 fF at every corner} -300 -430 0 0 0.2 0.2 {}
T {switch nodes: minimum pull-downs hold them at vss when on. A pull-up strong enough to bias them off would load the tank, and a long one couples them to its gate, so off nodes rest at vss on their junctions} -300 -400 0 0 0.2 0.2 {}
T {every device of a bit, pulls included, scales by mult, so each code step is exactly one unit} -300 -370 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=M5 W=3 L=0.15 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 110 0 1 {name=lM5d lab=a5}
C {devices/lab_pin.sym} 180 140 0 0 {name=lM5g lab=trim5}
C {devices/lab_pin.sym} 220 170 0 1 {name=lM5s lab=b5}
C {devices/lab_pin.sym} 220 140 0 1 {name=lM5b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=M5DA W=0.42 L=0.15 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 350 0 1 {name=lM5DAd lab=a5}
C {devices/lab_pin.sym} -20 380 0 0 {name=lM5DAg lab=trim5}
C {devices/lab_pin.sym} 20 410 0 1 {name=lM5DAs lab=vss}
C {devices/lab_pin.sym} 20 380 0 1 {name=lM5DAb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=M5DB W=0.42 L=0.15 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 350 0 1 {name=lM5DBd lab=b5}
C {devices/lab_pin.sym} 180 380 0 0 {name=lM5DBg lab=trim5}
C {devices/lab_pin.sym} 220 410 0 1 {name=lM5DBs lab=vss}
C {devices/lab_pin.sym} 220 380 0 1 {name=lM5DBb lab=vss}
T {BIT 4, 16 units} 500 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 40 0 0 {name=C4P W=2.19 L=2.19 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 10 0 1 {name=lC4Pt lab=tank_p}
C {devices/lab_pin.sym} 500 70 0 1 {name=lC4Pb lab=a4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 40 0 0 {name=C4N W=2.19 L=2.19 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 10 0 1 {name=lC4Nt lab=tank_n}
C {devices/lab_pin.sym} 600 70 0 1 {name=lC4Nb lab=b4}
C {sky130_fd_pr/nfet_01v8.sym} 700 140 0 0 {name=M4 W=3 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 110 0 1 {name=lM4d lab=a4}
C {devices/lab_pin.sym} 680 140 0 0 {name=lM4g lab=trim4}
C {devices/lab_pin.sym} 720 170 0 1 {name=lM4s lab=b4}
C {devices/lab_pin.sym} 720 140 0 1 {name=lM4b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 380 0 0 {name=M4DA W=0.42 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 350 0 1 {name=lM4DAd lab=a4}
C {devices/lab_pin.sym} 480 380 0 0 {name=lM4DAg lab=trim4}
C {devices/lab_pin.sym} 520 410 0 1 {name=lM4DAs lab=vss}
C {devices/lab_pin.sym} 520 380 0 1 {name=lM4DAb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 380 0 0 {name=M4DB W=0.42 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 350 0 1 {name=lM4DBd lab=b4}
C {devices/lab_pin.sym} 680 380 0 0 {name=lM4DBg lab=trim4}
C {devices/lab_pin.sym} 720 410 0 1 {name=lM4DBs lab=vss}
C {devices/lab_pin.sym} 720 380 0 1 {name=lM4DBb lab=vss}
T {BIT 3, 8 units} 1000 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 40 0 0 {name=C3P W=2.19 L=2.19 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 10 0 1 {name=lC3Pt lab=tank_p}
C {devices/lab_pin.sym} 1000 70 0 1 {name=lC3Pb lab=a3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 40 0 0 {name=C3N W=2.19 L=2.19 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 10 0 1 {name=lC3Nt lab=tank_n}
C {devices/lab_pin.sym} 1100 70 0 1 {name=lC3Nb lab=b3}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=M3 W=3 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 110 0 1 {name=lM3d lab=a3}
C {devices/lab_pin.sym} 1180 140 0 0 {name=lM3g lab=trim3}
C {devices/lab_pin.sym} 1220 170 0 1 {name=lM3s lab=b3}
C {devices/lab_pin.sym} 1220 140 0 1 {name=lM3b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 380 0 0 {name=M3DA W=0.42 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 350 0 1 {name=lM3DAd lab=a3}
C {devices/lab_pin.sym} 980 380 0 0 {name=lM3DAg lab=trim3}
C {devices/lab_pin.sym} 1020 410 0 1 {name=lM3DAs lab=vss}
C {devices/lab_pin.sym} 1020 380 0 1 {name=lM3DAb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 380 0 0 {name=M3DB W=0.42 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 350 0 1 {name=lM3DBd lab=b3}
C {devices/lab_pin.sym} 1180 380 0 0 {name=lM3DBg lab=trim3}
C {devices/lab_pin.sym} 1220 410 0 1 {name=lM3DBs lab=vss}
C {devices/lab_pin.sym} 1220 380 0 1 {name=lM3DBb lab=vss}
T {BIT 2, 4 units} 1500 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 40 0 0 {name=C2P W=2.19 L=2.19 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 10 0 1 {name=lC2Pt lab=tank_p}
C {devices/lab_pin.sym} 1500 70 0 1 {name=lC2Pb lab=a2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 40 0 0 {name=C2N W=2.19 L=2.19 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 10 0 1 {name=lC2Nt lab=tank_n}
C {devices/lab_pin.sym} 1600 70 0 1 {name=lC2Nb lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 1700 140 0 0 {name=M2 W=3 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 110 0 1 {name=lM2d lab=a2}
C {devices/lab_pin.sym} 1680 140 0 0 {name=lM2g lab=trim2}
C {devices/lab_pin.sym} 1720 170 0 1 {name=lM2s lab=b2}
C {devices/lab_pin.sym} 1720 140 0 1 {name=lM2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 380 0 0 {name=M2DA W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 350 0 1 {name=lM2DAd lab=a2}
C {devices/lab_pin.sym} 1480 380 0 0 {name=lM2DAg lab=trim2}
C {devices/lab_pin.sym} 1520 410 0 1 {name=lM2DAs lab=vss}
C {devices/lab_pin.sym} 1520 380 0 1 {name=lM2DAb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 380 0 0 {name=M2DB W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 350 0 1 {name=lM2DBd lab=b2}
C {devices/lab_pin.sym} 1680 380 0 0 {name=lM2DBg lab=trim2}
C {devices/lab_pin.sym} 1720 410 0 1 {name=lM2DBs lab=vss}
C {devices/lab_pin.sym} 1720 380 0 1 {name=lM2DBb lab=vss}
T {BIT 1, 2 units} 2000 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 40 0 0 {name=C1P W=2.19 L=2.19 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 10 0 1 {name=lC1Pt lab=tank_p}
C {devices/lab_pin.sym} 2000 70 0 1 {name=lC1Pb lab=a1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 40 0 0 {name=C1N W=2.19 L=2.19 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 10 0 1 {name=lC1Nt lab=tank_n}
C {devices/lab_pin.sym} 2100 70 0 1 {name=lC1Nb lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 2200 140 0 0 {name=M1 W=3 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 110 0 1 {name=lM1d lab=a1}
C {devices/lab_pin.sym} 2180 140 0 0 {name=lM1g lab=trim1}
C {devices/lab_pin.sym} 2220 170 0 1 {name=lM1s lab=b1}
C {devices/lab_pin.sym} 2220 140 0 1 {name=lM1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 380 0 0 {name=M1DA W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 350 0 1 {name=lM1DAd lab=a1}
C {devices/lab_pin.sym} 1980 380 0 0 {name=lM1DAg lab=trim1}
C {devices/lab_pin.sym} 2020 410 0 1 {name=lM1DAs lab=vss}
C {devices/lab_pin.sym} 2020 380 0 1 {name=lM1DAb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 380 0 0 {name=M1DB W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 350 0 1 {name=lM1DBd lab=b1}
C {devices/lab_pin.sym} 2180 380 0 0 {name=lM1DBg lab=trim1}
C {devices/lab_pin.sym} 2220 410 0 1 {name=lM1DBs lab=vss}
C {devices/lab_pin.sym} 2220 380 0 1 {name=lM1DBb lab=vss}
T {BIT 0, 1 units} 2500 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 40 0 0 {name=C0P W=2.19 L=2.19 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 10 0 1 {name=lC0Pt lab=tank_p}
C {devices/lab_pin.sym} 2500 70 0 1 {name=lC0Pb lab=a0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 40 0 0 {name=C0N W=2.19 L=2.19 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 10 0 1 {name=lC0Nt lab=tank_n}
C {devices/lab_pin.sym} 2600 70 0 1 {name=lC0Nb lab=b0}
C {sky130_fd_pr/nfet_01v8.sym} 2700 140 0 0 {name=M0 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 110 0 1 {name=lM0d lab=a0}
C {devices/lab_pin.sym} 2680 140 0 0 {name=lM0g lab=trim0}
C {devices/lab_pin.sym} 2720 170 0 1 {name=lM0s lab=b0}
C {devices/lab_pin.sym} 2720 140 0 1 {name=lM0b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 380 0 0 {name=M0DA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 350 0 1 {name=lM0DAd lab=a0}
C {devices/lab_pin.sym} 2480 380 0 0 {name=lM0DAg lab=trim0}
C {devices/lab_pin.sym} 2520 410 0 1 {name=lM0DAs lab=vss}
C {devices/lab_pin.sym} 2520 380 0 1 {name=lM0DAb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 380 0 0 {name=M0DB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 350 0 1 {name=lM0DBd lab=b0}
C {devices/lab_pin.sym} 2680 380 0 0 {name=lM0DBg lab=trim0}
C {devices/lab_pin.sym} 2720 410 0 1 {name=lM0DBs lab=vss}
C {devices/lab_pin.sym} 2720 380 0 1 {name=lM0DBb lab=vss}
