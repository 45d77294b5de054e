Divider bench

* supply through 1 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1

xdivider vmid vtap vdd 0 divider

.tran 1n 1u

* average over the last half
.meas tran vmid_avg avg v(vmid) from=500n to=1u
.meas tran tap_avg avg v(vtap) from=500n to=1u
.meas tran supply_avg avg par('v(supply)-v(vdd)') from=500n to=1u
.meas tran vmid_pct param='100*vmid_avg/vdd'
.meas tran tap_pct param='100*tap_avg/vdd'
.meas tran tap_above_pct param='100*(tap_avg-vmid_avg)/vdd'
.meas tran current_ua param='1e6*supply_avg'
.end
