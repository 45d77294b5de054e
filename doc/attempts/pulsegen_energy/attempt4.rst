Pulse generator energy, attempt 4: lighter line and pull-up driver
==================================================================

| Run | harness run of the pulse generator bench with the supplies split (``build/lead/h``, not committed), codes 0, 8 and 15 at four corners |
| Netlist | schematic pulse generator and pre-driver, extracted core |
| Figure | 0.342 pJ at tt_27C_1v80, code 8; not kept |

Attempt 3 with the PMOS of line stages 2 to 7 at 0.64 um instead of 0.84 um
and the pull-up driver's first stage at 8 um instead of 10 um. The energy
fell by 0.011 pJ, and the rising slew at ss_m40C_1v62 rose from 195 to 202 ps,
over the slew row's 200 ps. The variant was not kept.
