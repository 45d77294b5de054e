Saving row: recorded attempts
=============================

The saving row asks for at least 8% against the reference at every corner. Each
attempt below is a run of the feasibility sweep (``benches/sweep/feasibility.py``)
at tt_27C_1v80 and ss_100C_1v62. The sweep drives the last stage and the
transmission gate from ideal-timed windows through one real inverter each, counts
the earlier stages of each taper-4 chain as an estimate, holds the tank at
mid-rail with a 2 nF bench capacitor, and loads both drivers with the four-section
spine. The reference is a four-stage tapered chain, sized at typical to the
macro's worse slew (interpolated) and held fixed at the slow corner. Netlist:
schematic, with the sweep's own devices (not the cells).

Attempt 1
---------

Command::

    python3 benches/sweep/feasibility.py --tg 15,30,45 --ratio 2,3 \
        --window 60,100,150 --stage 30,50,70 --gating edge,both --dead 20 \
        --ref 8,12,16,20,26,32,40

(run before the grid options existed, with these values written in the script).
The gate drivers had an input of a quarter of the NMOS width they drive, which
makes them about three times larger than a taper of 4 on the whole gate.

| Best point | TG NMOS 30 um, PMOS 60 um, window 150 ps, last stage 30 um, each half in its own window |
| Saving | +3.7% at tt_27C_1v80 (slew 331 ps), -3.4% at ss_100C_1v62 (slew 387 ps) |
| Best with slew at most 200 ps at ss_100C_1v62 | TG 15 um, window 60 ps, stage 50 um: -17.4% at tt, -20.9% at ss |

Gating each half in its own edge's window beat gating both halves in both
windows at every point, by 3 to 7 points.

Attempt 2
---------

Larger devices for the slew row::

    python3 benches/sweep/feasibility.py --tg 40,60,90 --ratio 2,2.5 \
        --window 60,90,120 --stage 60,90,120 --gating edge --dead 20 \
        --ref 20,30,40,55,70,90,120

| Best point | TG 40 um, ratio 2, window 120 ps, stage 60 um: -19.7% at tt (236 ps), -27.1% at ss |
| Best with slew at most 200 ps at ss_100C_1v62 | TG 40 um, window 60 ps, stage 90 um: -43.5% at tt (165 ps), -49.7% at ss (191 ps) |

Attempt 3
---------

Gate drivers corrected to a taper of 4 on the whole gate they drive, shorter
dead time::

    python3 benches/sweep/feasibility.py --tg 15,25,40 --ratio 2,2.5 \
        --window 60,90 --stage 40,60,80 --gating edge --dead 15 \
        --ref 20,30,40,55,70,90

| Best point | TG 15 um, ratio 2, window 90 ps, stage 40 um: -4.3% at tt (186 ps), -8.6% at ss (222 ps) |
| Best with slew at most 200 ps at ss_100C_1v62 | TG 15 um, window 90 ps, stage 60 um: -6.7% at tt (139 ps), -10.7% at ss (165 ps) |

With correctly tapered drivers, a 60 to 90 ps window built from the drivers' own
edges barely turns the gate on (hand-over at 2 to 9% of VDD).

Analysis
--------

At equal slew the macro's switched gate width is two to three times the
reference's last stage: the window and two dead times take 100 to 150 ps of the
edge, so the last stage must grow, and the gate adds its own gate capacitance on
top. Recovered energy is about h C VDD^2 (1.2 to 1.6 pJ at h = 0.25 to 0.35 with
1.2 pF), while the gate, its drivers and the growth of the last stage cost 1.5 to
3 pJ at the sizes that meet 200 ps at ss_100C_1v62. The three attempts agree with
the plan's own review (saving of zero or less at equal slew). The row stays
binding and is printed as unmet with its best figure from the transistor bench.

Attempt 4
---------

The macro as built for the issue on edge timing: last stage 146 um at
L = 0.16 um and 47 um, switch 13 um (NMOS, LVT) and 26 um (PMOS, L = 0.16 um),
every edge a tap of one delay line, gate drivers at a fan-out of 3 to 4.5.
Command ``signoff sim signoff/sailclock.toml macro --corner tt_27C_1v80``,
schematic, on the macro bench with its search (code 4).

| Macro | 6.65 pJ a cycle: pulse generator 0.70, pre-drivers and switch gate drivers 1.96, core 3.95, sense blocks 0.01 |
| Slew | 155 ps rising, 135 ps falling |
| Reference of least energy at that slew (``make reference``, P/N 3.8, taper 5) | 5.15 pJ |
| Saving | -29% against that reference (the run itself printed -31.3% against the earlier P/N 2.2 reference's 5.07 pJ) |

The bound at this slew is about +4% (note: Ideal-timing bound of the saving).
The gap is the timing logic and the gate drivers: the bound spends 1.28 pJ on
every gate and its drivers and nothing on the pulse generator, against 2.66 pJ
here. The pulse generator's 0.70 pJ is more than twice its 0.3 pJ budget, and
its synchroniser and front gate are clocked every cycle.

Attempt 5
---------

The falling gap set by turning both halves of the last stage off at tap 2, the
falling switch at 22 um, larger trim steps, the search's waits scaled to the
tank's time constant, and the pull-up at 156 um. Command ``signoff run
signoff/sailclock.toml`` (clean run of ``.ci/run``), macro bench, schematic,
against the reference re-sized by ``make reference`` to the macro's 147 ps.

| Macro at tt_27C_1v80 | 6.71 pJ a cycle: pulse generator 0.70, pre-drivers 1.99, core 3.99, sense 0.01 |
| Reference (P/N 3.8, taper 5) | 5.24 pJ |
| Saving | -28.1% at tt, -24.7% at ss_m40C_1v62, -27.0% at ss_100C_1v62, -25.6% at ff_100C_1v98 |

The wider pull-up for the rising slew at ss_m40C_1v62 and the earlier
turn-off cost about 0.06 pJ at tt against attempt 4. The bound at this slew
is about +4%, so the row stays out of reach.

Attempt 6
---------

The pull-up's gate driver at a fan-out of 4.5 instead of 3.5 (NAND 1.5 um,
first inverter 3.2/6.4 um, second 14.4/28.8 um), to cut the pre-driver's
energy. Command ``signoff sim signoff/sailclock.toml pulsegen --corner
NAME --at code=4,8,12`` and ``python3 benches/sweep/pulsegen_energy.py``,
schematic. The macro bench was not run on this variant.

| Pulse generator at tt_27C_1v80, code 8 | 0.655 pJ against 0.702 pJ |
| Rising slew at ss_m40C_1v62 | 207 ps against 191 ps, over the 200 ps limit |
| Tank charge a cycle at mid-rail | negative at codes 4 to 12 at every corner, so the balance at ss_m40C_1v62 moves beyond code 15 |

The slower pull-up turn-on lengthens the rising lead, which both slows the
rising edge and takes more charge from the tank. The variant was not kept.

On the extracted core
---------------------

With the core drawn and extracted, the design of attempt 5 reads -33.6% at tt,
-30.3% at ss_m40C_1v62, -32.6% at ss_100C_1v62 and -30.8% at ff_100C_1v98
(macro bench, extracted core). The drawn core's wiring adds about 0.30 pJ a
cycle at tt, as the page on design failures describes. This is not a new
attempt, and the row stays out of reach.
