Comparator offset bench

* Ramp and strobes
* The tank ramps 1.5% of VDD either side of the centre, the tap's design level here, 0.25 mV a strobe.
* The strobes come every 20 ns, not at the search's shortest interval of 280 ns, because 217 strobes at
* 280 ns take 9 times as long (about 3 minutes a run), and at tt_27C_1v80 the trip moved by only 0.46 mV
* (0.03% of VDD) between the two intervals, the shorter one reading higher.
.param span='0.015*vdd' step=0.25m period=20n first=20n
.param centre='0.50625*vdd'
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
xdivider vmid vtap vdd 0 divider
xfilter tank inp 0 filter
xcomparator inp vtap clk out vdd 0 comparator
cwire_vmid vmid 0 10f
cwire_tap vtap 0 10f
cwire_sense inp 0 10f
cload out 0 5f

* Input against the quiet tap, held from each strobe's start
* Measurement aid only: the probes load no net. The tap is held 1 ns before the first strobe, so the
* trip includes whatever the kicks leave on the tap, and each difference is held as the strobe
* source starts to rise.
btap tap_copy 0 v='v(vtap)'
vquiet quiet_gate 0 pwl(0 0 {first-1n} 0 {first-1n+50p} {vdd})
squiet tap_copy tap_quiet 0 quiet_gate sample
cquiet tap_quiet 0 1p
bdifference difference 0 v='v(inp)-v(tap_quiet)'
shold difference held 0 strobe_source sample
chold held 0 1p
shold_tap tap_copy tap_held 0 strobe_source sample
chold_tap tap_held 0 1p
.model sample sw vt=-0.1 vh=0 ron=1 roff=1e15

.tran 50p {stop}

* First strobe that decides high
* The first strobe sets out low, so the rise counted after it is the trip.
.meas tran trip_time when v(out)='vdd/2' rise=1 td='first+period'
.meas tran held_trip find v(held) when v(out)='vdd/2' rise=1 td='first+period'

* Tap's shift from its quiet level at the trip, left by the kicks
.meas tran tap_quiet find v(tap_quiet) at='first+period/2'
.meas tran tap_trip find v(tap_held) when v(out)='vdd/2' rise=1 td='first+period'
.meas tran tap_shift_mv param='1e3*(tap_trip-tap_quiet)'

* Offset, half a step below the first high decision
.meas tran offset_mv param='1e3*(held_trip-step/2)'
.meas tran offset_pct param='100*(held_trip-step/2)/vdd'
.end
