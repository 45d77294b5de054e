* Last stage with split gates
.subckt driver_out up_n dn out vdd vss

* Pull-up, drive at ss equal to 134.5 um at L = 0.15, then 7% more for the rising slew at ss_m40C_1v62
* L = 0.16 cuts the off-leakage at ff_100C_1v98 from 56 to 9.7 nA/um (benches/sweep/pullup_length.py)
XMP out up_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.16 W=156 nf=30 ad=22.6 as=24.1 pd=164.7 ps=175.7

* Pull-down, finishes the falling edge from the hand-over
XMN out dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=47 nf=10 ad=6.81 as=8.18 pd=49.9 ps=59.88
.ends
