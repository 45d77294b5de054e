* Last stage with split gates
.subckt driver_out up_n dn out vdd vss

* Pull-up sized for the part of the rising edge after the hand-over, at the slow corners
* L=0.18 because an L=0.15 PMOS this wide leaks 17 uA when off at ff, 1.98 V, 100 C
XMP out up_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=300 nf=60 ad=44.23 as=44.23 pd=322.69 ps=322.69

* Pull-down sized for fall times equal to the rise into the spine
XMN out dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=110 nf=22 ad=16.68 as=16.68 pd=121.67 ps=121.67
.ends
