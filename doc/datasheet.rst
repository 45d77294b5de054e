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
which runs ``benches/macro/macro.py`` on the schematic netlists with estimated
wire loads. No layout has been drawn, so no figure is extracted.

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

Measured with ``signoff sim signoff/sailclock.toml pulsegen --corner NAME --at
code=N`` (schematic, pull-up 156 um):

+------------------------------------+-------------+-------------+-------------+-------------+
| Figure                             | tt_27C_1v80 | ss_m40C_1v62| ss_100C_1v62| ff_100C_1v98|
+====================================+=============+=============+=============+=============+
| Rising: gap, lead, overlap (ps)    | 148, 58, 144| 260, 79, 264| 207, 78, 212| 94, 54, 88  |
+------------------------------------+-------------+-------------+-------------+-------------+
| Falling lead at code 0, 8, 15 (ps) | 24, 96, 153 | none, 152,  | 16, 126, 216| 21, 68, 111 |
|                                    |             | 237         |             |             |
+------------------------------------+-------------+-------------+-------------+-------------+
| Falling overlap at code 8 (ps)     | 128         | 198         | 200         | 95          |
+------------------------------------+-------------+-------------+-------------+-------------+
| Falling gap at code 15 (ps)        | 123         | 193         | 194         | 91          |
+------------------------------------+-------------+-------------+-------------+-------------+
| Slew rise / fall at code 8 (ps)    | 143 / 137   | 191 / 160   | 176 / 181   | 125 / 135   |
+------------------------------------+-------------+-------------+-------------+-------------+
| Duty at code 8                     | 51%         | 52%         | 50%         | 50%         |
+------------------------------------+-------------+-------------+-------------+-------------+

The gap is the time from the opposing half's turn-off to the switch's opening,
the lead from the switch's opening to the last stage's turn-on, and the overlap
from that turn-on to the switch's close, each at the gates' mid-rail. The
falling window's lead grows with the code. At ss_m40C_1v62 code 0 gives no
window, which stands open in ``signoff/pending``.

Results
-------

From ``signoff run signoff/sailclock.toml`` in a clean run of ``.ci/run`` (macro
bench, schematic):

+--------------------------------+-------------+-------------+-------------+-------------+
| Figure                         | tt_27C_1v80 | ss_m40C_1v62| ss_100C_1v62| ff_100C_1v98|
+================================+=============+=============+=============+=============+
| Energy a cycle, macro          | 6.63 pJ     | 5.16 pJ     | 5.39 pJ     | 8.23 pJ     |
+--------------------------------+-------------+-------------+-------------+-------------+
| of which pulse generator       | 0.69 pJ     | 0.52 pJ     | 0.56 pJ     | 0.89 pJ     |
+--------------------------------+-------------+-------------+-------------+-------------+
| of which pre-drivers           | 2.00 pJ     | 1.52 pJ     | 1.61 pJ     | 2.59 pJ     |
+--------------------------------+-------------+-------------+-------------+-------------+
| of which core                  | 3.91 pJ     | 3.09 pJ     | 3.19 pJ     | 4.69 pJ     |
+--------------------------------+-------------+-------------+-------------+-------------+
| of which sense blocks          | 0.01 pJ     | 0.01 pJ     | 0.01 pJ     | 0.02 pJ     |
+--------------------------------+-------------+-------------+-------------+-------------+
| Slew rise / fall               | 147 / 138 ps| 194 / 174 ps| 181 / 180 ps| 129 / 136 ps|
+--------------------------------+-------------+-------------+-------------+-------------+
| Duty at the far end            | 50.7%       | 51.9%       | 48.7%       | 50.1%       |
+--------------------------------+-------------+-------------+-------------+-------------+
| Trim code found                | 6           | 12          | 5           | 4           |
+--------------------------------+-------------+-------------+-------------+-------------+
| Tank from mid-rail             | +0.2%       | +0.4%       | -0.6%       | -0.9%       |
+--------------------------------+-------------+-------------+-------------+-------------+
| Charge pushed back a cycle     | 50 fC       | 27 fC       | 37 fC       | 30 fC       |
+--------------------------------+-------------+-------------+-------------+-------------+
| Overshoot at the far end       | 67 mV       | 48 mV       | 59 mV       | 73 mV       |
+--------------------------------+-------------+-------------+-------------+-------------+
| Power-down current             | 4.4 uA      | 3.7 uA      | 3.6 uA      | 7.0 uA      |
+--------------------------------+-------------+-------------+-------------+-------------+
| Wake-up                        | 6.2 ns      | 6.6 ns      | 6.6 ns      | 4.0 ns      |
+--------------------------------+-------------+-------------+-------------+-------------+

The power-down current is measured with clk_in and cal_clk running, the found
code held in four kit flip-flops, and the search's clock gate on the macro
supply. The wake-up is released 300 ps before a falling edge of clk_in.

.. image:: edges_tt.png

Two periods at typical after calibration (``signoff sim signoff/sailclock.toml
macro --corner tt_27C_1v80``, code 4, schematic, an earlier run with the
pull-up at 146 um and the measurement 70 ns after the search): the spine's far end of the macro and of the reference, and
the tank, which falls on each rising edge and rises on each falling edge. The
far end's rise of about 65 mV above VDD before each falling edge is the
overshoot line of the results table.

.. image:: tank_tt.png

The tank during the last search steps and the measured window (same run).
The plots are written by ``doc/plots.py`` from the run folder of the macro
bench.

Where the energy goes
---------------------

Each block group has its own supply pin, and the macro bench integrates each
pin's current times the supply over the 20 measured cycles. At typical the
core (last stage, switch junctions and the load) spends 3.91 pJ a cycle, close
to the 3.77 pJ that the bound gives for the load and the last stage. The gates
and their drivers spend 2.00 pJ against the bound's 1.28 pJ, and the pulse
generator 0.69 pJ against nothing in the bound. The reference of least energy
at the macro's 147 ps worse edge (P/N 3.8, taper 5, ``make reference``) spends
5.24 pJ, so the macro's saving at typical is about -26.5%. With ideal timing the bound at this slew
is about +4% (note: Ideal-timing bound of the saving).

Known limits of this cut
------------------------

The saving row is out of reach by analysis and stands unmet. The pulse
generator spends more than twice its 0.3 pJ budget. The precharge is weak at
ss, -40 C (362 kOhm), and the start-up bench, the scaled search waits and the
power-down budget lines are not built yet. Each stands in ``signoff/pending``.
