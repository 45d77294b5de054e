* Tank precharge switch
.subckt precharge tank vmid pre pre_b vdd vss
XMN tank pre vmid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, still 0.4 V of overdrive at mid-rail at ss and -40 C
XMP tank pre_b vmid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ covers mid-rail where the nfet is weak
.ends
