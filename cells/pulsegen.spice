* Pulse generator with trimmed falling window
.subckt pulsegen clk pd trim0 trim1 trim2 trim3 up_cmd dn_cmd open_r open_fb pre pre_b vdd vss

* Local gates
* Every PMOS is drawn at L = 0.18 um, which leaks 0.2 nA/um in power-down at ff against 56 at L = 0.15.
.subckt inv a y vdd vss wn=0.42 wp=0.84
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends
.subckt nand a b y vdd vss wn=0.42 wp=0.42
XNA y a stack vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB stack b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends
.subckt nor a b y vdd vss wn=0.42 wp=0.84
XNA y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA y a stack vdd sky130_fd_pr__pfet_01v8 L=0.18 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB stack b vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* Transmission gate, on while on_n is high
.subckt pass a y on_n on_p vdd vss
XN y on_n a vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP y on_p a vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* Synchroniser stage, held at 1 while pd is high
.subckt flop d q clk clk_b pd pd_b vdd vss
Xin d master clk_b clk vdd vss pass
Xmaster master pd master_out vdd vss nor
Xmaster_keep master_out master_hold vdd vss inv wn=0.42 wp=0.42
Xmaster_loop master_hold master clk clk_b vdd vss pass
Xthrough master_out slave clk clk_b vdd vss pass
Xslave slave pd_b q vdd vss nand wn=0.84 wp=0.84
Xslave_keep q slave_hold vdd vss inv wn=0.42 wp=0.42
Xslave_loop slave_hold slave clk_b clk vdd vss pass
.ends

* Trim stage, the starved edge slowed by 2^i LSB while its bit is low
.subckt slow_rise a y bit_b vdd vss wstrong=0.42 wweak=2
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP y a starve vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS starve bit_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W={wstrong} nf=1 ad={0.29*wstrong} as={0.29*wstrong} pd={2*wstrong+0.58} ps={2*wstrong+0.58}
XW starve vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W={wweak} nf=1 ad={0.29*wweak} as={0.29*wweak} pd={2*wweak+0.58} ps={2*wweak+0.58}
.ends
.subckt slow_fall a y bit vdd vss wstrong=2 wweak=1
XN y a starve vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS starve bit vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wstrong} nf=1 ad={0.29*wstrong} as={0.29*wstrong} pd={2*wstrong+0.58} ps={2*wstrong+0.58}
XW starve vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wweak} nf=1 ad={0.29*wweak} as={0.29*wweak} pd={2*wweak+0.58} ps={2*wweak+0.58}
.ends

* Front gate
* The running clk only reaches the two local inverters, and is blocked once the latch has closed in power-down.
Xfront clk front_enable clk_front_b vdd vss nand wn=1 wp=1.5
Xfront_buf clk_front_b clk_front vdd vss inv wn=1 wp=2
Xlocal clk_front local_b vdd vss inv
Xpd_inv pd pd_b vdd vss inv
Xfront_enable pd disable front_enable vdd vss nand

* Power-down synchroniser, two stages
Xsync1 vss sync1 clk_front local_b pd pd_b vdd vss flop
Xsync2 sync1 sync2 clk_front local_b pd pd_b vdd vss flop

* Clock gate latch, transparent while clk_front is low
Xgate_in sync2 gate_node local_b clk_front vdd vss pass
Xgate_out gate_node enable vdd vss inv wn=0.84 wp=1.68
Xgate_fb enable disable vdd vss inv
Xgate_loop disable gate_node clk_front local_b vdd vss pass

* Gated clock
Xgate enable clk_front clock_b vdd vss nand wn=1 wp=1.5
Xclock clock_b clock vdd vss inv wn=1 wp=2

* Precharge control
Xpre_b pd pre_b vdd vss inv wn=0.84 wp=1.68
Xpre pre_b pre vdd vss inv wn=0.84 wp=1.68

* Delay line
* Every edge of the sequence is a tap of this line or of the trim chain, all minimum-length stages.
* Even taps rise on the rising edge of clk. Taps 2 and 8 feed both command gates, so they and tap 1 are widened.
Xline1 clock line1 vdd vss inv wn=0.84 wp=1.68
Xline2 line1 line2 vdd vss inv wn=1.2 wp=2.4
Xline3 line2 line3 vdd vss inv
Xline4 line3 line4 vdd vss inv
Xline5 line4 line5 vdd vss inv
Xline6 line5 line6 vdd vss inv
Xline7 line6 line7 vdd vss inv
Xline8 line7 line8 vdd vss inv wn=0.84 wp=1.68
Xline9 line8 line9 vdd vss inv
Xline10 line9 line10 vdd vss inv

* Trim bit inverses
Xtrim0_inv trim0 trim0_b vdd vss inv
Xtrim3_inv trim3 trim3_b vdd vss inv

* Trimmed start of the falling window
* Four starved stages from tap 3 add about 8 ps a code at tt (123 ps from code 0 to 15, 220 ps at ss_m40C_1v62).
* The least significant bit is on the last stage, whose slow edge the NAND sees directly.
Xstart0 line3 start0 trim1 vdd vss slow_fall wstrong=6 wweak=0.87
Xstart1 start0 start1 trim3_b vdd vss slow_rise wstrong=3 wweak=0.68
Xstart2 start1 start2 trim2 vdd vss slow_fall wstrong=6 wweak=0.52
Xstart3 start2 start trim0_b vdd vss slow_rise wstrong=3 wweak=3.1

* Buffer commands
* Both halves of the last stage turn off at tap 2 and on at tap 8, so the high phase is one line delay
* from each clk edge. Turning off at tap 2 keeps the falling gap positive at code 15 at ff_100C_1v98.
* The NOR's stacked PMOS is 5 um so that its rise matches the NAND's fall at ss_m40C_1v62.
Xup_cmd line8 line2 up_cmd vdd vss nand wn=2.2 wp=2.2
Xdn_cmd line8 line2 dn_cmd vdd vss nor wn=0.42 wp=5

* Window commands
* Both windows close at tap 10, two stages after the last stage turns on. The rising window opens at tap 7,
* and its NOR's 4 um PMOS keeps the three-stage pulse from shrinking in its own rise.
Xopen_r line10 line7 open_r vdd vss nor wn=0.6 wp=4
Xopen_fb line10 start open_fb vdd vss nand wn=2 wp=2
.ends
