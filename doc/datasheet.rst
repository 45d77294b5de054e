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
| vdd, vss  | supply    | 1.62 to 1.98 V                                            |
+-----------+-----------+-----------------------------------------------------------+

The search ``sailclock_cal`` (``rtl/sailclock_cal.sv``) has the ports cal_clk
(100 MHz), rst_n, start, pd, cmp_out, trim[3:0], cmp_clk and done. It resets to
code 8, runs SETTLE = 16 cal_clk cycles before each strobe, keeps its code through
power-down, and waits RECOVER = 128 cycles after pd falls before a new search.

Edge sequence
-------------

The pulse generator derives every edge from one delay line clocked by the gated
clock. On a rising edge the pull-down turns off, the low-threshold NMOS of the
gate opens for the rising window, and the pull-up turns on after it closes. On a
falling edge the pull-up turns off, the PMOS opens for the falling window, whose
start moves with the trim code, and the pull-down turns on after it closes.
Both buffer commands come from the same tap, so the duty cycle does not follow
the code.

Measured at typical with ``signoff sim signoff/sailclock.toml pulsegen --corner
tt_27C_1v80`` (code 8, schematic): rising window 98 ps, falling window 126 ps,
dead times 125, 20, 32 and 29 ps, and a clock-to-output latency of 1.1 ns. At ff_100C_1v98 the window-to-pull-up dead time is -23 ps, a short overlap while the output is still below the tank, and at ss_m40C_1v62 the rising window collapses (its gate reaches 29% of VDD).
The falling window grows with the code (65 ps at code 0, 105 ps at code 4, 126 ps
at code 8, 164 ps at code 15, same command with ``--at code=N``), but the window
gate does not reach the rail below about 80 ps.

Results
-------

From the macro bench, schematic:

+--------------------------+-------------+-------------+-------------+-------------+
| Figure                   | tt_27C_1v80 | ss_m40C_1v62| ss_100C_1v62| ff_100C_1v98|
+==========================+=============+=============+=============+=============+
| Energy a cycle, macro    | 13.5 pJ     | 10.9 pJ     | 11.1 pJ     | 17.0 pJ     |
+--------------------------+-------------+-------------+-------------+-------------+
| Energy a cycle, reference| 5.07 pJ     | 4.05 pJ     | 4.12 pJ     | 6.30 pJ     |
+--------------------------+-------------+-------------+-------------+-------------+
| Slew rise / fall         | 185 / 171 ps| 130 / 98 ps | 241 / 136 ps| 163 / 177 ps|
+--------------------------+-------------+-------------+-------------+-------------+
| Duty at the far end      | 51.6%       | 53.2%       | 51.7%       | 50.7%       |
+--------------------------+-------------+-------------+-------------+-------------+
| Trim code found          | 3           | 0           | 7           | 9           |
+--------------------------+-------------+-------------+-------------+-------------+
| Tank from mid-rail       | -6.1%       | +55.7%      | -20.9%      | -2.5%       |
+--------------------------+-------------+-------------+-------------+-------------+
| Power-down current       | 4.6 uA      | 3.8 uA      | 3.8 uA      | 5.8 uA      |
+--------------------------+-------------+-------------+-------------+-------------+
| Wake-up                  | 6.3 ns      | 6.9 ns      | 59.8 ns     | 4.1 ns      |
+--------------------------+-------------+-------------+-------------+-------------+

The power-down current is measured with clk_in and cal_clk running, the found
code held in four kit flip-flops and the search's clock gate on the macro
supply, averaged over 40 ns of a transient. The wake-up is released 300 ps
before a falling edge of clk_in.

.. image:: edges_tt.png

Two periods at typical after calibration (macro bench, tt_27C_1v80, code 3,
schematic): the spine's far end of the macro and of the reference, and the
tank, which falls on each rising edge and rises on each falling edge.

.. image:: tank_tt.png

The tank during the last search steps and the measured window (same run).
The plots are written by ``doc/plots.py`` from the run folder of the macro
bench.

Where the energy goes
---------------------

The charge-sharing step is small. In the pulse generator bench at typical
(``signoff sim signoff/sailclock.toml pulsegen --corner tt_27C_1v80``, code 8,
schematic) the output reaches 13.5% of VDD at the rising hand-over and falls to
78.4% at the falling one, so the recovered energy is roughly
0.14 to 0.22 x 1.2 pF x VDD^2, or 0.5 to 0.8 pJ a cycle. Against it the macro
switches, by an estimate from its device widths (not a measured figure), about
2 pF of gates a cycle beyond the reference: the 300 um pull-up (drawn at
L = 0.18 um to keep power-down leakage down), its three-stage pre-driver, the
gate's two windows with their wide NOR and NAND drivers, and the delay line.
The macro bench's totals (13.5 pJ against 5.07 pJ at typical) bear this out.
The saving row is therefore far from its limit. The feasibility sweep in
``doc/attempts/saving.rst`` reached the same conclusion with ideal-timed windows.

Known limits of this cut
------------------------

At ss, -40 C the rising window's gate does not swing far enough to open the
NMOS switch, so the tank charges towards VDD and the search ends at code 0. At
ss, 100 C the rising slew is 241 ps and the calibrated tank sits 21% of VDD
below mid-rail. These rows stand open in ``signoff/pending``.
