Pulse generator, gate drivers and core

.param code=8
.param period=2n
.param cycle=3

* Supply through package
vsource supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 0.5n
cdecouple vdd 0 100p

* Clock at 500 MHz through 50 Ohm
vclock clock_source 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0 2n 0) r=0
rclock clock_source clk 50

* Trim code through 1 kOhm
vtrim0 trim0_source 0 {vdd*floor(code-2*floor(code/2))}
vtrim1 trim1_source 0 {vdd*floor(code/2-2*floor(code/4))}
vtrim2 trim2_source 0 {vdd*floor(code/4-2*floor(code/8))}
vtrim3 trim3_source 0 {vdd*floor(code/8-2*floor(code/16))}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
vpd pd 0 0

* Timing, gate drivers and core
xpulse clk pd trim0 trim1 trim2 trim3 up_shut dn_shut up_cmd dn_cmd open_r open_fb pre pre_b vdd 0 pulsegen
xcore up_cmd dn_cmd open_r open_fb up_shut dn_shut up_n dn win_r win_fb pre pre_b out tank half vdd vdd 0 sailclock_core
.ic v(tank)={vdd/2}

* Precharge held off, mid-rail through 100 kOhm
vhalf half_source 0 {vdd/2}
rhalf half_source half 100k

* Wire loads between the blocks
* The pulse generator abuts the core's pre-driver edge, about 15 um of metal 1 to each input
cwire_up_cmd up_cmd 0 1.5f
cwire_dn_cmd dn_cmd 0 1.5f
cwire_open_r open_r 0 1.5f
cwire_open_fb open_fb 0 1.5f
cwire_up_shut up_shut 0 1.5f
cwire_dn_shut dn_shut 0 1.5f
cwire_pre pre 0 1.5f
cwire_pre_b pre_b 0 1.5f

* Spine, four sections
rspine1 out spine1 6.25
cspine1 spine1 0 0.3p
rspine2 spine1 spine2 6.25
cspine2 spine2 0 0.3p
rspine3 spine2 spine3 6.25
cspine3 spine3 0 0.3p
rspine4 spine3 far 6.25
cspine4 far 0 0.3p

.tran 1p 10n

* Edges of the fourth cycle
* Gate nets are timed at mid-rail. The tank is held near mid-rail by its 20 pF, so the windows see the real load.
.param start='cycle*period+0.5n'
.param start_fall='start+period/2'
.param half_vdd='vdd/2'
.meas tran gap_r trig v(dn) val=half_vdd fall=1 td=start targ v(win_r) val=half_vdd rise=1 td=start
.meas tran lead_r trig v(win_r) val=half_vdd rise=1 td=start targ v(up_n) val=half_vdd fall=1 td=start
.meas tran overlap_r trig v(up_n) val=half_vdd fall=1 td=start targ v(win_r) val=half_vdd fall=1 td=start
.meas tran gap_f trig v(up_n) val=half_vdd rise=1 td=start_fall targ v(win_fb) val=half_vdd fall=1 td=start_fall
.meas tran lead_f trig v(win_fb) val=half_vdd fall=1 td=start_fall targ v(dn) val=half_vdd rise=1 td=start_fall
.meas tran overlap_f trig v(dn) val=half_vdd rise=1 td=start_fall targ v(win_fb) val=half_vdd rise=1 td=start_fall
.meas tran trim_delay trig v(clk) val=half_vdd fall=1 td=start_fall targ v(xpulse.start) val=half_vdd rise=1 td=start_fall
.meas tran window_r trig v(win_r) val=half_vdd rise=1 td=start targ v(win_r) val=half_vdd fall=1 td=start
.meas tran window_f trig v(win_fb) val=half_vdd fall=1 td=start_fall targ v(win_fb) val=half_vdd rise=1 td=start_fall
.meas tran delay_r trig v(clk) val=half_vdd rise=1 td=start targ v(far) val=half_vdd rise=1 td=start
.meas tran delay_f trig v(clk) val=half_vdd fall=1 td=start_fall targ v(far) val=half_vdd fall=1 td=start_fall
.meas tran slew_rise trig v(far) val='0.1*vdd' rise=1 td=start targ v(far) val='0.9*vdd' rise=1 td=start
.meas tran slew_fall trig v(far) val='0.9*vdd' fall=1 td=start_fall targ v(far) val='0.1*vdd' fall=1 td=start_fall
.meas tran high_time trig v(far) val=half_vdd rise=1 td=start targ v(far) val=half_vdd fall=1 td=start_fall
.meas tran hand_r_v find v(out) when v(up_n)=half_vdd fall=1 td=start
.meas tran hand_f_v find v(out) when v(dn)=half_vdd rise=1 td=start_fall
.meas tran win_r_top max v(win_r) from=start to='start+period'
.meas tran win_r_low min v(win_r) from=start to='start+period'
.meas tran win_fb_top max v(win_fb) from=start to='start+period'
.meas tran win_fb_bottom min v(win_fb) from=start to='start+period'
* Tank charge a cycle at mid-rail, positive when the tank gains
.meas tran tank_begin find v(tank) at=start
.meas tran tank_end find v(tank) at='start+period'
.meas tran far_top max v(far) from=start to='start+period'
.meas tran far_bottom min v(far) from=start to='start+period'

* Report in ps and percent of VDD
.meas tran gap_r_ps param='1e12*gap_r'
.meas tran lead_r_ps param='1e12*lead_r'
.meas tran overlap_r_ps param='1e12*overlap_r'
.meas tran gap_f_ps param='1e12*gap_f'
.meas tran lead_f_ps param='1e12*lead_f'
.meas tran overlap_f_ps param='1e12*overlap_f'
.meas tran trim_delay_ps param='1e12*trim_delay'
.meas tran window_r_ps param='1e12*window_r'
.meas tran window_f_ps param='1e12*window_f'
.meas tran delay_r_ps param='1e12*delay_r'
.meas tran delay_f_ps param='1e12*delay_f'
.meas tran slew_rise_ps param='1e12*slew_rise'
.meas tran slew_fall_ps param='1e12*slew_fall'
.meas tran duty_pct param='100*high_time/period'
.meas tran hand_r_pct param='100*hand_r_v/vdd'
.meas tran hand_f_pct param='100*hand_f_v/vdd'
.meas tran swing_r_pct param='100*(win_r_top-win_r_low)/vdd'
.meas tran swing_f_pct param='100*(win_fb_top-win_fb_bottom)/vdd'
.meas tran swing_pct param='min(swing_r_pct, swing_f_pct)'
.meas tran tank_charge_fc param='1e15*20p*(tank_end-tank_begin)'
.meas tran overshoot_mv param='1e3*max(far_top-vdd, -far_bottom)'
.meas tran overlap_ps param='min(overlap_r_ps, overlap_f_ps)'
.meas tran remaining_pct param='min(100-hand_r_pct, hand_f_pct)'
.end
