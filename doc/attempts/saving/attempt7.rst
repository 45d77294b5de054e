Saving, attempt 7: the pulse generator rebuilt on one line with a binary trim
==============================================================================

| Run | the macro bench's held-code transistor deck at tt_27C_1v80, run alone outside CI (``benches/macro/macro.py``'s ``calibrate_deck`` and ``sailclock.measure``): code 9 on the design that stands at a 5 and a 10 ps maximum step, and code 6 on the design with three always-on loads at 5 and 20 ps; and the clean CI run of 1a7dc64 at the other three corners |
| Netlist | schematic pulse generator, pre-driver and sense blocks, extracted core |
| Figure | -24.7% at tt_27C_1v80, code 9 (5 ps step); -23.7, -24.2 and -23.6% at ss_m40C_1v62, ss_100C_1v62 and ff_100C_1v98 (CI) |

The pulse generator of this issue: the running clock through the front NAND
and the gate NOR only, one line of nine stages from which every edge is
taken, the window closes from the gate drivers, and one trim stage with
binary-weighted loads. At code 9 the macro spent 6.54 pJ a cycle against
the reference's 5.24 pJ: pulse generator 0.37 pJ, pre-drivers 2.03 pJ, core
4.10 pJ, sense blocks 0.01 pJ. The release spent 7.01 pJ (-33.6%). With three
always-on loads at code 6 the figure was -24.6% at 5 ps and -24.3% at 20 ps.

The pre-drivers are now the large part of the gap to the bound: 2.03 pJ
against the 1.28 pJ that the bound allows the whole timing path. They are the
next issue's work (the drive half). The clean CI run of 1a7dc64 gave no
figure at tt_27C_1v80, where its macro bench ran past its time-out.
