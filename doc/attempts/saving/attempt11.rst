Saving, attempt 11: the rising window's PMOS at minimum length
==============================================================

| Run | ``make drive`` (``benches/sweep/drive.py --corner tt_27C_1v80 --release``), code 9; the slews at ss_100C_1v62 and ss_m40C_1v62 from the same deck with the tank held at mid-rail, before the trim loads were shortened; the codes from ``signoff sim signoff/sailclock.toml model`` at four corners |
| Netlist | schematic pulse generator and sense blocks, extracted core with its pre-driver |
| Figure | 6.26 pJ a cycle at tt against the reference's 5.24 pJ (-19.4%); tank share 13.2%; rising slew 194 ps at ss_100C_1v62 and 197 ps at ss_m40C_1v62 |

Attempt 10's window driver, 1.45 um at L = 0.18 um, left ss_m40C_1v62
balanced at code 1, because the long PMOS weakened more at -40 C than the
line. At L = 0.15 um a 1.15 um PMOS gives the same slew at the ss corners
and keeps the four corners' codes within four of each other. The trim loads
went to L = 0.345 um and six always-on loads to hold the tank step within its
row at both ss corners.

At tt the macro spent 6.26 pJ a cycle: pulse generator 0.41 pJ, pre-driver
1.74 pJ, core 4.07 pJ, sense blocks 0.01 pJ. The gap to the budget's 5.81 pJ
is 0.45 pJ, spread as in attempt 10. The clean CI run of this version gives
the figures at four corners in the page of rows.
