* sailclock drawn core
.include "driver_out.spice"
.include "tgate.spice"
.include "tank.spice"
.include "precharge.spice"

.subckt sailclock_core up_n dn win_r win_fb pre pre_b out tank vmid vdd vss
Xout up_n dn out vdd vss driver_out
Xgate out tank win_r win_fb vdd vss tgate
Xtank tank vss tank
Xhold tank vmid pre pre_b vdd vss precharge
.ends
