* Pre-driver of the last stage
.subckt driver_pre drive_up drive_dn up_n dn vdd vss

* Pull-up gate, up_n is the inverse of drive_up
Xup1_n up1 drive_up vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10.91 nf=3 ad=2.109 as=2.109 pd=15.707 ps=15.707 $ taper 4
Xup1_p up1 drive_up vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=21.82 nf=5 ad=3.797 as=3.797 pd=27.924 ps=27.924
Xup2_n up2 up1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=24.55 nf=5 ad=4.272 as=4.272 pd=31.2 ps=31.2 $ taper 3.5
Xup2_p up2 up1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=68.2 nf=14 ad=10.595 as=10.595 pd=77.421 ps=77.421
Xup3_n up_n up2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=95.48 nf=20 ad=14.537 as=14.537 pd=106.344 ps=106.344 $ 300 um of L=0.18 gate and wire, about 600 fF
Xup3_p up_n up2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=245.52 nf=50 ad=36.312 as=36.312 pd=265.22 ps=265.22

* Pull-down gate, dn follows drive_dn
Xdn1_n dn1 drive_dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ taper 3
Xdn1_p dn1 drive_dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=9.36 nf=2 ad=2.036 as=2.036 pd=14.91 ps=14.91
Xdn2_n dn dn1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16.64 nf=4 ad=3.016 as=3.016 pd=22.25 ps=22.25 $ 110 um of gate and wire, about 210 fF
Xdn2_p dn dn1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=24.96 nf=5 ad=4.343 as=4.343 pd=31.692 ps=31.692
.ends
