* sailclock macro
* Each block group has its own supply pin so that its energy can be measured. Tie them together in use.
.subckt sailclock clk_in clk_out pd cmp_clk cmp_out trim0 trim1 trim2 trim3 vdd_pulse vdd_pre vdd_core vdd_sense vss

* Timing
Xpulse clk_in pd trim0 trim1 trim2 trim3 up_shut dn_shut up_cmd dn_cmd open_r open_fb pre pre_b vdd_pulse vss pulsegen

* Drawn core with the gate drivers
Xcore up_cmd dn_cmd open_r open_fb up_shut dn_shut up_n dn win_r win_fb pre pre_b clk_out tank vmid vdd_pre vdd_core vss sailclock_core

* Mid-rail reference and tank sense
* The comparator reads the tap half a step above vmid, so the search rounds to the nearest code.
Xdiv vmid vtap vdd_sense vss divider
Xfilter tank tank_sense vss filter
Xcmp tank_sense vtap cmp_clk cmp_out vdd_sense vss comparator

* Wire loads between blocks
* The pulse generator is not drawn yet. Each of its outputs is estimated at 15 um of metal 1 to the core's
* pre-driver edge, which it abuts in the datasheet's floorplan: 1.5 fF at 0.1 fF/um. The core's extraction
* carries the rest of each wire.
Cwire_up_cmd up_cmd vss 1.5f
Cwire_dn_cmd dn_cmd vss 1.5f
Cwire_open_r open_r vss 1.5f
Cwire_open_fb open_fb vss 1.5f
Cwire_up_shut up_shut vss 1.5f
Cwire_dn_shut dn_shut vss 1.5f
Cwire_pre pre vss 1.5f
Cwire_pre_b pre_b vss 1.5f
Cwire_vmid vmid vss 10f
Cwire_tap vtap vss 10f
Cwire_sense tank_sense vss 10f
.ends
