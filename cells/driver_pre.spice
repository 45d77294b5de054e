* Gate drivers of the last stage and the switch
.subckt driver_pre up_cmd dn_cmd open_r open_fb up_n dn win_r win_fb up_shut dn_shut vdd vss

* Pull-up gate, 156 um at L = 0.16 and wire, about 235 fF
* Fan-out about 5 a stage from the command NAND. up1's PMOS is off in power-down.
Xup1_n up1 up_cmd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
Xup1_p up1 up_cmd vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=6.7 nf=2 ad=0.9715 as=1.943 pd=7.28 ps=14.56
Xup2_n up_n up1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ turn-on edge of the pull-up, sized for the rising slew at ss
Xup2_p up_n up1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* Rising window close, from the node that turns the pull-up on
Xup_shut_n up_shut up1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_shut_p up_shut up1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Pull-down gate, 47 um and wire, about 95 fF
* Three stages, one more than the pull-up's, because the NAND's low output turns the pull-down on.
* The first stage is kept small, so that the falling mid-rail crossing comes half a period after the
* rising one. dn_shut closes the falling window.
Xdn1_n dn1 dn_cmd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.57 nf=1 ad=0.1653 as=0.1653 pd=1.72 ps=1.72
Xdn1_p dn1 dn_cmd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.13 nf=1 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
Xdn2_n dn_shut dn1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdn2_p dn_shut dn1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn3_n dn dn_shut vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xdn3_p dn dn_shut vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Rising-window gate, 13 um LVT NMOS and wire, about 42 fF
* One stage, so the pull-up's second stage sets the lead of the window over the turn-on
Xr1_n win_r open_r vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xr1_p win_r open_r vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Falling-window gate, 22 um PMOS and wire, about 52 fF
Xf1_n f1 open_fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf1_p f1 open_fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xf2_n win_fb f1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.3 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
Xf2_p win_fb f1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8.7 nf=2 ad=1.261 as=2.523 pd=9.28 ps=18.56
.ends
