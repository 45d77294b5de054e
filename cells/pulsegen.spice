* Pulse generator with trimmed falling window
.subckt pulsegen clk pd trim0 trim1 trim2 trim3 up_shut dn_shut up_cmd dn_cmd open_r open_fb pre pre_b vdd vss

* Local gates
* The line and the command gates keep L = 0.15 um on every PMOS, so that rising and falling edges stay
* matched. Small gates whose PMOS is off in power-down take L = 0.18 um, which leaks 0.2 nA/um at ff
* against 56 at L = 0.15.
.subckt inv a y vdd vss wn=0.42 wp=0.84 lp=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L={lp} W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends
.subckt nand a b y vdd vss wn=0.42 wpa=0.42 wpb=0.42 lp=0.15
XNA y a stack vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB stack b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 L={lp} W={wpa} nf=1 ad={0.29*wpa} as={0.29*wpa} pd={2*wpa+0.58} ps={2*wpa+0.58}
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 L={lp} W={wpb} nf=1 ad={0.29*wpb} as={0.29*wpb} pd={2*wpb+0.58} ps={2*wpb+0.58}
.ends
.subckt nor a b y vdd vss wn=0.42 wp=0.84
XNA y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA y a stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB stack b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends
.subckt nor3 a b c y vdd vss
XNA y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC y c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA y a stack1 vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB stack1 b stack2 vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC stack2 c vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* Transmission gate, on while on_n is high
.subckt pass a y on_n on_p vdd vss
XN y on_n a vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP y on_p a vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Flip-flop, taking d while clk is low and passing it on the rising edge
.subckt flop d q clk clk_b vdd vss
Xin d master clk_b clk vdd vss pass
Xmaster master master_b vdd vss inv lp=0.18
Xmaster_keep master_b master_hold vdd vss inv lp=0.18
Xmaster_loop master_hold master clk clk_b vdd vss pass
Xthrough master_b slave clk clk_b vdd vss pass
Xslave slave q vdd vss inv lp=0.18
Xslave_keep q slave_hold vdd vss inv lp=0.18
Xslave_loop slave_hold slave clk_b clk vdd vss pass
.ends

* Trim load, a channel that forms while its bit is low
* L = 0.345 um gives about 1.25 fF of channel against 0.2 fF of overlap, so an idle load adds little
* fixed delay, and one load moves the tank by 1.0 to 1.5% of VDD at the corners' balance codes.
.subckt trim_load gate bit vss
XM bit gate bit vss sky130_fd_pr__nfet_01v8 L=0.345 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Front gate
* The running clock passes the front NAND and the gate NOR only. The NAND blocks clk once the
* gated clock has stopped in power-down, so nothing behind it toggles there.
Xfront clk front_enable clock_front_b vdd vss nand
Xfront_enable pd stopped front_enable vdd vss nand lp=0.18

* Power-down synchroniser
* Clocked only while pd or a synchroniser stage is set, so it costs nothing while the clock runs.
* The second stage takes the falling edge, so that the gate below changes only while clk is low.
Xbusy pd sync1 stopped idle vdd vss nor3
Xsync_clock clock_front_b idle sync_clock vdd vss nor
Xsync_clock_b sync_clock sync_clock_b vdd vss inv
Xsync1 pd sync1 sync_clock sync_clock_b vdd vss flop
Xsync2 sync1 stopped sync_clock_b sync_clock vdd vss flop

* Gated clock
Xgate clock_front_b stopped line0 vdd vss nor

* Precharge control
Xpre_b pd pre_b vdd vss inv wn=0.84 wp=1.68 lp=0.18
Xpre pre_b pre vdd vss inv wn=0.84 wp=1.68

* Delay line
* Every edge of the sequence is a tap of this line or of the front gate ahead of it. Even taps rise
* with clk. Tap 8 feeds two command gates and is doubled.
Xline1 line0 line1 vdd vss inv
Xline2 line1 line2 vdd vss inv
Xline3 line2 line3 vdd vss inv
Xline4 line3 line4 vdd vss inv
Xline5 line4 line5 vdd vss inv
Xline6 line5 line6 vdd vss inv
Xline7 line6 line7 vdd vss inv
Xline8 line7 line8 vdd vss inv wn=0.84 wp=1.68
Xline9 line8 line9 vdd vss inv

* Trimmed start of the falling window
* clock_front_b rises with the falling clk. The stacked pull-down discharges trimmed through the loads
* whose bit is low, so each code adds the same delay and bit i weighs 2^i by construction. Each bit's
* loads take their channel charge from a local buffer scaled with their number, not from the pin. Six loads are
* always on, which centres the untrimmed balance of the four corners in the range.
XPs trimmed clock_front_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The stack's current sets the ramp. Four devices of 0.84 by 0.15 um in series have the strength of two
* minimum ones at four times their area, which halves the window's spread from their mismatch. They keep
* the minimum length, whose threshold tracks the line's over the corners (at L = 0.3 um the window
* grew 150 ps at ss_m40C_1v62 against the other corners).
* Gate coupling from clock_front_b moves the stack's inner nodes to -0.36 and +0.35 V and the trimmed
* node to -0.10 and +1.64 V on a 1.62 V supply at ss_m40C_1v62 (pulse-generator bench, codes 0 and 15),
* short of forward-biasing a junction. The trimmed node reaches 1.55 V at code 0 there before clk falls.
XNs1 trimmed clock_front_b trim_stack1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNs2 trim_stack1 clock_front_b trim_stack2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNs3 trim_stack2 clock_front_b trim_stack3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNs4 trim_stack3 clock_front_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpad1 trimmed vss vss trim_load
Xpad2 trimmed vss vss trim_load
Xpad3 trimmed vss vss trim_load
Xpad4 trimmed vss vss trim_load
Xpad5 trimmed vss vss trim_load
Xpad6 trimmed vss vss trim_load
Xbit0_n1 bit0_b trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit0_p1 bit0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit0_n2 bit0 bit0_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit of pull-down a load, so every load sees the same source
Xbit0_p2 bit0 bit0_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload0_0 trimmed bit0 vss trim_load
Xbit1_n1 bit1_b trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit1_p1 bit1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit1_n2 bit1 bit1_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
Xbit1_p2 bit1 bit1_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
Xload1_0 trimmed bit1 vss trim_load
Xload1_1 trimmed bit1 vss trim_load
Xbit2_n1 bit2_b trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit2_p1 bit2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit2_n2 bit2 bit2_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
Xbit2_p2 bit2 bit2_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=1.68 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
Xload2_0 trimmed bit2 vss trim_load
Xload2_1 trimmed bit2 vss trim_load
Xload2_2 trimmed bit2 vss trim_load
Xload2_3 trimmed bit2 vss trim_load
Xbit3_n1 bit3_b trim3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit3_p1 bit3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit3_n2 bit3 bit3_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
Xbit3_p2 bit3 bit3_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=3.36 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
Xload3_0 trimmed bit3 vss trim_load
Xload3_1 trimmed bit3 vss trim_load
Xload3_2 trimmed bit3 vss trim_load
Xload3_3 trimmed bit3 vss trim_load
Xload3_4 trimmed bit3 vss trim_load
Xload3_5 trimmed bit3 vss trim_load
Xload3_6 trimmed bit3 vss trim_load
Xload3_7 trimmed bit3 vss trim_load
Xstart trimmed start vdd vss inv

* Buffer commands
* Both halves of the last stage turn on through a NAND, the pull-up from tap 8 and the pull-down from
* tap 9. The pull-down's chain has one stage more at a lower fan-out, which the extra tap matches.
* The turn-off inputs have the wider PMOS, so that each half leaves the edge early.
Xup_cmd line8 line0 up_cmd vdd vss nand wn=1.2 wpa=0.64 wpb=1.26
Xdn_cmd line9 line1 dn_cmd vdd vss nand wn=0.84 wpa=0.64 wpb=1

* Window commands
* Each window opens on a tap and closes on a node of the gate driver of the half that turns on in it,
* so the close follows that turn-on by two stages at every corner.
Xopen_r line8 up_shut open_r vdd vss nand wn=1.2 wpa=0.84 wpb=0.84
Xopen_fb start dn_shut open_fb vdd vss nand wn=0.84 wpa=0.64 wpb=0.64
.ends
