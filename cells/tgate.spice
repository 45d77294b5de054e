* Charge-sharing transmission gate
.subckt tgate out tank win_r win_fb vdd vss

* Rising window: low-threshold NMOS, source at the rising output, still on near mid-rail at ss and -40 C
XMN out win_r tank vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=6.52 as=6.52 pd=47.61 ps=47.61

* Falling window: PMOS, source at the falling output, 2.5 times wider for its lower mobility
XMP out win_fb tank vdd sky130_fd_pr__pfet_01v8 L=0.15 W=100 nf=20 ad=15.22 as=15.22 pd=111.09 ps=111.09
.ends
