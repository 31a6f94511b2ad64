v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p_ref lab=ref}
C {devices/ipin.sym} -400 -510 0 0 {name=p_inj_en lab=inj_en}
C {devices/ipin.sym} -400 -480 0 0 {name=p_ndelay lab=ndelay}
C {devices/opin.sym} -400 -450 0 0 {name=p_pulse lab=pulse}
T {INPUT} -20 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -290 0 0 {name=Mp_input W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l1 lab=refb}
C {devices/lab_pin.sym} -20 -290 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l4 lab=vdd}
T {2 and 1 um, small load on the 50 ohm source} 70 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -110 0 0 {name=Mn_input W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l5 lab=refb}
C {devices/lab_pin.sym} -20 -110 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -290 0 0 {name=Mp_buffer W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l9 lab=refbuf}
C {devices/lab_pin.sym} 280 -290 0 0 {name=l10 lab=refb}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -110 0 0 {name=Mn_buffer W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l13 lab=refbuf}
C {devices/lab_pin.sym} 280 -110 0 0 {name=l14 lab=refb}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l16 lab=vss}
T {DELAY STAGE} 580 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -290 0 0 {name=Mpull W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l17 lab=ramp}
C {devices/lab_pin.sym} 680 -290 0 0 {name=l18 lab=refbuf}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l20 lab=vdd}
T {restores ramp to vdd while ref is low} 770 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -110 0 0 {name=Mswitch W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l21 lab=ramp}
C {devices/lab_pin.sym} 680 -110 0 0 {name=l22 lab=refbuf}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l23 lab=sink}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l24 lab=vss}
T {wide enough to leave the sink in saturation} 770 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 70 0 0 {name=Msink W=1 L=0.5 nf=1 mult=12 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 40 0 1 {name=l25 lab=sink}
C {devices/lab_pin.sym} 680 70 0 0 {name=l26 lab=ndelay}
C {devices/lab_pin.sym} 720 100 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 720 70 0 1 {name=l28 lab=vss}
T {120 uA, 12 units of the ndelay reference} 770 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=Mdelay_cap W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l30 lab=ramp}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l32 lab=vss}
T {delay capacitor, about 17 fF, sets the width with the sink current} 1070 -95 0 0 0.2 0.2 {}
T {TRIP AND SQUARING} 1280 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -290 0 0 {name=Mtrip_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -260 0 1 {name=l33 lab=trip}
C {devices/lab_pin.sym} 1380 -290 0 0 {name=l34 lab=refb}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1420 -290 0 1 {name=l36 lab=vdd}
T {ratioed with Mtrip_n, sets the trip near the NMOS threshold} 1470 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -110 0 0 {name=Mtrip_n W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -140 0 1 {name=l37 lab=trip}
C {devices/lab_pin.sym} 1380 -110 0 0 {name=l38 lab=ramp}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l40 lab=vss}
T {3 um against 1 um balances the width between ss_cold and ff_hot} 1470 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -290 0 0 {name=Mp_square W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -260 0 1 {name=l41 lab=trip_b}
C {devices/lab_pin.sym} 1680 -290 0 0 {name=l42 lab=trip}
C {devices/lab_pin.sym} 1720 -320 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1720 -290 0 1 {name=l44 lab=vdd}
T {small, light load on trip} 1770 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -110 0 0 {name=Mn_square W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -140 0 1 {name=l45 lab=trip_b}
C {devices/lab_pin.sym} 1680 -110 0 0 {name=l46 lab=trip}
C {devices/lab_pin.sym} 1720 -80 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1720 -110 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -290 0 0 {name=Mp_late W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -260 0 1 {name=l49 lab=late}
C {devices/lab_pin.sym} 1980 -290 0 0 {name=l50 lab=trip_b}
C {devices/lab_pin.sym} 2020 -320 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2020 -290 0 1 {name=l52 lab=vdd}
T {drives the combiner} 2070 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -110 0 0 {name=Mn_late W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -140 0 1 {name=l53 lab=late}
C {devices/lab_pin.sym} 1980 -110 0 0 {name=l54 lab=trip_b}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 110 0 0 {name=Mp_early W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 140 0 1 {name=l57 lab=early}
C {devices/lab_pin.sym} 1680 110 0 0 {name=l58 lab=refbuf}
C {devices/lab_pin.sym} 1720 80 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1720 110 0 1 {name=l60 lab=vdd}
T {direct edge, leaves about one gate delay uncancelled} 1770 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 290 0 0 {name=Mn_early W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l61 lab=early}
C {devices/lab_pin.sym} 1680 290 0 0 {name=l62 lab=refbuf}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l64 lab=vss}
T {COMBINER AND GATE} 2280 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -320 0 0 {name=Mnor_early W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -290 0 1 {name=l65 lab=nor_mid}
C {devices/lab_pin.sym} 2380 -320 0 0 {name=l66 lab=early}
C {devices/lab_pin.sym} 2420 -350 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2420 -320 0 1 {name=l68 lab=vdd}
T {NOR, 4 um for the series pull-up} 2470 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -170 0 0 {name=Mnor_late W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -140 0 1 {name=l69 lab=window}
C {devices/lab_pin.sym} 2380 -170 0 0 {name=l70 lab=late}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l71 lab=nor_mid}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=Mnor_n_early W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l73 lab=window}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l74 lab=early}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=Mnor_n_late W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l77 lab=window}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l78 lab=late}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -320 0 0 {name=Mnand_window W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -290 0 1 {name=l81 lab=window_b}
C {devices/lab_pin.sym} 2980 -320 0 0 {name=l82 lab=window}
C {devices/lab_pin.sym} 3020 -350 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 3020 -320 0 1 {name=l84 lab=vdd}
T {inj_en low holds window_b high and pulse low} 3070 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -320 0 0 {name=Mnand_enable W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 -290 0 1 {name=l85 lab=window_b}
C {devices/lab_pin.sym} 3280 -320 0 0 {name=l86 lab=inj_en}
C {devices/lab_pin.sym} 3320 -350 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 3320 -320 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -120 0 0 {name=Mnand_n_window W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -150 0 1 {name=l89 lab=window_b}
C {devices/lab_pin.sym} 2980 -120 0 0 {name=l90 lab=window}
C {devices/lab_pin.sym} 3020 -90 0 1 {name=l91 lab=nand_mid}
C {devices/lab_pin.sym} 3020 -120 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 60 0 0 {name=Mnand_n_enable W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l93 lab=nand_mid}
C {devices/lab_pin.sym} 2980 60 0 0 {name=l94 lab=inj_en}
C {devices/lab_pin.sym} 3020 90 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 3020 60 0 1 {name=l96 lab=vss}
T {DRIVER} 3580 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -290 0 0 {name=Mp_driver W=16 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3720 -260 0 1 {name=l97 lab=pulse}
C {devices/lab_pin.sym} 3680 -290 0 0 {name=l98 lab=window_b}
C {devices/lab_pin.sym} 3720 -320 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 3720 -290 0 1 {name=l100 lab=vdd}
T {injector gate and the drawn core's pulse wiring, about 110 fF: 8 and 4 um read 0.050 T at ss_cold on the extracted core} 3770 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -110 0 0 {name=Mn_driver W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3720 -140 0 1 {name=l101 lab=pulse}
C {devices/lab_pin.sym} 3680 -110 0 0 {name=l102 lab=window_b}
C {devices/lab_pin.sym} 3720 -80 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 3720 -110 0 1 {name=l104 lab=vss}
