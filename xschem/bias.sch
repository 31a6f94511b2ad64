v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PIN DIODE} -120 -520 0 0 0.3 0.3 {}
T {50 uA pin, ten 5 uA units of the leg device} 70 -345 0 0 0.2 0.2 {}
T {TAIL BRANCH} 340 -780 0 0 0.3 0.3 {}
T {5 uA leg, one pin unit} 570 -345 0 0 0.2 0.2 {}
T {5 uA at 1 uA/um for headroom at ss_cold} 550 -645 0 0 0.2 0.2 {}
T {6 units of the PMOS diode, 30 uA} 970 -690 0 0 0.2 0.2 {}
T {30 uA at 5 uA/um, L=1 as the tail} 970 -345 0 0 0.2 0.2 {}
T {bypass, about 0.4 pF} 970 -145 0 0 0.2 0.2 {}
T {512 fF holds the PMOS gate low at power-up, so the mirror starts on} 450 -200 0 0 0.2 0.2 {}
T {INJ BRANCH} 1240 -780 0 0 0.3 0.3 {}
T {5 uA leg, one pin unit} 1470 -345 0 0 0.2 0.2 {}
T {5 uA at 1 uA/um for headroom at ss_cold} 1450 -645 0 0 0.2 0.2 {}
T {2 units of 4.5 um against the 5 um diode, 9 uA: 10 uA gave a one-sided lock range of about 9.9 MHz at ff_hot by the detuned phases, schematic core} 1870 -690 0 0 0.2 0.2 {}
T {9 uA at 9 uA/um, L=0.5 as the injector source} 1870 -345 0 0 0.2 0.2 {}
T {bypass, about 0.4 pF} 1870 -145 0 0 0.2 0.2 {}
T {648 fF holds the PMOS gate low at power-up, so the mirror starts on} 1350 -200 0 0 0.2 0.2 {}
T {BUF BRANCH} 2140 -780 0 0 0.3 0.3 {}
T {5 uA leg, one pin unit} 2370 -345 0 0 0.2 0.2 {}
T {5 uA at 1 uA/um for headroom at ss_cold} 2350 -645 0 0 0.2 0.2 {}
T {2 units of the PMOS diode, 10 uA} 2770 -690 0 0 0.2 0.2 {}
T {10 uA at 10 uA/um, L=0.5 as the buffer tails} 2770 -345 0 0 0.2 0.2 {}
T {bypass, about 0.4 pF} 2770 -145 0 0 0.2 0.2 {}
T {968 fF holds the PMOS gate low at power-up, so the mirror starts on} 2250 -200 0 0 0.2 0.2 {}
T {DELAY BRANCH} 3040 -780 0 0 0.3 0.3 {}
T {5 uA leg, one pin unit} 3270 -345 0 0 0.2 0.2 {}
T {5 uA at 1 uA/um for headroom at ss_cold} 3250 -645 0 0 0.2 0.2 {}
T {4 units of the PMOS diode, 20 uA} 3670 -690 0 0 0.2 0.2 {}
T {20 uA, two 1 um units the slimmer sink copies} 3670 -345 0 0 0.2 0.2 {}
T {bypass, about 0.4 pF} 3670 -145 0 0 0.2 0.2 {}
T {288 fF holds the PMOS gate low at power-up, so the mirror starts on} 3150 -200 0 0 0.2 0.2 {}
N 20 -450 20 -400 {lab=ibias}
N 20 -400 20 -330 {lab=ibias}
N 20 -400 -50 -400 {lab=ibias}
N -50 -400 -50 -300 {lab=ibias}
N -50 -300 -20 -300 {lab=ibias}
N -50 -300 -50 20 {lab=ibias}
N 520 -600 560 -600 {lab=tail_pgate}
N 560 -600 880 -600 {lab=tail_pgate}
N 560 -600 560 -540 {lab=tail_pgate}
N 560 -540 480 -540 {lab=tail_pgate}
N 480 -570 480 -540 {lab=tail_pgate}
N 480 -540 480 -450 {lab=tail_pgate}
N 480 -450 480 -330 {lab=tail_pgate}
N 480 -450 320 -450 {lab=tail_pgate}
N 320 -450 320 -180 {lab=tail_pgate}
N 440 20 440 -300 {lab=ibias}
N 920 -570 920 -450 {lab=ntail}
N 920 -450 920 -360 {lab=ntail}
N 920 -360 920 -330 {lab=ntail}
N 920 -450 1020 -450 {lab=ntail}
N 920 -360 850 -360 {lab=ntail}
N 850 -360 850 -300 {lab=ntail}
N 850 -300 880 -300 {lab=ntail}
N 850 -300 850 -100 {lab=ntail}
N 850 -100 880 -100 {lab=ntail}
N 1420 -600 1460 -600 {lab=inj_pgate}
N 1460 -600 1780 -600 {lab=inj_pgate}
N 1460 -600 1460 -540 {lab=inj_pgate}
N 1460 -540 1380 -540 {lab=inj_pgate}
N 1380 -570 1380 -540 {lab=inj_pgate}
N 1380 -540 1380 -450 {lab=inj_pgate}
N 1380 -450 1380 -330 {lab=inj_pgate}
N 1380 -450 1220 -450 {lab=inj_pgate}
N 1220 -450 1220 -180 {lab=inj_pgate}
N 1340 20 1340 -300 {lab=ibias}
N 1820 -570 1820 -450 {lab=ninj}
N 1820 -450 1820 -360 {lab=ninj}
N 1820 -360 1820 -330 {lab=ninj}
N 1820 -450 1920 -450 {lab=ninj}
N 1820 -360 1750 -360 {lab=ninj}
N 1750 -360 1750 -300 {lab=ninj}
N 1750 -300 1780 -300 {lab=ninj}
N 1750 -300 1750 -100 {lab=ninj}
N 1750 -100 1780 -100 {lab=ninj}
N 2320 -600 2360 -600 {lab=buf_pgate}
N 2360 -600 2680 -600 {lab=buf_pgate}
N 2360 -600 2360 -540 {lab=buf_pgate}
N 2360 -540 2280 -540 {lab=buf_pgate}
N 2280 -570 2280 -540 {lab=buf_pgate}
N 2280 -540 2280 -450 {lab=buf_pgate}
N 2280 -450 2280 -330 {lab=buf_pgate}
N 2280 -450 2120 -450 {lab=buf_pgate}
N 2120 -450 2120 -180 {lab=buf_pgate}
N 2240 20 2240 -300 {lab=ibias}
N 2720 -570 2720 -450 {lab=nbuf}
N 2720 -450 2720 -360 {lab=nbuf}
N 2720 -360 2720 -330 {lab=nbuf}
N 2720 -450 2820 -450 {lab=nbuf}
N 2720 -360 2650 -360 {lab=nbuf}
N 2650 -360 2650 -300 {lab=nbuf}
N 2650 -300 2680 -300 {lab=nbuf}
N 2650 -300 2650 -100 {lab=nbuf}
N 2650 -100 2680 -100 {lab=nbuf}
N 3220 -600 3260 -600 {lab=delay_pgate}
N 3260 -600 3580 -600 {lab=delay_pgate}
N 3260 -600 3260 -540 {lab=delay_pgate}
N 3260 -540 3180 -540 {lab=delay_pgate}
N 3180 -570 3180 -540 {lab=delay_pgate}
N 3180 -540 3180 -450 {lab=delay_pgate}
N 3180 -450 3180 -330 {lab=delay_pgate}
N 3180 -450 3020 -450 {lab=delay_pgate}
N 3020 -450 3020 -180 {lab=delay_pgate}
N 3140 20 3140 -300 {lab=ibias}
N 3620 -570 3620 -450 {lab=ndelay}
N 3620 -450 3620 -360 {lab=ndelay}
N 3620 -360 3620 -330 {lab=ndelay}
N 3620 -450 3720 -450 {lab=ndelay}
N 3620 -360 3550 -360 {lab=ndelay}
N 3550 -360 3550 -300 {lab=ndelay}
N 3550 -300 3580 -300 {lab=ndelay}
N 3550 -300 3550 -100 {lab=ndelay}
N 3550 -100 3580 -100 {lab=ndelay}
N -50 20 440 20 {lab=ibias}
N 440 20 1340 20 {lab=ibias}
N 1340 20 2240 20 {lab=ibias}
N 2240 20 3140 20 {lab=ibias}
C {devices/iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p_ibias lab=ibias}
C {devices/opin.sym} -400 -510 0 0 {name=p_ntail lab=ntail}
C {devices/opin.sym} -400 -480 0 0 {name=p_ninj lab=ninj}
C {devices/opin.sym} -400 -450 0 0 {name=p_nbuf lab=nbuf}
C {devices/opin.sym} -400 -420 0 0 {name=p_ndelay lab=ndelay}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mpin W=2 L=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -450 3 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 -300 0 0 {name=Mleg_tail W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -270 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 1 {name=Mpdiode_tail W=5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -630 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l7 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=Mpmirror_tail W=5 L=1 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=Mref_tail W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l10 lab=ntail}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=Mbypass_tail W=10 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -150 0 0 {name=Ckick_tail W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l16 lab=tail_pgate}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -300 0 0 {name=Mleg_inj W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 -270 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1380 -300 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 1 {name=Mpdiode_inj W=5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 -630 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l21 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=Mpmirror_inj W=4.5 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=Mref_inj W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -450 0 1 {name=l24 lab=ninj}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=Mbypass_inj W=10 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -150 0 0 {name=Ckick_inj W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l30 lab=inj_pgate}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -300 0 0 {name=Mleg_buf W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2280 -270 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 2280 -300 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -600 0 1 {name=Mpdiode_buf W=5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2280 -630 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -600 0 0 {name=Mpmirror_buf W=5 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -630 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 2720 -600 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -300 0 0 {name=Mref_buf W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 -450 0 1 {name=l38 lab=nbuf}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=Mbypass_buf W=10 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -150 0 0 {name=Ckick_buf W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -450 0 0 {name=l44 lab=buf_pgate}
C {devices/lab_pin.sym} 2120 -120 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3160 -300 0 0 {name=Mleg_delay W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3180 -270 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 3180 -300 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -600 0 1 {name=Mpdiode_delay W=5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3180 -630 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 3180 -600 0 0 {name=l49 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -600 0 0 {name=Mpmirror_delay W=5 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -630 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 3620 -600 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -300 0 0 {name=Mref_delay W=1 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3720 -450 0 1 {name=l52 lab=ndelay}
C {devices/lab_pin.sym} 3620 -270 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=Mbypass_delay W=10 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 3620 -100 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 3620 -70 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 -150 0 0 {name=Ckick_delay W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -450 0 0 {name=l58 lab=delay_pgate}
C {devices/lab_pin.sym} 3020 -120 0 1 {name=l59 lab=vss}
