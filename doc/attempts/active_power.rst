Active power row: recorded attempts
===================================

The row asks for at most 4.5 mW at typical.

Attempt 1
---------

The committed cut, run by the macro bench (``signoff run
signoff/sailclock.toml``, tt_27C_1v80, schematic): 6.77 mW, 13.5 pJ a cycle.
The pull-up was widened to 300 um at L = 0.18 um for the power-down row, and
the pre-driver and the windows' NOR and NAND drivers were widened for the slew
row, so the gate load grew with both fixes. No attempt has yet been made to
reduce it: it waits for the window-tracking rework, which changes the same
drivers.
