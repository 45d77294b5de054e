Precharge bench

.param offset=0.2

* supply and divider
vsupply vdd 0 {vdd}
xdivider vmid vtap vdd 0 divider

* Switch current measured where mid-rail enters the core
vsense vmid_core vmid 0

* pre asserted at 100 ns through 50 Ohm
vpre pre_source 0 pwl(0 0 100n 0 100.05n {vdd})
rpre pre_source pre 50
vpre_b pre_b_source 0 pwl(0 {vdd} 100n {vdd} 100.05n 0)
rpre_b pre_b_source pre_b 50

* Core with its last stage and window switches held off by their commands, tank 0.2 V above mid-rail
vcommand command_source 0 {vdd}
rcommand command_source command 50
xcore command command command command up_shut dn_shut up_n dn win_r win_fb pre pre_b out tank vmid_core vdd vdd 0 sailclock_core
cload out 0 1.2p
.ic v(tank)={vdd/2+offset}

.tran 0.1n 40u

* off leakage before pre rises
.meas tran leak_avg avg i(vsense) from=20n to=90n
.meas tran leak_na param='1e9*abs(leak_avg)'

* on resistance just after pre rises
.meas tran tank_on find v(tank) at=105n
.meas tran vmid_on find v(vmid_core) at=105n
.meas tran current_on find i(vsense) at=105n
.meas tran ron_kohm param='1e-3*(tank_on-vmid_on)/current_on'

* settling of the tank through the divider
.meas tran settle_time when v(tank)='vdd/2+offset/2.718' fall=1
.meas tran tau_ns param='1e9*(settle_time-100n)'
.meas tran error_mv find par('1e3*(v(tank)-vdd/2)') at=40u
.end
