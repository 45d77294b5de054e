* sailclock drawn core
.include "driver_pre.spice"
.include "driver_out.spice"
.include "tgate.spice"
.include "tank.spice"
.include "precharge.spice"

* The gate nets are ports only so that benches can probe them. They stay inside the core.
.subckt sailclock_core up_cmd dn_cmd open_r open_fb up_shut dn_shut up_n dn win_r win_fb pre pre_b out tank vmid vdd_pre vdd vss
Xpre up_cmd dn_cmd open_r open_fb up_n dn win_r win_fb up_shut dn_shut vdd_pre vss driver_pre
Xout up_n dn out vdd vss driver_out
Xgate out tank win_r win_fb vdd vss tgate
Xtank tank vss tank
Xhold tank vmid pre pre_b vdd vss precharge
.ends
