* sailclock macro
.subckt sailclock clk_in clk_out pd cmp_clk cmp_out trim0 trim1 trim2 trim3 vdd vss

* Timing and drive
Xpulse clk_in pd trim0 trim1 trim2 trim3 drive_up drive_dn win_r win_fb pre pre_b vdd vss pulsegen
Xpre drive_up drive_dn up_n dn vdd vss driver_pre

* Drawn core
Xcore up_n dn win_r win_fb pre pre_b clk_out tank vmid vdd vss sailclock_core

* Mid-rail reference and tank sense
Xdiv vmid vdd vss divider
Xfilter tank tank_sense vss filter
Xcmp tank_sense vmid cmp_clk cmp_out vdd vss comparator

* Wire loads between blocks
* The gate nets cross from the pulse generator and pre-driver into the core, about 150 um each
Cwire_up up_n vss 25f
Cwire_dn dn vss 25f
Cwire_win_r win_r vss 25f
Cwire_win_fb win_fb vss 25f
Cwire_pre pre vss 10f
Cwire_pre_b pre_b vss 10f
Cwire_vmid vmid vss 10f
Cwire_sense tank_sense vss 10f
.ends
