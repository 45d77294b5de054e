* sailclock macro
* Each block group has its own supply pin so that its energy can be measured. Tie them together in use.
.subckt sailclock clk_in clk_out pd cmp_clk cmp_out trim0 trim1 trim2 trim3 vdd_pulse vdd_pre vdd_core vdd_sense vss

* Timing and gate drivers
Xpulse clk_in pd trim0 trim1 trim2 trim3 up_shut dn_shut up_cmd dn_cmd open_r open_fb pre pre_b vdd_pulse vss pulsegen
Xpre up_cmd dn_cmd open_r open_fb up_n dn win_r win_fb up_shut dn_shut vdd_pre vss driver_pre

* Drawn core
Xcore up_n dn win_r win_fb pre pre_b clk_out tank vmid vdd_core vss sailclock_core

* Mid-rail reference and tank sense
* The comparator reads the tap half a step above vmid, so the search rounds to the nearest code.
Xdiv vmid vtap vdd_sense vss divider
Xfilter tank tank_sense vss filter
Xcmp tank_sense vtap cmp_clk cmp_out vdd_sense vss comparator

* Wire loads between blocks
* The gate nets cross from the pre-driver into the core, about 150 um each
Cwire_up up_n vss 25f
Cwire_dn dn vss 25f
Cwire_win_r win_r vss 25f
Cwire_win_fb win_fb vss 25f
Cwire_pre pre vss 10f
Cwire_pre_b pre_b vss 10f
Cwire_vmid vmid vss 10f
Cwire_tap vtap vss 10f
Cwire_sense tank_sense vss 10f
.ends
