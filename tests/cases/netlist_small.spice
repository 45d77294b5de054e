* small from netlist_small.v
.subckt small clk d0 d1 q0 q1 flag vdd vss
Vtie_flag flag vss 0
Xgate_a d1 vdd vss vss vdd vdd mid_0_ sky130_fd_sc_hd__nand2_1
Xstore_0___DFF_PN0_ clk mid_0_ d0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
Xtie vss vss vdd vdd tie_HI_open q1 sky130_fd_sc_hd__conb_1
.ends small
