v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=en}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=nbuf}
T {INPUT COUPLING} -60 -120 0 0 0.4 0.4 {}
T {LOADS AND PAIR} 1140 -120 0 0 0.4 0.4 {}
T {TAIL} 1440 400 0 0 0.4 0.4 {}
T {OUTPUT COMMON MODE} 2340 -120 0 0 0.4 0.4 {}
T {OUTPUT COUPLING} 3540 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=3.3 L=3.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=gate_p}
T {24 fF into about 33 fF of gate: 40% of the tank swing, 14 fF on the tank} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 W=3.3 L=3.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 600 30 0 0 {name=l4 sig_type=std_logic lab=gate_n}
T {24 fF into about 33 fF of gate: 40% of the tank swing, 14 fF on the tank} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R5 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l5 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 0 280 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 250 0 0 {name=l7 sig_type=std_logic lab=vss}
T {20 kOhm: gates biased at vcm, corner near 0.1 GHz} -20 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=R6 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 220 0 0 {name=l8 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 600 280 0 0 {name=l9 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 580 250 0 0 {name=l10 sig_type=std_logic lab=vss}
T {20 kOhm: gates biased at vcm, corner near 0.1 GHz} 580 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R1 W=2.85 L=7.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {950 Ohm: its drop sets vcm, and vcm this pair's tail headroom at ss_cold} 1180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R2 W=2.85 L=7.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l15 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {950 Ohm: its drop sets vcm, and vcm this pair's tail headroom at ss_cold} 1780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 250 0 0 {name=M1 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l17 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l18 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l20 sig_type=std_logic lab=vss}
T {lvt, W = 20: 0.65 mA each, lower Vgs for tail headroom} 1180 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 250 0 0 {name=M2 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l21 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l22 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l24 sig_type=std_logic lab=vss}
T {lvt, W = 20: 0.65 mA each, lower Vgs for tail headroom} 1780 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M3 W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l26 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l27 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l28 sig_type=std_logic lab=vss}
T {wide en switch: about 30 mV at ss_cold} 1480 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=M4 W=1 L=0.5 nf=1 mult=130 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l29 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l30 sig_type=std_logic lab=nbuf}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l32 sig_type=std_logic lab=vss}
T {130 units of the 10 uA nbuf reference, 1.3 mA} 1480 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=R3 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l33 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l34 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l35 sig_type=std_logic lab=vss}
T {20 kOhm: drain common mode onto vcm} 2380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 0 0 0 {name=R4 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l36 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l37 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l38 sig_type=std_logic lab=vss}
T {20 kOhm: drain common mode onto vcm} 2980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 250 0 0 {name=C5 W=16.5 L=16.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 220 0 0 {name=l40 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2700 280 0 0 {name=l41 sig_type=std_logic lab=vss}
T {vcm bypass, MIM of 0.55 pF: the first cut's nfet_01v8 of L = 3.5 um read 0.33 pF with a Q of 1.4 at 2.42 GHz once its channel was segmented} 2680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 0 0 0 {name=C3 W=13.1 L=13.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l43 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l44 sig_type=std_logic lab=drain_p}
T {0.35 pF: keeps the pair offset out of the I branch} 3580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 0 0 0 {name=C4 W=13.1 L=13.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 -30 0 0 {name=l45 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 4200 30 0 0 {name=l46 sig_type=std_logic lab=drain_n}
T {0.35 pF: keeps the pair offset out of the I branch} 4180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 250 0 0 {name=R7 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 220 0 0 {name=l47 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3600 280 0 0 {name=l48 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3580 250 0 0 {name=l49 sig_type=std_logic lab=vss}
T {20 kOhm: outputs biased at vcm} 3580 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4200 250 0 0 {name=R8 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 220 0 0 {name=l50 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 4200 280 0 0 {name=l51 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 4180 250 0 0 {name=l52 sig_type=std_logic lab=vss}
T {20 kOhm: outputs biased at vcm} 4180 300 0 0 0.2 0.2 {}
