Pulse generator energy, attempt 5: the trim stage hardened against mismatch
============================================================================

| Run | the macro bench's held-code transistor deck at tt_27C_1v80, code 6 (``energy_pulsegen_pj``), run alone outside CI |
| Netlist | schematic pulse generator and pre-driver, extracted core |
| Figure | 0.37 pJ a cycle at tt_27C_1v80, code 6; the design that stands |

Attempt 3's pulse generator with its trim stage changed so that the search's
range covers the falling window's spread from mismatch (doc/failures.rst,
"Falling window spread by mismatch in the trim stage"): four NMOS of 0.84 by
0.15 um in series in place of two minimum ones, loads of 0.42 by 0.36 um in
place of 0.4 um, and always-on loads to centre the range. The budget of 0.3 pJ
is missed by about 0.07 pJ. Attempt 3's 0.353 pJ was measured at code 8 by
``make energy``, this figure at code 6 by the macro bench; the split of this
design by sub-block follows from ``make energy``.
