* Pulse generator with trimmed falling window
.subckt pulsegen clk pd trim0 trim1 trim2 trim3 drive_up drive_dn win_r win_fb pre pre_b vdd vss

* Front gate
* The enable device sits at the output so that the running clk only toggles a grounded stack node.
Xfrontna clk_front_b front_enable front_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, only the local clock inverters follow
Xfrontnb front_stack clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its series partner
Xfrontpa clk_front_b front_enable vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ single pfet pulls up alone
Xfrontpb clk_front_b clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as its parallel partner
Xfront_invn clk_front clk_front_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two flip-flops and the clock gate
Xfront_invp clk_front clk_front_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for equal edges

Xlocaln local_b clk_front vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ local inverse for the state holders
Xlocalp local_b clk_front vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet for equal edges

* Power-down inverse
Xpd_invn pd_b pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static after wake-up
Xpd_invp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet

* Synchronizer stage 1
Xsync1_master_tgn sync1_master local_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, state holder only
Xsync1_master_tgp sync1_master clk_front vss vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes the high level
Xsync1_master_norna sync1_master_out sync1_master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, sets the stage while pd is high
Xsync1_master_nornb sync1_master_out pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as its parallel partner
Xsync1_master_norpa sync1_master_out sync1_master sync1_master_nor_stack vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pfets, wide for the rising edge
Xsync1_master_norpb sync1_master_nor_stack pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as its series partner
Xsync1_master_fbn sync1_master_hold sync1_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper
Xsync1_master_fbp sync1_master_hold sync1_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ balances the nfet
Xsync1_master_fb_tgn sync1_master clk_front sync1_master_hold vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper switch
Xsync1_master_fb_tgp sync1_master local_b sync1_master_hold vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes the high level
Xsync1_slave_tgn sync1_slave clk_front sync1_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, state holder only
Xsync1_slave_tgp sync1_slave local_b sync1_master_out vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes the high level
Xsync1_slave_nandna sync1 sync1_slave sync1_slave_nand_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the next stage or the latch
Xsync1_slave_nandnb sync1_slave_nand_stack pd_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as its series partner
Xsync1_slave_nandpa sync1 sync1_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ single pfet pulls up alone
Xsync1_slave_nandpb sync1 pd_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as its parallel partner
Xsync1_slave_fbn sync1_slave_hold sync1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper
Xsync1_slave_fbp sync1_slave_hold sync1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ balances the nfet
Xsync1_slave_fb_tgn sync1_slave local_b sync1_slave_hold vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper switch
Xsync1_slave_fb_tgp sync1_slave clk_front sync1_slave_hold vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes the high level

* Synchronizer stage 2
Xsync2_master_tgn sync2_master local_b sync1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, state holder only
Xsync2_master_tgp sync2_master clk_front sync1 vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes the high level
Xsync2_master_norna sync2_master_out sync2_master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, sets the stage while pd is high
Xsync2_master_nornb sync2_master_out pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as its parallel partner
Xsync2_master_norpa sync2_master_out sync2_master sync2_master_nor_stack vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pfets, wide for the rising edge
Xsync2_master_norpb sync2_master_nor_stack pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as its series partner
Xsync2_master_fbn sync2_master_hold sync2_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper
Xsync2_master_fbp sync2_master_hold sync2_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ balances the nfet
Xsync2_master_fb_tgn sync2_master clk_front sync2_master_hold vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper switch
Xsync2_master_fb_tgp sync2_master local_b sync2_master_hold vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes the high level
Xsync2_slave_tgn sync2_slave clk_front sync2_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, state holder only
Xsync2_slave_tgp sync2_slave local_b sync2_master_out vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes the high level
Xsync2_slave_nandna sync2 sync2_slave sync2_slave_nand_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the next stage or the latch
Xsync2_slave_nandnb sync2_slave_nand_stack pd_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as its series partner
Xsync2_slave_nandpa sync2 sync2_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ single pfet pulls up alone
Xsync2_slave_nandpb sync2 pd_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as its parallel partner
Xsync2_slave_fbn sync2_slave_hold sync2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper
Xsync2_slave_fbp sync2_slave_hold sync2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ balances the nfet
Xsync2_slave_fb_tgn sync2_slave local_b sync2_slave_hold vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper switch
Xsync2_slave_fb_tgp sync2_slave clk_front sync2_slave_hold vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes the high level

* Clock gate latch
* The latch is transparent while clk_front is low, so enable only changes in the low phase and the gated clock never gets a runt.
Xgate_tgn gate_node local_b sync2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, state holder only
Xgate_tgp gate_node clk_front sync2 vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes the high level
Xgate_outn enable gate_node vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the clock gate and the feedback
Xgate_outp enable gate_node vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet for equal edges
Xgate_fbn disable enable vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeper and front gate input
Xgate_fbp disable enable vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for equal edges
Xgate_fb_tgn gate_node clk_front disable vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper switch
Xgate_fb_tgp gate_node local_b disable vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes the high level
Xfront_enablena front_enable pd front_enable_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xfront_enablenb front_enable_stack disable vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as its series partner
Xfront_enablepa front_enable pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ single pfet pulls up alone
Xfront_enablepb front_enable disable vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as its parallel partner

* Gated clock
Xgatena clock_b enable gate_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the clock inverter
Xgatenb gate_stack clk_front vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as its series partner
Xgatepa clock_b enable vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ single pfet pulls up alone
Xgatepb clock_b clk_front vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ same as its parallel partner
Xclockn clock clock_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the delay line and the trim chain
Xclockp clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 $ twice the nfet

* Precharge control
Xpre_bn pre_b pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two 1 um switch gates and wire
Xpre_bp pre_b pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet for equal edges
Xpren pre pre_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two 1 um switch gates and wire
Xprep pre pre_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet for equal edges


* Trim bit inverses
Xtrim0_invn trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xtrim0_invp trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for equal edges
Xtrim1_invn trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xtrim1_invp trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for equal edges
Xtrim2_invn trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xtrim2_invp trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for equal edges
Xtrim3_invn trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xtrim3_invp trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for equal edges

* Trimmed start chain
* Each stage starves only the edge that starts the falling window. A low trim bit leaves the weak device alone and adds 2^i LSB.
Xstart0_n start0 clock vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast edge
Xstart0_p start0 clock start0_starve vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starved edge
Xstart0_strong start0_starve trim0_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ on while trim0 is high
Xstart0_weak start0_starve vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ sets the 1 LSB step
Xstart1_p start1 start0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edge
Xstart1_n start1 start0 start1_starve vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starved edge
Xstart1_strong start1_starve trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on while trim1 is high
Xstart1_weak start1_starve vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the 2 LSB step
Xstart2_n start2 start1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast edge
Xstart2_p start2 start1 start2_starve vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starved edge
Xstart2_strong start2_starve trim2_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while trim2 is high
Xstart2_weak start2_starve vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=1.36 nf=1 ad=0.394 as=0.394 pd=3.3 ps=3.3 $ sets the 4 LSB step
Xstart3_p start3 start2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edge
Xstart3_n start3 start2 start3_starve vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starved edge
Xstart3_strong start3_starve trim3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on while trim3 is high
Xstart3_weak start3_starve vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sets the 8 LSB step

* Falling-window start
Xstart_invn start start3 vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ long channel sets the falling window against the rising one
Xstart_invp start start3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xstart_buf1_n start_buf1 start vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the start
Xstart_buf1_p start_buf1 start vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xstart_buf2_n start_buf2 start_buf1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ puts the falling window after the pull-up turns off
Xstart_buf2_p start_buf2 start_buf1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xstart_buf3_n start_buf3 start_buf2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstart_buf3_p start_buf3 start_buf2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xstart_buf4_n start_buf4 start_buf3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstart_buf4_p start_buf4 start_buf3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xstart_buf5_n start_buf5 start_buf4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstart_buf5_p start_buf5 start_buf4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xstart_edge_n start_late start_buf5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ sharp edge into the window gate
Xstart_edge_p start_late start_buf5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=19 nf=4 ad=3.444 as=3.444 pd=25.2 ps=25.2

* Delay line
* Every edge of the sequence is a tap of this line, so the dead times scale with the line at every corner.
Xline1_n line1 clock vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sets the 1-stage step
Xline1_p line1 clock vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xline2_n line2 line1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xline2_p line2 line1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xline3_n line3 line2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xline3_p line3 line2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xline4_n line4 line3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xline4_p line4 line3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xline5_n line5 line4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xline5_p line5 line4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xline6_n line6 line5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xline6_p line6 line5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xline7_n line7 line6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xline7_p line7 line6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xline8_n line8 line7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xline8_p line8 line7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xline9_n line9 line8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xline9_p line9 line8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xline10_n line10 line9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xline10_p line10 line9 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xline11_n line11 line10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xline11_p line11 line10 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xline12_n line12 line11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xline12_p line12 line11 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xline13_n line13 line12 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the larger tap
Xline13_p line13 line12 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
Xline14_n line14 line13 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the window ends and both buffer commands
Xline14_p line14 line13 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18

* Window edges
Xrise_buf1_n rise_buf1 line13 vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel sets the rising window
Xrise_buf1_p rise_buf1 line13 vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xrise_buf2_n rise_edge rise_buf1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharp edge into the window gate
Xrise_buf2_p rise_edge rise_buf1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=9.6 nf=2 ad=2.088 as=2.088 pd=15.27 ps=15.27
Xend_r_buf1_n end_r_buf1 line14 vss vss sky130_fd_pr__nfet_01v8 L=0.299 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both window ends, long channel sets their delay
Xend_r_buf1_p end_r_buf1 line14 vdd vdd sky130_fd_pr__pfet_01v8 L=0.299 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
Xend_r_buf2_n end_r end_r_buf1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharp edge into the window gate
Xend_r_buf2_p end_r end_r_buf1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=9.6 nf=2 ad=2.088 as=2.088 pd=15.27 ps=15.27
Xend_f_buf2_n end_f end_r_buf1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ sharp edge into the window gate
Xend_f_buf2_p end_f end_r_buf1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=19 nf=4 ad=3.444 as=3.444 pd=25.2 ps=25.2

* Window gates
* Each window is made in the gate that drives the switch, because a pulse of 100 ps dies in a chain of three kit-sized stages.
Xwin_r_gatena win_r rise_edge vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ rising window from tap b to tap y, 40 um gate and wire
Xwin_r_gatenb win_r end_r vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
Xwin_r_gatepa win_r rise_edge win_r_gate_stack vdd sky130_fd_pr__pfet_01v8 L=0.18 W=60 nf=12 ad=9.425 as=9.425 pd=68.77 ps=68.77
Xwin_r_gatepb win_r_gate_stack end_r vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=60 nf=12 ad=9.425 as=9.425 pd=68.77 ps=68.77
Xwin_fb_gatena win_fb start_late win_fb_gate_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ falling window from the trimmed start to tap y, 100 um gate and wire
Xwin_fb_gatenb win_fb_gate_stack end_f vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61
Xwin_fb_gatepa win_fb start_late vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=60 nf=12 ad=9.425 as=9.425 pd=68.77 ps=68.77
Xwin_fb_gatepb win_fb end_f vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=60 nf=12 ad=9.425 as=9.425 pd=68.77 ps=68.77

* Buffer commands, followed in driver_pre
* Tap z is buffered off the line so that its load does not move the window ends.
Xlate_buf1_n late_buf1 line12 vss vss sky130_fd_pr__nfet_01v8 L=0.219 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the line, long channel sets the buffer commands
Xlate_buf1_p late_buf1 line12 vdd vdd sky130_fd_pr__pfet_01v8 L=0.219 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xlate_buf2_n late late_buf1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives both command gates
Xlate_buf2_p late late_buf1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=7 nf=2 ad=1.522 as=1.522 pd=11.37 ps=11.37
Xup_gatena drive_up late_buf1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pull-up on from tap z until the trimmed start
Xup_gatenb drive_up start vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xup_gatepa drive_up late_buf1 up_gate_stack vdd sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
Xup_gatepb up_gate_stack start vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
Xdn_gatena drive_dn line12 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down off from tap a until tap z
Xdn_gatenb drive_dn late vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdn_gatepa drive_dn line12 dn_gate_stack vdd sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
Xdn_gatepb dn_gate_stack late vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
.ends
