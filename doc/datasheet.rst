sailclock datasheet
===================

sailclock drives a 500 MHz clock spine of 1 pF of sinks and 0.2 pF of wire on
SKY130. The figures hold for 0.2 pF and 25 Ohm of wire in four RC sections with
the sinks spread along them, read at the far end. On each output edge a
transmission gate first ties the spine to a 20 pF tank held near VDD/2, and the
last buffer stage then finishes the edge from the hand-over level. The falling
edge returns charge to the tank that the rising edge drew from it. A 4-bit trim
of the falling window sets the tank's balance, and a successive-approximation
search against a StrongARM comparator chooses the code.

Every figure here names its run. The pulse generator, its trim and the search
were rebuilt after the release; the sections "Modes" and "Edge sequence" give
the figures of this version, each with its run. "This CI run" is ``.ci/run`` on
a clean clone of commit 1a7dc64, which did not finish green: its macro bench at
tt_27C_1v80 ran past its time-out (``signoff/pending``, ci-time). "The clean CI
run" is the release's, on a clean clone of commit 6c922b1; figures from it
describe the release's pulse generator and are marked so where they stand.
Both run ``signoff run signoff/sailclock.toml``.
Its macro bench (``benches/macro/macro.py``, or ``make typ`` for the typical
corner) and model bench (``benches/model/model.py``) simulate the drawn core as
Magic extracts it (capacitance only) and the other blocks as schematics with
estimated wire loads between them. Model figures come from the behavioural
model with block figures that its bench characterises at the same corner.
Figures marked schematic come from the runs before the core was drawn. The
page "Rows at four corners" (``doc/rows.rst``) lists every row of the
specification and of the project at the four corners from the same run.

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
| cmp_out   | out       | 1 when the filtered tank is above the divider's tap, half |
|           |           | a trim step above vmid                                    |
+-----------+-----------+-----------------------------------------------------------+
| vdd_pulse,| supply    | 1.62 to 1.98 V, one pin for each block group (pulse       |
| vdd_pre,  |           | generator, pre-drivers, core, sense blocks) so that the   |
| vdd_core, |           | bench can measure each group's energy; tie them together  |
| vdd_sense |           | in use                                                    |
+-----------+-----------+-----------------------------------------------------------+
| vss       | supply    | ground                                                    |
+-----------+-----------+-----------------------------------------------------------+

The search ``sailclock_cal`` (``rtl/sailclock_cal.sv``) is synthesisable
SystemVerilog on kit cells:

+-----------+-----------+-----------------------------------------------------------+
| Pin       | Direction | Function                                                  |
+===========+===========+===========================================================+
| cal_clk   | in        | 100 MHz search clock                                      |
+-----------+-----------+-----------------------------------------------------------+
| rst_n     | in        | asynchronous reset, low sets code 8 (1000)                |
+-----------+-----------+-----------------------------------------------------------+
| start     | in        | a rising edge while pd is low starts one search; sampled  |
|           |           | by cal_clk with no synchroniser, so drive it from the     |
|           |           | cal_clk domain                                            |
+-----------+-----------+-----------------------------------------------------------+
| pd        | in        | the macro's power-down; aborts a search and keeps the code|
+-----------+-----------+-----------------------------------------------------------+
| cmp_out   | in        | the comparator's decision                                 |
+-----------+-----------+-----------------------------------------------------------+
| trim[3:0] | out       | to trim3..trim0; the trial code during a search           |
+-----------+-----------+-----------------------------------------------------------+
| cmp_clk   | out       | one cal_clk period high for each strobe                   |
+-----------+-----------+-----------------------------------------------------------+
| done      | out       | high once a search has finished, low during one           |
+-----------+-----------+-----------------------------------------------------------+

Modes
-----

+-------------+------+-------------------------------+-----------------+-------------------------------+
| Mode        | pd   | Search                        | clk_out         | Tank                          |
+=============+======+===============================+=================+===============================+
| Power-on    | high | rst_n low, code 8             | low             | charged from 0 V to vmid by   |
|             |      |                               |                 | the precharge                 |
+-------------+------+-------------------------------+-----------------+-------------------------------+
| Calibration | low  | one search, 2.3 us            | follows clk_in  | follows each trial code       |
+-------------+------+-------------------------------+-----------------+-------------------------------+
| Active      | low  | idle, code held, clocks gated | follows clk_in  | balanced near mid-rail by the |
|             |      |                               |                 | code                          |
+-------------+------+-------------------------------+-----------------+-------------------------------+
| Power-down  | high | idle, code held, every        | held low        | tied to vmid by the precharge |
|             |      | register's clock stopped      |                 |                               |
+-------------+------+-------------------------------+-----------------+-------------------------------+

Run a search after power-on and after any change of the supply or the
temperature. No bench of this version measures how far the balance moves with
the supply, nor with temperature except at ss, 1.62 V, where the untrimmed tank
at code 8 moves by up to 0.087% of VDD per C (mismatch sample of seed 2, +13.3%
at -40 C to +1.1% at 100 C; model bench, the clean ``.ci/run`` of 2c29baa).
Runs made to review this paragraph, of the whole macro on transistors with the
extracted core, found it faster with fast transistors at 1.98 V near -40 C,
where a move of 20 C took a calibrated tank outside the 4% band. The search
waits RECOVER = 300 cycles of cal_clk after pd falls before it starts, because the
precharge pulls vmid towards the tank in power-down and vmid recovers through
the divider: its 125 kOhm Thevenin resistance into the 4 pF of vmid and its tap
gives about 500 ns (computed from the divider's values), and 3 us is six of
those. A start during that count waits for its end, and a start while pd is
high is not seen. Note that rst_n clears the count, so after a reset that comes
within 300 cycles of pd falling you must wait out the rest of the count before
you start a search.

For each bit from the most significant one, the search sets the trial bit,
waits, strobes the comparator once and keeps the bit, or clears it when the
filtered tank is above the comparator's reference. The waits are 70, 60, 49
and 39 cycles of cal_clk (SETTLE = 70, then 0.85, 0.7 and 0.55 of it), so that
a step of 2^bit LSB settles to 0.1 LSB behind the filter with the slowest tank
time constant measured, 152.6 ns at ss_m40C_1v62 (macro bench's step deck in
the clean CI run of 1a7dc64; the measured deck of the clean CI run of d9f7d55
gave 148.2 ns and a need of SETTLE = 68, see Results). A search therefore
takes 2.3 us.

The search rounds. The comparator reads a tap of the divider 0.625% of VDD
above vmid, half of a trim step, with its own 2 pF against the strobe's
kickback, so the search ends at the code whose tank lies nearest to mid-rail,
within half a step plus the comparator's offset. A second comparison at the
code above the result could not round, because that code was strobed when its
bit was cleared.

Edge sequence
-------------

Every edge of the sequence comes from one structure: the front gate's output
``clock_front_b``, the gate NOR behind it and a line of nine minimum-length
stages. Even taps rise on the rising edge of clk_in.

+-------------------------------+-----------------------------+-----------------------------+
| Event                         | Rising output               | Falling output              |
+===============================+=============================+=============================+
| Opposing half of the last     | tap 1                       | tap 0                       |
| stage turns off               |                             |                             |
+-------------------------------+-----------------------------+-----------------------------+
| Switch opens                  | tap 8                       | clock_front_b through the   |
|                               |                             | trim stage                  |
+-------------------------------+-----------------------------+-----------------------------+
| Last stage turns on           | tap 8, one driver stage     | tap 9                       |
|                               | after the switch            |                             |
+-------------------------------+-----------------------------+-----------------------------+
| Switch closes                 | two stages after the        | two stages after the        |
|                               | pull-up's turn-on           | pull-down's turn-on         |
+-------------------------------+-----------------------------+-----------------------------+

The gates at the output of ``driver_pre`` over one period of clk_in (up_n and
win_fb are active low):

::

    tap      0 1            8                 0 1           8 9
    clk_in   /--------------------------------\________________________________
    dn       ----\______________________________________________/--------------
    win_r    _______________/-----------\______________________________________
    up_n     -------------------\___________________/--------------------------
    win_fb   ----------------------------------------------\___________/-------
    clk_out  ___________________/-------------------------------\______________

Each command is a NAND in the pulse generator. The pull-up turns on through a
NAND from tap 8 and two inverters, the pull-down through a NAND from tap 9 and
three inverters, so that the two turn-ons pass the same kind of gate and the
duty stays within 48.2 to 50.5% at every code and four corners. The rising window opens from
tap 8 through one inverter, one stage ahead of the pull-up. Each window closes
on a node of the gate driver that turns its half on (``up_shut`` after the
pull-up driver's first stage, ``dn_shut`` after the pull-down driver's second),
so that the close follows the turn-on by two stages at every corner by
construction.

The trim stage discharges its node through four NMOS of 0.84 by 0.15 um in
series, loaded by one, two, four and eight equal loads (0.42 by 0.36 um) whose
channels form only while their bit is low, and five loads that are always on.
Each bit's loads take their charge from a local buffer scaled with their
number. The stack has four times the area of two minimum devices at their
strength, which halves the falling window's spread from mismatch. Each code adds the same delay, so
the weights are 1:2:4:8 at every corner, and code 15 opens the falling window
earliest. The page "Trim table" (``doc/trim.rst``) gives the window at every
code at the four corners and the four range crossings.

The range was sized from 30 mismatch samples of the model bench at
tt_27C_1v80 and at ss_m40C_1v62, run once outside CI (``signoff sim
signoff/sailclock.toml model --corner tt_27C_1v80,ss_m40C_1v62 --samples 30``,
schematic blocks, extracted core; the page "Trim range against mismatch").
The searches found codes 7 to 13 at tt_27C_1v80 (mean 9.8, deviation 1.9
codes) and 0 to 15 at ss_m40C_1v62 (mean 9.2, deviation 3.3 codes), where one
sample ended at each end code. Every one of the 60 samples left the tank
within 1.14% of VDD of mid-rail. With three always-on loads, five of the 30
samples at ss_m40C_1v62 had ended at code 0 (worst tank +3.2%), and two more
loads centred the range.

Measured by the pulse generator bench (``make trim``, schematic pulse
generator and pre-driver, extracted core):

+--------------------------------------+---------------+---------------+---------------+---------------+
| Figure                               | tt_27C_1v80   | ss_m40C_1v62  | ss_100C_1v62  | ff_100C_1v98  |
+======================================+===============+===============+===============+===============+
| Rising: gap, lead, overlap (ps)      | 102, 69, 181  | 171, 81, 285  | 163, 102, 267 | 73, 64, 132   |
+--------------------------------------+---------------+---------------+---------------+---------------+
| Falling window at code 0, 8, 15 (ps) | 198, 263, 320 | 376, 438, 506 | 287, 373, 457 | 131, 189, 238 |
+--------------------------------------+---------------+---------------+---------------+---------------+
| Falling lead at code 0, 8, 15 (ps)   | 39, 97, 153   | 124, 183, 250 | 56, 134, 217  | 14, 63, 109   |
+--------------------------------------+---------------+---------------+---------------+---------------+
| Falling overlap at code 8 (ps)       | 165           | 255           | 238           | 126           |
+--------------------------------------+---------------+---------------+---------------+---------------+
| Falling gap at code 15 (ps)          | 97            | 136           | 171           | 78            |
+--------------------------------------+---------------+---------------+---------------+---------------+
| Window step, least and most (ps)     | 8.1, 8.4      | 6.7, 10.3     | 10.2, 12.7    | 6.9, 7.7      |
+--------------------------------------+---------------+---------------+---------------+---------------+
| Slew rise / fall at code 8 (ps)      | 151 / 130     | 195 / 151     | 189 / 175     | 135 / 131     |
+--------------------------------------+---------------+---------------+---------------+---------------+
| Duty over codes 0 to 15              | 49.4 to 50.0% | 50.2 to 50.5% | 48.2 to 49.2% | 49.2 to 49.7% |
+--------------------------------------+---------------+---------------+---------------+---------------+

The gap is the time from the opposing half's turn-off to the switch's opening,
the lead from the switch's opening to the last stage's turn-on, and the overlap
from that turn-on to the switch's close, each at the gates' mid-rail. The
falling window's lead grows with the code, and at code 0 the window opens
just before the pull-down turns on. The falling slew grows with the code,
to 204 ps at code 15 at ss_100C_1v62, where the share alone carries the
output past 90%. At code 0, ss_m40C_1v62, the trimmed start crosses mid-rail
762 ps after the falling edge of clk_in, 238 ps before the next edge. The
page "Trim table" adds the four range crossings, where every code is live and
the window grows with the code as well.

Results
-------

From the clean ``.ci/run`` of commit 4a44a12 (``signoff run
signoff/sailclock.toml``, macro bench, extracted core with its pre-driver). At
tt_27C_1v80 the search ran on transistors and found code 10, the model's; at
the other corners the deck held the model's code. The power-down deck runs at
ff_100C_1v98 only, and a dash marks a figure that this run did not make. The
out rail's energy is its extracted capacitance (68.6 fF) charged through the
part of each rising edge that the tank does not give.

+----------------------------------+------------------+------------------+------------------+------------------+
| Figure                           | tt_27C_1v80      | ss_m40C_1v62     | ss_100C_1v62     | ff_100C_1v98     |
+==================================+==================+==================+==================+==================+
| Energy a cycle, macro            | 6.25 pJ          | 5.00 pJ          | 5.02 pJ          | 7.84 pJ          |
+----------------------------------+------------------+------------------+------------------+------------------+
| of which pulse generator         | 0.41 pJ          | 0.32 pJ          | 0.33 pJ          | 0.53 pJ          |
+----------------------------------+------------------+------------------+------------------+------------------+
| of which pre-driver              | 1.74 pJ          | 1.31 pJ          | 1.39 pJ          | 2.31 pJ          |
+----------------------------------+------------------+------------------+------------------+------------------+
| of which core                    | 4.06 pJ          | 3.34 pJ          | 3.27 pJ          | 4.95 pJ          |
+----------------------------------+------------------+------------------+------------------+------------------+
| of it the out rail               | 0.19 pJ          | 0.16 pJ          | 0.16 pJ          | 0.23 pJ          |
+----------------------------------+------------------+------------------+------------------+------------------+
| of which sense blocks            | 0.01 pJ          | 0.01 pJ          | 0.01 pJ          | 0.02 pJ          |
+----------------------------------+------------------+------------------+------------------+------------------+
| Energy a cycle, reference        | 5.24 pJ          | 4.18 pJ          | 4.26 pJ          | 6.61 pJ          |
+----------------------------------+------------------+------------------+------------------+------------------+
| Saving                           | -19.2%           | -19.7%           | -17.9%           | -18.6%           |
+----------------------------------+------------------+------------------+------------------+------------------+
| Tank's share of the charge       | 13.4%            | 10.9%            | 12.9%            | 12.7%            |
+----------------------------------+------------------+------------------+------------------+------------------+
| Slew rise / fall                 | 152 / 140 ps     | 197 / 161 ps     | 194 / 187 ps     | 133 / 139 ps     |
+----------------------------------+------------------+------------------+------------------+------------------+
| Duty at the far end              | 50.1%            | 51.3%            | 49.2%            | 49.9%            |
+----------------------------------+------------------+------------------+------------------+------------------+
| Trim code                        | 10 (searched)    | 6                | 10               | 9                |
+----------------------------------+------------------+------------------+------------------+------------------+
| Tank from mid-rail               | +0.11%           | +0.12%           | +0.10%           | -0.73%           |
+----------------------------------+------------------+------------------+------------------+------------------+
| Tank capacitance with wiring     | 20.95 pF         | 23.44 pF         | 23.44 pF         | 18.60 pF         |
+----------------------------------+------------------+------------------+------------------+------------------+
| Charge pushed back a cycle       | 32 fC            | 33 fC            | 34 fC            | 32 fC            |
+----------------------------------+------------------+------------------+------------------+------------------+
| Overshoot at the far end         | 68 mV            | 48 mV            | 56 mV            | 82 mV            |
+----------------------------------+------------------+------------------+------------------+------------------+
| Wake-up, three release phases    | 2.7, 4.1, 3.3 ns | 3.1, 4.5, 3.7 ns | 3.1, 4.5, 3.7 ns | 2.5, 3.9, 3.1 ns |
+----------------------------------+------------------+------------------+------------------+------------------+
| Power-down current               | -                | -                | -                | 8.47 uA          |
+----------------------------------+------------------+------------------+------------------+------------------+
| Tank time constant               | 91.4 ns          | 130.6 ns         | 97.9 ns          | 67.1 ns          |
+----------------------------------+------------------+------------------+------------------+------------------+
| SETTLE needed (bench ran 70)     | 43               | 61               | 47               | 32               |
+----------------------------------+------------------+------------------+------------------+------------------+
| Active power                     | 3.12 mW          | 2.50 mW          | 2.51 mW          | 3.92 mW          |
+----------------------------------+------------------+------------------+------------------+------------------+
| Model's saving less transistors  | -0.26 pp         | -0.11 pp         | -0.23 pp         | -0.10 pp         |
+----------------------------------+------------------+------------------+------------------+------------------+

In that run the reference, sized for the previous design's 147.2 ps, was 3.1%
faster than the macro's 152.1 ps worse edge at tt, past the slew_match row's
3%. The reference was then sized again for 152.1 ps (``python3
benches/reference/size.py --slew-ps 152.1``, page "Reference sweep"): it
spends 5.18 pJ a cycle and its worse edge is 152.0 ps in the macro bench's
reference deck at tt, run alone, so the saving at tt is -20.5% against the
macro's 6.25 pJ of the same CI run. The other corners' reference figures above
are those of the previous reference.

The wake-up deck starts from the calibrated tank and the found code, holds pd
for 100 ns with clk_in and cal_clk running, and releases it 100 ps after a rise
of clk_in, 300 ps before its fall, and 500 ps into its low phase. Wake-up ends
at the first output edge from which 20 cycles meet the slew limit with the tank
within 10% of VDD of mid-rail. The time constant comes from the measured deck:
the code is loaded, a bench switch holds the tank 3% of VDD above the model's
balance for ten more cycles, the fit of the per-period means starts three
filter time constants after the release, on a 5 ps step, and the last 20 cycles
of the same 825 ns record are the measured window.
The window starts 756 ns after the release, 5.1 time constants at
ss_m40C_1v62 and more at the other corners (same run). The tank capacitance is read from a copy of the core in a deck of its own,
with its switches off and its tank on a ramp.

Power-down budget
-----------------

A deck of its own holds the macro in power-down with clk_in and cal_clk
running, and the code held in the stock flow's gate-level netlist of the
search, started as after a finished search. It measures each block group's
supply pin over 40 ns, 30 ns after pd rises (macro bench, the release's clean CI run;
this CI run's totals are in Results):

+----------------------------------+--------------+--------------+--------------+--------------+
| Figure                           | tt_27C_1v80  | ss_m40C_1v62 | ss_100C_1v62 | ff_100C_1v98 |
+==================================+==============+==============+==============+==============+
| Sense blocks (divider)           | 3.76 uA      | 3.05 uA      | 2.90 uA      | 4.47 uA      |
+----------------------------------+--------------+--------------+--------------+--------------+
| Core (last stage, switch)        | 0.00 uA      | 0.00 uA      | 0.01 uA      | 1.57 uA      |
+----------------------------------+--------------+--------------+--------------+--------------+
| Pre-drivers                      | 0.00 uA      | 0.00 uA      | 0.00 uA      | 0.02 uA      |
+----------------------------------+--------------+--------------+--------------+--------------+
| Pulse generator                  | 0.06 uA      | 0.04 uA      | 0.05 uA      | 0.11 uA      |
+----------------------------------+--------------+--------------+--------------+--------------+
| Search (gate-level netlist) and  | 1.33 uA      | 1.18 uA      | 1.22 uA      | 1.75 uA      |
| bench buffers                    |              |              |              |              |
+----------------------------------+--------------+--------------+--------------+--------------+
| Total                            | 5.15 uA      | 4.27 uA      | 4.19 uA      | 7.92 uA      |
+----------------------------------+--------------+--------------+--------------+--------------+

The pull-up's length of 0.16 um holds the core's leakage to 1.6 uA at
ff_100C_1v98, where the limit of 10 uA applies. In power-down only the
search's two clock gates see cal_clk, and the search with the bench's two
buffers draws 1.2 to 1.8 uA.

Start-up
--------

From power-on, hold pd high for 18 us. The start-up bench ramps the supply from
0 V in 1 us with pd held, and the precharge brings the tank to mid-rail through
the divider. The tank is within 10% of VDD of mid-rail after 5.98 us at tt,
7.09 us at ss_m40C_1v62, 7.55 us at ss_100C_1v62 and 4.97 us at ff_100C_1v98
(``signoff run``, startup bench, extracted core, the clean CI run of d9f7d55,
whose record ends eight cycles after the search's first strobe). After the
release the search waits RECOVER cycles before its first strobe, and the tank
moves by -0.012 to +0.001% of VDD over the first bit's wait at tt and the two
ss corners, and by +0.196% at ff_100C_1v98, where the deck's 1 ns step scatters
a one-period mean (same run, and the failure "Start-up drift read from one period"). clk_in
is held low in that bench until the release.

.. image:: edges_tt.png

Two periods at typical in the measured window (``signoff run``, the clean
``.ci/run`` of 4a44a12, macro bench, tt_27C_1v80, code 10, extracted core with
its pre-driver): the spine's far end of the macro and of the reference, and the
tank, which falls on each rising edge and rises on each falling edge. The
reference drawn is the one of that run, sized for 147.2 ps. The far end's rise
above VDD before each falling edge is the overshoot line of the results table.

.. image:: tank_tt.png

The tank in the held-code deck of the same run: a bench switch holds it 3% of
VDD above the model's balance until 25.25 ns, and it then settles with the
time constant of the results table. The dotted line marks the start of the
measured window.
The plots are written by ``doc/plots.py`` from the run folder of the macro
bench.

Where the energy goes
---------------------

Each block group has its own supply pin, and the macro bench integrates each
pin's current times the supply over the 20 measured cycles. At typical (the run
of Results, code 10) the core (last stage, switch junctions, its wiring and the
load) spends 4.06 pJ a cycle against the 3.77 pJ that the bound gives for the
load and the last stage. The pre-driver, which drives the gates, spends 1.74 pJ
against the bound's 1.28 pJ for the gates and their drivers, and the pulse
generator 0.41 pJ against nothing in the bound. Of the pulse generator's
0.412 pJ, the front gate takes 0.049 pJ, the delay line 0.105 pJ, the trim
0.074 pJ, and the four command NANDs with the chains' inputs and wires that
they charge 0.184 pJ (``make energy``, tt_27C_1v80, code 8, extracted core with
its pre-driver). The saving at typical is -19.2% against that run's reference
and -20.5% against the reference sized again for the macro's 152.1 ps
(Results). With ideal timing the bound at this slew is about +4% (note:
Ideal-timing bound of the saving).

Saving against its bound
------------------------

.. image:: saving_slew.png

The saving against the worse-edge slew at typical. The bound is the
ideal-timing study of the note "Ideal-timing bound of the saving" (Result
table), against the reference of least energy at each slew. The macro's points
are the release's macro bench at tt_27C_1v80 in its clean CI run and this
version's held-code deck at code 6 (saving attempt 7), both on the extracted
core; ``doc/model_plots.py`` draws them with the model's plots. The reference is the zero
line by definition. At the slew that the slow corners allow, about 134 ps at
typical, the bound is 3.5%, so the specification's 8% is out of reach with any
timing. The macro falls short of the bound by the pulse generator and the gate
drivers, as the section above shows.

Behavioural model
-----------------

The model (``model/sailclock_model.sv``) is real-number SystemVerilog, and it
runs the same search RTL. Each output edge moves the charge

::

    q = Cs (Vout - Vtank) (1 - exp(-(w - td) / (R Cs))),    Cs = CL CT / (CL + CT)

from the spine into the tank, where Vout is 0 on the rising edge and VDD on
the falling edge, w is the window at the switch's gate (on the falling edge
the window of the present code), td is the dead time (none on the rising
edge), and R is the on-resistance at the present tank level, taken straight
between the three characterised levels. The last stage then finishes the edge,
so the supply delivers CL VDD + q on each rising edge, on top of the energy a
cycle that each block group spends of its own. In power-down the precharge
ties the tank to vmid through its on-resistance, vmid recovers through the
divider's Thevenin resistance into its own capacitance, and the tank leaks.
The comparator decides sense - vmid > offset, where sense follows the tank
through the filter's time constant.

The model bench (``benches/model/model.py``) takes these figures from three
decks at its corner and sample, all with the extracted core:

- the edge deck runs the macro's own netlist with its tank held at 42, 50 and
  58% of VDD through a source, and the trim through all 16 codes at each
  level, beside the reference. It gives the windows, the switch's charge on
  each edge, which is fitted to R and td at each level, and the energy a cycle
  of each block group;
- the comparator offset deck, with its ramp centred on the divider's level;
- a passive deck, which gives the divider's level, its Thevenin resistance and
  capacitance from a 1 uA step, the filter's time constant, the precharge's
  on-resistance from 20 mV either side of mid-rail, the tank's leakage in
  power-down, and the tank's and the output's capacitance from ramps on a copy
  of the core with its switches off.

The model then runs 3000 cycles at the reset code from a precharged tank (the
untrimmed tank), the full search, 3000 cycles of settling (the calibrated
tank), 1000 cycles for its energy budget, and 20 periods of 200 ns of
power-down and 300 ns of running with the code held. ``make cal`` runs the
same bench at one corner and prints each strobe.

Characterised figures, nominal sample (model bench in the clean CI run of
``signoff run signoff/sailclock.toml``, extracted core):

+------------------------------------+-------------+-------------+-------------+-------------+
| Figure                             | tt_27C_1v80 | ss_m40C_1v62| ss_100C_1v62| ff_100C_1v98|
+====================================+=============+=============+=============+=============+
| Tank, spine with the output (pF)   | 20.97, 1.36 | 23.46, 1.37 | 23.46, 1.37 | 18.62, 1.35 |
+------------------------------------+-------------+-------------+-------------+-------------+
| Rising R at 50% of VDD (Ohm)       | 588         | 880         | 889         | 381         |
+------------------------------------+-------------+-------------+-------------+-------------+
| Falling R, dead time at 50% of VDD | 414, 84 ps  | 703, 138 ps | 542, 130 ps | 314, 57 ps  |
+------------------------------------+-------------+-------------+-------------+-------------+
| Rising window (ps)                 | 200         | 339         | 288         | 142         |
+------------------------------------+-------------+-------------+-------------+-------------+
| Falling window at code 0, 8, 15    | 133, 228,   | 180, 354,   | 199, 328,   | 99, 165,    |
| (ps)                               | 289         | 445         | 427         | 213         |
+------------------------------------+-------------+-------------+-------------+-------------+
| Comparator offset (mV)             | -0.13       | -0.09       | +0.11       | +0.00       |
+------------------------------------+-------------+-------------+-------------+-------------+
| Divider: Thevenin R, capacitance   | 125 kOhm,   | 134 kOhm,   | 144 kOhm,   | 115 kOhm,   |
|                                    | 2.00 pF     | 2.25 pF     | 2.25 pF     | 1.77 pF     |
+------------------------------------+-------------+-------------+-------------+-------------+
| Precharge on-resistance (kOhm)     | 1.7         | 11.5        | 4.6         | 1.0         |
+------------------------------------+-------------+-------------+-------------+-------------+
| Tank leakage in power-down (nA)    | 0.02        | 0.00        | 0.30        | 3.7         |
+------------------------------------+-------------+-------------+-------------+-------------+
| Filter time constant (ns)          | 20.0        | 24.1        | 25.7        | 16.2        |
+------------------------------------+-------------+-------------+-------------+-------------+

The fit gives every falling edge's charge within 3.9 to 7.2 fC at 50% of VDD,
depending on the corner, and every rising edge's within 0.3 fC. At ss_m40C_1v62 code 1 gave no falling
window in the edge deck, where the code runs up from code 0 one period at a
time, and the model takes it as dead.

The model against the transistors (model bench, and macro bench on the
extracted core, in the clean ``.ci/run`` of 4a44a12 that Results names; the
savings are against that run's reference of 5.24 pJ at tt, and the model's
saving is the transistors' saving plus the model_gap_pp row):

+------------------------------------+-------------+-------------+-------------+-------------+
| Figure                             | tt_27C_1v80 | ss_m40C_1v62| ss_100C_1v62| ff_100C_1v98|
+====================================+=============+=============+=============+=============+
| Untrimmed tank, code 8 (model),    | -2.85%      | +1.90%      | -3.15%      | -1.34%      |
| nominal                            |             |             |             |             |
+------------------------------------+-------------+-------------+-------------+-------------+
| Code found (model), nominal        | 10          | 6           | 10          | 9           |
+------------------------------------+-------------+-------------+-------------+-------------+
| Tank after calibration (model),    | +0.06%      | -0.30%      | -0.13%      | +0.01%      |
| nominal                            |             |             |             |             |
+------------------------------------+-------------+-------------+-------------+-------------+
| Same, five mismatch samples        | -0.85 to    | -0.03 to    | -0.72 to    | -0.42 to    |
| (tank_calibrated)                  | +0.51%      | +0.65%      | +0.79%      | +0.37%      |
+------------------------------------+-------------+-------------+-------------+-------------+
| Code and tank on transistors       | 10, +0.11%  | 6, +0.12%   | 10, +0.10%  | 9, -0.73%   |
+------------------------------------+-------------+-------------+-------------+-------------+
| Saving, model and transistors      | -19.4%,     | -19.8%,     | -18.2%,     | -18.7%,     |
|                                    | -19.2%      | -19.7%      | -17.9%      | -18.6%      |
+------------------------------------+-------------+-------------+-------------+-------------+
| Model less transistors             | -0.26 pp    | -0.11 pp    | -0.23 pp    | -0.10 pp    |
| (model_gap_pp)                     |             |             |             |             |
+------------------------------------+-------------+-------------+-------------+-------------+

At tt_27C_1v80 the macro bench runs the search on transistors, and the model
is run at the code it found. At the other corners the search runs on the
model, and the transistor deck holds the model's code and starts from the
model's settled tank, 280 ns before its 20 measured cycles.

.. image:: model_search.png

The tank and the code during power-on and the search, from the model at
typical (``doc/model_plots.py`` with ``model/typical.svh``, which ``make
model-params`` writes from the model bench at tt_27C_1v80). The tank is shown
as its average over each period.

.. image:: model_duty.png

The tank while pd is asserted for 200 ns in every 500 ns with the code held
(same run). The last edge before power-down is a falling one, so the tank
enters power-down at the top of its ripple, and the precharge then shares it
with vmid's capacitance.

Layout
------

.. image:: core_layout.png

The drawn core, ``sailclock_core``, holds the pre-driver, the last stage, the
transmission gate, the tank and the precharge switches in 117.8 by 109.5 um
(12,894 um2, the area figure of ``signoff run signoff/core.toml``). It was
164.6 by 156.6 um (25,776 um2) with the tank's ring of 22 dummy units, which
is gone, because nothing matches against the tank and no rule that the kit's
DRC decks run needs a dummy. The tank is 20 units of 22.2 um cap_mim_m3_1 in
a 5 by 4 array. The bottom plates are one metal-3 sheet on vss, and the
units' top plates are one metal-4 sheet. The transistors sit in one double
row above the array:

.. image:: core_layout_detail.png

From left to right the row holds the precharge switches in a well of their
own, the pre-driver's up and dn stages (dn1, dn2, up1, up_shut, up2, dn3),
the pull-up over the pull-down, the switch halves, and the window stages (f2,
f1, r1). Each chain stands beside the device it drives, so the gate nets
carry 32.4 fF (up_n), 12.5 fF (dn), 5.5 fF (win_r) and 6.9 fF (win_fb) of
extracted wiring, most of it the devices' own straps. The chains' PMOS sit in
two wells on vdd_pre, the pre-driver's own supply, so that the bench meters
them apart. The pull-up (30 fingers of 5.2 um) stands in the well above the
output rail and the pull-down (10 fingers of 4.7 um) hangs below it. Each
device's strips alternate between drain and source, and the drains join a
metal-2 band over the half of each finger next to the output rail. The
switch's tank side is on metal 3 under the tank bus, which runs on metal 4
straight down into the units' sheet.

The top edge is the pre-driver edge. The pulse generator abuts it in the
macro's floorplan, so that its eight outputs reach the chains' inputs in
about 15 um, and only clk_in, pd and the static trim bits cross a long wire:

.. code-block:: text

          clk_in  pd  trim0..3
             |     |     |
   +---------v-----v-----v-------------------+
   |            pulse generator              |
   +--+---+---+---+---+---+---+---+----------+   up_cmd dn_cmd open_r open_fb
   |  |   |   |   |   |   |   |   |          |   up_shut dn_shut pre pre_b
   |  pre-driver edge (metal 2 pins)         |
   |  precharge | up, dn stages | pull-up    |
   |            |               | pull-down  | switch | window stages
   +-----------------------------------------+
   |                                         |
   |          tank, 5 x 4 units              |  sense blocks beside the tank
   |                                         |
   +-----------------------------------------+

Until the pulse generator is drawn, each of its outputs carries an estimate of
1.5 fF for its 15 um in the pulse generator, and the core's extraction carries
the rest of each wire.

+------------------------+--------+---------------------------------------------+
| Port                   | Metal  | Place                                       |
+========================+========+=============================================+
| up_cmd, dn_cmd,        | 2      | top edge, over the input of each chain      |
| open_r, open_fb        |        |                                             |
+------------------------+--------+---------------------------------------------+
| up_shut, dn_shut       | 2      | top edge, from the stages that make them    |
+------------------------+--------+---------------------------------------------+
| pre, pre_b             | 2      | top edge, routed to the precharge's gates   |
+------------------------+--------+---------------------------------------------+
| vdd_pre                | 1      | rail along the top edge                     |
+------------------------+--------+---------------------------------------------+
| up_n, dn, win_r, win_fb| 1      | gate straps, for probing only               |
+------------------------+--------+---------------------------------------------+
| out                    | 3      | left end of the output rail                 |
+------------------------+--------+---------------------------------------------+
| tank                   | 4      | tank bus over the switch                    |
+------------------------+--------+---------------------------------------------+
| vmid                   | 1      | stub left of the precharge switches         |
+------------------------+--------+---------------------------------------------+
| vdd                    | 3      | rail over the pull-up's sources and the tap |
+------------------------+--------+---------------------------------------------+
| vss                    | 3      | rail over the pull-down's sources, joined   |
|                        |        | to the bottom-plate sheet                   |
+------------------------+--------+---------------------------------------------+

The out rail is sized for its rms current and the other rails for their peak
currents, from the core bench and the held-code deck at ff_100C_1v98
(extracted core):

+----------------+--------+-------+--------------------------------+
| Rail           | Metal  | Width | Current                        |
+================+========+=======+================================+
| out            | 3      | 2 um  | 5.8 mA rms, 23 mA peak         |
+----------------+--------+-------+--------------------------------+
| vdd            | 3      | 4.3 um| 27 mA peak                     |
+----------------+--------+-------+--------------------------------+
| vss            | 3      | 5.5 um| 20 mA peak                     |
+----------------+--------+-------+--------------------------------+
| tank bus       | 4      | 5.9 um| 5 mA peak                      |
+----------------+--------+-------+--------------------------------+

The kit's technology LEF allows 14.9 mA/um rms on metal 3 at 90 C. The out
rail keeps 2 um from the vdd rail, but its extracted capacitance is still
68.6 fF, 35.9 fF of it to vdd, because most of it lies between the pull-up's
own drain and source strips.

``make layout`` draws the core (``layout/core.py``), runs ``signoff run
signoff/core.toml`` and writes the two pictures (``layout/picture.py``). That
run checks the kit's KLayout rules and Magic's full rules (no errors), matches
the layout against ``cells/core.spice`` with netgen (43 devices), and runs the
core bench (``benches/blocks/core.sp``), which drives the extracted core from
the pulse generator into the spine at code 8 (the clean CI run of 4a44a12):

+-----------------------+-------------+-------------+-------------+-------------+
| Core bench            | tt_27C_1v80 | ss_m40C_1v62| ss_100C_1v62| ff_100C_1v98|
+=======================+=============+=============+=============+=============+
| Slew rise / fall      | 152 / 138 ps| 197 / 163 ps| 194 / 184 ps| 132 / 138 ps|
+-----------------------+-------------+-------------+-------------+-------------+
| Duty at the far end   | 50.2%       | 51.3%       | 49.4%       | 49.9%       |
+-----------------------+-------------+-------------+-------------+-------------+

Known limits of this cut
------------------------

The saving row is out of reach by analysis and stands unmet, at -17.9% to
-19.7% against the previous reference and -20.5% at tt against the reference
sized for this version's slew, where the bound is about +4%. The macro spends
6.25 pJ a cycle at tt against the timing path's budget of 5.81 pJ, and the
pulse generator 0.41 pJ against its 0.3 pJ. The rising slew at ss_m40C_1v62
is 197 ps against the 200 ps row, and it is what holds the tank's share of
the charge near 13%. The tank step is 1.03% at ss_m40C_1v62 and 1.46% at
ss_100C_1v62, against its row of 1.0 to 1.5%. A start while pd is high is not
seen, and a reset within RECOVER cycles of pd falling cancels the rest of the
recovery count. Each open item stands in ``signoff/pending``.
