Saving, attempt 5: falling gap from an earlier turn-off
=======================================================

| Run | ``signoff run signoff/sailclock.toml`` in a clean ``.ci/run``, macro bench, four corners |
| Netlist | schematic; the extracted core's figures follow below |
| Figure | -28.1% at tt (schematic), -33.6% at tt (extracted core) |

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

On the extracted core
---------------------

With the core drawn and extracted, the design of attempt 5 reads -33.6% at tt,
-30.3% at ss_m40C_1v62, -32.6% at ss_100C_1v62 and -30.8% at ff_100C_1v98
(macro bench, extracted core). The drawn core's wiring adds about 0.30 pJ a
cycle at tt, as the page on design failures describes. This is not a new
attempt, and the row stays out of reach.
