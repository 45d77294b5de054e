* Mid-rail divider with a rounding tap
.subckt divider vmid vtap vdd vss

* upper half
XRU1 vdd upper1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3 $ 50 kOhm a segment, five make 250 kOhm
XRU2 upper1 upper2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRU3 upper2 upper3 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRU4 upper3 upper4 vss sky130_fd_pr__res_high_po w=0.35 l=49.3

* last upper segment split at the tap
* Each piece carries its own head resistance (about 1 kOhm), so the two lengths add to 1 um less than
* a whole segment, which keeps the upper half and the divider's current as they were.
XRU5 upper4 vtap vss sky130_fd_pr__res_high_po w=0.35 l=46.16 $ 46.9 kOhm, the segment less the tap's piece
XRT vtap vmid vss sky130_fd_pr__res_high_po w=0.35 l=2.17 $ 3.13 kOhm, 0.625% of the 500 kOhm total, half of a 1.25% step

* lower half
XRL1 vmid lower1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRL2 lower1 lower2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRL3 lower2 lower3 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRL4 lower3 lower4 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRL5 lower4 vss vss sky130_fd_pr__res_high_po w=0.35 l=49.3

* kickback reservoirs
XC1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF each, holds vmid for the precharge and backs the tap
XC2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC3 vtap vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 2 pF as on the filter's output, so a strobe's kick stays common mode
XC4 vtap vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends
