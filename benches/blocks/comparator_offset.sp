Comparator offset bench

* ramp of the tank from -20 mV to +20 mV about mid-rail, 0.5 mV a strobe
.param span=20m period=160n first=100n steps=80
.param stop={first+(steps+1)*period}
.param slope={2*span/(stop)}

* supplies
vsupply vdd 0 {vdd}
vcomparator vdd_comparator 0 {vdd}

* tank stand-in through the filter, divider on the other input
vtank tank 0 pwl(0 {vdd/2-span} {stop} {vdd/2+span})
xfilter tank inp 0 filter
xdivider vmid vdd 0 divider

* 5 ns strobes every 160 ns through 50 Ohm
vclk clk_source 0 pulse(0 {vdd} {first} 50p 50p 4.95n {period})
rclk clk_source clk 50

xcomparator inp vmid clk out vdd_comparator 0 comparator
cload out 0 5f
.ic v(xcomparator.hold)=0 v(xcomparator.hold_b)={vdd}

.option method=gear
.tran 20p {stop}

* trip point from the strobe that first sets out
.meas tran trip_time when v(out)='vdd/2' rise=1
.meas tran trip_edge param='first+floor((trip_time-first)/period)*period'
.meas tran vmid_avg avg v(vmid) from=0 to={stop}
.meas tran offset_mv param='1e3*(vdd/2-span+slope*trip_edge-vmid_avg)'
.end
