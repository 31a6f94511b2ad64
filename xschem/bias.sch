v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p_ibias lab=ibias}
C {devices/opin.sym} -400 -510 0 0 {name=p_ntail lab=ntail}
C {devices/opin.sym} -400 -480 0 0 {name=p_ninj lab=ninj}
C {devices/opin.sym} -400 -450 0 0 {name=p_nbuf lab=nbuf}
C {devices/opin.sym} -400 -420 0 0 {name=p_ndelay lab=ndelay}
T {PIN DIODE} -120 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mpin W=2 L=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {50 uA pin, ten 5 uA units of the leg device} 70 -345 0 0 0.2 0.2 {}
T {TAIL BRANCH} 380 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=Mleg_tail W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l5 lab=tail_pgate}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l8 lab=vss}
T {5 uA leg, one pin unit} 570 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=Mpdiode_tail W=5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l9 lab=tail_pgate}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l10 lab=tail_pgate}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l12 lab=vdd}
T {5 uA at 1 uA/um for headroom at ss_cold} 570 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=Mpmirror_tail W=5 L=1 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l13 lab=ntail}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l14 lab=tail_pgate}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l16 lab=vdd}
T {6 units of the PMOS diode, 30 uA} 970 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=Mref_tail W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l17 lab=ntail}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l18 lab=ntail}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l20 lab=vss}
T {30 uA at 5 uA/um, L=1 as the tail} 970 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=Mbypass_tail W=10 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l22 lab=ntail}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l24 lab=vss}
T {bypass, about 0.4 pF} 970 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=Ckick_tail W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l25 lab=tail_pgate}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l26 lab=vss}
T {512 fF holds the PMOS gate low at power-up, so the mirror starts on} 570 -145 0 0 0.2 0.2 {}
T {INJ BRANCH} 1280 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=Mleg_inj W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l27 lab=inj_pgate}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l28 lab=ibias}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l30 lab=vss}
T {5 uA leg, one pin unit} 1470 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=Mpdiode_inj W=5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l31 lab=inj_pgate}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l32 lab=inj_pgate}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l34 lab=vdd}
T {5 uA at 1 uA/um for headroom at ss_cold} 1470 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=Mpmirror_inj W=4.5 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l35 lab=ninj}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l36 lab=inj_pgate}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l38 lab=vdd}
T {2 units of 4.5 um against the 5 um diode, 9 uA: 10 uA gave a one-sided lock range of about 9.9 MHz at ff_hot by the detuned phases, schematic core} 1870 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=Mref_inj W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l39 lab=ninj}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l40 lab=ninj}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l42 lab=vss}
T {9 uA at 9 uA/um, L=0.5 as the injector source} 1870 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=Mbypass_inj W=10 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l44 lab=ninj}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l46 lab=vss}
T {bypass, about 0.4 pF} 1870 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -100 0 0 {name=Ckick_inj W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -130 0 1 {name=l47 lab=inj_pgate}
C {devices/lab_pin.sym} 1400 -70 0 1 {name=l48 lab=vss}
T {648 fF holds the PMOS gate low at power-up, so the mirror starts on} 1470 -145 0 0 0.2 0.2 {}
T {BUF BRANCH} 2180 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=Mleg_buf W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l49 lab=buf_pgate}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l50 lab=ibias}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l52 lab=vss}
T {5 uA leg, one pin unit} 2370 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -600 0 0 {name=Mpdiode_buf W=5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 -570 0 1 {name=l53 lab=buf_pgate}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l54 lab=buf_pgate}
C {devices/lab_pin.sym} 2320 -630 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2320 -600 0 1 {name=l56 lab=vdd}
T {5 uA at 1 uA/um for headroom at ss_cold} 2370 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -600 0 0 {name=Mpmirror_buf W=5 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -570 0 1 {name=l57 lab=nbuf}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l58 lab=buf_pgate}
C {devices/lab_pin.sym} 2720 -630 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2720 -600 0 1 {name=l60 lab=vdd}
T {2 units of the PMOS diode, 10 uA} 2770 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -300 0 0 {name=Mref_buf W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l61 lab=nbuf}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l62 lab=nbuf}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l64 lab=vss}
T {10 uA at 10 uA/um, L=0.5 as the buffer tails} 2770 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=Mbypass_buf W=10 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l66 lab=nbuf}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l68 lab=vss}
T {bypass, about 0.4 pF} 2770 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -100 0 0 {name=Ckick_buf W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -130 0 1 {name=l69 lab=buf_pgate}
C {devices/lab_pin.sym} 2300 -70 0 1 {name=l70 lab=vss}
T {968 fF holds the PMOS gate low at power-up, so the mirror starts on} 2370 -145 0 0 0.2 0.2 {}
T {DELAY BRANCH} 3080 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -300 0 0 {name=Mleg_delay W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l71 lab=delay_pgate}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l72 lab=ibias}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l74 lab=vss}
T {5 uA leg, one pin unit} 3270 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -600 0 0 {name=Mpdiode_delay W=5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -570 0 1 {name=l75 lab=delay_pgate}
C {devices/lab_pin.sym} 3180 -600 0 0 {name=l76 lab=delay_pgate}
C {devices/lab_pin.sym} 3220 -630 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 3220 -600 0 1 {name=l78 lab=vdd}
T {5 uA at 1 uA/um for headroom at ss_cold} 3270 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -600 0 0 {name=Mpmirror_delay W=5 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -570 0 1 {name=l79 lab=ndelay}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=l80 lab=delay_pgate}
C {devices/lab_pin.sym} 3620 -630 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 3620 -600 0 1 {name=l82 lab=vdd}
T {4 units of the PMOS diode, 20 uA} 3670 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -300 0 0 {name=Mref_delay W=1 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -330 0 1 {name=l83 lab=ndelay}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l84 lab=ndelay}
C {devices/lab_pin.sym} 3620 -270 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=l86 lab=vss}
T {20 uA, two 1 um units the slimmer sink copies} 3670 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=Mbypass_delay W=10 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -130 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3580 -100 0 0 {name=l88 lab=ndelay}
C {devices/lab_pin.sym} 3620 -70 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 3620 -100 0 1 {name=l90 lab=vss}
T {bypass, about 0.4 pF} 3670 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -100 0 0 {name=Ckick_delay W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -130 0 1 {name=l91 lab=delay_pgate}
C {devices/lab_pin.sym} 3200 -70 0 1 {name=l92 lab=vss}
T {288 fF holds the PMOS gate low at power-up, so the mirror starts on} 3270 -145 0 0 0.2 0.2 {}
