Pulse generator power-down bench

.param code=8
.param period=2n
.param assert_time=5.8n
.param release_phase=1.2n
.param release_time='20*period+release_phase'

* Supply through package
vsource supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 0.5n
cdecouple vdd 0 100p

* Blocks draw through a meter after the decoupling, so the package's ringing stays out of the average
vmeter vdd vdd_blocks 0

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

* Power-down asserted in a low phase, released at a set phase
vpd pd_source 0 pwl(0 0 {assert_time} 0 {assert_time+50p} {vdd} {release_time} {vdd} {release_time+50p} 0)
rpd pd_source pd 50

* Timing, gate drivers and core
xpulse clk pd trim0 trim1 trim2 trim3 up_shut dn_shut up_cmd dn_cmd open_r open_fb pre pre_b vdd_blocks 0 pulsegen
xcore up_cmd dn_cmd open_r open_fb up_shut dn_shut up_n dn win_r win_fb pre pre_b out tank half vdd_blocks vdd_blocks 0 sailclock_core
.ic v(tank)={vdd/2}

* Precharge to mid-rail through 100 kOhm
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

* A 5 ps step gives the first pulse within 0.1 ps of a 2 ps step, at every corner and phase
.tran 5p {release_time+10n}

* Average supply current over 20 ns of power-down with clk running
.param quiet_start='assert_time+10n'
.param quiet_end='quiet_start+20n'
.meas tran supply_avg avg i(vmeter) from=quiet_start to=quiet_end
.meas tran pd_current_ua param='1e6*supply_avg'

* State held in power-down
.meas tran out_pd find v(out) at=quiet_end
.meas tran win_r_pd find v(win_r) at=quiet_end
.meas tran win_fb_pd find v(win_fb) at=quiet_end
.meas tran pre_pd find v(pre) at=quiet_end
.meas tran clock_front_low min v(xpulse.clock_front_b) from=quiet_start to=quiet_end
.meas tran out_pd_pct param='100*out_pd/vdd'
.meas tran win_fb_pd_pct param='100*win_fb_pd/vdd'
.meas tran clock_front_low_pct param='100*clock_front_low/vdd'

* First output pulse after release
.meas tran first_rise when v(out)='vdd/2' rise=1 td=release_time
.meas tran first_pulse trig v(out) val='vdd/2' rise=1 td=release_time targ v(out) val='vdd/2' fall=1 td=release_time
.meas tran first_pulse_ps param='1e12*first_pulse'
.meas tran wake_ns param='1e9*(first_rise-release_time)'
.end
