Saving, attempt 3: taper-4 gate drivers
=======================================

| Run | feasibility sweep, tt_27C_1v80 and ss_100C_1v62 |
| Netlist | schematic, the sweep's own devices |
| Figure | -6.7% at tt with the slew met at ss_100C_1v62 |

The feasibility sweep (``benches/sweep/feasibility.py``) drives the last stage
and the transmission gate from ideal-timed windows through one real inverter
each, counts the earlier stages of each taper-4 chain as an estimate, holds the
tank at mid-rail with a 2 nF bench capacitor, and loads both drivers with the
four-section spine. The reference is a four-stage tapered chain, sized at
typical to the macro's worse slew (interpolated) and held fixed at the slow
corner.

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
