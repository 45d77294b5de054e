Trim codes live at every corner: recorded attempts
==================================================

The rows pulsegen_swing and pulsegen_window ask for a falling window at codes 0,
7, 8 and 15 at every corner, with the switch gate swinging at least 90% of VDD.
The search must also end within codes 2 to 13. Every attempt was run with
``signoff sim signoff/sailclock.toml pulsegen --corner NAME --at code=N`` on the
schematic netlist of the pulse generator as it stood at that step. Only the
last of these netlists is committed. The balance code is where the bench's tank
charge a cycle at mid-rail (tank_charge_fc) crosses zero.

Attempt 1
---------

Trim chain from tap 4 with a restoring inverter after the four starved stages,
falling window closed at tap 10. At tt codes 0 to 8 gave no falling window (the
gate swung 49% of VDD at code 8), because the command pulse from the trimmed
start to the close was shorter than the gate driver could pass.

Attempt 2
---------

Trim chain from tap 3, window closed at tap 10, halves of the last stage off at
tap 2, starved stages with strong devices of 6 and 3 um and a 26 um falling
switch. Every code gave a full swing at all four corners (at least 106%), but
the tank balanced at code 0 at tt and ss_100C_1v62, 1.3 at ff_100C_1v98 and 7.5
at ss_m40C_1v62, outside codes 2 to 13.

Attempt 3
---------

As attempt 2 with the falling switch at 22 um and the trim's steps raised by
half. The balance moved to codes 7.5, 8.2, 6.6 and 12.8 (tt, ff_100C_1v98,
ss_100C_1v62, ss_m40C_1v62), and every code swings at least 106% at tt,
ss_100C_1v62 and ff_100C_1v98. At ss_m40C_1v62 code 0 swings 4% of VDD, and at
the range crossings at 1.62 V it swings 4 to 7% (page on the range crossings).
This is the committed design.

Analysis
--------

At ss, -40 C the PMOS switch is weakest, so the tank needs the earliest start
there, while the starved stages are slowest there, so code 0 starts latest.
Keeping code 0 open at 1.62 V needs a smaller trim range, which pushes the
ss_m40C_1v62 balance past code 13. The rows stay open with their best figure.
