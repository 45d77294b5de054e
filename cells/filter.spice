* Tank ripple filter
.subckt filter in out vss
XR1 in out vss sky130_fd_pr__res_high_po w=0.35 l=9.08 $ 10 kOhm, pole at 8 MHz with the 2 pF

* two units, the same as the divider tap's on the other comparator input
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ equal caps on both inputs, so kickback stays common mode
XC2 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends
