"""sailclock transistor bench figures."""

import argparse
import math
import sys

import numpy as np

MACRO_COLUMNS = ("clk_mac", "out_mac", "vsup_mac", "isup_mac", "vclk_mac", "iclk_mac", "vdd_mac", "tank", "vmid")
REFERENCE_COLUMNS = ("clk_ref", "out_ref", "vsup_ref", "isup_ref", "vclk_ref", "iclk_ref")
MAIN_COLUMNS = MACRO_COLUMNS + REFERENCE_COLUMNS
WAKE_COLUMNS = ("clk_mac", "out_mac", "isup_mac", "vdd_mac", "tank")

WAKE_SLEW_LIMIT = 200e-12
WAKE_TANK_LIMIT = 0.10
WAKE_CYCLES = 20
TANK_ERROR_LIMIT_PCT = 10.0
TANK_DRIFT_LIMIT_PCT = 0.2
TANK_WINDOW = 0.1
GROUPS = ("pulsegen", "predriver", "core", "sense")
SPINE_SECTION_OHM = 6.25


class MeasureError(Exception):
    pass


def _column_name(name):
    # Accept both `tank` and `v(tank)`, as wrdata writes either form.
    lower = name.lower()
    if lower.startswith("v(") and lower.endswith(")"):
        return lower[2:-1]
    return lower


def load(path):
    with open(path) as handle:
        lines = handle.read().splitlines()

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    _, header = rows[0]
    names = [_column_name(name) for name in header]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {header[0]!r}, not time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in the header")
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than two data lines")

    values = np.empty((len(rows) - 1, len(names)))
    for index, (number, fields) in enumerate(rows[1:]):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot parse {' '.join(fields)!r}") from None

    if not np.all(np.isfinite(values)):
        row = int(np.nonzero(~np.all(np.isfinite(values), axis=1))[0][0])
        raise MeasureError(f"{path}:{rows[row + 1][0]}: value is not finite")

    time = values[:, 0]
    if np.any(np.diff(time) <= 0):
        row = int(np.nonzero(np.diff(time) <= 0)[0][0]) + 1
        raise MeasureError(f"{path}:{rows[row + 1][0]}: time does not increase")

    return {name: values[:, column].copy() for column, name in enumerate(names)}


def require(data, names):
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError("missing column: " + ", ".join(missing))


def crossings(time, value, level, rising):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _clip(time, start, end):
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s is outside the data")


def integral(time, value, start, end):
    _clip(time, start, end)
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(
        ([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


def mean(time, value, start, end):
    return integral(time, value, start, end) / (end - start)


def time_above(time, value, level, start, end):
    _clip(time, start, end)
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(
        ([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    up = crossings(points, samples, level, True)
    down = crossings(points, samples, level, False)
    marks = sorted([(when, 1) for when in up] + [(when, -1) for when in down])

    total = 0.0
    high = samples[0] > level
    since = start
    for when, step in marks:
        if step < 0 and high:
            total += when - since
        high = step > 0
        since = when
    if high:
        total += end - since
    return total


def periods(time, clock, vdd, start, cycles):
    edges = crossings(time, clock, vdd / 2, True)
    edges = edges[edges > start][:cycles + 1]
    if len(edges) < cycles + 1:
        raise MeasureError(
            f"found {max(len(edges) - 1, 0)} whole periods after {start:.4g} s, need {cycles}")
    return edges


def edges(time, value, vdd):
    """Return the full-swing rising and falling edges as (start, end) pairs.

    A rising edge runs from the last rise through 10% of vdd to the next
    rise through 90%, so ringing at the foot does not stretch it, and a runt
    that turns back below 10% is dropped. Falling edges are the mirror image.
    """
    low, high = 0.1 * vdd, 0.9 * vdd
    marks = sorted(
        [(when, "low_up") for when in crossings(time, value, low, True)]
        + [(when, "high_up") for when in crossings(time, value, high, True)]
        + [(when, "high_down") for when in crossings(time, value, high, False)]
        + [(when, "low_down") for when in crossings(time, value, low, False)])

    rises, falls = [], []
    rise_from = fall_from = None
    for when, kind in marks:
        if kind == "low_up":
            rise_from = when
        elif kind == "high_up":
            if rise_from is not None:
                rises.append((rise_from, when))
            rise_from = None
            fall_from = None
        elif kind == "high_down":
            fall_from = when
        else:
            if fall_from is not None:
                falls.append((fall_from, when))
            fall_from = None
            rise_from = None
    return rises, falls


def _within(pairs, start, end):
    return [pair for pair in pairs if pair[0] >= start and pair[1] <= end]


def slews(time, value, vdd, start, end, name):
    rises, falls = edges(time, value, vdd)
    rises, falls = _within(rises, start, end), _within(falls, start, end)
    if not rises or not falls:
        raise MeasureError(f"no full-swing rising and falling edge at {name} in the window")
    rise = max(stop - begin for begin, stop in rises)
    fall = max(stop - begin for begin, stop in falls)
    return rise, fall


def energy(data, device, window):
    start, end = window[0], window[-1]
    time = data["time"]
    power = (data[f"vsup_{device}"] * data[f"isup_{device}"]
             + data[f"vclk_{device}"] * data[f"iclk_{device}"])
    return integral(time, power, start, end)


def backflow(time, out, tank, rises, falls, capacitance, span):
    """Charge the switch pushes back into the tank after the output passes it.

    On a rising edge the tank gains charge once the near end is above it, and
    on a falling edge it loses charge once the near end is below it. The
    tank's move over the next third of a period from that crossing, times its
    capacitance, is the charge carried back.
    """
    total = 0.0
    for pairs, sign in ((rises, 1), (falls, -1)):
        for begin, _ in pairs:
            lead = (time >= begin - 0.3 * span) & (time <= begin + 0.3 * span)
            difference = sign * (out[lead] - tank[lead])
            above = np.nonzero(difference > 0)[0]
            if not len(above):
                raise MeasureError(f"the near end never passes the tank at the edge near {begin:.4g} s")
            passed = time[lead][above[0]]
            after = (time >= passed) & (time <= passed + span / 3)
            start = np.interp(passed, time, tank)
            total += capacitance * max(0.0, float(np.max(sign * (tank[after] - start))))
    return total


def tank_share(time, near, first_node, tank, rises, capacitance, span):
    """Net charge the tank gives on the rising edges, and the charge that enters the spine.

    The edges are the far end's, which the window and the near end lead, so the tank is read a
    quarter period before each edge starts and a quarter period after it ends, each time as its
    mean over a tenth of a period. The move times the capacitance nets out the charge pushed back
    late in the edge. The spine's charge is the current through its first section's resistance
    over the same span.
    """
    width = TANK_WINDOW * span
    given = spine = 0.0
    for begin, stop in rises:
        before = mean(time, tank, begin - span / 4 - width, begin - span / 4)
        after = mean(time, tank, stop + span / 4, stop + span / 4 + width)
        given += capacitance * (before - after)
        spine += integral(time, (near - first_node) / SPINE_SECTION_OHM, begin - span / 4, stop + span / 4)
    if spine <= 0:
        raise MeasureError("no charge enters the spine on the rising edges")
    return given, spine


def tank_time_constant(time, tank, start, period):
    """Time constant of the tank's approach to its balance after a step at start.

    Each period's mean is taken, and the change from one period to the next is
    fitted against the level, so the balance need not be reached in the record.
    Changes below 20 uV a period, about ten times the scatter of the simulated
    means, are left out. At least eight must remain.
    """
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    if time.shape != tank.shape or time.ndim != 1:
        raise MeasureError("the tank record and its time differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(tank))):
        raise MeasureError("the tank record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the tank record's time does not increase")
    begins = np.arange(start, time[-1] - period, period)
    means = np.array([mean(time, tank, begin, begin + period) for begin in begins])
    if len(means) < 10:
        raise MeasureError("the record after the step is too short to fit the tank's time constant")
    change = np.diff(means) / period
    level = (means[1:] + means[:-1]) / 2
    kept = np.abs(change) * period > 2e-5
    if np.count_nonzero(kept) < 8:
        return None
    slope = np.polyfit(level[kept], change[kept], 1)[0]
    return -1 / slope if slope < 0 else None


def tank_direction(time, tank, rises, falls, span):
    """Check that the tank falls across every rising edge and rises across every falling one.

    The tank is averaged over a tenth of a period just before the edge's
    first crossing and just after its second, which ignores the coupling
    spikes during the edge itself.
    """
    width = TANK_WINDOW * span

    def step(begin, stop):
        before = mean(time, tank, max(begin - width, time[0]), begin)
        after = mean(time, tank, stop, min(stop + width, time[-1]))
        return after - before

    return (all(step(*pair) < 0 for pair in rises)
            and all(step(*pair) > 0 for pair in falls))


def measure_function(data, vdd, start, cycles, code, capacitance=None, reference=None, reference_start=None):
    """Figures of the macro from data, and of the reference from the same record or, given
    reference, from its own record with its window at reference_start."""
    if reference is None:
        reference, reference_start = data, start
    elif reference_start is None:
        raise MeasureError("a separate reference record needs its own start")
    require(data, MACRO_COLUMNS)
    require(reference, REFERENCE_COLUMNS)
    time = data["time"]
    figures = {}

    # Find whole periods of each device
    window = periods(time, data["clk_mac"], vdd, start, cycles)
    window_ref = periods(reference["time"], reference["clk_ref"], vdd, reference_start, cycles)
    first, last = window[0], window[-1]
    elapsed = last - first

    # Integrate energy and power
    energy_mac = energy(data, "mac", window)
    energy_ref = energy(reference, "ref", window_ref)
    if energy_ref <= 0:
        raise MeasureError(f"reference energy is {energy_ref:.4g} J, not positive")
    figures["energy_mac_pj"] = energy_mac / cycles * 1e12
    figures["energy_ref_pj"] = energy_ref / cycles * 1e12
    figures["saving_pct"] = 100 * (1 - energy_mac / energy_ref)
    figures["power_mw"] = energy_mac / elapsed * 1e3

    # Energy of each block group, from its own supply pin
    for group in GROUPS:
        if f"i_{group}" in data:
            power = data["vdd_mac"] * data[f"i_{group}"]
            figures[f"energy_{group}_pj"] = integral(time, power, first, last) / cycles * 1e12

    # Measure slew
    rise, fall = slews(time, data["out_mac"], vdd, first, last, "out_mac")
    figures["slew_rise_ps"] = rise * 1e12
    figures["slew_fall_ps"] = fall * 1e12
    figures["slew_ps"] = max(rise, fall) * 1e12
    rise, fall = slews(reference["time"], reference["out_ref"], vdd, window_ref[0], window_ref[-1], "out_ref")
    figures["ref_slew_rise_ps"] = rise * 1e12
    figures["ref_slew_fall_ps"] = fall * 1e12
    figures["ref_slew_ps"] = max(rise, fall) * 1e12

    # Measure duty cycle over whole periods
    figures["duty_pct"] = 100 * time_above(time, data["out_mac"], vdd / 2, first, last) / elapsed
    figures["duty_in_pct"] = 100 * time_above(time, data["clk_mac"], vdd / 2, first, last) / elapsed

    # Average tank and divider
    middle = mean(time, data["vdd_mac"], first, last) / 2
    tank_v = mean(time, data["tank"], first, last)
    drift = (mean(time, data["tank"], window[-2], window[-1])
             - mean(time, data["tank"], window[0], window[1]))
    figures["tank_v"] = tank_v
    figures["tank_error_pct"] = 100 * (tank_v - middle) / vdd
    figures["tank_drift_pct"] = 100 * drift / vdd
    figures["vmid_error_pct"] = 100 * (mean(time, data["vmid"], first, last) - middle) / vdd

    # Check one edge pair per period
    rises, falls = edges(time, data["out_mac"], vdd)
    edges_ok = True
    kept_rises, kept_falls = [], []
    # Assign each edge to the input period in which it starts, since the
    # driver's latency may put the falling edge in the next period.
    for begin, end in zip(window[:-1], window[1:]):
        period_rises = [pair for pair in rises if begin <= pair[0] < end]
        period_falls = [pair for pair in falls if begin <= pair[0] < end]
        kept_rises += period_rises
        kept_falls += period_falls
        if len(period_rises) != 1 or len(period_falls) != 1:
            edges_ok = False
    direction_ok = tank_direction(time, data["tank"], kept_rises, kept_falls, elapsed / cycles)

    # Charge pushed back into the tank, and overshoot at the far end
    if capacitance is not None and "out_near" in data:
        charge = backflow(time, data["out_near"], data["tank"], kept_rises, kept_falls, capacitance, elapsed / cycles)
        figures["backflow_fc"] = charge / cycles * 1e15

    # Tank's share of the spine's charge on the rising edges
    if capacitance is not None and "out_near" in data and "spine_s0" in data:
        given, spine_charge = tank_share(time, data["out_near"], data["spine_s0"], data["tank"], kept_rises,
                                         capacitance, elapsed / cycles)
        figures["tank_charge_fc"] = given / len(kept_rises) * 1e15
        figures["spine_charge_fc"] = spine_charge / len(kept_rises) * 1e15
        figures["tank_share_pct"] = 100 * given / spine_charge
    inside = (time >= first) & (time <= last)
    over = np.max(data["out_mac"][inside] - data["vdd_mac"][inside])
    under = np.max(-data["out_mac"][inside])
    figures["overshoot_mv"] = 1e3 * max(over, under)

    checks = {
        "edges_ok": edges_ok and bool(kept_rises),
        "tank_direction_ok": direction_ok and bool(kept_rises),
        "code_ok": 1 <= code <= 14,
        "tank_ok": abs(figures["tank_error_pct"]) <= TANK_ERROR_LIMIT_PCT,
        "drift_ok": abs(figures["tank_drift_pct"]) < TANK_DRIFT_LIMIT_PCT,
    }
    figures.update({name: int(value) for name, value in checks.items()})
    figures["function_ok"] = int(all(checks.values()))
    return figures


def measure_down(data, pd_start, pd_end):
    """Power-down supply current, and its split by block group; the rest is the search and the bench's buffers."""
    require(data, ("isup_mac",))
    time = data["time"]
    figures = {"pd_current_ua": mean(time, data["isup_mac"], pd_start, pd_end) * 1e6}
    groups = [group for group in GROUPS if f"i_{group}" in data]
    for group in groups:
        figures[f"pd_{group}_ua"] = mean(time, data[f"i_{group}"], pd_start, pd_end) * 1e6
    if groups:
        figures["pd_bench_logic_ua"] = figures["pd_current_ua"] - sum(figures[f"pd_{group}_ua"] for group in groups)
    return figures


def measure_wake(data, vdd, pd_start, pd_end, release):
    require(data, WAKE_COLUMNS)
    time = data["time"]
    figures = measure_down(data, pd_start, pd_end)
    if not time[0] <= release < time[-1]:
        raise MeasureError(f"release time {release:.4g} s is outside the data")

    # Collect output edges after release
    rises, falls = edges(time, data["out_mac"], vdd)
    after = sorted(pair for pair in rises + falls if pair[0] >= release)
    input_edges = crossings(time, data["clk_mac"], vdd / 2, True)
    rise_starts = np.array([begin for begin, _ in rises])

    def good(pair):
        begin, end = pair
        middle = np.interp(begin, time, data["vdd_mac"]) / 2
        tank = np.interp(begin, time, data["tank"])
        return end - begin <= WAKE_SLEW_LIMIT and abs(tank - middle) <= WAKE_TANK_LIMIT * vdd

    # Find the first edge from which every later one is good
    first_good = None
    for index in range(len(after) - 1, -1, -1):
        if not good(after[index]):
            break
        first_good = index

    # Ask for 20 good cycles, so a pass found only near the end of the record fails
    if first_good is not None and len(after) - first_good < 2 * WAKE_CYCLES:
        first_good = None

    # Reject an output that stops following the input before the end of the file
    if first_good is not None:
        begin = after[first_good][0]
        following_in = np.count_nonzero(input_edges >= begin)
        following_out = np.count_nonzero(rise_starts >= begin)
        if following_out < following_in - 1:
            first_good = None

    if first_good is None:
        figures["wake_ns"] = (time[-1] - release) * 1e9
        figures["wake_ok"] = 0
    else:
        figures["wake_ns"] = (after[first_good][0] - release) * 1e9
        figures["wake_ok"] = 1

    return figures


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sailclock.measure", description="Figures from a sailclock bench file.")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--mode", choices=("function", "wake", "down"), default="function")
    parser.add_argument("--start", type=float)
    parser.add_argument("--cycles", type=int)
    parser.add_argument("--code", type=int)
    parser.add_argument("--pd-start", type=float)
    parser.add_argument("--pd-end", type=float)
    parser.add_argument("--release", type=float)
    parser.add_argument("--tank-farad", type=float)
    parser.add_argument("--reference", help="record of the reference, when it ran in a deck of its own")
    parser.add_argument("--reference-start", type=float)
    arguments = parser.parse_args(argv)

    try:
        if arguments.mode == "function":
            for option in ("start", "cycles", "code"):
                if getattr(arguments, option) is None:
                    raise MeasureError(f"--{option} is required in function mode")
            if arguments.cycles < 2:
                raise MeasureError("--cycles must be at least 2")
            data = load(arguments.file)
            reference = load(arguments.reference) if arguments.reference else None
            figures = measure_function(
                data, arguments.vdd, arguments.start, arguments.cycles, arguments.code, arguments.tank_farad,
                reference, arguments.reference_start)
        elif arguments.mode == "down":
            for option in ("pd_start", "pd_end"):
                if getattr(arguments, option) is None:
                    raise MeasureError(f"--{option.replace('_', '-')} is required in down mode")
            figures = measure_down(load(arguments.file), arguments.pd_start, arguments.pd_end)
        else:
            for option in ("pd_start", "pd_end", "release"):
                if getattr(arguments, option) is None:
                    raise MeasureError(f"--{option.replace('_', '-')} is required in wake mode")
            data = load(arguments.file)
            figures = measure_wake(
                data, arguments.vdd, arguments.pd_start, arguments.pd_end, arguments.release)
    except (MeasureError, OSError) as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1

    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        print(f"measure: error: not finite: {', '.join(bad)}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
