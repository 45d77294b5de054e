* sailclock drawn core
.subckt sailclock_core up_n dn win_r win_fb pre pre_b out tank vmid vdd vss
Xout up_n dn out vdd vss driver_out
Xgate out tank win_r win_fb vdd vss tgate
Xtank tank vss tank
Xhold tank vmid pre pre_b vdd vss precharge

* Wire loads until the core is drawn
* About 100 um of metal 2 from the output rail across each device's fingers
Cwire_out out vss 20f
Cwire_tank tank vss 20f
.ends
