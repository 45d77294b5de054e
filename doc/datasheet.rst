sailclock datasheet
===================

sailclock drives a 500 MHz clock spine of 1 pF of sinks and 0.2 pF of wire on
SKY130. On each output edge a transmission gate first ties the spine to a 20 pF
tank held near VDD/2, and the last buffer stage then finishes the edge from the
hand-over level. The falling edge returns charge to the tank that the rising
edge drew from it. A 4-bit trim of the falling window sets the tank's balance,
and a successive-approximation search against a StrongARM comparator chooses
the code.

Every figure here names its run. "Macro bench" means
``signoff run signoff/sailclock.toml`` (or ``make typ`` for the typical corner),
which runs ``benches/macro/macro.py`` with the drawn core as Magic extracts it
(capacitance only) and the other blocks as schematics with estimated wire loads
between them. Figures marked schematic come from the runs before the core was
drawn.

Pins
----

+-----------+-----------+-----------------------------------------------------------+
| Pin       | Direction | Function                                                  |
+===========+===========+===========================================================+
| clk_in    | in        | 500 MHz clock                                             |
+-----------+-----------+-----------------------------------------------------------+
| clk_out   | out       | spine driver output                                       |
+-----------+-----------+-----------------------------------------------------------+
| pd        | in        | power-down, asynchronous, high to power down              |
+-----------+-----------+-----------------------------------------------------------+
| trim0..3  | in        | falling-window trim, code 15 is the longest window        |
+-----------+-----------+-----------------------------------------------------------+
| cmp_clk   | in        | comparator strobe from the search, low when idle          |
+-----------+-----------+-----------------------------------------------------------+
| cmp_out   | out       | 1 when the filtered tank is above vmid                    |
+-----------+-----------+-----------------------------------------------------------+
| vdd_pulse,| supply    | 1.62 to 1.98 V, one pin for each block group (pulse       |
| vdd_pre,  |           | generator, pre-drivers, core, sense blocks) so that the   |
| vdd_core, |           | bench can measure each group's energy; tie them together  |
| vdd_sense |           | in use                                                    |
+-----------+-----------+-----------------------------------------------------------+
| vss       | supply    | ground                                                    |
+-----------+-----------+-----------------------------------------------------------+

The search ``sailclock_cal`` (``rtl/sailclock_cal.sv``) has the ports cal_clk
(100 MHz), rst_n, start, pd, cmp_out, trim[3:0], cmp_clk and done. It resets to
code 8, waits 32, 26, 20 and 13 cal_clk cycles before the strobes of its four bits
(SETTLE = 32 scaled by 1, 0.8, 0.6 and 0.4), keeps its code through
power-down, and waits RECOVER = 150 cycles after pd falls before a new search.

Edge sequence
-------------

Every edge comes from one delay line of ten minimum-length stages, clocked by
the gated clock. Even taps rise on the rising edge of clk_in.

+-------------------------------+-----------------------+-----------------------+
| Event                         | Rising output         | Falling output        |
+===============================+=======================+=======================+
| Opposing half of the last     | tap 2                 | tap 2                 |
| stage turns off               |                       |                       |
+-------------------------------+-----------------------+-----------------------+
| Switch opens                  | tap 7                 | tap 3 through four    |
|                               |                       | starved trim stages   |
+-------------------------------+-----------------------+-----------------------+
| Last stage turns on           | tap 8                 | tap 8                 |
+-------------------------------+-----------------------+-----------------------+
| Switch closes                 | tap 10                | tap 10                |
+-------------------------------+-----------------------+-----------------------+

Each command is a small NAND or NOR in the pulse generator and reaches its gate
through two inverters in ``driver_pre``. The last stage's turn-on and the
window's close take the same number of stages, so the overlap between them
scales with the line. Both halves of the last stage turn on from tap 8, so the
duty cycle does not follow the code.

Measured by the pulse generator bench in ``signoff run
signoff/sailclock.toml`` (clean run of ``.ci/run``, extracted core):

+------------------------------------+-------------+-------------+-------------+-------------+
| Figure                             | tt_27C_1v80 | ss_m40C_1v62| ss_100C_1v62| ff_100C_1v98|
+====================================+=============+=============+=============+=============+
| Rising: gap, lead, overlap (ps)    | 149, 57, 143| 263, 77, 262| 209, 77, 211| 94, 54, 88  |
+------------------------------------+-------------+-------------+-------------+-------------+
| Falling lead at code 0, 8, 15 (ps) | 25, 98, 154 | none, 154,  | 17, 127, 218| 22, 69, 111 |
|                                    |             | 239         |             |             |
+------------------------------------+-------------+-------------+-------------+-------------+
| Falling overlap at code 8 (ps)     | 130         | 200         | 201         | 95          |
+------------------------------------+-------------+-------------+-------------+-------------+
| Falling gap at code 15 (ps)        | 121         | 190         | 192         | 91          |
+------------------------------------+-------------+-------------+-------------+-------------+
| Slew rise / fall at code 8 (ps)    | 146 / 141   | 195 / 167   | 181 / 188   | 127 / 139   |
+------------------------------------+-------------+-------------+-------------+-------------+
| Duty at code 8                     | 51%         | 52%         | 50%         | 50%         |
+------------------------------------+-------------+-------------+-------------+-------------+

On the schematic core the same figures were within 5 ps of these, and the
slews 3 to 7 ps faster.

The gap is the time from the opposing half's turn-off to the switch's opening,
the lead from the switch's opening to the last stage's turn-on, and the overlap
from that turn-on to the switch's close, each at the gates' mid-rail. The
falling window's lead grows with the code. At ss_m40C_1v62 code 0 gives no
window, which stands open in ``signoff/pending``.

Results
-------

From ``signoff run signoff/sailclock.toml`` in a clean run of ``.ci/run``
(macro bench, extracted core):

+--------------------------------+-------------+-------------+-------------+-------------+
| Figure                         | tt_27C_1v80 | ss_m40C_1v62| ss_100C_1v62| ff_100C_1v98|
+================================+=============+=============+=============+=============+
| Energy a cycle, macro          | 7.01 pJ     | 5.44 pJ     | 5.65 pJ     | 8.64 pJ     |
+--------------------------------+-------------+-------------+-------------+-------------+
| of which pulse generator       | 0.70 pJ     | 0.53 pJ     | 0.57 pJ     | 0.91 pJ     |
+--------------------------------+-------------+-------------+-------------+-------------+
| of which pre-drivers           | 2.12 pJ     | 1.61 pJ     | 1.70 pJ     | 2.74 pJ     |
+--------------------------------+-------------+-------------+-------------+-------------+
| of which core                  | 4.14 pJ     | 3.27 pJ     | 3.34 pJ     | 4.95 pJ     |
+--------------------------------+-------------+-------------+-------------+-------------+
| of which sense blocks          | 0.01 pJ     | 0.01 pJ     | 0.01 pJ     | 0.02 pJ     |
+--------------------------------+-------------+-------------+-------------+-------------+
| Energy a cycle, reference      | 5.24 pJ     | 4.18 pJ     | 4.26 pJ     | 6.61 pJ     |
+--------------------------------+-------------+-------------+-------------+-------------+
| Slew rise / fall               | 147 / 139 ps| 195 / 173 ps| 181 / 186 ps| 128 / 139 ps|
+--------------------------------+-------------+-------------+-------------+-------------+
| Duty at the far end            | 51.0%       | 52.3%       | 49.8%       | 50.3%       |
+--------------------------------+-------------+-------------+-------------+-------------+
| Trim code found                | 7           | 12          | 7           | 8           |
+--------------------------------+-------------+-------------+-------------+-------------+
| Tank from mid-rail             | -2.5%       | -0.4%       | +0.7%       | -2.1%       |
+--------------------------------+-------------+-------------+-------------+-------------+
| Tank capacitance with wiring   | 20.97 pF    | 23.46 pF    | 23.46 pF    | 18.62 pF    |
+--------------------------------+-------------+-------------+-------------+-------------+
| Charge pushed back a cycle     | 58 fC       | 43 fC       | 32 fC       | 22 fC       |
+--------------------------------+-------------+-------------+-------------+-------------+
| Overshoot at the far end       | 69 mV       | 47 mV       | 55 mV       | 84 mV       |
+--------------------------------+-------------+-------------+-------------+-------------+
| Wake-up, three release phases  | 4.8, 6.2,   | 5.2, 6.5,   | 5.2, 6.5,   | 4.6, 4.0,   |
|                                | 5.4 ns      | 5.8 ns      | 5.8 ns      | 5.2 ns      |
+--------------------------------+-------------+-------------+-------------+-------------+
| Tank time constant             | 78 ns       | 92 ns       | 69 ns       | 56 ns       |
+--------------------------------+-------------+-------------+-------------+-------------+

The wake-up deck starts from the calibrated tank and the found code, holds pd
for 100 ns with clk_in and cal_clk running, and releases it 100 ps after a rise
of clk_in, 300 ps before its fall, and 500 ps into its low phase. Wake-up ends
at the first output edge from which 20 cycles meet the slew limit with the tank
within 10% of VDD of mid-rail. The time constant is fitted on a step of 3% of
VDD above the calibrated level at the found code. On the schematic core the
step gave 52, 53, 65 and 51 ns, and a step from mid-rail at the same code, run
by hand on the same deck, gave 67 ns at tt, 75 ns at ss_m40C_1v62 and 91 ns at
ss_100C_1v62. The search's waits were set from those figures. The tank
capacitance is read from a copy of the core, with its switches off, whose tank
is ramped at the end of the record.

Power-down budget
-----------------

The wake-up deck measures each block group's supply pin over 40 ns of
power-down:

+--------------------------------+-------------+-------------+-------------+-------------+
| Group                          | tt_27C_1v80 | ss_m40C_1v62| ss_100C_1v62| ff_100C_1v98|
+================================+=============+=============+=============+=============+
| Sense blocks (divider)         | 3.75 uA     | 3.04 uA     | 2.78 uA     | 4.52 uA     |
+--------------------------------+-------------+-------------+-------------+-------------+
| Core (last stage, switch)      | 0.00 uA     | 0.00 uA     | 0.01 uA     | 1.57 uA     |
+--------------------------------+-------------+-------------+-------------+-------------+
| Pre-drivers                    | 0.00 uA     | 0.00 uA     | 0.00 uA     | 0.02 uA     |
+--------------------------------+-------------+-------------+-------------+-------------+
| Pulse generator                | 0.10 uA     | 0.08 uA     | 0.09 uA     | 0.17 uA     |
+--------------------------------+-------------+-------------+-------------+-------------+
| Bench logic (retained code,    | 0.41 uA     | 0.36 uA     | 0.37 uA     | 0.51 uA     |
| search clock gate, buffers)    |             |             |             |             |
+--------------------------------+-------------+-------------+-------------+-------------+
| Total                          | 4.26 uA     | 3.49 uA     | 3.26 uA     | 6.79 uA     |
+--------------------------------+-------------+-------------+-------------+-------------+

The pull-up's length of 0.16 um holds the core's leakage to 1.6 uA at
ff_100C_1v98, where the limit of 10 uA applies.

Start-up
--------

From power-on, hold pd high for 18 us. The start-up bench ramps the supply from
0 V in 1 us with pd held, and the precharge brings the tank to mid-rail through
the divider. The tank is within 10% of VDD of mid-rail after 5.6 us at tt,
6.6 us at ss_m40C_1v62, 7.0 us at ss_100C_1v62 and 4.7 us at ff_100C_1v98
(``signoff run``, startup bench, extracted core; 0.1 to 0.2 us later than on
the schematic core, which carried no wiring on the tank). On the schematic core
the tank was within 1% after at most 16.0 us. After the release the search waits
RECOVER cycles before its first strobe, and the tank moves by less than 0.02%
of VDD over the first bit's wait (same run). clk_in
is held low in that bench until the release.

.. image:: edges_tt.png

Two periods at typical after calibration (``signoff run``, clean run of
``.ci/run``, macro bench, tt_27C_1v80, code 7, extracted core): the spine's far end
of the macro and of the reference, and the tank, which falls on each rising
edge and rises on each falling edge. The far end's rise above VDD before each
falling edge is the overshoot line of the results table.

.. image:: tank_tt.png

The tank during the last two bits of the search and up to the measured window
(same run). The least significant bit is decided 130 ns after the one before,
and the measurement starts 280 ns after done.
The plots are written by ``doc/plots.py`` from the run folder of the macro
bench.

Where the energy goes
---------------------

Each block group has its own supply pin, and the macro bench integrates each
pin's current times the supply over the 20 measured cycles. At typical the
core (last stage, switch junctions, its wiring and the load) spends 4.14 pJ a
cycle against the 3.77 pJ that the bound gives for the load and the last
stage. The gates and their drivers spend 2.12 pJ against the bound's 1.28 pJ,
and the pulse generator 0.70 pJ against nothing in the bound (macro bench,
extracted core). Of the pulse generator's energy, the delay line takes
0.25 pJ, the commands (with the gate drivers' inputs they charge) 0.24 pJ, the
trim chain 0.09 pJ and the front gate and clock gate 0.12 pJ (``make energy``,
tt_27C_1v80, code 8, schematic core). The reference of least energy at the
macro's 147 ps worse edge (P/N 3.8, taper 5, ``make reference``) spends 5.24 pJ, so the macro's saving at typical is
-33.6%. With ideal timing the bound at this slew is about +4% (note:
Ideal-timing bound of the saving). The drawn core's wiring added about
0.30 pJ a cycle at typical against the schematic's wire estimates.

Layout
------

.. image:: core_layout.png

The drawn core, ``sailclock_core``, holds the last stage, the transmission gate,
the tank and the precharge switches in 164.6 by 156.6 um (25,782 um2, the area
figure of ``signoff run signoff/core.toml``). The tank
is 20 units of 22.2 um cap_mim_m3_1 in a 5 by 4 array inside a ring of 22
dummy units, whose top plates are tied to the bottom plate. The bottom plates
are one metal-3 sheet on vss, and the units' top plates are one metal-4 sheet.
The transistors sit above the middle of the array:

.. image:: core_layout_detail.png

The pull-up (30 fingers of 5.2 um) stands in the well above the output rail and
the pull-down (10 fingers of 4.7 um) hangs below it. Each device's strips
alternate between drain and source, so every inner strip is shared by two
fingers. The drains join a metal-2 band over the half of each finger next to
the output rail, and the sources a band over the outer half. Gate bars close
both ends of the fingers and are joined by a metal-1 strap on the left. The
switch halves stand to the right of the last stage on the same output rail,
with their tank side on metal 3 under the tank bus, which runs on metal 4
straight down into the units' sheet. The precharge switches stand beside the
bus.

+------------+--------+---------------------------------------------------+
| Port       | Metal  | Place                                             |
+============+========+===================================================+
| up_n, dn   | 1      | gate straps left of the pull-up and pull-down     |
+------------+--------+---------------------------------------------------+
| win_fb,    | 1      | gate straps left of the switch's pfet and nfet    |
| win_r      |        |                                                   |
+------------+--------+---------------------------------------------------+
| pre_b, pre | 1      | gate bars of the precharge pfet and nfet          |
+------------+--------+---------------------------------------------------+
| out        | 3      | left end of the output rail                       |
+------------+--------+---------------------------------------------------+
| tank       | 4      | tank bus over the switch                          |
+------------+--------+---------------------------------------------------+
| vmid       | 1      | stub right of the precharge switches              |
+------------+--------+---------------------------------------------------+
| vdd        | 3      | rail over the pull-up's sources and the well tap  |
+------------+--------+---------------------------------------------------+
| vss        | 3      | rail over the pull-down's sources and the         |
|            |        | substrate tap, joined to the bottom-plate sheet   |
+------------+--------+---------------------------------------------------+

The rails are sized for the peak currents of the core bench
(``signoff run signoff/core.toml``, extracted core, ff_100C_1v98):

+----------------+--------+-------+------------+
| Rail           | Metal  | Width | Peak       |
+================+========+=======+============+
| out            | 3      | 5.8 um| 23 mA      |
+----------------+--------+-------+------------+
| vdd            | 3      | 3.7 um| 27 mA      |
+----------------+--------+-------+------------+
| vss            | 3      | 5.7 um| 20 mA      |
+----------------+--------+-------+------------+
| tank bus       | 4      | 5.9 um| 5 mA       |
+----------------+--------+-------+------------+

``make layout`` draws the core (``layout/core.py``), runs ``signoff run
signoff/core.toml`` and writes the two pictures (``layout/picture.py``). That
run checks the kit's KLayout rules and Magic's full rules (no errors), matches
the layout against ``cells/core.spice`` with netgen, and runs the core bench
(``benches/blocks/core.sp``), which drives the extracted core from the pulse
generator and pre-driver into the spine at code 8:

+-----------------------+-------------+-------------+-------------+-------------+
| Core bench            | tt_27C_1v80 | ss_m40C_1v62| ss_100C_1v62| ff_100C_1v98|
+=======================+=============+=============+=============+=============+
| Slew rise / fall      | 146 / 141 ps| 195 / 167 ps| 181 / 188 ps| 127 / 139 ps|
+-----------------------+-------------+-------------+-------------+-------------+
| Duty at the far end   | 50.8%       | 52.4%       | 49.6%       | 50.3%       |
+-----------------------+-------------+-------------+-------------+-------------+

Known limits of this cut
------------------------

The saving row is out of reach by analysis and stands unmet. The pulse
generator spends more than twice its 0.3 pJ budget, and code 0 gives no
falling window at 1.62 V and -40 C. Each stands in ``signoff/pending``.
