Pulse generator energy, attempt 5: the trim stage hardened against mismatch
============================================================================

| Run | the macro bench's held-code transistor deck at tt_27C_1v80, code 6 (``energy_pulsegen_pj``), run alone outside CI |
| Netlist | schematic pulse generator and pre-driver, extracted core |
| Figure | 0.37 pJ a cycle at tt_27C_1v80, code 6 (0.373 pJ at code 8, ``make energy``); the design that stands |

Attempt 3's pulse generator with its trim stage changed so that the search's
range covers the falling window's spread from mismatch (doc/failures.rst,
"Falling window spread by mismatch in the trim stage"): four NMOS of 0.84 by
0.15 um in series in place of two minimum ones, loads of 0.42 by 0.36 um in
place of 0.4 um, and always-on loads to centre the range. The budget of 0.3 pJ
is missed by about 0.07 pJ. Attempt 3's 0.353 pJ was measured at code 8 by
``make energy``, this figure at code 6 by the macro bench; ``make energy`` gives this
design 0.373 pJ at code 8: front gate 0.049 pJ, delay line 0.105, trim 0.074
and the four command NANDs with the gate drivers' inputs that they charge
0.145 (attempt 3: 0.040, 0.105, 0.064 and 0.145). The trim stage and the
front gate, whose output now drives the four-high stack, took the 0.02 pJ.
