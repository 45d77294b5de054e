Saving, attempt 8: the pre-driver drawn in the core with a taper of about 4
==========================================================================

| Run | held-code deck of ``make drive`` (``benches/sweep/drive.py``), run from a working copy before the script was committed: tt_27C_1v80, code 9, tank let go at 25.25 ns; ss_100C_1v62 and ss_m40C_1v62 with the tank held at mid-rail |
| Netlist | schematic pulse generator and sense blocks, extracted core with its pre-driver |
| Figure | 6.46 pJ a cycle at tt against the reference's 5.24 pJ (-23.3%); rising slew 193.5 ps at ss_100C_1v62 and 197.7 ps at ss_m40C_1v62 |

The whole pre-driver moved into the drawn core, on its own supply pin, and
the gate nets lost their 25 fF estimates. The chains were tapered at about
4, with L = 0.18 um kept for the PMOS that are off in power-down. The
pre-drivers then spent 1.73 pJ, the core 4.28 pJ and the pulse generator
0.42 pJ. The 1.44 pJ that the same pre-driver spent on the schematic core
grew by 0.29 pJ with the extracted straps and drains of the chains.

The smaller window drivers cut the tank's share of the spine's charge from
13.4% (the previous design on the schematic core) to 8.0%, so the load drew
more from the supply and most of the pre-driver's gain was lost. With the
first sizes the tank balanced near code 2 at tt on the schematic core. Four
more always-on trim loads (nine in all, the design of this attempt) centred
tt at code 9 but left ss_m40C_1v62 near code 5 and ff_100C_1v98 near code 12,
so the trim went back to five loads and the balance was moved by the rising
window instead (attempt 10).
