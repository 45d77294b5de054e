Pulse generator energy, attempt 1: the release's line of ten stages
===================================================================

| Run | ``make energy`` (``benches/sweep/pulsegen_energy.py``, tt_27C_1v80, code 8) |
| Netlist | schematic pulse generator and pre-driver, extracted core |
| Figure | 0.70 pJ a cycle against the budget of 0.30 pJ |

The pulse generator of commit 2563e42. The delay line takes 0.25 pJ, the
commands with the gate drivers' inputs they charge 0.24 pJ, the trim chain
0.09 pJ, the front gate 0.08 pJ and the clock gate 0.05 pJ. The macro bench's
energy_pulsegen_pj agrees (0.70 pJ). Every PMOS was drawn at L = 0.18 um, the
synchroniser and the latch gate were clocked on every cycle, and four starved
trim stages toggled on both edges.
