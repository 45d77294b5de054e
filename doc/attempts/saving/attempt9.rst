Saving, attempt 9: a stronger rising-window driver
==================================================

| Run | held-code deck of ``make drive`` (``benches/sweep/drive.py``), run from a working copy before the script was committed: tt_27C_1v80, code 9, tank let go at 25.25 ns; ss_100C_1v62 and ss_m40C_1v62 with the tank held at mid-rail |
| Netlist | schematic pulse generator and sense blocks, extracted core with its pre-driver |
| Figure | 6.42 pJ a cycle at tt (-22.5%); rising slew 203.3 ps at ss_100C_1v62 and 204.3 ps at ss_m40C_1v62, over the slew row |

The rising window's PMOS went from 1.2 to 1.6 um and the pull-up's turn-on
NMOS from 13 to 15 um. The window opened 25 ps earlier at tt and the tank's
share rose to 9.6%, but the longer tank phase slowed the far end's rising
edge past 200 ps at both ss corners. The wider turn-on NMOS did not move the
pull-up's gate, whose fall is set by the stage before it. The design was not
taken.
