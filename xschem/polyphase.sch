v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 kOhm, 5.73 wide: about 0.25% sigma with the head} 130 -20 0 0 0.2 0.2 {}
T {66 fF: pole at 2.42 GHz with 1 kOhm} 130 160 0 0 0.2 0.2 {}
T {1 kOhm, 5.73 wide: about 0.25% sigma with the head} 1430 -20 0 0 0.2 0.2 {}
T {66 fF: pole at 2.42 GHz with 1 kOhm} 1430 160 0 0 0.2 0.2 {}
T {66 fF: pole at 2.42 GHz with 1 kOhm} 730 -20 0 0 0.2 0.2 {}
T {1 kOhm, 5.73 wide: about 0.25% sigma with the head} 730 160 0 0 0.2 0.2 {}
T {66 fF: pole at 2.42 GHz with 1 kOhm} 2030 -20 0 0 0.2 0.2 {}
T {1 kOhm, 5.73 wide: about 0.25% sigma with the head} 2030 160 0 0 0.2 0.2 {}
T {POSITIVE HALF} -60 -260 0 0 0.4 0.4 {}
T {I, low-pass} -20 -170 0 0 0.3 0.3 {}
T {Q, high-pass} 580 -170 0 0 0.3 0.3 {}
T {NEGATIVE HALF} 1240 -260 0 0 0.4 0.4 {}
T {I, low-pass} 1280 -170 0 0 0.3 0.3 {}
T {Q, high-pass} 1880 -170 0 0 0.3 0.3 {}
N -60 -100 0 -100 {lab=inp}
N 0 -100 600 -100 {lab=inp}
N 0 -100 0 -30 {lab=inp}
N 600 -100 600 -30 {lab=inp}
N 0 30 0 80 {lab=ip}
N 0 80 0 130 {lab=ip}
N 0 80 100 80 {lab=ip}
N 600 30 600 80 {lab=qp}
N 600 80 600 130 {lab=qp}
N 600 80 700 80 {lab=qp}
N 1240 -100 1300 -100 {lab=inn}
N 1300 -100 1900 -100 {lab=inn}
N 1300 -100 1300 -30 {lab=inn}
N 1900 -100 1900 -30 {lab=inn}
N 1300 30 1300 80 {lab=in}
N 1300 80 1300 130 {lab=in}
N 1300 80 1400 80 {lab=in}
N 1900 30 1900 80 {lab=qn}
N 1900 80 1900 130 {lab=qn}
N 1900 80 2000 80 {lab=qn}
N -60 240 0 240 {lab=vcm}
N 0 240 600 240 {lab=vcm}
N 600 240 1300 240 {lab=vcm}
N 1300 240 1900 240 {lab=vcm}
N 0 190 0 240 {lab=vcm}
N 600 190 600 240 {lab=vcm}
N 1300 190 1300 240 {lab=vcm}
N 1900 190 1900 240 {lab=vcm}
C {devices/iopin.sym} -400 -40 0 0 {name=p0 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ip}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=in}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=qp}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=qn}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=5.73 L=16.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 100 80 0 1 {name=l3 lab=ip}
C {devices/lab_pin.sym} 700 80 0 1 {name=l4 lab=qp}
C {devices/lab_pin.sym} -60 240 0 0 {name=l5 lab=vcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=C1 W=5.59 L=5.59 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=R2 W=5.73 L=16.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 1400 80 0 1 {name=l8 lab=in}
C {devices/lab_pin.sym} 2000 80 0 1 {name=l9 lab=qn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 160 0 0 {name=C2 W=5.59 L=5.59 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 2 0 {name=C3 W=5.59 L=5.59 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 600 160 0 0 {name=R3 W=5.73 L=16.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 160 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 2 0 {name=C4 W=5.59 L=5.59 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1900 160 0 0 {name=R4 W=5.73 L=16.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 160 0 0 {name=l11 lab=vss}
