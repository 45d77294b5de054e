"""sailclock block figures for the behavioural model."""

import math

import numpy as np

from sailclock.measure import MeasureError, crossings, integral, require

EDGE_COLUMNS = ("clk", "tank", "out", "win_r", "win_fb")


def series(c_load, c_tank):
    return c_load * c_tank / (c_load + c_tank)


def shared(v_start, v_tank, window, resistance, dead, c_series):
    """Charge that one window moves into the tank.

    The output starts the share at v_start, and the switch conducts for the
    window less its dead time, through resistance.
    """
    conducting = np.maximum(np.asarray(window) - dead, 0.0)
    return c_series * (v_start - np.asarray(v_tank)) * (1 - np.exp(-conducting / (resistance * c_series)))


def fit_share(charge, v_tank, window, c_series, dead=None, start=None):
    """On-resistance, dead time and starting level that best give the measured charges.

    For each resistance and dead time on a grid the best starting level follows
    by linear least squares, and the grid is refined three times around its
    best point. The dead time is fitted only when it is not given, and then
    needs windows of several widths. A given starting level is kept.
    """
    charge, v_tank, window = (np.asarray(item, dtype=float) for item in (charge, v_tank, window))
    if len(charge) < 3:
        raise MeasureError("fewer than three edges to fit the share to")
    low_r, high_r = math.log(10.0), math.log(1e5)
    if dead is None:
        if np.ptp(window) < 0.2 * np.mean(window):
            raise MeasureError("the windows are too alike to fit a dead time")
        low_d, high_d = 0.0, 0.95 * float(np.min(window))
    else:
        low_d = high_d = dead

    best = None
    for _ in range(4):
        resistances = np.exp(np.linspace(low_r, high_r, 121))
        deads = np.linspace(low_d, high_d, 61 if high_d > low_d else 1)
        for dead_time in deads:
            share = 1 - np.exp(-np.maximum(window - dead_time, 0.0)[None, :] / (resistances[:, None] * c_series))
            weight = np.sum(share * share, axis=1)
            weight[weight == 0] = np.inf
            if start is None:
                level = np.sum(share * (charge / c_series + share * v_tank), axis=1) / weight
            else:
                level = np.full(len(resistances), float(start))
            error = np.sum((c_series * share * (level[:, None] - v_tank) - charge) ** 2, axis=1)
            index = int(np.argmin(error))
            if best is None or error[index] < best[0]:
                best = (float(error[index]), float(resistances[index]), float(dead_time), float(level[index]))
        _, resistance, dead_time, _ = best
        span_r = (high_r - low_r) / 10
        low_r, high_r = math.log(resistance) - span_r, math.log(resistance) + span_r
        if high_d > low_d:
            span_d = (high_d - low_d) / 10
            low_d, high_d = max(0.0, dead_time - span_d), dead_time + span_d
    _, resistance, dead_time, level = best
    if resistance < 11.0 or resistance > 0.99e5:
        raise MeasureError(f"the on-resistance fit ran to its limit ({resistance:.4g} Ohm)")
    return resistance, dead_time, level


def windows(time, gate, level, opening_rise, start, end):
    """Opening and closing times of the first window of a switch gate after start.

    The window opens where the gate crosses level (rising for an NMOS gate,
    falling for a PMOS one) and closes at the next crossing back, before end.
    """
    opens = crossings(time, gate, level, opening_rise)
    opens = opens[opens > start]
    if not len(opens) or opens[0] >= end:
        raise MeasureError(f"no window opens between {start:.4g} and {end:.4g} s")
    closes = crossings(time, gate, level, not opening_rise)
    closes = closes[closes > opens[0]]
    if not len(closes) or closes[0] >= end:
        raise MeasureError(f"the window that opens at {opens[0]:.4g} s does not close before {end:.4g} s")
    return float(opens[0]), float(closes[0])


def edge_table(data, vdd, clock_rises, period, c_tank, lead=0.1e-9):
    """Tank charge, window and starting output level of each edge in the given periods.

    Each clock rise starts one period with a rising window on win_r and then a
    falling window on win_fb. The tank and the output are read lead before each
    window opens, and the tank again lead before the next rising window opens.
    Where the tank is held by a source, the charge is the integral of the
    source's tank_current over that span instead (positive when the switch
    pushes charge into the tank). A falling window that never crosses level, as
    at a dead trim code, has zero width and is read at the middle of its period.
    """
    require(data, EDGE_COLUMNS)
    time = data["time"]
    rows = []
    for rise in clock_rises:
        if rise + 2 * period > time[-1]:
            raise MeasureError("the record ends inside a measured period")
        open_rise, close_rise = windows(time, data["win_r"], vdd / 2, True, rise, rise + period)
        opens = crossings(time, data["win_r"], vdd / 2, True)
        opens = opens[opens > close_rise]
        if not len(opens) or opens[0] - open_rise > 1.1 * period:
            raise MeasureError(f"the period from {rise:.4g} s is followed by a missing rising edge")
        open_next = float(opens[0])
        try:
            open_fall, close_fall = windows(time, data["win_fb"], vdd / 2, False, close_rise, open_next)
        except MeasureError:
            open_fall = close_fall = open_rise + period / 2
        marks = [when - lead for when in (open_rise, open_fall, open_next)]
        levels = [float(np.interp(when, time, data["tank"])) for when in marks]
        if "tank_current" in data:
            charges = [integral(time, data["tank_current"], begin, end) for begin, end in zip(marks, marks[1:])]
        else:
            charges = [c_tank * (after - before) for before, after in zip(levels, levels[1:])]
        rows.append({
            "start": rise,
            "tank_rise": levels[0], "charge_rise": charges[0],
            "out_rise": float(np.interp(open_rise - lead, time, data["out"])), "window_rise": close_rise - open_rise,
            "tank_fall": levels[1], "charge_fall": charges[1],
            "out_fall": float(np.interp(open_fall - lead, time, data["out"])), "window_fall": close_fall - open_fall,
        })
    return rows


def cycle_energy(data, supply, current, start, period):
    """Energy drawn through one current column over one period, in joules."""
    return integral(data["time"], data[supply] * data[current], start, start + period)


def window_steps(windows):
    """Worst and mean step of the falling window from each code to the next, and worst over mean.

    Every code counts. A dead code has a zero window, so the step into it is
    negative and the step out of it large.
    """
    values = np.asarray(windows, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError(f"the falling window needs one value a code, at least two codes, not shape {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasureError(f"a falling window is negative or not a number: {values.tolist()}")
    steps = np.diff(values)
    mean = float(np.mean(steps))
    if mean <= 0:
        raise MeasureError(f"the falling window does not grow from the first code to the last ({mean:.4g} s a code)")
    worst = float(np.min(steps))
    return worst, mean, worst / mean


def error_stack(step_pct, tap_above_pct, vmid_pct, offset_pct, ripple_pct):
    """Worst-case terms of the tank's error after the search, in % of VDD, and their total.

    The search ends at the highest code whose filtered tank reads below the
    tap, so with the tap at exactly half the step the residue is half the
    step. The tap's distance from half the step is added to the divider's own
    error from mid-rail.
    """
    terms = (step_pct, tap_above_pct, vmid_pct, offset_pct, ripple_pct)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in terms):
        raise MeasureError(f"an error term is not a number: {terms}")
    if step_pct <= 0:
        raise MeasureError(f"the tank does not rise from the found code to the next ({step_pct:.4g}% of VDD)")
    if ripple_pct < 0:
        raise MeasureError(f"the ripple is negative ({ripple_pct:.4g}% of VDD)")
    stack = {
        "residue": step_pct / 2,
        "ripple": ripple_pct,
        "offset": abs(offset_pct),
        "divider": abs(vmid_pct - 50.0) + abs(tap_above_pct - step_pct / 2),
    }
    stack["total"] = sum(stack.values())
    return stack
