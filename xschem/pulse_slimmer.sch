v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT} -20 -500 0 0 0.3 0.3 {}
T {2 and 1 um, small load on the 50 ohm source} 70 -335 0 0 0.2 0.2 {}
T {DELAY STAGE} 580 -500 0 0 0.3 0.3 {}
T {restores ramp to vdd while ref is low} 770 -335 0 0 0.2 0.2 {}
T {wide enough to leave the sink in saturation} 770 -155 0 0 0.2 0.2 {}
T {120 uA, 12 units of the ndelay reference} 770 25 0 0 0.2 0.2 {}
T {delay capacitor, about 17 fF, sets the width with the sink current} 1070 -95 0 0 0.2 0.2 {}
T {RAMP CURRENT FILTER} 540 20 0 0 0.3 0.3 {}
T {540 kohm, with Mfilter_cap a corner near 80 kHz that keeps the delay branch's 1 MHz noise off the sink} 560 230 0 0 0.2 0.2 {}
T {3.7 pF. After power-up the sink gate settles within 1% in 0.2 to 0.34 us with inj_en low, and in 7.5 to 8.3 us with inj_en already high (bench/unit/slimmer_power_up.sp)} 560 270 0 0 0.2 0.2 {}
T {TRIP AND SQUARING} 1280 -500 0 0 0.3 0.3 {}
T {ratioed with Mtrip_n, sets the trip near the NMOS threshold} 1470 -335 0 0 0.2 0.2 {}
T {3 um against 1 um balances the width between ss_cold and ff_hot} 1470 -155 0 0 0.2 0.2 {}
T {small, light load on trip} 1770 -335 0 0 0.2 0.2 {}
T {drives the combiner} 2070 -335 0 0 0.2 0.2 {}
T {direct edge, leaves about one gate delay uncancelled} 1770 65 0 0 0.2 0.2 {}
T {COMBINER AND GATE} 2280 -500 0 0 0.3 0.3 {}
T {NOR, 4 um for the series pull-up} 2470 -425 0 0 0.2 0.2 {}
T {inj_en low holds window_b high and pulse low} 3070 -365 0 0 0.2 0.2 {}
T {DRIVER} 3580 -500 0 0 0.3 0.3 {}
T {injector gate and the drawn core's pulse wiring, about 110 fF: 8 and 4 um read 0.050 T at ss_cold on the extracted core} 3770 -335 0 0 0.2 0.2 {}
N 20 -260 20 -200 {lab=refb}
N 20 -200 20 -140 {lab=refb}
N -20 -290 -40 -290 {lab=ref}
N -40 -290 -40 -200 {lab=ref}
N -40 -200 -40 -110 {lab=ref}
N -40 -110 -20 -110 {lab=ref}
N -120 -200 -40 -200 {lab=ref}
N 320 -260 320 -200 {lab=refbuf}
N 320 -200 320 -140 {lab=refbuf}
N 280 -290 260 -290 {lab=refb}
N 260 -290 260 -200 {lab=refb}
N 260 -200 260 -110 {lab=refb}
N 260 -110 280 -110 {lab=refb}
N 20 -200 150 -200 {lab=refb}
N 150 -200 260 -200 {lab=refb}
N 150 -200 150 -400 {lab=refb}
N 150 -400 1340 -400 {lab=refb}
N 1340 -400 1340 -290 {lab=refb}
N 1340 -290 1380 -290 {lab=refb}
N 320 -200 500 -200 {lab=refbuf}
N 500 -200 660 -200 {lab=refbuf}
N 680 -290 660 -290 {lab=refbuf}
N 660 -290 660 -200 {lab=refbuf}
N 660 -200 660 -110 {lab=refbuf}
N 660 -110 680 -110 {lab=refbuf}
N 500 -200 500 200 {lab=refbuf}
N 500 200 1660 200 {lab=refbuf}
N 720 -260 720 -200 {lab=ramp}
N 720 -200 720 -140 {lab=ramp}
N 720 -200 900 -200 {lab=ramp}
N 900 -200 1300 -200 {lab=ramp}
N 900 -200 900 -50 {lab=ramp}
N 900 -50 980 -50 {lab=ramp}
N 1300 -200 1300 -110 {lab=ramp}
N 1300 -110 1380 -110 {lab=ramp}
N 640 70 680 70 {lab=sink_gate}
N 640 70 640 140 {lab=sink_gate}
N 600 140 640 140 {lab=sink_gate}
N 720 -80 720 -20 {lab=sink}
N 720 -20 720 40 {lab=sink}
N 1420 -260 1420 -200 {lab=trip}
N 1420 -200 1420 -140 {lab=trip}
N 1720 -260 1720 -200 {lab=trip_b}
N 1720 -200 1720 -140 {lab=trip_b}
N 1680 -290 1660 -290 {lab=trip}
N 1660 -290 1660 -200 {lab=trip}
N 1660 -200 1660 -110 {lab=trip}
N 1660 -110 1680 -110 {lab=trip}
N 1420 -200 1540 -200 {lab=trip}
N 1540 -200 1660 -200 {lab=trip}
N 2020 -260 2020 -200 {lab=late}
N 2020 -200 2020 -140 {lab=late}
N 1980 -290 1960 -290 {lab=trip_b}
N 1960 -290 1960 -200 {lab=trip_b}
N 1960 -200 1960 -110 {lab=trip_b}
N 1960 -110 1980 -110 {lab=trip_b}
N 1720 -200 1840 -200 {lab=trip_b}
N 1840 -200 1960 -200 {lab=trip_b}
N 1720 140 1720 200 {lab=early}
N 1720 200 1720 260 {lab=early}
N 1680 110 1660 110 {lab=refbuf}
N 1660 110 1660 200 {lab=refbuf}
N 1660 200 1660 290 {lab=refbuf}
N 1660 290 1680 290 {lab=refbuf}
N 2420 -350 2420 -290 {lab=nor_mid}
N 2420 -290 2420 -230 {lab=nor_mid}
N 1720 200 2200 200 {lab=early}
N 2200 200 2300 200 {lab=early}
N 2300 200 2300 0 {lab=early}
N 2300 0 2380 0 {lab=early}
N 2300 0 2300 -380 {lab=early}
N 2300 -380 2380 -380 {lab=early}
N 2020 -200 2100 -200 {lab=late}
N 2100 -200 2200 -200 {lab=late}
N 2200 -200 2380 -200 {lab=late}
N 2200 -200 2200 100 {lab=late}
N 2200 100 2540 100 {lab=late}
N 2540 100 2540 0 {lab=late}
N 2540 0 2580 0 {lab=late}
N 2420 -170 2420 -120 {lab=window}
N 2420 -120 2420 -30 {lab=window}
N 2420 -120 2620 -120 {lab=window}
N 2620 -120 2620 -30 {lab=window}
N 2620 -120 2800 -120 {lab=window}
N 2800 -120 2940 -120 {lab=window}
N 2940 -120 2980 -120 {lab=window}
N 2940 -120 2940 -320 {lab=window}
N 2940 -320 2980 -320 {lab=window}
N 3020 -290 3020 -200 {lab=window_b}
N 3020 -200 3020 -150 {lab=window_b}
N 3020 -200 3220 -200 {lab=window_b}
N 3220 -200 3220 -290 {lab=window_b}
N 3020 -90 3020 -30 {lab=nand_mid}
N 3020 -30 3020 30 {lab=nand_mid}
N 3720 -260 3720 -200 {lab=pulse}
N 3720 -200 3720 -140 {lab=pulse}
N 3680 -290 3660 -290 {lab=window_b}
N 3660 -290 3660 -200 {lab=window_b}
N 3660 -200 3660 -110 {lab=window_b}
N 3660 -110 3680 -110 {lab=window_b}
N 3220 -200 3440 -200 {lab=window_b}
N 3440 -200 3660 -200 {lab=window_b}
N 3720 -200 3820 -200 {lab=pulse}
C {devices/iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p_ref lab=ref}
C {devices/ipin.sym} -400 -510 0 0 {name=p_inj_en lab=inj_en}
C {devices/ipin.sym} -400 -480 0 0 {name=p_ndelay lab=ndelay}
C {devices/opin.sym} -400 -450 0 0 {name=p_pulse lab=pulse}
C {sky130_fd_pr/pfet_01v8.sym} 0 -290 0 0 {name=Mp_input W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l3 lab=ref}
C {sky130_fd_pr/nfet_01v8.sym} 0 -110 0 0 {name=Mn_input W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -290 0 0 {name=Mp_buffer W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 150 -400 0 0 {name=l8 lab=refb}
C {sky130_fd_pr/nfet_01v8.sym} 300 -110 0 0 {name=Mn_buffer W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -290 0 0 {name=Mpull W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 -200 3 1 {name=l11 lab=refbuf}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l13 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -110 0 0 {name=Mswitch W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 -200 3 1 {name=l14 lab=ramp}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 70 0 0 {name=Msink W=1 L=0.5 nf=1 mult=12 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l16 lab=sink}
C {devices/lab_pin.sym} 720 100 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 720 70 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 110 0 0 {name=Rfilter W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 80 0 0 {name=l68 lab=ndelay}
C {devices/lab_pin.sym} 580 110 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 640 140 3 1 {name=l73 lab=sink_gate}
C {sky130_fd_pr/nfet_01v8.sym} 660 140 0 0 {name=Mfilter_cap W=10 L=5 nf=1 mult=10 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 110 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 680 140 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 680 170 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=Mdelay_cap W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -290 0 0 {name=Mtrip_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1420 -290 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -110 0 0 {name=Mtrip_n W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1540 -200 3 1 {name=l27 lab=trip}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -290 0 0 {name=Mp_square W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -320 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1720 -290 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -110 0 0 {name=Mn_square W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -80 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1720 -110 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1840 -200 3 1 {name=l32 lab=trip_b}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -290 0 0 {name=Mp_late W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -320 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 2020 -290 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -110 0 0 {name=Mn_late W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 2100 -200 3 1 {name=l37 lab=late}
C {sky130_fd_pr/pfet_01v8.sym} 1700 110 0 0 {name=Mp_early W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 80 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1720 110 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 290 0 0 {name=Mn_early W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2200 200 3 1 {name=l42 lab=early}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -380 0 0 {name=Mnor_early W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -410 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2420 -380 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=Mnor_late W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2420 -290 0 1 {name=l46 lab=nor_mid}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=Mnor_n_early W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=Mnor_n_late W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -320 0 0 {name=Mnand_window W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2800 -120 3 1 {name=l51 lab=window}
C {devices/lab_pin.sym} 3020 -350 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 3020 -320 0 1 {name=l53 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -320 0 0 {name=Mnand_enable W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -350 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 3220 -320 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 3180 -320 0 0 {name=l56 lab=inj_en}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -120 0 0 {name=Mnand_n_window W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l57 lab=nand_mid}
C {devices/lab_pin.sym} 3020 -120 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 60 0 0 {name=Mnand_n_enable W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2980 60 0 0 {name=l59 lab=inj_en}
C {devices/lab_pin.sym} 3020 90 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 3020 60 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -290 0 0 {name=Mp_driver W=16 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3720 -320 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 3720 -290 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 3440 -200 3 1 {name=l64 lab=window_b}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -110 0 0 {name=Mn_driver W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3720 -80 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 3720 -110 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 3820 -200 0 1 {name=l67 lab=pulse}
T {FILTER BYPASS} 220 380 0 0 0.3 0.3 {}
T {shorts the filter while inj_en is low, so the sink gate has settled before injection starts} 520 480 0 0 0.2 0.2 {}
T {lvt, 4 um: still on at ss_cold, where its gate is only 0.74 V over the sink gate; about 1 mV of channel charge on the 3.7 pF when it opens} 520 505 0 0 0.2 0.2 {}
T {minimum inverter for the bypass gate} 120 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 480 0 0 {name=Mbypass W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 450 0 1 {name=l74 lab=ndelay}
C {devices/lab_pin.sym} 440 480 0 0 {name=l75 lab=inj_en_b}
C {devices/lab_pin.sym} 480 510 0 1 {name=l76 lab=sink_gate}
C {devices/lab_pin.sym} 480 480 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 480 0 0 {name=Minv_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 450 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 320 480 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 580 0 0 {name=Minv_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 580 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 320 610 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 240 530 0 0 {name=l82 lab=inj_en}
C {devices/lab_pin.sym} 360 530 0 1 {name=l83 lab=inj_en_b}
N 320 510 320 550 {lab=inj_en_b}
N 320 530 360 530 {lab=inj_en_b}
N 280 480 260 480 {lab=inj_en}
N 260 480 260 580 {lab=inj_en}
N 260 580 280 580 {lab=inj_en}
N 240 530 260 530 {lab=inj_en}
