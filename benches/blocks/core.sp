Core slew into the spine

.param code=8
.param period=2n
.param cycle=3

* Feed the supply through the package
vsource supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 0.5n
cdecouple vdd 0 100p

* Meter the core's supply and ground apart
vmeter_vdd vdd vdd_core 0
vmeter_vss vss_core 0 0

* Drive the clock at 500 MHz through 50 Ohm
vclock clock_source 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0 2n 0) r=0
rclock clock_source clk 50

* Set the trim code through 1 kOhm
vtrim0 trim0_source 0 {vdd*floor(code-2*floor(code/2))}
vtrim1 trim1_source 0 {vdd*floor(code/2-2*floor(code/4))}
vtrim2 trim2_source 0 {vdd*floor(code/4-2*floor(code/8))}
vtrim3 trim3_source 0 {vdd*floor(code/8-2*floor(code/16))}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

* Hold power-down low through 1 kOhm
vpd pd_source 0 0
rpd pd_source pd 1k

* Hold the precharge's mid-rail through 100 kOhm
vhalf half_source 0 {vdd/2}
rhalf half_source half 100k

* Read the pulse generator
* The configuration supplies only the core, so it comes from its own cell file.
.include $ROOT/cells/pulsegen.spice

* Drive the core's commands
xpulse clk pd trim0 trim1 trim2 trim3 up_shut dn_shut up_cmd dn_cmd open_r open_fb pre pre_b vdd 0 pulsegen

* Place the core and start its tank at mid-rail
xcore up_cmd dn_cmd open_r open_fb up_shut dn_shut up_n dn win_r win_fb pre pre_b out tank half vdd vdd_core vss_core sailclock_core
.ic v(tank)={vdd/2}

* Load the nets between blocks
* Out and tank get no wire load here, since the drawn core's extraction carries theirs.
* The pulse generator abuts the core's pre-driver edge, about 15 um of metal 1 to each input
cwire_up_cmd up_cmd 0 1.5f
cwire_dn_cmd dn_cmd 0 1.5f
cwire_open_r open_r 0 1.5f
cwire_open_fb open_fb 0 1.5f
cwire_up_shut up_shut 0 1.5f
cwire_dn_shut dn_shut 0 1.5f
cwire_pre pre 0 1.5f
cwire_pre_b pre_b 0 1.5f

* Meter the output into the spine
vmeter_out out spine0 0

* Load the output with the spine, four sections
rspine1 spine0 spine1 6.25
cspine1 spine1 0 0.3p
rspine2 spine1 spine2 6.25
cspine2 spine2 0 0.3p
rspine3 spine2 spine3 6.25
cspine3 spine3 0 0.3p
rspine4 spine3 far 6.25
cspine4 far 0 0.3p

.tran 1p 10n

* Time the edges of the fourth cycle
* Measure this early on purpose: the tank is still within 15 mV of mid-rail, where calibration holds it,
* and only over about 100 cycles does it drift to the fixed code's own balance.
.param start='cycle*period+0.5n'
.param start_fall='start+period/2'
.param half_vdd='vdd/2'
.meas tran slew_rise trig v(far) val='0.1*vdd' rise=1 td=start targ v(far) val='0.9*vdd' rise=1 td=start
.meas tran slew_fall trig v(far) val='0.9*vdd' fall=1 td=start_fall targ v(far) val='0.1*vdd' fall=1 td=start_fall
.meas tran high_time trig v(far) val=half_vdd rise=1 td=start targ v(far) val=half_vdd fall=1 td=start_fall

* Find the peak currents
* Take them over a period and a half, so that each output edge lies whole in the window at every corner's delay.
* Read the switch current as the tank's C dV/dt, since the tank has no terminal outside the core.
* Take its capacitance from the kit's MIM density on the 20 units of 22.2 um, so that it follows the cap corner.
* This leaves out the tank's wiring in the drawn core, about 5% more, so the figure reads a little low.
.param peak_stop='start+1.5*period'
.param tank_farad='20*sw_cap_mim_ca*(22.2+1e6*sw_cap_mim_dw)*(22.2+1e6*sw_cap_mim_dw)'
.meas tran vdd_top max i(vmeter_vdd) from=start to=peak_stop
.meas tran vdd_bottom min i(vmeter_vdd) from=start to=peak_stop
.meas tran vss_top max i(vmeter_vss) from=start to=peak_stop
.meas tran vss_bottom min i(vmeter_vss) from=start to=peak_stop
.meas tran out_top max i(vmeter_out) from=start to=peak_stop
.meas tran out_bottom min i(vmeter_out) from=start to=peak_stop
.meas tran tank_top max par('tank_farad*ddt(v(tank))') from=start to=peak_stop
.meas tran tank_bottom min par('tank_farad*ddt(v(tank))') from=start to=peak_stop

* Report in ps, percent and mA
.meas tran slew_rise_ps param='1e12*slew_rise'
.meas tran slew_fall_ps param='1e12*slew_fall'
.meas tran slew_ps param='max(slew_rise_ps, slew_fall_ps)'
.meas tran duty_pct param='100*high_time/period'
.meas tran peak_vdd_ma param='1e3*max(vdd_top, -vdd_bottom)'
.meas tran peak_vss_ma param='1e3*max(vss_top, -vss_bottom)'
.meas tran peak_out_ma param='1e3*max(out_top, -out_bottom)'
.meas tran peak_tank_ma param='1e3*max(tank_top, -tank_bottom)'
.end
