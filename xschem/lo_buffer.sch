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
T {INPUT COUPLING AND DC FEEDBACK} -60 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=15.66 L=15.66 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=pre_gate_p}
T {0.5 pF: the gate gets the polyphase output within 3%} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 W=15.66 L=15.66 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 600 30 0 0 {name=l4 sig_type=std_logic lab=pre_gate_n}
T {0.5 pF: the gate gets the polyphase output within 3%} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R1 W=0.35 L=49.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l5 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 0 280 0 0 {name=l6 sig_type=std_logic lab=pre_gate_p}
C {devices/lab_pin.sym} -20 250 0 0 {name=l7 sig_type=std_logic lab=vss}
T {50 kOhm from the opposite output: gates at the drain common mode} -20 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=R2 W=0.35 L=49.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 220 0 0 {name=l8 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 600 280 0 0 {name=l9 sig_type=std_logic lab=pre_gate_n}
C {devices/lab_pin.sym} 580 250 0 0 {name=l10 sig_type=std_logic lab=vss}
T {50 kOhm from the opposite output: gates at the drain common mode} 580 300 0 0 0.2 0.2 {}
T {PRE-AMPLIFIER} 1140 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R3 W=0.69 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {2.5 kOhm: a gain near 2.5 at 2.42 GHz, with 0.19 V left on the mirror at ss_cold} 1180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R4 W=0.69 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l15 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {2.5 kOhm: a gain near 2.5 at 2.42 GHz, with 0.19 V left on the mirror at ss_cold} 1780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 250 0 0 {name=M1 W=12 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l17 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l18 sig_type=std_logic lab=pre_gate_p}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l19 sig_type=std_logic lab=pre_tail}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l20 sig_type=std_logic lab=vss}
T {lvt, W = 12: a wider pair loads the polyphase about as much as it adds gain} 1180 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 250 0 0 {name=M2 W=12 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l21 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l22 sig_type=std_logic lab=pre_gate_n}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l23 sig_type=std_logic lab=pre_tail}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l24 sig_type=std_logic lab=vss}
T {lvt, W = 12: a wider pair loads the polyphase about as much as it adds gain} 1780 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C3 W=1.6 L=1.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l25 sig_type=std_logic lab=pre_gate_p}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l26 sig_type=std_logic lab=pre_p}
T {6 fF across: cancels the Miller load on the polyphase} 2380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 250 0 0 {name=C4 W=1.6 L=1.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 220 0 0 {name=l27 sig_type=std_logic lab=pre_gate_n}
C {devices/lab_pin.sym} 2400 280 0 0 {name=l28 sig_type=std_logic lab=pre_n}
T {6 fF across: cancels the Miller load on the polyphase} 2380 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M5 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l29 sig_type=std_logic lab=pre_tail}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l30 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l31 sig_type=std_logic lab=pre_sink}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l32 sig_type=std_logic lab=vss}
T {en switch: about 25 mV at ss_cold} 1480 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=M6 W=1 L=0.5 nf=1 mult=50 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l33 sig_type=std_logic lab=pre_sink}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l34 sig_type=std_logic lab=nbuf}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l36 sig_type=std_logic lab=vss}
T {50 units of the 10 uA nbuf reference, 0.5 mA} 1480 800 0 0 0.2 0.2 {}
T {STAGE COUPLING AND DC FEEDBACK} 2940 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=C5 W=15.66 L=15.66 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l37 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l38 sig_type=std_logic lab=gate_p}
T {0.5 pF: the output gates take their own bias, below the pre-amplifier's drains} 2980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 0 0 0 {name=C6 W=15.66 L=15.66 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l39 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l40 sig_type=std_logic lab=gate_n}
T {0.5 pF: the output gates take their own bias, below the pre-amplifier's drains} 3580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 250 0 0 {name=R5 W=0.35 L=49.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 220 0 0 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3000 280 0 0 {name=l42 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 2980 250 0 0 {name=l43 sig_type=std_logic lab=vss}
T {50 kOhm from the opposite output: holds the duty cycle at 50% against the pair offset} 2980 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 250 0 0 {name=R6 W=0.35 L=49.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 220 0 0 {name=l44 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3600 280 0 0 {name=l45 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 3580 250 0 0 {name=l46 sig_type=std_logic lab=vss}
T {50 kOhm from the opposite output: holds the duty cycle at 50% against the pair offset} 3580 300 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 4140 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 4200 0 0 0 {name=R7 W=1.41 L=5.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 -30 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4200 30 0 0 {name=l48 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l49 sig_type=std_logic lab=vss}
T {1.6 kOhm, 1.41 wide for less capacitance: 1.3 mA gives about twice the 1 V needed, so the off side still nears vdd at res low} 4180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4800 0 0 0 {name=R8 W=1.41 L=5.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 -30 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4800 30 0 0 {name=l51 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l52 sig_type=std_logic lab=vss}
T {1.6 kOhm, 1.41 wide for less capacitance: 1.3 mA gives about twice the 1 V needed, so the off side still nears vdd at res low} 4780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 250 0 0 {name=M3 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 220 0 0 {name=l53 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 4180 250 0 0 {name=l54 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 4220 280 0 0 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 4220 250 0 0 {name=l56 sig_type=std_logic lab=vss}
T {lvt, W = 16: a wider pair needs less drive but loads the pre-amplifier more, and swings less} 4180 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 250 0 0 {name=M4 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 220 0 0 {name=l57 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 4780 250 0 0 {name=l58 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 4820 280 0 0 {name=l59 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 4820 250 0 0 {name=l60 sig_type=std_logic lab=vss}
T {lvt, W = 16: a wider pair needs less drive but loads the pre-amplifier more, and swings less} 4780 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 0 0 0 {name=C7 W=1.6 L=1.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 5400 -30 0 0 {name=l61 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 5400 30 0 0 {name=l62 sig_type=std_logic lab=outp}
T {6 fF across: cancels most of the Miller load on the pre-amplifier} 5380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 250 0 0 {name=C8 W=1.6 L=1.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 5400 220 0 0 {name=l63 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 5400 280 0 0 {name=l64 sig_type=std_logic lab=outn}
T {6 fF across: cancels most of the Miller load on the pre-amplifier} 5380 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 500 0 0 {name=M7 W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 470 0 0 {name=l65 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 4480 500 0 0 {name=l66 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 4520 530 0 0 {name=l67 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 4520 500 0 0 {name=l68 sig_type=std_logic lab=vss}
T {wide en switch: about 15 mV at ss_cold, where its mirror gives less current} 4480 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 750 0 0 {name=M8 W=1 L=0.5 nf=1 mult=130 model=nfet_01v8 spiceprefix=X
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 720 0 0 {name=l69 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 4480 750 0 0 {name=l70 sig_type=std_logic lab=nbuf}
C {devices/lab_pin.sym} 4520 780 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4520 750 0 0 {name=l72 sig_type=std_logic lab=vss}
T {130 units of the 10 uA nbuf reference, 1.3 mA} 4480 800 0 0 0.2 0.2 {}
