* Gate drivers of the last stage and the switch
* Drawn in the core beside the devices they drive, on their own supply so that they are metered apart.
* Each stage drives about four times its own input. PMOS that are off in power-down take L = 0.18, except r1_p.
* Sizes are set from the macro's edges at tt, ss_100C_1v62 and ss_m40C_1v62 with the tank held at mid-rail.
.subckt driver_pre up_cmd dn_cmd open_r open_fb up_n dn win_r win_fb up_shut dn_shut vdd vss

* Pull-up gate, 156 um at L = 0.16, about 215 fF
Xup1_n up1 up_cmd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
Xup1_p up1 up_cmd vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=6.7 nf=2 ad=0.9715 as=1.943 pd=7.28 ps=14.56
Xup2_n up_n up1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=13 nf=4 ad=1.885 as=2.8275 pd=14.16 ps=21.24 $ turn-on edge of the pull-up; 17 um moved it 5 ps at ss_100C_1v62
Xup2_p up_n up1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=8 ad=4.35 as=5.4375 pd=32.32 ps=40.4

* Rising window close, from the node that turns the pull-up on
* 1 um of NMOS and r1's 2.4 um close the window 55 ps sooner after the turn-on than 0.42 and 1.6 um,
* which cuts the charge pushed back into the tank. The tank's share of the spine's charge rose from 8.0 to
* 9.5% at tt on the extracted core.
Xup_shut_n up_shut up1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xup_shut_p up_shut up1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Pull-down gate, 47 um, about 75 fF
* Three stages, one more than the pull-up's, because the command's low level turns the pull-down on.
* dn_shut closes the falling window. The stages are skewed toward the turn-off edge, so that the pull-down
* is off 100 ps before the rising window opens at tt.
Xdn1_n dn1 dn_cmd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xdn1_p dn1 dn_cmd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xdn2_n dn_shut dn1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xdn2_p dn_shut dn1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdn3_n dn dn_shut vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xdn3_p dn dn_shut vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* Rising-window gate, 13 um LVT NMOS, about 20 fF
* One stage, so the pull-up's second stage sets the lead of the window over the turn-on. A wider PMOS
* opens the window earlier and gives more charge, at the cost of rising slew at ss. At 1.15 um the slew is
* 194 ps at ss_100C_1v62 and 197 ps at ss_m40C_1v62 on the extracted core, with the tank held at mid-rail.
* The PMOS keeps L = 0.15 um although it is off in power-down, where it leaks about 0.06 uA at ff_100C_1v98.
* At L = 0.18 um it was weaker at ss_m40C_1v62 than the line, and that corner balanced at code 1.
Xr1_n win_r open_r vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xr1_p win_r open_r vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88

* Falling-window gate, 22 um PMOS, about 30 fF
* f1's NMOS closes the window. At 0.42 um it closed 70 ps later than at 0.8 um at ss_100C_1v62.
Xf1_n f1 open_fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xf1_p f1 open_fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xf2_n win_fb f1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xf2_p win_fb f1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.4 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96
.ends
