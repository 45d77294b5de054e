Design failures
===============

Each entry is a failure met while the macro was designed, with its cause and
the fix that was made.

Narrow windows died in the sweep's gate drivers
-----------------------------------------------

The first sweep passed a 100 ps window through a three-stage tapered chain to
the transmission gate, and the gate never turned on. A kit-sized stage takes 40
to 60 ps at typical, so a pulse of two stage delays is swallowed by the chain.
The sweep now drives each gate from one inverter, and the pulse generator forms
each window in the gate that drives the switch.

Gate drivers three times too large in the sweep
-----------------------------------------------

Attempts 1 and 2 of the saving row sized each final driver's NMOS at a quarter
of the driven NMOS width, which with its PMOS puts the driver's input at about
80% of its load. The driver energy was overstated and the gate edges were
sharper than a real taper gives. Attempt 3 sizes the whole input at a quarter of
the load.

Macro bench read only the first figure of each result line
----------------------------------------------------------

The bench's parser took one name and value from each ``RESULT`` line, so the
trim code bits after the first were missing and the bench stopped with a key
error. It now reads every pair on the line.

Comparator hysteresis from its hold latch
-----------------------------------------

A NAND hold latch tied straight to the StrongARM outputs loaded them
differently in each held state, and the first +2 mV decision after a -2 mV one
failed. Equal inverters now sit between the StrongARM and a NOR hold latch.

Kickback offset from unequal input capacitors
---------------------------------------------

With 1 pF on the filter output and 2 pF on vmid, the strobe's common-mode kick
moved the two inputs by different amounts, giving 1.9 mV of offset at typical
and a wrong +2 mV decision at ff. The filter capacitor is now 2 pF, equal to
the divider's, so the kick is common mode. The filter pole moves from 16 to
8 MHz.

Power-down leakage of the wide PMOS devices
-------------------------------------------

The first cut of the pulse generator and last stage drew 30 uA in power-down at
ff, 1.98 V, 100 C. A pfet_01v8 at L = 0.15 um leaks about 56 nA/um there with
its drain at the other rail, against 0.2 nA/um at L = 0.18 um, for 18% less
drive. Every PMOS of the pulse generator, pre-driver and last stage is now drawn
at L = 0.18 um, and the last stage's pull-up was widened to 300 um.

Falling window collapsed at low trim codes
------------------------------------------

In the first cut of the pulse generator the falling window was formed from
edges with different delay structures, so at ff its dead times went negative
and at ss, -40 C the window collapsed at code 8. The window edges and both
buffer commands now come from taps of one delay line. The window gate still
cannot swing a window much shorter than 80 ps, so codes 0 to 3 give no falling
window at typical (code 4 gives 34 ps, code 8 112 ps, code 15 152 ps, from
``signoff sim signoff/sailclock.toml pulsegen --corner tt_27C_1v80 --at code=N``,
schematic). This is open and listed in ``signoff/pending``.

Rising window collapses at ss, -40 C
------------------------------------

The window edges pass through buffers whose first stage is drawn with a long
channel (0.25 and 0.3 um) to set the windows at typical. Long and short channels
do not slow alike, so the rising window is 98 ps at typical, 151 ps at
ss, 100 C and zero at ss, -40 C, where its gate reaches only 29% of VDD
(``signoff sim signoff/sailclock.toml pulsegen --corner C``, schematic). The
tank then charges towards VDD and the search ends at code 0. Equal long channels
on both edges were tried and did not track either. The fix is open: the window
edges must come from short-channel stages of one structure, and the window gate
must swing within the window. It is listed in ``signoff/pending``.
