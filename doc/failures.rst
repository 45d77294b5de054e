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
each window in the gate that drives the switch. Later replaced: the pulse
generator now forms each window in a command NAND (open_r and open_fb in
``cells/pulsegen.spice``), and the window reaches its switch through one
inverter on the rising side and two on the falling side
(``cells/driver_pre.spice``).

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
and a wrong +2 mV decision at ff (comparator bench, ``signoff sim`` at
tt_27C_1v80 and ff_100C_1v98, schematic). The filter capacitor is now 2 pF, equal to
the divider's, so the kick is common mode. The filter pole moves from 16 to
8 MHz.

Power-down leakage of the wide PMOS devices
-------------------------------------------

The first cut of the pulse generator and last stage drew 30 uA in power-down at
ff, 1.98 V, 100 C (the pulsegen_pd deck run by hand at that corner, schematic).
A pfet_01v8 at L = 0.15 um leaks about 56 nA/um there with its drain at the
other rail, against 0.2 nA/um at L = 0.18 um, for 18% less drive at
ss, 1.62 V, 100 C (operating points of one 10 um device, run by hand). Every PMOS of the pulse generator, pre-driver and last stage is now drawn
at L = 0.18 um, and the last stage's pull-up was widened to 300 um. Later
replaced: the pull-up is now 156 um at L = 0.16 um (``cells/driver_out.spice``),
and L = 0.18 um is kept only for the pre-driver's PMOS that are off in
power-down and for small gates of the pulse generator
(``cells/driver_pre.spice``, ``cells/pulsegen.spice``).

Falling window collapsed at low trim codes
------------------------------------------

In the first cut of the pulse generator the falling window was formed from
edges with different delay structures, so at ff its dead times went negative
and at ss, -40 C the window collapsed at code 8. In the second cut, whose
window edges and buffer commands came from taps of one delay line but whose
window gate still had long-channel buffers, codes 0 to 3 gave no falling window
at typical (code 4 gave 34 ps, code 8 112 ps, code 15 152 ps, from ``signoff
sim signoff/sailclock.toml pulsegen --corner tt_27C_1v80 --at code=N``,
schematic). The datasheet of that cut quoted an earlier state of the same
command (65 ps at code 0). The present cut gives a window at every code at
typical (130 ps at code 0, 225 ps at code 8, 287 ps at code 15, same command).
Later replaced: the pulse generator has since been rebuilt on one line with
binary-weighted trim loads (``cells/pulsegen.spice``), and the page "Trim
table" gives its falling window at every code.

Rising window collapses at ss, -40 C
------------------------------------

The window edges pass through buffers whose first stage is drawn with a long
channel (0.25 and 0.3 um) to set the windows at typical. Long and short channels
do not slow alike, so the rising window is 98 ps at typical, 151 ps at
ss, 100 C and zero at ss, -40 C, where its gate reaches only 29% of VDD
(``signoff sim signoff/sailclock.toml pulsegen --corner C``, schematic, second
cut). The tank then charged towards VDD and the search ended at code 0. Equal
long channels on both edges were tried and did not track either. Every window
edge now comes from minimum-length stages of one line, and the rising gate
swings 108% of VDD at ss, -40 C. Later replaced: each window now closes on a
node of its gate driver (up_shut or dn_shut), and the falling window opens from
the trim stage behind the front gate, so only the rising window's opening still
comes from the line (``cells/pulsegen.spice``).

Wake deck shorted the comparator output
---------------------------------------

The first power-down deck of the macro bench tied the macro's cmp_out pin to
ground, so the comparator's output stage drove into it and the power-down
current read 188 uA at typical (macro bench, tt_27C_1v80, schematic). The pin
now drives a kit buffer's input, as in the calibration deck, and the figure is
4.6 uA.

Trim step at the most significant bit too large
-----------------------------------------------

With the code-8 stage's weak device at 0.56 um, going from code 7 to code 8
lengthened the falling window by 40 ps against about 6 ps for the other steps
(pulsegen bench, tt_27C_1v80, ``--at code=N``, schematic). The search, which
decides the most significant bit first, then settled at code 7 with the tank
at 0.32 V, 32% of VDD below mid-rail (macro bench, same corner). The weak device
is now 0.7 um, and the window grows monotonically with the code. Later
replaced: the trim has no starved stages now, and bit 3 switches eight equal
loads on one trimmed node against bit 0's one (``cells/pulsegen.spice``).

Edge check assumed less than half a period of latency
-----------------------------------------------------

``measure.py`` first asked for each input period to hold a rising output edge
followed by a falling one. The macro's clock-to-output latency is about 1.1 ns,
so each falling edge starts in the next period and the check failed on a
working macro. Each edge is now assigned to the period in which it starts, and
every period must hold exactly one of each. A test with 1.1 ns of latency
covers it.

Rising window lost after the delay line was sped up
---------------------------------------------------

With the window opened at tap 5 and closed at tap 8, the command pulse was two
line stages (about 106 ps at typical). The NOR that forms it rises through two
stacked 1.7 um PMOS at L = 0.18 um in 90 ps, so its gate driver received a
triangle and the switch gate reached 0.74 V (pulse generator bench, tt_27C_1v80,
code 15, schematic). The window now opens at tap 7 and closes at tap 10, the
NOR's PMOS is 4 um, and the rising gate swings 106% of VDD at typical and 107%
at ss_m40C_1v62. Later replaced: the rising window now opens at tap 8 and
closes on up_shut, through a NAND with 0.84 um PMOS (open_r in
``cells/pulsegen.spice``).

Falling window lost at low trim codes
-------------------------------------

With the trim chain taken from tap 5 and the window closed at tap 10, codes 0 to
8 left less than 110 ps between the trimmed start and the close. The gate
driver's first stage rose in 77 ps and fell in 33 ps, so the pulse shrank by the
difference and the PMOS switch never turned on. The trim chain now starts at tap
3, the close stays at tap 10, and the falling gate driver runs at a fan-out of
about 3 with its NAND at 2 um. Every code gives a full swing at tt, ss_100C_1v62
and ff_100C_1v98. At ss_m40C_1v62 code 0 still gives no window (listed open).
Later replaced: the trim stage now runs from the front gate's output
(clock_front_b), the window closes on dn_shut through a NAND with 0.84 um NMOS
and 0.64 um PMOS (open_fb in ``cells/pulsegen.spice``), and each stage of the
gate driver drives about four times its own input (``cells/driver_pre.spice``).

Duty cycle of 55 to 61% from the buffer commands
------------------------------------------------

The pull-down's command NOR rose through two stacked 1.7 um PMOS at L = 0.18 um,
182 ps at ss_m40C_1v62 against 77 ps for the pull-up's NAND, and the front gate's
NANDs rose through a single 1 um PMOS. The output's high phase grew by 150 ps
(57.5% at ss_m40C_1v62, pulse generator bench). The NOR's PMOS is now 5 um and
the front NANDs' 1.5 um, and the bench gives 48 to 53% at four corners. Later
replaced: the pull-down's command is now a NAND with PMOS of 0.64 and 1 um
(dn_cmd), and the front NANDs have 0.42 um PMOS (``cells/pulsegen.spice``).

Trim delay not monotonic at code 7 to 8
---------------------------------------

The last starved stage of the trim chain drives the window's NAND. With its bit
low, its edge is slow, so the NAND switches later than the stage's own mid-rail
crossing suggests, and codes with the large bit on that stage opened the window
later than smaller codes. The least significant bit now sits on the last stage,
where its slow edge costs least. Later replaced: the trim has no chain of
starved stages now, and every bit switches loads on one trimmed node
(``cells/pulsegen.spice``).

Power-down current read negative
--------------------------------

The power-down deck averaged the source current over 20 ns from 6 ns after pd
was asserted, so the package's 100 pF recharge was inside the average and the
figure read -0.24 uA at typical. The deck now measures through a 0 V meter after
the decoupling capacitor and starts the average 10 ns after entry.

Falling window opened while the pull-up conducted
-------------------------------------------------

With both halves of the last stage turned off at tap 4, the trim's earliest
start (code 15) opened the PMOS switch 16 ps before the pull-up's gate reached
mid-rail at tt and 20 ps before at ff_100C_1v98 (pulse generator bench). The
halves now turn off at tap 2, two stages earlier, which leaves a falling gap of
91 ps at code 15 at ff_100C_1v98. The rising gap grows by the same two stages,
which adds latency before the 10% point and no slew. Later replaced: on the
present line the pull-up turns off from the gated clock (line0) and the
pull-down from tap 1 (``cells/pulsegen.spice``).

Tank balance at the top of the trim range at ss_m40C_1v62
---------------------------------------------------------

With the falling switch at 26 um the tank balanced near code 0 at tt,
ss_100C_1v62 and ff_100C_1v98 but near code 15 at ss_m40C_1v62, where the PMOS
switch is weakest. The pulse generator bench's tank charge a cycle at mid-rail
against the code showed the spread. The switch is now 22 um, which moves every
corner's balance up, and the trim's steps were raised by half, so the balance
falls at codes 7, 8, 6 and 12 to 13 (tt, ff_100C_1v98, ss_100C_1v62,
ss_m40C_1v62). Code 0 at ss_m40C_1v62 still gives no falling window.

Tank still moving during the measured cycles
--------------------------------------------

The macro bench measured 70 ns after the search ended, and the tank still
drifted by 0.27% of VDD over the 20 measured cycles at tt, so function_ok read
0. A first fit of the tank's time constant on the 120 ns after a wake-up gave
36 to 47 ns, but it took the last five periods as the balance, which the tank
had not reached. Fitting each period's change against the level, on a step of
3% of VDD held for 400 ns at the found code, gives 67 ns at tt, 75 ns at
ss_m40C_1v62 and 91 ns at ss_100C_1v62 for a step up from mid-rail (by hand),
and 51 to 65 ns for a step up from the calibrated level (macro bench). The
search now waits 3.5 times the slower figure for its first bit, scaled down for
the others, and the bench measures 280 ns after done. Later replaced: SETTLE is
now 70 cycles, derived from a time constant of 152.6 ns at ss_m40C_1v62
(``rtl/sailclock_cal.sv``, ``benches/macro/macro.py``), and the measured window
starts 756 ns after the tank's release in the held-code deck.

Precharge too weak at ss, -40 C
-------------------------------

The precharge's 1 um nfet_01v8 had 0.2 V of overdrive at mid-rail at
ss_m40C_1v62, so its on-resistance was 362 kOhm and the tank was still 29.7 mV
from vmid 40 us after pd (precharge bench). The NMOS is now a 2 um
nfet_01v8_lvt, 56 kOhm there, and the time constant is 5.7 us, set mostly by
the divider's Thevenin resistance.

Comparator offset read from too coarse a time step
--------------------------------------------------

The comparator offset bench ran with ``.tran 1n``, so ngspice's largest time
step was 1 ns against a decision of 0.45 to 1.75 ns, and the trip read
-15.6 mV at tt_27C_1v80 with no mismatch. The same deck at a 20 ps step gives
-0.11 mV, and the comparator bench, which steps at 10 ps, decides correctly at
5 mV either side (runs recorded in the page on the range crossings). The bench
now steps at 50 ps.

Far end above VDD while the output floats
-----------------------------------------

When the pull-up turns off before a falling edge, its gate rises while the
output floats, and the gate-drain capacitance lifts the spine. With the 300 um
pull-up of the first cut the far end went 0.12 V above VDD. At 156 um it rises
66 mV at tt_27C_1v80 and 82 mV at ff_100C_1v98 (macro bench, overshoot_mv,
schematic). The earlier turn-off at tap 2 leaves the output floating longer
but does not raise the peak, which is set by the gate's swing. This is not
fixed.

Planted fault not caught by the tank-share row
----------------------------------------------

The first row aimed at the joined-gate fault took the smaller of the rising
hand-over and the falling share. With the pull-down's gate on up_n the rising
hand-over still read 5.5% and the row passed, so the fault was not caught
(clean CI run). The row now asks that at least half of the swing is left to
the last stage on both edges (hand_over, remaining_pct); the fault reads 16%
and normal runs 87 to 93%.

Rising slew over the limit at ss, -40 C
---------------------------------------

With the pull-up at 146 um the rising slew was 201.6 ps at ss_m40C_1v62 (macro
bench, schematic), and wake-up found no good edge there. The pull-up is now
156 um, and the slew is 192 ps.

Reference slew mismatch after the pull-up was widened
-----------------------------------------------------

The reference had been sized to the macro's 154 ps, and the wider pull-up made
the macro's worse edge 147 ps, so slew_match read 4.9% in CI. ``make
reference`` was rerun and the row reads 2.2%.

What extraction of the drawn core moved
---------------------------------------

The schematic carried 20 fF of estimated wire on out and on the tank. Magic's
capacitance extraction of the drawn core gives out about 70 fF of wiring
(36 fF to vdd, 13 fF to vss, 12 fF to the tank, 5 fF to up_n and the rest to
the gate nets), most of it between the 31 interleaved source and drain strips
of the pull-up, which sit 0.18 um apart on metal 1 along the 5.2 um fingers.
The pull-up's gate net gains about 19 fF inside the core, mostly to vdd and
out, on top of the 25 fF of wire between the pre-driver and the core. The tank
gains 0.96 pF to vss, from its metal-4 sheet over the bottom-plate sheet.

At tt_27C_1v80 the macro's energy rose from 6.71 to 7.01 pJ a cycle (core 3.99
to 4.14 pJ, pre-drivers 1.99 to 2.12 pJ), so the saving fell from -28.1% to
-33.6%. The slews rose by 3 to 6 ps, to 195 ps on the rising edge at
ss_m40C_1v62, which is still under the 200 ps limit. The tank's time constant
from the step deck rose from 52 to 78 ns at tt and from 53 to 92 ns at
ss_m40C_1v62, and the cause has not been analysed. The search still finds the
same codes (7, 12, 7 and 8) and leaves the tank within 2.5% of VDD of
mid-rail. Figures from ``signoff run signoff/sailclock.toml`` in the clean CI
run of commit 34d4987 (macro bench, extracted core), against the schematic
figures of the clean CI run of 3e275a3. Nothing was changed for these, because every row that
was met on the schematic is still met. Later replaced: the pre-driver is now
drawn inside the core (``cells/core.spice``, ``layout/core.py``), so the 25 fF
estimates on the gate nets are gone and the extraction carries those wires
(``cells/sailclock.spice``).

Cuts one grid step too wide in the first drawn core
---------------------------------------------------

The first run of ``signoff run signoff/core.toml --only drc`` found 12 kinds of
error. Most were via1 and via2 cuts of 0.155 and 0.195 um, because the script
rounded each edge of a cut to the 5 nm grid on its own. Cut arrays now round
their origin and add the exact size. The same run found three more errors.
Single-finger gate bars were under metal 1's least area, and are now widened
to 0.45 um. Metal 3 beside the 5.8 um output rail was 0.3 um away, where a rail
over 3 um wide needs 0.4 um, and the gap is now 0.45 um. Via1 on the tap strips
had too little metal-1 end enclosure. The next run was clean in both decks.
Later replaced: the output rail is now 2 um of metal 3 (OUT_RAIL in
``layout/core.py``), the vdd rail stands 2 um from it (OUT_CLEAR), and the vss
rail and the switch's tank patches keep the 0.45 um gap.

Core schematic without its children
-----------------------------------

LVS of the drawn core stopped because ``cells/core.spice`` used the last stage,
switch, tank and precharge subcircuits, which ``signoff/core.toml`` does not
list. The core's schematic now includes their four files. Later replaced: the
core's schematic now also includes ``cells/driver_pre.spice``, since the
pre-driver is drawn in the core.

Tank probe left without its subcircuit
--------------------------------------

Once the core replaced its four children in ``signoff/sailclock.toml``, the
macro bench's first run stopped, because its capacitance probe instantiated
the tank subcircuit, which the configuration no longer supplies. The probe is
now a copy of the core with its switches and precharge off, so it also counts
the tank's wiring.

Circuit fault that no longer reached the simulation
---------------------------------------------------

The joined-gate fault patched only ``cells/driver_out.spice``. With the core
drawn, the macro's decks simulate the extraction of the layout, so that patch
would no longer change any simulated netlist. The fault now makes the same
slip in the layout script as well (the pull-down's gate strap joined to the
pull-up's gate bar). The patched copy passes DRC and LVS, and reads 1.0% on the
hand-over row against the bar of 50% (``signoff sim signoff/sailclock.toml
pulsegen --corner tt_27C_1v80 --at code=8`` on a patched copy, extracted core).

Search deciding on an unsettled tank
------------------------------------

The logic bench's first run (``python3 benches/logic/logic.py``, model with
the typical figures) failed 11 of its 30 boundary cases. In each, the
comparator's input was still 0.13 to 0.19 LSB from its settled value at the
strobe, on the side the tank came from. The waits of 32, 26, 20 and 13 cycles
gave bit 0 only about 1.7 of the model's time constants with the filter's
20 ns on top. A step of 2^bit LSB must settle to 0.1 LSB, which takes
ln(13 x 2^bit) time constants behind the filter. The waits are now SETTLE = 48
cycles for the MSB and 0.85, 0.7 and 0.55 of it for the others (48, 41, 34 and
27 cycles), and the bench passes every case. Later replaced: SETTLE is now 70
cycles, which gives waits of 70, 60, 49 and 39 cycles (``rtl/sailclock_cal.sv``).

Model fitted on a drifting tank
-------------------------------

The first characterisation deck swept the codes with the tank free, so the
tank drifted between 0.69 and 0.78 V at ss_m40C_1v62 while the balance at
codes 12 to 15 lies between 0.80 and 0.87 V. The model extrapolated, put the
balance at code 15 at 0.81 V, and its search chose code 15, where the
transistors settled at 0.868 V (+3.6% of VDD) in the macro bench's held-code
deck. The deck now holds the tank at 42, 50 and 58% of VDD through a source,
reads the switch's charge from that source's current, and fits each edge at
each level. At ss_m40C_1v62 the model then found code 12 at -0.8%, against the
transistor search's code 12 at -0.4% (``signoff sim signoff/sailclock.toml
model --corner ss_m40C_1v62 --samples 0``, extracted core).

Two slips in the same deck were found on its waveforms. The level change
overlapped the last measured edge of each level, and the filter's charging
current after each change flowed through the tank's source. The change now
falls inside an unmeasured period, and the switch's charge is read on an
ammeter between the source and the core's tank port.

Code read while the last strobe settled
---------------------------------------

The model's run read the search's code in the same time step as ``done``
rose, before the last strobe's registers had updated, and reported code 15
where the search had kept 14. The macro bench then held code 15 on
transistors at ss_m40C_1v62. The run now reads the code half a cal_clk period
after ``done``.

Search clocked through power-down
---------------------------------

Once the power-down deck held the code in the stock flow's gate-level netlist
instead of four kit flip-flops, the power-down current at ff_100C_1v98 rose
from 6.9 to 13.3 uA, against the limit of 10 uA. The search drew 7.2 uA of it,
because its pd synchroniser and start detector were clocked by the running
cal_clk. A second kit clock gate now stops those registers while pd is high,
and the deck read 7.9 uA (a hand copy of the macro bench's power-down deck at
ff_100C_1v98, code 9, extracted core). A start is therefore seen only while pd
is low.

Reset in power-down lost the recovery wait
------------------------------------------

With the free-running registers stopped in power-down, the start-up bench's
first strobe came 0.5 us after the release instead of after the 1.5 us
recovery count, and the tank moved by up to 2.8% of VDD over the first bit's
wait (CI run of ``signoff run signoff/sailclock.toml``, startup bench, four
corners). The bench releases rst_n while pd is still high. rst_n had cleared
the pd synchroniser, and with its clock stopped nothing set it again, so the
search did not know that pd had been high. A synchroniser with no reset at
all then failed the macro bench at tt_27C_1v80: with pd low from power-on, its
registers stayed unknown in Icarus, and so did the recovery flag behind them,
so the search never finished. pd now takes priority over rst_n in the
synchroniser, which a reset clears only while pd is low. The logic bench holds
a case with a reset during pd, and the macro bench's deck at tt_27C_1v80 gives
the search a reset of 1.2 cal_clk periods with pd low.

Window pulses swallowed by minimum command gates
------------------------------------------------

The first cut of the new pulse generator drove each gate driver from a
minimum NAND at a fan-out of 6 to 8. The rising window's command pulse,
three line stages long, fell to 0.37 V and rose again before the driver had
switched, and the switch gate reached 29% of VDD at tt_27C_1v80 (harness run
of the pulse generator bench). The command NANDs were widened to a fan-out of
about 4, and the rising window now closes from the pull-up's driver (next
entry).

Rising window shortened at ff by a tap-timed close
--------------------------------------------------

With the rising window closed three line stages after it opened, the switch
gate swung 91% of VDD at tt_27C_1v80 but 81% at ff_100C_1v98, where the line
runs faster than the driver that forms the window (harness run, codes 0 and
15). Each window now closes from a node of the gate driver that turns its
half of the last stage on (``up_shut`` and ``dn_shut``), so the close follows
the turn-on by two stages and the window scales with the drivers at every
corner. Every gate swings at least 101% at four corners.

Duty at 45% after longer PMOS in the line
-----------------------------------------

Drawing the PMOS of the even line stages and of the gate NOR at L = 0.18 um,
to cut their off-leakage in power-down, slowed only the rising clock's path
and moved the duty to 45.0% at tt_27C_1v80 and 41.8% at ss_m40C_1v62 (harness
run, all codes). The line and the command gates went back to L = 0.15 um, and
only small gates whose edges set no timing keep L = 0.18 um.

Trim loads that were mostly overlap
-----------------------------------

Minimum loads of 0.42 by 0.15 um moved the falling window by only 17 ps over
the 16 codes at tt_27C_1v80, because their overlap capacitance, present at
every code, was comparable to their channel. The loads are now 0.42 by 0.4 um,
whose channel is about seven times their overlap, and a stacked pull-down
sets the step (10 to 18 ps a code over the four corners). Later replaced: the
loads are now 0.42 by 0.36 um, with about 1.3 fF of channel against 0.2 fF of
overlap (trim_load in ``cells/pulsegen.spice``).

Code 0 lost at ss_100C_1v62 with a weaker trim stage
----------------------------------------------------

A three-high NMOS stack in the trim stage, tried to cut the trim's energy,
delayed the falling window's start at code 0 past its close at ss_100C_1v62,
so that code gave no window (harness run). The stage keeps a two-high stack.
Later replaced: the stack is now four NMOS of 0.84 by 0.15 um in series
(``cells/pulsegen.spice``), as the entry on mismatch in the trim stage below
describes.

Tank balance moved by the falling driver's PMOS length
------------------------------------------------------

The falling window's driver took L = 0.18 um on its first PMOS, which opens
the window. The window opened about 15 ps later, and the untrimmed balance
moved to code 11.8 at tt_27C_1v80 and past code 15 at ss_m40C_1v62. That PMOS
is back at L = 0.15 um, and always-on loads on the trim node centre the
balance in the range (three in the design that stands, see the entry on
mismatch below). Later replaced: the first PMOS of the falling window's driver
(f1) is now 1.5 um at L = 0.18 um (``cells/driver_pre.spice``), and the trim
node carries five always-on loads (``cells/pulsegen.spice``).

Trim bits of unequal weight behind the pins' source
---------------------------------------------------

The trim loads first took their channel charge straight from the trim pins,
which the benches feed through 1 kOhm, as the search's flip-flops would
through their wiring. Bit 3's eight loads then drew eight times the charge
of bit 0's one load through the same resistance, so the bit weights were no
longer 1:2:4:8 and the falling window's steps over the codes were uneven
(exploration runs of the pulse-generator bench, not kept). Each bit now has a
local buffer whose width scales with its number of loads, and the worst step
of the falling window is at least 0.95 of the mean step at four corners (model
bench characterisation of every code, ``trim_step`` row).

Tank step of 1.5 to 2.4% of VDD with long trim loads
----------------------------------------------------

With trim loads of 0.42 by 0.4 um, one code moved the tank's balance by about
1.8% of VDD at tt_27C_1v80, 1.5 to 2.4% at ss_m40C_1v62 and 2.1 to 2.4% at
ss_100C_1v62 (transistor tank balance from three forced tank levels,
exploration runs, not kept), above the 1.5% that half a step plus the rest of
the error stack allows. Shorter loads (L = 0.28 um, six always-on loads) gave
0.995 to 1.39% at the four corners' found codes (model bench, nominal), 0.995%
at ff_100C_1v98 just under the 1.0% floor. The corners' ratio of steps was
1.4, set by how much faster the trim ramp runs at ff than at ss; the design
that stands (next entry) brought the ratio down.

Falling window spread by mismatch in the trim stage
---------------------------------------------------

With the trim ramp set by two minimum NMOS in series (0.42 by 0.15 um), the
model bench at four corners with five mismatch samples (``signoff sim
signoff/sailclock.toml model``, schematic pulse generator) left the untrimmed
tank of sample 1 at -12.6% of VDD at ss_m40C_1v62 against -3.5% nominal; the
search stopped at code 15 and the tank at -3.8%, just inside the 4% limit. The
pulse-generator bench at ss_m40C_1v62, code 8, five samples, gave falling
windows of 333 to 431 ps against 414 ps nominal. In sample 1 the trimmed
start came 62 ps late: 36 ps in the ramp and 24 ps in the inverter behind it,
while the close moved 16 ps early. Two minimum devices carry the whole ramp,
so their threshold mismatch moves the start by a tenth of the ramp.

Tried: the stack at 0.84 by 0.3 um (four times the area at the same W/L) cut
the spread, but the longer channel's threshold does not track the line's, and
the window grew about 150 ps at ss_m40C_1v62 against the other corners, which
put the corners' balance codes 10 codes apart. Taking the ramp from line tap 1
instead of the front gate, so that the open and the close share two stages,
started the window too late for the balance at every code and moved the duty
to 48%. The stack is now four devices of 0.84 by 0.15 um in series: the
strength of the old two at four times the area and the same length. The
falling window at ss_m40C_1v62, code 8, five samples, then spread 435 to 482
ps against 469 ps nominal (pulse-generator bench), and the loads went to
0.42 by 0.36 um to keep the tank step within 1.0 to 1.5% of VDD. With three
always-on loads, 30 samples of the model bench at ss_m40C_1v62 found codes 0
to 13 (mean 5.8) and five ended at code 0, the worst at +3.2% of VDD; two more
always-on loads centred the spread, and the page "Trim range against
mismatch" gives the run of the design as it stands.

Tank law with a kink at mid-rail in the model
---------------------------------------------

The model interpolated each switch figure straight between the three
characterised tank levels, so its tank law had a kink at the middle level,
which is where the search always ends. The tank step at the found code,
read from the model, came out at 2.09, 1.34, 2.19 and 1.72% of VDD at the four
corners (model bench, design with 0.4 um loads), depending on which side of
the middle level the balance fell, so the row read the kink and not the trim. The model now takes a
parabola through the three levels, straight beyond the outer ones.

Search that truncated
---------------------

The release's search compared the tank with vmid itself, so it kept the code
below the balance and the tank landed up to a whole step low: -2.5% of VDD at
tt_27C_1v80 with no mismatch, from a step of 2.7% (clean CI run of the
release). The comparator now reads a tap of the divider half a step above
vmid, with its own 2 pF against kickback, so every strobe rounds; the logic
bench holds cases just under and just over half a step, and at both end
codes.

Search deck stopped by two clocks' coinciding edges
---------------------------------------------------

The transistor search deck stopped with 'Timestep too small; trouble with
node "vpd#branch"' at 2.065 us at tt_m40C_1v62 and at tt_100C_1v98, two
conditions inside the specification's ranges that no row names (``signoff
sim`` of the macro bench at those corners, outside CI; the release's deck had
stopped at 1.29 us in the same way). The same instant at two corners pointed
to the sources, not the circuit. At 2.065 us both clk_in (first rise at 1 ns,
period 2 ns) and cal_clk (first rise at 5 ns, period 10 ns) begin a rising
edge; at 1.29 us both begin a falling edge. Each source's breakpoint is
reached by a different sum, so the two lie a rounding error apart, and
ngspice cut its step to 6.25e-24 s to reach the second, below the resolution
of the time. A deck with only the sources, the kit buffers and the search in
Icarus (the macro, the reference and the probe removed, the comparator's
output held by a source) stopped in the same way at 2.065 us, naming
"vcmp#branch", and ran through once cal_clk started 0.25 ns later. The benches
now place every logic source (cal_clk, rst_n, start, the held code's load and
done, and the step deck's release) 0.25 ns off clk_in's edges. Later replaced:
the step deck is gone, and the measured deck's release (STEP_RELEASE in
``benches/macro/macro.py``) keeps the same 0.25 ns offset.

Transistor search deck too long for CI
--------------------------------------

With SETTLE = 66 and 432 ns of settling after the search, the macro bench's
search deck at tt_27C_1v80 simulated 2.69 us in the clean CI run of 1a7dc64
(2.82 us with SETTLE = 70, next entry), against about 1.9 us in the release. At the 5 ps maximum step each ns costs about 2.2 s of one core: a
20 ns cut of the ff_100C_1v98 held-code deck took 4134 timepoints and 12497
iterations in 44 s, three quarters of it in device evaluation, and the
release's blocks in the same deck took 38 s, so the blocks did not make it
slower. The deck therefore needs about 100 minutes, over the bench's 75-minute
time-out, and the bench set as a whole needs far more than the 150 CPU-minutes
that CI may spend. A 20 ps maximum step ran the held-code deck at tt 2.5 times
faster but left the tank 1.5% of VDD higher (-0.27% against +1.28% of VDD
from mid-rail, code 6, three always-on loads), more than a trim step, so it was
not taken. A 10 ps step ran the deck of the design that stands (code 9) 1.8
times faster, moved the saving by 0.08 points and the slews by 0.8 ps, and
left the tank 0.28% of VDD higher (-0.02% against -0.30%), about a fifth of a
trim step: a candidate for the search's part of the deck.

The bench now splits the deck. At every corner the measured deck holds the
model's code with the macro alone on the supply, steps the tank 3% of VDD above
the model's balance at 25.25 ns, fits the time constant from the same record and
measures the last 20 cycles, 756 ns after the release. The reference and the
capacitance probe run in decks of their own, and a 200 ns cut showed that the
two had taken a third of the held deck's time. At tt the transistor search runs
beside these decks on the macro alone at a 10 ps step, since its only figure
is the code. The bench prints whether that code is the model's
(``search_agrees``), and where it is not, it runs the measured deck again at
the transistors' code. The step deck is gone, and the power-down deck runs at
ff_100C_1v98 only, where the specification sets the current. The pulse
generator's power-down bench now takes a 5 ps step in place of 2 ps: over its
24 runs (four corners, six release phases) the first pulse moved by at most
0.094 ps against the clean CI run of 1a7dc64, and the runs took 11 CPU-minutes
against 32 (``signoff sim`` of that bench at the same points).

Settling short of three time constants at ss_m40C_1v62
------------------------------------------------------

SETTLE = 66 and the 432 ns of settling before the measured window came from a
tank time constant of 143.9 ns, measured on the trim stage before it was
hardened against mismatch. The step deck of the clean CI run of 1a7dc64 gave
152.6 ns at ss_m40C_1v62 (code 9), so the bench settled only 2.83 time
constants and printed ``settle_needed = 70`` against the 66 it ran (89.6 ns
and 43 at ss_100C_1v62, 56.8 ns and 28 at ff_100C_1v98). SETTLE is now 70 and
the settling 458 ns, both derived from 152.6 ns; no CI run has used them yet.

Logic event a rounding error from the step grid
-----------------------------------------------

The first 10 ps run of the split search deck at tt_27C_1v80 stopped with
'Timestep too small' at 736.405 ns, again naming "vpd#branch". The analog side
ran at its 10 ps maximum step and found the crossing of cal_clk on that grid.
The search's events came back 100 ps (the bridge) and 1 ns (the cells' unit
delay) later, so they fell on the grid again, a rounding error from the point
that the steps reached by summation. The input bridge's delays are now 103 ps,
off every grid of 5 or 10 ps. The same deck then ran to its end and found
code 9, as the model did (``signoff sim`` of a scratch bench with the search
deck, tt_27C_1v80, schematic blocks and extracted core). At a 5 ps step the
same deck also found code 9 and raised done at the same 2256.5 ns, in 31
minutes against 20.5 at 10 ps.

Start-up bench past its time-out
--------------------------------

With RECOVER = 300 and SETTLE = 70 the start-up bench recorded 5.3 us of
clocked transient after the release, and it ran past its 30-minute time-out at
every corner in the clean CI run of 1a7dc64. The 18 us of power-down before
the release cost under a minute. The record now ends eight cycles of cal_clk
after the first strobe, 3.7 us after the release, which still holds both of its
rows. The rest of the search runs at every corner in the model bench, and on
transistors at tt in the macro bench, but no start-up record follows it.
At tt_27C_1v80 the shortened deck took 29 minutes of one core beside seven
other runs, so the bench's time-out is now 45 minutes. A looser reltol of 3e-3
cut that to 20 minutes and left the start-up time within 1 ps, but it moved
the first decision's drift from -0.011% to +0.389% of VDD, past the row's
0.2%, so the default tolerance stays (scratch bench on the start-up deck, both
runs side by side, schematic blocks and extracted core). Later replaced: the
bench's time-out is now 75 minutes (``signoff/sailclock.toml``).

Start-up drift read from one period
-----------------------------------

In the clean CI run of d9f7d55 the start-up bench gave a drift of +0.196% of
VDD over the first bit's wait at ff_100C_1v98, against the row's 0.2%, and
-0.012 to +0.001% at the other corners. The tank had settled long before. The
bench compares the tank's mean over the one clk_in period before the strobe
with the mean one wait earlier, and the deck's 1 ns maximum step scatters a
single period's mean by about 2 mV at that corner (20 ns means from 18.1 to
21.7 us lay between 0.956 and 0.960 V at code 8). Not mended yet: the mean
should span more periods, or the clocked part a finer step, and no run has
tried either.

Tank share lost to a few femtofarads on the commands
----------------------------------------------------

With the pre-driver in the core, each of the pulse generator's eight outputs
first carried an estimate of 3 fF for its wire to the core. The command NANDs
are near minimum size, so a few femtofarads are a large part of their load,
and the estimate delayed every edge of the chains behind them. The tank's share of the spine's charge at tt fell from 12.3%
with no wire to 9.8% at 2 fF and 9.0% at 3 fF, and the rising slew at
ss_100C_1v62 went from 182 to 188 ps (held-code deck of ``make drive`` from a
working copy, schematic core). The extracted core now carries each wire from
the core's edge to its gate, about 2 fF, and the outside estimate is 1.5 fF
for the 15 um that the floorplan leaves in the pulse generator. When the
pulse generator is drawn, its output wires must stay that short or its
command gates must grow.

Rising slew at ss against the rising window's driver
----------------------------------------------------

The single stage that drives the rising window sets how early the tank starts
the edge. A 1.8 um PMOS gave the tank a share of the charge that balanced at
code 9, but the far end's rising slew reached 216 ps at ss_100C_1v62 and
214 ps at ss_m40C_1v62, because the tank phase before the pull-up turns on
was longer at ss than at tt (held-code deck, schematic core). At 1.2 um the
slew met the row, and the tank balanced near code 2, since it gave less on
the rising edge than it took on the falling one. The window now closes sooner
after the pull-up turns on (up_shut's NMOS 1 um, the window driver's NMOS
2.4 um), which cuts the charge pushed back into the tank, and the PMOS went to
1.45 um at L = 0.18 um. The slew was then 191 ps at ss_100C_1v62 and 195 ps at
ss_m40C_1v62 with the tank held at mid-rail (extracted core), but see the next
entry for that PMOS's length.

Out rail capacitance that did not follow the rail's width
---------------------------------------------------------

The out rail was narrowed from 5.8 to 2 um of metal 3, from its rms current,
and the vdd rail was moved 2 um away from it. The extracted capacitance on out
went from 69.4 to 68.6 fF, 35.9 fF of it to vdd. Most of it lies between the
pull-up's own drain and source strips and their metal-2 bands, which alternate
along its 30 fingers, not between the rails. Not mended: the rail's share of
the energy is about 0.19 pJ a cycle at tt, and a lower figure needs the pull-up
wired differently.

Cold corner's balance at code 1 from the window driver's length
---------------------------------------------------------------

With the rising window's PMOS at 1.45 um and L = 0.18 um, as the rule for
devices that are off in power-down asks, the model bench's search found codes
8, 7 and 9 at tt_27C_1v80, ss_100C_1v62 and ff_100C_1v98, but code 1 at
ss_m40C_1v62 (``signoff sim`` of the model bench, extracted core). The long
PMOS lost more drive at -40 C than the line's stages, so the window opened
late there, the tank gave less on the rising edge, and the balance moved to
the bottom of the range. At L = 0.15 um the corner follows the others: 1.15 um
puts the four searches at codes 9, 9, 6 and 8, and the slew at 194 ps at
ss_100C_1v62 and 197 ps at ss_m40C_1v62 (held-code deck, tank at mid-rail).
The device leaks about 0.06 uA at ff_100C_1v98 in power-down.

Tank step over its row at ss_100C_1v62
--------------------------------------

With the stronger window driver the tank moved 1.53% of VDD for one code at
ss_100C_1v62, over the row's 1.5% (model bench), and 1.47% at tt, against
1.44% and 1.28% with the previous drivers, while ss_m40C_1v62 gave 1.17%.
Loads of L = 0.33 um brought ss_100C_1v62 to 1.43% but ss_m40C_1v62 to 0.98%,
under the row's 1.0%, once a sixth always-on load had moved that corner from
code 4 to code 5. The loads are now L = 0.345 um with six always-on, and the
model bench's searches give codes 10, 6, 10 and 9 at tt_27C_1v80,
ss_m40C_1v62, ss_100C_1v62 and ff_100C_1v98, with steps of 1.40, 1.03, 1.46
and 1.25%. The row leaves little room at either cold or hot ss, because the
step is 1.41 times larger at ss_100C_1v62 than at ss_m40C_1v62 with these
drivers, against 1.19 times before.

Reference left at the previous design's slew
--------------------------------------------

The clean CI run of 4a44a12 failed the slew_match row at tt_27C_1v80: the
reference, sized for the previous design's 147.2 ps, was 3.1% faster than the
macro's 152.1 ps worse edge, because the new window driver lets the tank
start each rising edge earlier. The reference was sized again for 152.1 ps
(``python3 benches/reference/size.py --slew-ps 152.1``). Its worse edge is
152.0 ps in the macro bench's reference deck at tt, run alone, and it spends
5.18 pJ a cycle against 5.24 pJ before. The reference must be sized again
whenever the macro's slew at typical moves by more than a few picoseconds.

Re-search rule read from the nominal tank only
----------------------------------------------

The datasheet's first rule was to search again after 40 C of temperature. It
was taken from the untrimmed tank at code 8 with no mismatch at ss, 1.62 V
(+1.9% at -40 C, -3.2% at 100 C, 0.036% of VDD per C), and it called those
figures the worst of six samples, which they are not. In the clean CI run of
2c29baa the mismatch sample of seed 2 moves from +13.3% to +1.1% over the same
range, 0.087% per C, which with the 0.9% error stack leaves the 4% row after
about 36 C (model bench). The rule then became 20 C from that sample, and was
later withdrawn (design review, R36).
