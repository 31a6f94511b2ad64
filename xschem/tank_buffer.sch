v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT COUPLING} 500 260 0 0 0.4 0.4 {}
T {LOADS AND PAIR} 1300 -100 0 0 0.4 0.4 {}
T {TAIL} 1450 500 0 0 0.4 0.4 {}
T {OUTPUT COMMON MODE} 1710 -150 0 0 0.4 0.4 {}
T {OUTPUT COUPLING} 440 100 0 0 0.4 0.4 {}
T {15.5 fF into about 33 fF of gate: a third of the tank swing, 10.5 fF on the tank, little third harmonic; the two-stage LO buffers restore the swing} 560 330 0 0 0.2 0.2 {}
T {15.5 fF into about 33 fF of gate: a third of the tank swing, 10.5 fF on the tank, little third harmonic; the two-stage LO buffers restore the swing} 2470 330 0 0 0.2 0.2 {}
T {20 kOhm: gates biased at vcm, corner near 0.1 GHz} 700 440 0 0 0.2 0.2 {}
T {20 kOhm: gates biased at vcm, corner near 0.1 GHz} 2330 440 0 0 0.2 0.2 {}
T {950 Ohm: its drop sets vcm, and vcm this pair's tail headroom at ss_cold} 1350 130 0 0 0.2 0.2 {}
T {950 Ohm: its drop sets vcm, and vcm this pair's tail headroom at ss_cold} 1580 165 0 0 0.2 0.2 {}
T {lvt, W = 20: 0.65 mA each, lower Vgs for tail headroom} 1350 300 0 0 0.2 0.2 {}
T {lvt, W = 20: 0.65 mA each, lower Vgs for tail headroom} 1660 330 0 0 0.2 0.2 {}
T {wide en switch: about 30 mV at ss_cold} 1830 440 0 0 0.2 0.2 {}
T {130 units of the 10 uA nbuf reference, 1.3 mA} 1830 570 0 0 0.2 0.2 {}
T {20 kOhm: drain common mode onto vcm} 2320 80 0 0 0.2 0.2 {}
T {20 kOhm: drain common mode onto vcm} 800 80 0 0 0.2 0.2 {}
T {vcm bypass, MIM of 0.55 pF: the first cut's nfet_01v8 of L = 3.5 um read 0.33 pF with a Q of 1.4 at 2.42 GHz once its channel was segmented} 1710 -50 0 0 0.2 0.2 {}
T {0.35 pF: keeps the pair offset out of the I branch} 2580 210 0 0 0.2 0.2 {}
T {0.35 pF: keeps the pair offset out of the I branch} 360 210 0 0 0.2 0.2 {}
T {20 kOhm: outputs biased at vcm} 2560 80 0 0 0.2 0.2 {}
T {20 kOhm: outputs biased at vcm} 560 80 0 0 0.2 0.2 {}
N 1220 180 1220 220 {lab=drain_n}
N 1220 220 1220 270 {lab=drain_n}
N 2080 180 2080 220 {lab=drain_p}
N 2080 220 2080 270 {lab=drain_p}
N 1220 330 1220 380 {lab=tail}
N 1220 380 1650 380 {lab=tail}
N 1650 380 2080 380 {lab=tail}
N 2080 380 2080 330 {lab=tail}
N 1650 380 1650 420 {lab=tail}
N 1650 480 1650 515 {lab=sink}
N 1650 515 1650 550 {lab=sink}
N 810 300 870 300 {lab=inp}
N 930 300 1000 300 {lab=gate_p}
N 1000 300 1180 300 {lab=gate_p}
N 1000 300 1000 340 {lab=gate_p}
N 2430 300 2490 300 {lab=inn}
N 2370 300 2300 300 {lab=gate_n}
N 2300 300 2120 300 {lab=gate_n}
N 2300 300 2300 340 {lab=gate_n}
N 1220 220 1000 220 {lab=drain_n}
N 1000 220 930 220 {lab=drain_n}
N 1000 220 1000 190 {lab=drain_n}
N 870 220 760 220 {lab=outn}
N 760 220 700 220 {lab=outn}
N 760 220 760 190 {lab=outn}
N 2080 220 2300 220 {lab=drain_p}
N 2300 220 2370 220 {lab=drain_p}
N 2300 220 2300 190 {lab=drain_p}
N 2430 220 2540 220 {lab=outp}
N 2540 220 2600 220 {lab=outp}
N 2540 220 2540 190 {lab=outp}
N 700 40 760 40 {lab=vcm}
N 760 40 1000 40 {lab=vcm}
N 1000 40 1650 40 {lab=vcm}
N 1650 40 2300 40 {lab=vcm}
N 2300 40 2540 40 {lab=vcm}
N 760 40 760 130 {lab=vcm}
N 1000 40 1000 130 {lab=vcm}
N 2300 40 2300 130 {lab=vcm}
N 2540 40 2540 130 {lab=vcm}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=en}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=nbuf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 3 0 {name=C1 W=2.6 L=2.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 810 300 0 0 {name=l1 lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 1 0 {name=C2 W=2.6 L=2.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2490 300 0 1 {name=l2 lab=inn}
C {sky130_fd_pr/res_high_po.sym} 1000 370 0 0 {name=R5 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 370 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l4 lab=vcm}
C {devices/lab_pin.sym} 1000 300 3 1 {name=l5 lab=gate_p}
C {sky130_fd_pr/res_high_po.sym} 2300 370 0 1 {name=R6 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 2300 400 0 0 {name=l7 lab=vcm}
C {devices/lab_pin.sym} 2300 300 3 0 {name=l8 lab=gate_n}
C {sky130_fd_pr/res_high_po.sym} 1220 150 0 0 {name=R1 W=2.85 L=7.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1200 150 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2080 150 0 1 {name=R2 W=2.85 L=7.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 120 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 2100 150 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=M1 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l14 lab=drain_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 300 0 1 {name=M2 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l16 lab=drain_p}
C {sky130_fd_pr/nfet_01v8.sym} 1630 450 0 0 {name=M3 W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1610 450 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} 1650 450 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1650 380 0 1 {name=l19 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1630 580 0 0 {name=M4 W=1 L=0.5 nf=1 mult=130 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1610 580 0 0 {name=l20 lab=nbuf}
C {devices/lab_pin.sym} 1650 580 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1650 610 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1650 515 0 1 {name=l23 lab=sink}
C {sky130_fd_pr/res_high_po.sym} 2300 160 2 1 {name=R3 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 160 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 160 2 0 {name=R4 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 10 2 0 {name=C5 W=16.5 L=16.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 40 0 0 {name=l26 lab=vcm}
C {devices/lab_pin.sym} 1650 -20 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 220 1 0 {name=C3 W=13.1 L=13.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 220 0 1 {name=l28 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 220 3 0 {name=C4 W=13.1 L=13.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 220 0 0 {name=l29 lab=outn}
C {sky130_fd_pr/res_high_po.sym} 2540 160 2 1 {name=R7 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 160 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 160 2 0 {name=R8 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 160 0 1 {name=l31 lab=vss}
