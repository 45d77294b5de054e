Saving, attempt 1: ideal-timed windows, first grid
==================================================

| Run | feasibility sweep, tt_27C_1v80 and ss_100C_1v62 |
| Netlist | schematic, the sweep's own devices |
| Figure | +3.7% at tt (331 ps slew); -17.4% at tt with the slew met at ss_100C_1v62 |

The feasibility sweep (``benches/sweep/feasibility.py``) drives the last stage
and the transmission gate from ideal-timed windows through one real inverter
each, counts the earlier stages of each taper-4 chain as an estimate, holds the
tank at mid-rail with a 2 nF bench capacitor, and loads both drivers with the
four-section spine. The reference is a four-stage tapered chain, sized at
typical to the macro's worse slew (interpolated) and held fixed at the slow
corner.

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
