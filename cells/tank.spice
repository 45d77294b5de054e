* Tank capacitor array
.subckt tank tank vss
* 20 units of 1.0 pF (22.2 um square, 2 fF/um2 after the 0.15 um edge growth), repeated so each draws its own mismatch
XC1 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC2 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC3 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC4 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC5 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC6 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC7 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC8 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC9 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC10 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC11 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC12 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC13 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC14 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC15 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC16 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC17 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC18 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC19 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC20 tank vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends
