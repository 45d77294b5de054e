Comparator bench

.param offset=2m

* supplies, comparator on its own source
vsupply vdd 0 {vdd}
vcomparator vdd_comparator 0 {vdd}

* divider, whose tap is the comparator's reference
xdivider vmid vtap vdd 0 divider

* tank stand-in, +2 mV then -2 mV about the tap from 100 ns
* The tap is followed through a 1 us low-pass, so that a strobe's kick on it does not reach the stand-in.
btap_copy tap_copy 0 v='v(vtap)'
rtap_slow tap_copy tap_slow 1meg
ctap_slow tap_slow 0 1p
vstep step 0 pwl(0 {offset} 100n {offset} 100.05n {-offset})
btank tank 0 v='v(tap_slow)+v(step)'
xfilter tank inp 0 filter

* 5 ns strobes at 60 ns and 220 ns through 50 Ohm
vclk clk_source 0 pwl(0 0 60n 0 60.05n {vdd} 65n {vdd} 65.05n 0 220n 0 220.05n {vdd} 225n {vdd} 225.05n 0)
rclk clk_source clk 50

xcomparator inp vtap clk out vdd_comparator 0 comparator
cload out 0 5f

* start the hold latch at out = 0 so both decisions toggle it
.ic v(xcomparator.hold)=0 v(xcomparator.hold_b)={vdd}

.tran 10p 300n

* decisions
.meas tran out_pos find v(out) at=200n
.meas tran out_neg find v(out) at=299n
.meas tran decide_pos param='out_pos > vdd/2 ? 1 : 0'
.meas tran decide_neg param='out_neg < vdd/2 ? 1 : 0'
.meas tran decisions param='decide_pos+decide_neg'

* clk to decision, defined in every mismatch sample
.meas tran decision_time trig v(clk) val='vdd/2' rise=1 targ par('v(xcomparator.set)+v(xcomparator.reset)') val='vdd/2' rise=1
.meas tran delay_ns param='1e9*decision_time'

* clk to out at the first toggle, only when the decisions differ
.meas tran clk_to_out trig v(clk) val='vdd/2' rise=1 targ v(out) val='vdd/2' cross=1

* idle current with clk low
.meas tran idle_avg avg i(vcomparator) from=150n to=215n
.meas tran idle_ua param='-1e6*idle_avg'

* kickback on the tap, vmid and inp during the first strobe
.meas tran tap_before find v(vtap) at=59n
.meas tran tap_low min v(vtap) from=60n to=70n
.meas tran tap_high max v(vtap) from=60n to=70n
.meas tran kick_mv param='1e3*max(tap_before-tap_low, tap_high-tap_before)'
.meas tran vmid_before find v(vmid) at=59n
.meas tran vmid_low min v(vmid) from=60n to=70n
.meas tran vmid_high max v(vmid) from=60n to=70n
.meas tran kick_vmid_mv param='1e3*max(vmid_before-vmid_low, vmid_high-vmid_before)'
.meas tran inp_before find v(inp) at=59n
.meas tran inp_low min v(inp) from=60n to=70n
.meas tran inp_high max v(inp) from=60n to=70n
.meas tran kick_inp_mv param='1e3*max(inp_before-inp_low, inp_high-inp_before)'
.end
