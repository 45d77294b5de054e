* Charge-sharing transmission gate
.subckt tgate out tank win_r win_fb vdd vss

* Rising window, low threshold so it still conducts near mid-rail at ss and -40 C
XMN out win_r tank vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=13 nf=3 ad=2.51 as=2.51 pd=18.49 ps=18.49

* Falling window, twice the NMOS so the untrimmed tank sits near mid-rail
* L = 0.16 keeps its off-leakage in power-down small
XMP out win_fb tank vdd sky130_fd_pr__pfet_01v8 L=0.16 W=26 nf=6 ad=3.77 as=5.03 pd=27.74 ps=36.99
.ends
