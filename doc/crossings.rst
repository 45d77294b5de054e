Block benches at the range crossings
====================================

The corners of the sailclock specification pair each transistor corner with
the supply, temperature and passives that usually go with it. Slow transistors
are run at 1.62 V with high passives, and fast transistors at 1.98 V with low
passives. The block benches have also been run at four corners that cross
these pairings, so that a block which relies on a pairing shows up. These runs
are not part of sign-off. Their configuration, ``signoff/crossings.toml``,
holds the four corners and the six block benches with no rows and no limits,
and CI never reads it.

Corners
-------

+-------------------+---------+--------+-------------+-----------------+
| Corner            | Process | VDD    | Temperature | Resistors and   |
|                   |         |        |             | capacitors      |
+===================+=========+========+=============+=================+
| ss_m40C_1v98      | ss      | 1.98 V | -40 C       | typical         |
+-------------------+---------+--------+-------------+-----------------+
| ff_100C_1v62      | ff      | 1.62 V | 100 C       | typical         |
+-------------------+---------+--------+-------------+-----------------+
| ss_m40C_1v62_low  | ss      | 1.62 V | -40 C       | low             |
+-------------------+---------+--------+-------------+-----------------+
| ff_100C_1v98_high | ff      | 1.98 V | 100 C       | high            |
+-------------------+---------+--------+-------------+-----------------+

The first two corners cross supply against temperature and keep the kit's
typical passives. The last two cross the passives against the transistors. For
these, the supply and temperature were chosen as the worst ones for the
transistor corner rather than 27 C and 1.80 V. Slow transistors are run at
-40 C and 1.62 V, where the falling window at low trim codes and the precharge
switch are at their weakest. Fast transistors are run at 100 C and 1.98 V, the
leakage corner at which the specification sets the power-down current.

Running the benches
-------------------

Run each bench on its own from the project's root:

.. code-block:: sh

   C=ss_m40C_1v98,ff_100C_1v62,ss_m40C_1v62_low,ff_100C_1v98_high
   signoff sim signoff/crossings.toml comparator --corner $C -j 3 --out build/crossings2/comparator
   signoff sim signoff/crossings.toml comparator_offset --corner $C -j 3 --out build/crossings2/comparator_offset
   signoff sim signoff/crossings.toml divider --corner $C -j 3 --out build/crossings2/divider
   signoff sim signoff/crossings.toml precharge --corner $C -j 3 --out build/crossings2/precharge
   signoff sim signoff/crossings.toml pulsegen --corner $C --at code=0,7,8,15 -j 3 --out build/crossings2/pulsegen
   signoff sim signoff/crossings.toml pulsegen_pd --corner $C --at release_phase=1.2e-9 -j 3 --out build/crossings2/pulsegen_pd

Use ``-j 3`` to keep at most three simulations running at once, because the
machine is shared. signoff runs every ngspice job on one thread. Every run
uses the kit's models without mismatch. Each run's deck and log are placed in
``build/crossings2/BENCH/spec/BENCH/CORNER``. The whole set takes about two
minutes. The power-down runs take about 17 s each, the pulse generator runs
about 8 s and the comparator offset runs 3 to 4 s.

Results
-------

Every figure below comes from the commands above, on the schematic netlists,
before the core was drawn. ``signoff/crossings.toml`` now lists the drawn core,
so a new run simulates its extraction. The set has not been run again since. The unit of a figure is the last part of its name (``pct``
is % of VDD, except ``duty_pct``). A "none" means that the bench's measure
found no edge to time.

Pulse generator
~~~~~~~~~~~~~~~

The pulse generator bench drives the tank through the pre-driver, last stage
and transmission gate, and times the fourth cycle. Each cell holds the figure
at trim codes 0, 7, 8 and 15. ``swing_pct`` is the smaller of the two gate
swings.

+----------------------------+------------------------+------------------------+------------------------+------------------------+
| Figure (codes 0, 7, 8, 15) | ss_m40C_1v98           | ff_100C_1v62           | ss_m40C_1v62_low       | ff_100C_1v98_high      |
+============================+========================+========================+========================+========================+
| swing_pct                  | 106, 106, 106, 106     | 7, 106, 106, 106       | 4, 108, 108, 108       | 104, 104, 104, 104     |
+----------------------------+------------------------+------------------------+------------------------+------------------------+
| swing_r_pct                | 106, 106, 106, 106     | 106, 106, 106, 106     | 108, 108, 108, 108     | 104, 104, 104, 104     |
+----------------------------+------------------------+------------------------+------------------------+------------------------+
| swing_f_pct                | 111, 109, 108, 108     | 7, 111, 111, 110       | 4, 114, 112, 112       | 106, 109, 109, 108     |
+----------------------------+------------------------+------------------------+------------------------+------------------------+
| window_r_ps                | 210, 210, 210, 210     | 191, 191, 191, 191     | 342, 342, 342, 342     | 142, 142, 142, 142     |
+----------------------------+------------------------+------------------------+------------------------+------------------------+
| window_f_ps                | 153, 215, 247, 302     | none, 190, 198, 267    | none, 277, 349, 441    | 97, 160, 163, 211      |
+----------------------------+------------------------+------------------------+------------------------+------------------------+
| gap_f_ps                   | 244, 197, 166, 117     | none, 196, 189, 130    | none, 340, 275, 193    | 180, 136, 133, 91      |
+----------------------------+------------------------+------------------------+------------------------+------------------------+
| overlap_ps                 | 119, 132, 135, 139     | none, 118, 119, 120    | none, 188, 198, 204    | 75, 88, 88, 88         |
+----------------------------+------------------------+------------------------+------------------------+------------------------+
| remaining_pct              | 93, 93, 90, 86         | 89, 89, 89, 88         | 93, 93, 93, 90         | 87, 87, 87, 85         |
+----------------------------+------------------------+------------------------+------------------------+------------------------+
| slew_rise_ps               | 137, 137, 137, 137     | 150, 150, 150, 150     | 192, 191, 191, 191     | 125, 125, 125, 125     |
+----------------------------+------------------------+------------------------+------------------------+------------------------+
| slew_fall_ps               | 117, 122, 127, 149     | 150, 157, 158, 170     | 145, 153, 160, 180     | 130, 134, 135, 143     |
+----------------------------+------------------------+------------------------+------------------------+------------------------+
| duty_pct                   | 51.5, 51.3, 51.1, 51.0 | 51.1, 50.6, 50.5, 50.2 | 53.0, 52.7, 52.3, 52.2 | 50.6, 50.4, 50.3, 50.1 |
+----------------------------+------------------------+------------------------+------------------------+------------------------+
| tank_charge_fc             | -102, 17, 77, 170      | -288, -62, -51, 50     | -307, -128, -51, 29    | -146, -18, -12, 82     |
+----------------------------+------------------------+------------------------+------------------------+------------------------+

At code 0 the falling window's gate swings only 7% of VDD at ff_100C_1v62 and
4% at ss_m40C_1v62_low, so the falling window, the falling gap and the overlap
cannot be timed there. Both are 1.62 V corners. At the two 1.98 V corners code
0 swings fully and gives a falling window of 153 ps (ss_m40C_1v98) and 97 ps
(ff_100C_1v98_high). Codes 7, 8 and 15 give full swings and positive gaps and
overlaps at every corner, and the falling window grows with the code over the
four codes run. The rising slew at the far end reaches 192 ps at
ss_m40C_1v62_low, close to the macro's 200 ps bound, which this bench does not
judge.

Comparator
~~~~~~~~~~

The comparator bench strobes a tank held 2 mV above mid-rail and then 2 mV below
it, through the filter and against the divider. ``decisions`` counts the
correct ones. ``delay_ns`` is the time from the strobe's mid-rail to the
decision.

+-----------+--------------+--------------+------------------+-------------------+
| Figure    | ss_m40C_1v98 | ff_100C_1v62 | ss_m40C_1v62_low | ff_100C_1v98_high |
+===========+==============+==============+==================+===================+
| decisions | 2            | 2            | 2                | 2                 |
+-----------+--------------+--------------+------------------+-------------------+
| delay_ns  | 0.56         | 0.79         | 1.75             | 0.45              |
+-----------+--------------+--------------+------------------+-------------------+

The comparator offset bench ramps the tank through mid-rail, 0.25 mV a strobe,
and reports the input difference at the first high decision. It was run once
at each corner with no mismatch sample, so its figure should be the systematic
part of the offset only.

+------------+--------------+--------------+------------------+-------------------+
| Figure     | ss_m40C_1v98 | ff_100C_1v62 | ss_m40C_1v62_low | ff_100C_1v98_high |
+============+==============+==============+==================+===================+
| offset_mv  | -19.8        | -10.9        | -0.1             | -6.2              |
+------------+--------------+--------------+------------------+-------------------+
| offset_pct | -1.00        | -0.67        | -0.01            | -0.31             |
+------------+--------------+--------------+------------------+-------------------+

These figures match the earlier crossing runs, since the comparator, filter
and divider were not among the changed cells. They do not describe the
comparator. They come from the bench's ``.tran 1n``, whose 1 ns maximum time
step is coarse against a decision of 0.45 to 1.75 ns. The decks that signoff
wrote were copied to ``build/crossings2/scratch_offset/stepSTEP_CORNER`` with
only that line changed and were run by hand with ``ngspice -b run.sp``:

+---------------------+-----------------+-------------------+------------------+
| Corner              | offset_mv, 1 ns | offset_mv, 0.1 ns | offset_mv, 20 ps |
+=====================+=================+===================+==================+
| ss_m40C_1v98        | -19.84          | -0.34             | -0.11            |
+---------------------+-----------------+-------------------+------------------+
| ff_100C_1v62        | -10.91          | +0.09             | not run          |
+---------------------+-----------------+-------------------+------------------+
| ss_m40C_1v62_low    | -0.08           | -0.08             | not run          |
+---------------------+-----------------+-------------------+------------------+
| ff_100C_1v98_high   | -6.16           | -2.64             | +0.05            |
+---------------------+-----------------+-------------------+------------------+
| tt_27C_1v80         | -15.61          | -0.11             | not run          |
+---------------------+-----------------+-------------------+------------------+
| ff_100C_1v98        | -2.25           | -2.74             | -0.04            |
+---------------------+-----------------+-------------------+------------------+
| ss_m40C_1v62        | +0.16           | -0.09             | not run          |
+---------------------+-----------------+-------------------+------------------+

The last three corners are those of the comparison runs below. At 20 ps the
offset is within half a ramp step (0.125 mV) wherever it was run. The
comparator bench, which steps at 10 ps, agrees. At tt_27C_1v80 it decides
low with the tank 5 and 10 mV below mid-rail, and high 5 to 20 mV above it. A
trip at -15.6 mV, as the offset bench gives at 1 ns, would have made the two
low decisions high:

.. code-block:: sh

   signoff sim signoff/sailclock.toml comparator --corner tt_27C_1v80 --at offset=0.005,0.01,0.02 -j 3 --out build/crossings2/check_comparator_offset

The strobe rate is not the main cause. With the strobe period raised from 20 to
160 ns (``--at period=1.6e-7``, tt_27C_1v80, folder
``build/crossings2/check_offset_period``) the offset is still -12.3 mV. Note
that the comparator_offset row draws its mismatch samples on the same deck, so
its figures carried this error. The bench now steps at 50 ps; the crossing
figures above were not re-run with it.

Divider
~~~~~~~

The divider bench averages vmid and the supply current over the last 500 ns of
a 1 us run.

+------------+--------------+--------------+------------------+-------------------+
| Figure     | ss_m40C_1v98 | ff_100C_1v62 | ss_m40C_1v62_low | ff_100C_1v98_high |
+============+==============+==============+==================+===================+
| vmid_pct   | 50.00        | 50.00        | 50.00            | 50.00             |
+------------+--------------+--------------+------------------+-------------------+
| current_ua | 4.21         | 3.00         | 4.04             | 3.22              |
+------------+--------------+--------------+------------------+-------------------+

Precharge
~~~~~~~~~

The precharge bench starts a 20 pF tank 0.2 V above mid-rail and asserts pre
at 100 ns. ``ron_kohm`` is the switch resistance just after pre rises,
``tau_ns`` the time to settle by 1/e, ``error_mv`` the tank's distance from
mid-rail at 40 us and ``leak_na`` the switch leakage before pre rises.

+----------+--------------+--------------+------------------+-------------------+
| Figure   | ss_m40C_1v98 | ff_100C_1v62 | ss_m40C_1v62_low | ff_100C_1v98_high |
+==========+==============+==============+==================+===================+
| ron_kohm | 5.3          | 3.8          | 59.4             | 1.6               |
+----------+--------------+--------------+------------------+-------------------+
| tau_ns   | 2403         | 2714         | 3717             | 3388              |
+----------+--------------+--------------+------------------+-------------------+
| error_mv | 0.0000       | -0.0003      | 0.0000           | 0.0037            |
+----------+--------------+--------------+------------------+-------------------+
| leak_na  | 0.0004       | 0.0023       | 0.0004           | 0.0023            |
+----------+--------------+--------------+------------------+-------------------+

The switch is still weakest at ss_m40C_1v62_low, but at 59.4 kOhm the tank
settles in 3.7 us and is well inside 5 mV at 40 us.

Power-down
~~~~~~~~~~

The power-down bench runs the same blocks as the pulse generator bench,
asserts pd with clk running and releases it 1.2 ns into a period.
``pd_current_ua`` is the average supply current of the blocks over 20 ns of
power-down, and ``first_pulse_ps`` the width of the first output high phase
after release.

+----------------+--------------+--------------+------------------+-------------------+
| Figure         | ss_m40C_1v98 | ff_100C_1v62 | ss_m40C_1v62_low | ff_100C_1v98_high |
+================+==============+==============+==================+===================+
| pd_current_ua  | 0.014        | 0.949        | 0.015            | 1.618             |
+----------------+--------------+--------------+------------------+-------------------+
| first_pulse_ps | 1024         | 1011         | 1046             | 1006              |
+----------------+--------------+--------------+------------------+-------------------+

Rows not met
------------

The figures were compared with the bounds of the project's rows that use the
same figure, although those rows do not apply at these corners.

+------------------------+-------------+---------------------------------------------+
| Row and bound          | Figure      | Result                                      |
+========================+=============+=============================================+
| pulsegen_swing,        | swing_pct   | Fails at code 0 at ff_100C_1v62 (7%) and    |
| at least 90%           |             | ss_m40C_1v62_low (4%). Met at code 0 at the |
|                        |             | 1.98 V corners (104 to 106%) and at codes   |
|                        |             | 7, 8 and 15 at all four.                    |
+------------------------+-------------+---------------------------------------------+
| pulsegen_window,       | window_f_ps | Fails at code 0 at ff_100C_1v62 and         |
| at least 50 ps         |             | ss_m40C_1v62_low (no window). Met at code 0 |
|                        |             | at the 1.98 V corners (97 ps at least) and  |
|                        |             | at codes 7, 8 and 15 at all four (160 ps at |
|                        |             | least).                                     |
+------------------------+-------------+---------------------------------------------+

Every other compared row is met at all four corners:

+-------------------------------------+----------------+-----------------------------+
| Row and bound                       | Figure         | Range at the four corners   |
+=====================================+================+=============================+
| rising_window, at least 50 ps       | window_r_ps    | 142 to 342 ps (code 8)      |
+-------------------------------------+----------------+-----------------------------+
| overlap, at least 0                 | overlap_ps     | 88 to 198 ps (code 8)       |
+-------------------------------------+----------------+-----------------------------+
| falling_gap, at least 0             | gap_f_ps       | 91 to 193 ps (code 15)      |
+-------------------------------------+----------------+-----------------------------+
| hand_over, at least 50%             | remaining_pct  | 87 to 93% (code 8)          |
+-------------------------------------+----------------+-----------------------------+
| comparator_decisions, at least 2    | decisions      | 2                           |
+-------------------------------------+----------------+-----------------------------+
| comparator_offset, within 1.5%      | offset_pct     | -1.00 to -0.01% (no         |
|                                     |                | mismatch, 1 ns time step)   |
+-------------------------------------+----------------+-----------------------------+
| divider_mismatch, 49.5 to 50.5%     | vmid_pct       | 50.00% (no mismatch)        |
+-------------------------------------+----------------+-----------------------------+
| precharge_error, within 5 mV        | error_mv       | -0.0003 to 0.0037 mV        |
+-------------------------------------+----------------+-----------------------------+
| wake_first_pulse, at least 950 ps   | first_pulse_ps | 1006 to 1046 ps (release at |
|                                     |                | 1.2 ns)                     |
+-------------------------------------+----------------+-----------------------------+

The power-down current of at most 10 uA in the specification is a macro figure
that includes the divider and the retained code. The pulse generator bench's
part of it is at most 1.62 uA here.

The same benches were run with the project's own configuration for
comparison:

.. code-block:: sh

   signoff sim signoff/sailclock.toml pulsegen --corner tt_27C_1v80,ff_100C_1v98 --at code=0,15 -j 3 --out build/crossings2/check_locked
   signoff sim signoff/sailclock.toml precharge --corner ss_m40C_1v62 -j 3 --out build/crossings2/check_precharge
   signoff sim signoff/sailclock.toml comparator_offset --corner tt_27C_1v80,ff_100C_1v98,ss_m40C_1v62 --samples 0 -j 3 --out build/crossings2/check_offset

+------------------+--------------+--------------+--------------+
| Figure           | tt_27C_1v80  | ff_100C_1v98 | ss_m40C_1v62 |
+==================+==============+==============+==============+
| swing_f_pct,     | 111.5        | 106.3        | not run      |
| code 0           |              |              |              |
+------------------+--------------+--------------+--------------+
| window_f_ps,     | 130          | 97           | not run      |
| code 0           |              |              |              |
+------------------+--------------+--------------+--------------+
| gap_f_ps,        | +123         | +91          | not run      |
| code 15          |              |              |              |
+------------------+--------------+--------------+--------------+
| error_mv         | not run      | not run      | 0.0049       |
+------------------+--------------+--------------+--------------+
| offset_pct       | -0.87        | -0.11        | +0.01        |
+------------------+--------------+--------------+--------------+

Code 0 gives a full falling swing and a window at tt_27C_1v80 and
ff_100C_1v98, so the code-0 failure at the crossings is a low-supply one. The
open items record the same failure at ss_m40C_1v62, which the comparison did
not include, and that record is consistent with both 1.62 V crossings failing.
At code 15 the falling gap is +123 ps at tt_27C_1v80 and +91 ps at ff_100C_1v98. The
precharge error at ss_m40C_1v62 with high passives is 0.0049 mV (56.5 kOhm,
5.66 us time constant), so the precharge is met at both slow, cold
corners. The comparator offset without mismatch is -0.87% at tt_27C_1v80,
-0.11% at ff_100C_1v98 and +0.01% at ss_m40C_1v62. As shown under Comparator,
these figures come from the bench's time step and not from the comparator.

What was not run
----------------

The comparator offset and divider benches were run without mismatch samples,
so the comparator_offset and divider_mismatch rows, which draw five samples
each, are only compared for their systematic part. The offset bench was rerun
with a finer time step by hand only, at the corners listed under Comparator,
and the bench itself was not changed. The power-down bench was run at one
release phase (1.2 ns) of the six that wake_first_pulse names. The pulse
generator bench was not run at ss_m40C_1v62 for comparison, and the macro
bench was not run at these corners.
