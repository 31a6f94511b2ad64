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
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=en}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=nbuf}
T {LOADS AND PAIR} -60 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=2.85 L=7.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {950 Ohm: gates sit at the output common mode, so this sets the tail headroom at ss_cold} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R2 W=2.85 L=7.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {950 Ohm: gates sit at the output common mode, so this sets the tail headroom at ss_cold} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=M1 W=30 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 220 0 0 {name=l7 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 250 0 0 {name=l8 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 20 280 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 250 0 0 {name=l10 sig_type=std_logic lab=vss}
T {lvt, W = 30: 0.68 mA each, input near 40 fF} -20 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 250 0 0 {name=M2 W=30 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 220 0 0 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 580 250 0 0 {name=l12 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 620 280 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 250 0 0 {name=l14 sig_type=std_logic lab=vss}
T {lvt, W = 30: 0.68 mA each, input near 40 fF} 580 300 0 0 0.2 0.2 {}
T {TAIL} -60 420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M3 W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 470 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 500 0 0 {name=l16 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 530 0 0 {name=l17 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 320 500 0 0 {name=l18 sig_type=std_logic lab=vss}
T {wide en switch: about 30 mV at ss_cold} 280 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=M4 W=1 L=0.5 nf=1 mult=135 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 720 0 0 {name=l19 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 280 750 0 0 {name=l20 sig_type=std_logic lab=nbuf}
C {devices/lab_pin.sym} 320 780 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 750 0 0 {name=l22 sig_type=std_logic lab=vss}
T {135 units of the 10 uA nbuf reference, 1.35 mA} 280 800 0 0 0.2 0.2 {}
T {NEUTRALIZATION} 1140 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 W=1.6 L=1.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l23 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l24 sig_type=std_logic lab=outp}
T {6 fF across: cancels most of the Miller load on the polyphase} 1180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 250 0 0 {name=C2 W=1.6 L=1.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l25 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l26 sig_type=std_logic lab=outn}
T {6 fF across: cancels most of the Miller load on the polyphase} 1180 300 0 0 0.2 0.2 {}
T {INPUT COUPLING AND DC FEEDBACK} 1740 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C3 W=15.66 L=15.66 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l27 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l28 sig_type=std_logic lab=gate_p}
T {0.5 pF: about 10% of the polyphase output lost to the gate} 1780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C4 W=15.66 L=15.66 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l29 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l30 sig_type=std_logic lab=gate_n}
T {0.5 pF: about 10% of the polyphase output lost to the gate} 2380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 250 0 0 {name=R3 W=0.35 L=49.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l31 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1800 280 0 0 {name=l32 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l33 sig_type=std_logic lab=vss}
T {50 kOhm from the opposite output: holds the duty cycle at 50% against the pair offset} 1780 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 250 0 0 {name=R4 W=0.35 L=49.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 220 0 0 {name=l34 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2400 280 0 0 {name=l35 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l36 sig_type=std_logic lab=vss}
T {50 kOhm from the opposite output: holds the duty cycle at 50% against the pair offset} 2380 300 0 0 0.2 0.2 {}
