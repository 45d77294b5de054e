Saving, attempt 10: a sooner rising close and the slew held at ss
=================================================================

| Run | ``signoff sim signoff/sailclock.toml macro --corner tt_27C_1v80`` and ``--corner ff_100C_1v98``, run alone outside CI; the slews at ss_100C_1v62 and ss_m40C_1v62 from the held-code deck of ``make drive`` with the tank held at mid-rail |
| Netlist | schematic pulse generator and sense blocks, extracted core with its pre-driver |
| Figure | -19.8% at tt_27C_1v80 (code 8) and -18.2% at ff_100C_1v98 (code 9); rising slew 191 ps at ss_100C_1v62 and 195 ps at ss_m40C_1v62 |

The rising window now closes sooner after the pull-up turns on: up_shut's
NMOS went from 0.42 to 1 um and the window driver's NMOS from 1.6 to 2.4 um,
which cut the charge pushed back into the tank. The window driver's PMOS is
1.45 um, the most that keeps the rising slew at both ss corners near 195 ps,
and the trim keeps its five always-on loads. At tt the macro spent 6.28 pJ a
cycle against the reference's 5.24 pJ: pulse generator 0.41 pJ, pre-driver
1.74 pJ, core 4.10 pJ (of which the out rail about 0.19 pJ), sense blocks
0.01 pJ. The tank gave 12.6% of the spine's charge on the rising edges. At
ff_100C_1v98 the macro spent 7.81 pJ against 6.61 pJ, with a tank share of
13.4% and 8.39 uA in power-down.

Against attempt 7 (6.54 pJ, -24.7%) the drive half saved 0.26 pJ a cycle.
The budget of the timing path's energy (architecture, section "Energy of the
timing path") adds to 5.81 pJ. The gap is spread over every line: the pulse
generator is 0.11 pJ over its 0.30 pJ, the pre-driver with the gates 0.18 pJ
over its 1.56 pJ, and the core 0.18 pJ over its 3.92 pJ, most of it the out
rail's 0.19 pJ against 0.10 pJ and a tank share that the slew at ss holds
near 13%.
