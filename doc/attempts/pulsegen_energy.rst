Pulse generator energy: recorded attempts
=========================================

The issue on edge timing sets the pulse generator and delay line at most 0.3 pJ
a cycle at typical. Figures come from ``make energy``
(``benches/sweep/pulsegen_energy.py``, tt_27C_1v80, code 8, schematic), which
meters each sub-block of the pulse generator on the pulse generator bench.

Attempt 1
---------

The committed design: 0.70 pJ a cycle. The delay line takes 0.25 pJ, the
commands with the gate drivers' inputs they charge 0.24 pJ, the trim chain
0.09 pJ, the front gate 0.08 pJ and the clock gate 0.05 pJ. The macro bench's
energy_pulsegen_pj agrees (0.70 pJ).

Attempt 2
---------

The pull-up's command NAND at 1.5 um and its gate driver at a fan-out of 4.5
(attempt 6 of the saving): 0.655 pJ. The rising slew at ss_m40C_1v62 went to
207 ps, so the variant was not kept.

Only two attempts are recorded, so the item stays open in ``signoff/pending``.
A line of ten stages that toggles twice a cycle and commands that charge about
37 fF of gate driver input already come to about 0.4 pJ, so the budget needs a
different partition of the timing logic, not resizing.
