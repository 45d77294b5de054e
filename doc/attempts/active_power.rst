Active power row: recorded attempts
===================================

The row asks for at most 4.5 mW at typical.

Attempt 1
---------

The committed first cut, run by the macro bench (``signoff run
signoff/sailclock.toml``, tt_27C_1v80, schematic): 6.77 mW, 13.5 pJ a cycle.
The pull-up was widened to 300 um at L = 0.18 um for the power-down row, and
the pre-driver and the windows' NOR and NAND drivers were widened for the slew
row, so the gate load grew with both fixes.

Attempt 2
---------

The cut with every edge from one delay line, the pull-up at 146 um and
L = 0.16 um, and fan-out 3 to 4.5 gate drivers (``signoff sim
signoff/sailclock.toml macro --corner tt_27C_1v80``, schematic): 3.33 mW,
6.65 pJ a cycle. The row is met.
