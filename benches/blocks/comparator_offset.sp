Comparator offset bench

* Ramp and strobes
* The tank ramps 1.5% of VDD either side of the centre, mid-rail here, 0.25 mV a strobe.
.param span='0.015*vdd' step=0.25m period=20n first=20n
.param centre='vdd/2'
.param strobes='ceil(2*span/step)+1'
.param stop='first+strobes*period'

* Supply through package
vsource supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 0.5n
cdecouple vdd 0 100p

* Tank stand-in through 10 Ohm
vtank tank_source 0 pwl(0 {centre-span} {first} {centre-span} {stop} {centre-span+step*strobes})
rtank tank_source tank 10
xtank tank 0 sky130_fd_pr__cap_mim_m3_1 w=99 l=99

* Strobe as the search gives it, 10 ns high, through 50 Ohm
vstrobe strobe_source 0 pulse(0 {vdd} {first} 50p 50p 10n {period})
rstrobe strobe_source clk 50

* Sense path of the macro
xdivider vmid vdd 0 divider
xfilter tank inp 0 filter
xcomparator inp vmid clk out vdd 0 comparator
cwire_vmid vmid 0 10f
cwire_sense inp 0 10f
cload out 0 5f

* Input difference held from each strobe's start
* Measurement aid only: the probe loads no net, and its switch opens as the strobe source starts to rise.
bdifference difference 0 v='v(inp)-v(vmid)'
shold difference held 0 strobe_source sample
chold held 0 1p
.model sample sw vt=-0.1 vh=0 ron=1 roff=1e15

.tran 50p {stop}

* First strobe that decides high
* The first strobe sets out low, so the rise counted after it is the trip.
.meas tran trip_time when v(out)='vdd/2' rise=1 td='first+period'
.meas tran held_trip find v(held) when v(out)='vdd/2' rise=1 td='first+period'

* Offset, half a step below the first high decision
.meas tran offset_mv param='1e3*(held_trip-step/2)'
.meas tran offset_pct param='100*(held_trip-step/2)/vdd'
.end
