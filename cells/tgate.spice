* Charge-sharing transmission gate
.subckt tgate out tank win_r win_fb vdd vss

* Rising window, low threshold so it still conducts near mid-rail at ss and -40 C
XMN out win_r tank vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=13 nf=3 ad=2.51 as=2.51 pd=18.49 ps=18.49

* Falling window, 22 um so that the tank balances at mid-rail near mid-code at tt (code 7 to 8)
* L = 0.16 keeps its off-leakage in power-down small
XMP out win_fb tank vdd sky130_fd_pr__pfet_01v8 L=0.16 W=22 nf=6 ad=3.19 as=4.25 pd=23.74 ps=31.66
.ends
