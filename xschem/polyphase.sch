v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -40 0 0 {name=p0 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ip}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=in}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=qp}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=qn}
T {I BRANCHES, LOW-PASS} -60 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=5.73 L=16.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {1 kOhm, 5.73 wide: about 0.25% sigma with the head} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=C1 W=5.59 L=5.59 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 0 {name=l4 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 0 280 0 0 {name=l5 sig_type=std_logic lab=vcm}
T {66 fF: pole at 2.42 GHz with 1 kOhm} -20 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R2 W=5.73 L=16.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1 kOhm, 5.73 wide: about 0.25% sigma with the head} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 250 0 0 {name=C2 W=5.59 L=5.59 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 220 0 0 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 600 280 0 0 {name=l10 sig_type=std_logic lab=vcm}
T {66 fF: pole at 2.42 GHz with 1 kOhm} 580 300 0 0 0.2 0.2 {}
T {Q BRANCHES, HIGH-PASS} 1140 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C3 W=5.59 L=5.59 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 sig_type=std_logic lab=inp}
T {66 fF: pole at 2.42 GHz with 1 kOhm} 1180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 250 0 0 {name=R3 W=5.73 L=16.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l13 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l15 sig_type=std_logic lab=vss}
T {1 kOhm, 5.73 wide: about 0.25% sigma with the head} 1180 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C4 W=5.59 L=5.59 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l16 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l17 sig_type=std_logic lab=inn}
T {66 fF: pole at 2.42 GHz with 1 kOhm} 1780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 250 0 0 {name=R4 W=5.73 L=16.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l18 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1800 280 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l20 sig_type=std_logic lab=vss}
T {1 kOhm, 5.73 wide: about 0.25% sigma with the head} 1780 300 0 0 0.2 0.2 {}
