* One on unit of each bit of the trim bank, sizes from xschem/trim_bank.sch, for bank_branch.sp
* One on unit branch per bit, driven as the tank drives it: tank_p and tank_n each 0.5 V ac
* about vdd, in opposite phase, so that the branch sees 1 V differential.
vgate gate 0 {vdd}
vcm cm 0 {vdd}
* bit 5: switch 4 um, MIM 2.37 x 2.19 um
vdrive5 p5 cm dc 0 ac 0.5
vback5 n5 cm dc 0 ac 0.5 180
xcp5 a5 p5 sky130_fd_pr__cap_mim_m3_1 W=2.37 L=2.19 MF=1
xcn5 b5 n5 sky130_fd_pr__cap_mim_m3_1 W=2.37 L=2.19 MF=1
xsw5 a5 gate b5 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xda5 a5 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048
xdb5 b5 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048
* bit 4: switch 4 um, MIM 2.37 x 2.19 um
vdrive4 p4 cm dc 0 ac 0.5
vback4 n4 cm dc 0 ac 0.5 180
xcp4 a4 p4 sky130_fd_pr__cap_mim_m3_1 W=2.37 L=2.19 MF=1
xcn4 b4 n4 sky130_fd_pr__cap_mim_m3_1 W=2.37 L=2.19 MF=1
xsw4 a4 gate b4 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xda4 a4 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048
xdb4 b4 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048
* bit 3: switch 4 um, MIM 2.37 x 2.19 um
vdrive3 p3 cm dc 0 ac 0.5
vback3 n3 cm dc 0 ac 0.5 180
xcp3 a3 p3 sky130_fd_pr__cap_mim_m3_1 W=2.37 L=2.19 MF=1
xcn3 b3 n3 sky130_fd_pr__cap_mim_m3_1 W=2.37 L=2.19 MF=1
xsw3 a3 gate b3 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xda3 a3 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048
xdb3 b3 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048
* bit 2: switch 3.8 um, MIM 2.37 x 2.19 um
vdrive2 p2 cm dc 0 ac 0.5
vback2 n2 cm dc 0 ac 0.5 180
xcp2 a2 p2 sky130_fd_pr__cap_mim_m3_1 W=2.37 L=2.19 MF=1
xcn2 b2 n2 sky130_fd_pr__cap_mim_m3_1 W=2.37 L=2.19 MF=1
xsw2 a2 gate b2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3.8 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 nrd=0.07632 nrs=0.07632
xda2 a2 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048
xdb2 b2 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048
* bit 1: switch 2.5 um, MIM 2.37 x 2.19 um
vdrive1 p1 cm dc 0 ac 0.5
vback1 n1 cm dc 0 ac 0.5 180
xcp1 a1 p1 sky130_fd_pr__cap_mim_m3_1 W=2.37 L=2.19 MF=1
xcn1 b1 n1 sky130_fd_pr__cap_mim_m3_1 W=2.37 L=2.19 MF=1
xsw1 a1 gate b1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116
xda1 a1 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048
xdb1 b1 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048
* bit 0: switch 1.5 um, MIM 2.48 x 2.19 um
vdrive0 p0 cm dc 0 ac 0.5
vback0 n0 cm dc 0 ac 0.5 180
xcp0 a0 p0 sky130_fd_pr__cap_mim_m3_1 W=2.48 L=2.19 MF=1
xcn0 b0 n0 sky130_fd_pr__cap_mim_m3_1 W=2.48 L=2.19 MF=1
xsw0 a0 gate b0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.19333 nrs=0.19333
xda0 a0 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048
xdb0 b0 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048
