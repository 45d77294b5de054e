* Gate drivers of the last stage and the switch
* Each chain is the pulse generator's gate and two inverters at a fan-out of about 3 to 3.5,
* so the turn-on of a last-stage half and the close of its window see the same number of stages.
.subckt driver_pre up_cmd dn_cmd open_r open_fb up_n dn win_r win_fb vdd vss

* Pull-up gate, 156 um at L = 0.16 and wire, about 235 fF
Xup1_n up1 up_cmd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.2 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
Xup1_p up1 up_cmd vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=10.4 nf=3 ad=2.011 as=2.011 pd=15.03 ps=15.03
Xup2_n up_n up1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=18 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
Xup2_p up_n up1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=36 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9

* Pull-down gate, 47 um and wire, about 95 fF
Xdn1_n dn1 dn_cmd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xdn1_p dn1 dn_cmd vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=4.4 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xdn2_n dn dn1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=7.6 nf=2 ad=1.102 as=2.204 pd=8.18 ps=16.36
Xdn2_p dn dn1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=15.2 nf=4 ad=2.204 as=3.306 pd=16.36 ps=24.54

* Rising-window gate, 13 um LVT NMOS and wire, about 42 fF
* The 0.6 um NMOS slows the window's open edge, which sets the lead before the pull-up turns on
Xr1_n r1 open_r vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xr1_p r1 open_r vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=1.9 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
Xr2_n win_r r1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
Xr2_p win_r r1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=6.6 nf=2 ad=0.957 as=1.914 pd=7.18 ps=14.36

* Falling-window gate, 26 um PMOS and wire, about 52 fF
* Fan-out below 3 here, so that the shortest trimmed window (about 140 ps at tt) still reaches the switch
Xf1_n f1 open_fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xf1_p f1 open_fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xf2_n win_fb f1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.5 nf=2 ad=0.797 as=1.595 pd=6.08 ps=12.16
Xf2_p win_fb f1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=11 nf=3 ad=2.127 as=2.127 pd=15.83 ps=15.83
.ends
