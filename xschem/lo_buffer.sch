v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT COUPLING AND DC FEEDBACK} 700 560 0 0 0.4 0.4 {}
T {0.5 pF: the gate gets the polyphase output within 3%} 560 510 0 0 0.2 0.2 {}
T {0.5 pF: the gate gets the polyphase output within 3%} 2820 510 0 0 0.2 0.2 {}
T {50 kOhm from its own drain: gates at the drain common mode} 540 250 0 0 0.2 0.2 {}
T {50 kOhm from its own drain: gates at the drain common mode} 2740 250 0 0 0.2 0.2 {}
T {PRE-AMPLIFIER} 1600 -120 0 0 0.4 0.4 {}
T {2.5 kOhm: a gain near 2.5 at 2.42 GHz, with 0.19 V left on the mirror at ss_cold} 1460 110 0 0 0.2 0.2 {}
T {2.5 kOhm: a gain near 2.5 at 2.42 GHz, with 0.19 V left on the mirror at ss_cold} 1640 140 0 0 0.2 0.2 {}
T {lvt, W = 12: a wider pair loads the polyphase about as much as it adds gain} 1440 360 0 0 0.2 0.2 {}
T {lvt, W = 12: a wider pair loads the polyphase about as much as it adds gain} 1660 330 0 0 0.2 0.2 {}
T {6 fF across: cancels the Miller load on the polyphase} 1020 425 0 0 0.2 0.2 {}
T {6 fF across: cancels the Miller load on the polyphase} 2380 425 0 0 0.2 0.2 {}
T {en switch: about 25 mV at ss_cold} 1920 550 0 0 0.2 0.2 {}
T {50 units of the 10 uA nbuf reference, 0.5 mA} 1920 680 0 0 0.2 0.2 {}
T {STAGE COUPLING AND DC FEEDBACK} 3700 560 0 0 0.4 0.4 {}
T {0.5 pF: the output gates take their own bias, below the pre-amplifier's drains} 3560 510 0 0 0.2 0.2 {}
T {0.5 pF: the output gates take their own bias, below the pre-amplifier's drains} 5820 510 0 0 0.2 0.2 {}
T {50 kOhm from its own drain: dc feedback holds the duty cycle at 50% against the pair offset} 3360 250 0 0 0.2 0.2 {}
T {50 kOhm from its own drain: dc feedback holds the duty cycle at 50% against the pair offset} 5740 250 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 4600 -120 0 0 0.4 0.4 {}
T {1.6 kOhm, 1.41 wide for less capacitance: 1.3 mA gives about twice the 1 V needed, so the off side still nears vdd at res low} 4460 60 0 0 0.2 0.2 {}
T {1.6 kOhm, 1.41 wide for less capacitance: 1.3 mA gives about twice the 1 V needed, so the off side still nears vdd at res low} 4460 90 0 0 0.2 0.2 {}
T {lvt, W = 16: a wider pair needs less drive but loads the pre-amplifier more, and swings less} 4440 360 0 0 0.2 0.2 {}
T {lvt, W = 16: a wider pair needs less drive but loads the pre-amplifier more, and swings less} 4620 330 0 0 0.2 0.2 {}
T {6 fF across: cancels most of the Miller load on the pre-amplifier} 4020 425 0 0 0.2 0.2 {}
T {6 fF across: cancels most of the Miller load on the pre-amplifier} 5380 425 0 0 0.2 0.2 {}
T {wide en switch: about 15 mV at ss_cold, where its mirror gives less current} 4920 550 0 0 0.2 0.2 {}
T {130 units of the 10 uA nbuf reference, 1.3 mA} 4920 680 0 0 0.2 0.2 {}
N 1400 180 1400 240 {lab=pre_n}
N 1400 240 1400 370 {lab=pre_n}
N 2200 180 2200 280 {lab=pre_p}
N 2200 280 2200 370 {lab=pre_p}
N 920 240 1400 240 {lab=pre_n}
N 1400 240 2500 240 {lab=pre_n}
N 1100 280 2200 280 {lab=pre_p}
N 2200 280 2680 280 {lab=pre_p}
N 920 240 920 290 {lab=pre_n}
N 1100 280 1100 310 {lab=pre_p}
N 2500 240 2500 310 {lab=pre_n}
N 2680 280 2680 290 {lab=pre_p}
N 790 400 920 400 {lab=pre_gate_p}
N 920 400 1100 400 {lab=pre_gate_p}
N 1100 400 1360 400 {lab=pre_gate_p}
N 920 350 920 400 {lab=pre_gate_p}
N 1100 370 1100 400 {lab=pre_gate_p}
N 2240 400 2500 400 {lab=pre_gate_n}
N 2500 400 2680 400 {lab=pre_gate_n}
N 2680 400 2890 400 {lab=pre_gate_n}
N 2500 370 2500 400 {lab=pre_gate_n}
N 2680 350 2680 400 {lab=pre_gate_n}
N 1400 430 1400 480 {lab=pre_tail}
N 1400 480 1800 480 {lab=pre_tail}
N 1800 480 2200 480 {lab=pre_tail}
N 2200 480 2200 430 {lab=pre_tail}
N 1800 480 1800 520 {lab=pre_tail}
N 1800 580 1800 615 {lab=pre_sink}
N 1800 615 1800 650 {lab=pre_sink}
N 670 400 730 400 {lab=inp}
N 2950 400 3010 400 {lab=inn}
N 4400 180 4400 240 {lab=outn}
N 4400 240 4400 370 {lab=outn}
N 5200 180 5200 280 {lab=outp}
N 5200 280 5200 370 {lab=outp}
N 3920 240 4400 240 {lab=outn}
N 4400 240 5500 240 {lab=outn}
N 4100 280 5200 280 {lab=outp}
N 5200 280 5680 280 {lab=outp}
N 3920 240 3920 290 {lab=outn}
N 4100 280 4100 310 {lab=outp}
N 5500 240 5500 310 {lab=outn}
N 5680 280 5680 290 {lab=outp}
N 3790 400 3920 400 {lab=gate_p}
N 3920 400 4100 400 {lab=gate_p}
N 4100 400 4360 400 {lab=gate_p}
N 3920 350 3920 400 {lab=gate_p}
N 4100 370 4100 400 {lab=gate_p}
N 5240 400 5500 400 {lab=gate_n}
N 5500 400 5680 400 {lab=gate_n}
N 5680 400 5890 400 {lab=gate_n}
N 5500 370 5500 400 {lab=gate_n}
N 5680 350 5680 400 {lab=gate_n}
N 4400 430 4400 480 {lab=tail}
N 4400 480 4800 480 {lab=tail}
N 4800 480 5200 480 {lab=tail}
N 5200 480 5200 430 {lab=tail}
N 4800 480 4800 520 {lab=tail}
N 4800 580 4800 615 {lab=sink}
N 4800 615 4800 650 {lab=sink}
N 2680 280 3100 280 {lab=pre_p}
N 3100 280 3100 400 {lab=pre_p}
N 3100 400 3730 400 {lab=pre_p}
N 2500 240 3000 240 {lab=pre_n}
N 3000 240 3000 0 {lab=pre_n}
N 3000 0 6300 0 {lab=pre_n}
N 6300 0 6300 400 {lab=pre_n}
N 6300 400 5950 400 {lab=pre_n}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=en}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=nbuf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 400 3 0 {name=C1 W=15.66 L=15.66 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 670 400 0 0 {name=l1 lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 400 1 0 {name=C2 W=15.66 L=15.66 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3010 400 0 1 {name=l2 lab=inn}
C {sky130_fd_pr/res_high_po.sym} 920 320 0 0 {name=R1 W=0.35 L=49.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 320 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2680 320 0 1 {name=R2 W=0.35 L=49.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 320 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 150 0 0 {name=R3 W=0.69 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 120 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 150 0 1 {name=R4 W=0.69 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 120 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 2220 150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 400 0 0 {name=M1 W=12 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1400 400 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 1400 240 0 1 {name=l10 lab=pre_n}
C {devices/lab_pin.sym} 920 400 1 0 {name=l11 lab=pre_gate_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 400 0 1 {name=M2 W=12 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2200 400 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 2200 280 0 0 {name=l13 lab=pre_p}
C {devices/lab_pin.sym} 2680 400 1 0 {name=l14 lab=pre_gate_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 340 2 0 {name=C3 W=1.6 L=1.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 340 2 0 {name=C4 W=1.6 L=1.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 550 0 0 {name=M5 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1800 480 0 1 {name=l15 lab=pre_tail}
C {devices/lab_pin.sym} 1760 550 0 0 {name=l16 lab=en}
C {devices/lab_pin.sym} 1800 550 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 680 0 0 {name=M6 W=1 L=0.5 nf=1 mult=50 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1800 615 0 1 {name=l18 lab=pre_sink}
C {devices/lab_pin.sym} 1760 680 0 0 {name=l19 lab=nbuf}
C {devices/lab_pin.sym} 1800 680 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1800 710 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 400 3 0 {name=C5 W=15.66 L=15.66 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5920 400 1 0 {name=C6 W=15.66 L=15.66 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3920 320 0 0 {name=R5 W=0.35 L=49.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3900 320 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5680 320 0 1 {name=R6 W=0.35 L=49.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5700 320 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4400 150 0 0 {name=R7 W=1.41 L=5.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4400 120 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 4380 150 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5200 150 0 1 {name=R8 W=1.41 L=5.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5200 120 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 5220 150 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4380 400 0 0 {name=M3 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4400 400 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 4400 240 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 3920 400 1 0 {name=l30 lab=gate_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5220 400 0 1 {name=M4 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5200 400 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 5200 280 0 0 {name=l32 lab=outp}
C {devices/lab_pin.sym} 5680 400 1 0 {name=l33 lab=gate_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 340 2 0 {name=C7 W=1.6 L=1.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5500 340 2 0 {name=C8 W=1.6 L=1.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4780 550 0 0 {name=M7 W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4800 480 0 1 {name=l34 lab=tail}
C {devices/lab_pin.sym} 4760 550 0 0 {name=l35 lab=en}
C {devices/lab_pin.sym} 4800 550 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4780 680 0 0 {name=M8 W=1 L=0.5 nf=1 mult=130 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4800 615 0 1 {name=l37 lab=sink}
C {devices/lab_pin.sym} 4760 680 0 0 {name=l38 lab=nbuf}
C {devices/lab_pin.sym} 4800 680 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 4800 710 0 1 {name=l40 lab=vss}
