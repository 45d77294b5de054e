Saving, attempt 4: every edge from one delay line
=================================================

| Run | ``signoff sim signoff/sailclock.toml macro --corner tt_27C_1v80`` |
| Netlist | schematic |
| Figure | -29% at tt against the least-energy reference |

The macro as built for the issue on edge timing: last stage 146 um at
L = 0.16 um and 47 um, switch 13 um (NMOS, LVT) and 26 um (PMOS, L = 0.16 um),
every edge a tap of one delay line, gate drivers at a fan-out of 3 to 4.5.
Command ``signoff sim signoff/sailclock.toml macro --corner tt_27C_1v80``,
schematic, on the macro bench with its search (code 4).

| Macro | 6.65 pJ a cycle: pulse generator 0.70, pre-drivers and switch gate drivers 1.96, core 3.95, sense blocks 0.01 |
| Slew | 155 ps rising, 135 ps falling |
| Reference of least energy at that slew (``make reference``, P/N 3.8, taper 5) | 5.15 pJ |
| Saving | -29% against that reference (the run itself printed -31.3% against the earlier P/N 2.2 reference's 5.07 pJ) |

The bound at this slew is about +4% (note: Ideal-timing bound of the saving).
The gap is the timing logic and the gate drivers: the bound spends 1.28 pJ on
every gate and its drivers and nothing on the pulse generator, against 2.66 pJ
here. The pulse generator's 0.70 pJ is more than twice its 0.3 pJ budget, and
its synchroniser and front gate are clocked every cycle.
