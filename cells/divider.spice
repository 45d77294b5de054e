* Mid-rail divider
.subckt divider vmid vdd vss

* upper half
XRU1 vdd upper1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3 $ 50 kOhm a segment, five make 250 kOhm
XRU2 upper1 upper2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRU3 upper2 upper3 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRU4 upper3 upper4 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRU5 upper4 vmid vss sky130_fd_pr__res_high_po w=0.35 l=49.3

* lower half
XRL1 vmid lower1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRL2 lower1 lower2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRL3 lower2 lower3 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRL4 lower3 lower4 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRL5 lower4 vss vss sky130_fd_pr__res_high_po w=0.35 l=49.3

* kickback reservoir
XC1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF each, 2 pF holds a strobe kick under 1 mV
XC2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends
