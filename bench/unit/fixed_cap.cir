* A channel of 10 T sections: rch is its resistance end to end, cch its whole gate capacitance.
.subckt channel_ladder gate end_a end_b rch=1 cch=1f
ra0 end_a m0 {rch/20}
rb0 m0 j1 {rch/20}
c0 gate m0 {cch/10}
ra1 j1 m1 {rch/20}
rb1 m1 j2 {rch/20}
c1 gate m1 {cch/10}
ra2 j2 m2 {rch/20}
rb2 m2 j3 {rch/20}
c2 gate m2 {cch/10}
ra3 j3 m3 {rch/20}
rb3 m3 j4 {rch/20}
c3 gate m3 {cch/10}
ra4 j4 m4 {rch/20}
rb4 m4 j5 {rch/20}
c4 gate m4 {cch/10}
ra5 j5 m5 {rch/20}
rb5 m5 j6 {rch/20}
c5 gate m5 {cch/10}
ra6 j6 m6 {rch/20}
rb6 m6 j7 {rch/20}
c6 gate m6 {cch/10}
ra7 j7 m7 {rch/20}
rb7 m7 j8 {rch/20}
c7 gate m7 {cch/10}
ra8 j8 m8 {rch/20}
rb8 m8 j9 {rch/20}
c8 gate m8 {cch/10}
ra9 j9 m9 {rch/20}
rb9 m9 end_b {rch/20}
c9 gate m9 {cch/10}
.ends channel_ladder

* Gate biases: the tank node sits at vdd plus voffset, vcm about 0.6 V below vdd.
.param voffset=0
.param vtank={vdd + voffset}
.param vvcm={vdd - 0.6}
.param fixed_rdc=1 fixed_cch=1f first_rdc=10 first_cch=1f bypass_rdc=10 bypass_cch=1f

* Gate poly of each finger is contacted at both ends (the kit generator's topc and botc), so it adds
* a twelfth of one finger's poly resistance, divided over every finger.

* FIXED TANK CAPACITOR, AS DRAWN
.param fixed_rs=0.176458
vfixed_single fixed_gate_single 0 dc {vtank} ac 1
xfixed_single 0 fixed_gate_single 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=189.54 L=0.5 nf=39 m=4 ad=28.188 as=28.188 pd=206 ps=206 nrd=0.00153002 nrs=0.00153002
vfixed_probe_gate fixed_gate_probe 0 dc {vtank}
vfixed_probe_drain fixed_drain_probe 0 dc 1m
xfixed_probe fixed_drain_probe fixed_gate_probe 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=189.54 L=0.5 nf=39 m=4 ad=28.188 as=28.188 pd=206 ps=206 nrd=0.00153002 nrs=0.00153002
vfixed_ladder fixed_gate_ladder 0 dc {vtank} ac 1
rfixed_gate fixed_gate_ladder fixed_gate_poly {sw_rp1*4.86/0.5/12/156}
xfixed_ladder fixed_gate_poly fixed_end_a fixed_end_b channel_ladder rch={fixed_rdc - 2*fixed_rs} cch={fixed_cch}
rfixed_end_a fixed_end_a 0 {fixed_rs}
rfixed_end_b fixed_end_b 0 {fixed_rs}

* FIXED TANK CAPACITOR, FIRST CUT
.param first_rs=4.31588
vfirst_single first_gate_single 0 dc {vtank} ac 1
xfirst_single 0 first_gate_single 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=30 L=18.9 nf=1 m=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.00966667 nrs=0.00966667
vfirst_probe_gate first_gate_probe 0 dc {vtank}
vfirst_probe_drain first_drain_probe 0 dc 1m
xfirst_probe first_drain_probe first_gate_probe 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=30 L=18.9 nf=1 m=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.00966667 nrs=0.00966667
vfirst_ladder first_gate_ladder 0 dc {vtank} ac 1
rfirst_gate first_gate_ladder first_gate_poly {sw_rp1*30/18.9/12/1}
xfirst_ladder first_gate_poly first_end_a first_end_b channel_ladder rch={first_rdc - 2*first_rs} cch={first_cch}
rfirst_end_a first_end_a 0 {first_rs}
rfirst_end_b first_end_b 0 {first_rs}

* VCM BYPASS, FIRST CUT
.param bypass_rs=6.55994
vbypass_single bypass_gate_single 0 dc {vvcm} ac 1
xbypass_single 0 bypass_gate_single 0 0 sky130_fd_pr__nfet_01v8 W=20 L=3.5 nf=2 m=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
vbypass_probe_gate bypass_gate_probe 0 dc {vvcm}
vbypass_probe_drain bypass_drain_probe 0 dc 1m
xbypass_probe bypass_drain_probe bypass_gate_probe 0 0 sky130_fd_pr__nfet_01v8 W=20 L=3.5 nf=2 m=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
vbypass_ladder bypass_gate_ladder 0 dc {vvcm} ac 1
rbypass_gate bypass_gate_ladder bypass_gate_poly {sw_rp1*10/3.5/12/2}
xbypass_ladder bypass_gate_poly bypass_end_a bypass_end_b channel_ladder rch={bypass_rdc - 2*bypass_rs} cch={bypass_cch}
rbypass_end_a bypass_end_a 0 {bypass_rs}
rbypass_end_b bypass_end_b 0 {bypass_rs}

* VCM BYPASS, MIM
vmim mim_top 0 dc {vvcm} ac 1
xmim mim_top 0 sky130_fd_pr__cap_mim_m3_1 W=16.5 L=16.5 MF=1
