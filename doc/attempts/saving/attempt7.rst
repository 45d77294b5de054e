Saving, attempt 7: the pulse generator rebuilt on one line with a binary trim
==============================================================================

| Run | the macro bench's held-code transistor deck at tt_27C_1v80, code 6, run alone outside CI (``benches/macro/macro.py``'s ``calibrate_deck`` and ``sailclock.measure``) at a 5 ps and a 20 ps maximum step |
| Netlist | schematic pulse generator, pre-driver and sense blocks, extracted core |
| Figure | -24.6% at tt_27C_1v80 (5 ps step; -24.3% at 20 ps) |

The pulse generator of this issue: the running clock through the front NAND
and the gate NOR only, one line of nine stages from which every edge is
taken, the window closes from the gate drivers, and one trim stage with
binary-weighted loads (three always-on loads at the time of this run, five in
the design that stands). The macro spent 6.53 pJ a cycle against the
reference's 5.24 pJ: pulse generator 0.37 pJ, pre-drivers 2.03 pJ, core
4.10 pJ, sense blocks 0.01 pJ. The release spent 7.01 pJ (-33.6%).

The pre-drivers are now the large part of the gap to the bound: 2.03 pJ
against the 1.28 pJ that the bound allows the whole timing path. They are the
next issue's work (the drive half). The clean CI run's figure for this design
is in the README and the page "Rows at four corners".
