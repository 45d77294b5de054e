Saving, attempt 2: larger devices for the slew
==============================================

| Run | feasibility sweep, tt_27C_1v80 and ss_100C_1v62 |
| Netlist | schematic, the sweep's own devices |
| Figure | -43.5% at tt with the slew met at ss_100C_1v62 |

The feasibility sweep (``benches/sweep/feasibility.py``) drives the last stage
and the transmission gate from ideal-timed windows through one real inverter
each, counts the earlier stages of each taper-4 chain as an estimate, holds the
tank at mid-rail with a 2 nF bench capacitor, and loads both drivers with the
four-section spine. The reference is a four-stage tapered chain, sized at
typical to the macro's worse slew (interpolated) and held fixed at the slow
corner.

Larger devices for the slew row::

    python3 benches/sweep/feasibility.py --tg 40,60,90 --ratio 2,2.5 \
        --window 60,90,120 --stage 60,90,120 --gating edge --dead 20 \
        --ref 20,30,40,55,70,90,120

| Best point | TG 40 um, ratio 2, window 120 ps, stage 60 um: -19.7% at tt (236 ps), -27.1% at ss |
| Best with slew at most 200 ps at ss_100C_1v62 | TG 40 um, window 60 ps, stage 90 um: -43.5% at tt (165 ps), -49.7% at ss (191 ps) |
