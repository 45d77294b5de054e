"""Tests of the bench measurement module."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sailclock import measure
from sailclock.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.8
PERIOD = 2e-9
CYCLES = 10
FIRST_EDGE = 5e-9
START = 4e-9
PS = 1e-12


# Bench file builder

def clock_marks(first, count, period, high, up, down, skip=()):
    """Breakpoints of a pulse train from 0 to 1 with shaped edges.

    up and down are lists of (time, fraction) pairs relative to the edge
    start. high is the time from the rising edge start to the falling one.
    """
    marks = [(0.0, 0.0)]
    for cycle in range(count):
        if cycle in skip:
            continue
        begin = first + cycle * period
        marks += [(begin + when, level) for when, level in up]
        marks += [(begin + high + when, level) for when, level in down]
    return marks


def ramp(duration):
    return [(0.0, 0.0), (duration, 1.0)]


def fall(duration):
    return [(0.0, 1.0), (duration, 0.0)]


def two_step():
    # Transmission gate to half rail in 40 ps, a 30 ps plateau, then the buffer
    return [(0.0, 0.0), (40 * PS, 0.5), (70 * PS, 0.5), (130 * PS, 1.0)]


def grid(marks_list, end, seed=1):
    rng = np.random.default_rng(seed)
    base = np.arange(0.0, end, 10 * PS)
    base = base + rng.uniform(-3 * PS, 3 * PS, base.size)
    base[0] = 0.0
    corners = np.unique(np.concatenate(
        [[end]] + [np.array([when for when, _ in marks]) for marks in marks_list]))
    # Drop base points too close to a corner to survive the printed precision
    nearest = np.searchsorted(corners, base)
    gap = np.minimum(np.abs(base - corners[np.clip(nearest, 0, corners.size - 1)]),
                     np.abs(base - corners[np.clip(nearest - 1, 0, corners.size - 1)]))
    time = np.unique(np.concatenate([base[gap > 0.1 * PS], corners]))
    time = time[np.concatenate(([True], np.diff(time) > 0.01 * PS))]
    return time[(time >= 0) & (time <= end)]


def sample(time, marks):
    when, level = zip(*marks)
    return np.interp(time, when, level)


def square_current(first, count, period, level, begin, end):
    """Current of `level` between begin and end of each period, 1 ps ramps."""
    marks = [(0.0, 0.0)]
    for cycle in range(-1, count + 1):
        base = first + cycle * period
        marks += [(base + begin - 0.5 * PS, 0.0), (base + begin + 0.5 * PS, level),
                  (base + end - 0.5 * PS, level), (base + end + 0.5 * PS, 0.0)]
    return marks


def tank_marks(rises, falls, level, step, wrong=()):
    """Tank that falls by step across each rising edge and rises across each falling one."""
    marks = [(0.0, level)]
    value = level
    events = sorted([(begin, end, -step) for begin, end in rises]
                    + [(begin, end, step) for begin, end in falls])
    for index, (begin, end, change) in enumerate(events):
        if index in wrong:
            change = -change
        marks += [(begin, value), (end, value + change)]
        value += change
    return marks


def bench(count=CYCLES + 4, rise=ramp(100 * PS), down=fall(100 * PS), delay=200 * PS,
          out_high=PERIOD / 2, ref_rise=ramp(150 * PS), ref_down=fall(150 * PS),
          tank_level=VDD / 2, tank_step=0.01, tank_slope=0.0, wrong=(), skip=(),
          supply=(2e-3, 3e-3), clock=(1e-3, 1e-3), vmid=VDD / 2):
    clock_edge = [(0.0, 0.0), (50 * PS, 1.0)]
    clock_fall = [(0.0, 1.0), (50 * PS, 0.0)]
    # The input edge starts 25 ps before its mid-rail crossing
    clk_mac = clock_marks(FIRST_EDGE - 25 * PS, count, PERIOD, PERIOD / 2, clock_edge, clock_fall)
    ref_first = FIRST_EDGE + 300 * PS
    clk_ref = clock_marks(ref_first - 25 * PS, count, PERIOD, PERIOD / 2, clock_edge, clock_fall)
    out_mac = clock_marks(FIRST_EDGE + delay, count, PERIOD, out_high, rise, down, skip)
    out_ref = clock_marks(ref_first + delay, count, PERIOD, PERIOD / 2, ref_rise, ref_down)

    end = FIRST_EDGE + (count + 1) * PERIOD
    supply_mac = square_current(FIRST_EDGE, count, PERIOD, supply[0], 0.25 * PERIOD, 0.75 * PERIOD)
    supply_ref = square_current(ref_first, count, PERIOD, supply[1], 0.25 * PERIOD, 0.75 * PERIOD)
    clock_mac = square_current(FIRST_EDGE, count, PERIOD, clock[0], 0.1 * PERIOD, 0.4 * PERIOD)
    clock_ref = square_current(ref_first, count, PERIOD, clock[1], 0.1 * PERIOD, 0.4 * PERIOD)

    out_values = sample(np.linspace(0, end, 200001), out_mac) * VDD
    fine = np.linspace(0, end, 200001)
    rises, falls = measure.edges(fine, out_values, VDD)
    tank = tank_marks(rises, falls, tank_level, tank_step, wrong)

    marks_list = [clk_mac, clk_ref, out_mac, out_ref, supply_mac, supply_ref,
                  clock_mac, clock_ref, tank]
    time = grid(marks_list, end)
    clk_mac_v = sample(time, clk_mac) * VDD
    clk_ref_v = sample(time, clk_ref) * VDD
    return {
        "time": time,
        "clk_mac": clk_mac_v,
        "clk_ref": clk_ref_v,
        "out_mac": sample(time, out_mac) * VDD,
        "out_ref": sample(time, out_ref) * VDD,
        "vsup_mac": np.full(time.size, VDD),
        "isup_mac": sample(time, supply_mac),
        "vsup_ref": np.full(time.size, VDD),
        "isup_ref": sample(time, supply_ref),
        "vclk_mac": clk_mac_v,
        "iclk_mac": sample(time, clock_mac),
        "vclk_ref": clk_ref_v,
        "iclk_ref": sample(time, clock_ref),
        "vdd_mac": np.full(time.size, VDD),
        "tank": sample(time, tank) + tank_slope * time,
        "vmid": np.full(time.size, vmid),
    }


def write(path, data, names=None):
    names = list(names or data)
    lines = [" ".join(f"{name:<20}" for name in names)]
    columns = np.column_stack([data[name] for name in names])
    lines += [" ".join(f"{value: .12e}" for value in row) for row in columns]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, *options):
    arguments = [str(path), "--vdd", str(VDD), *options]
    return measure.main(arguments)


def figures(capsys, path, *options):
    code = run(path, *options)
    captured = capsys.readouterr()
    assert code == 0, captured.err
    output = captured.out
    result = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def function(capsys, path, code=7):
    return figures(capsys, path, "--start", str(START), "--cycles", str(CYCLES),
                   "--code", str(code))


# Reading

def test_load_reads_named_columns(tmp_path):
    data = {"time": np.array([0.0, 1e-9, 2e-9]), "tank": np.array([0.9, 0.91, 0.92])}
    loaded = measure.load(write(tmp_path / "a.txt", data, ["time", "tank"]))
    assert set(loaded) == {"time", "tank"}
    assert loaded["tank"] == pytest.approx([0.9, 0.91, 0.92])


def test_load_accepts_voltage_names(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("time v(tank)\n0 0.9\n1e-9 0.91\n")
    assert measure.load(path)["tank"] == pytest.approx([0.9, 0.91])


@pytest.mark.parametrize("text, message", [
    ("time tank\n0 0.9\n1e-9 0.9x1\n2e-9 0.92\n", ":3:"),
    ("time tank\n0 0.9\n1e-9\n2e-9 0.92\n", "fields"),
    ("time tank\n0 0.9\n1e-9 nan\n2e-9 0.92\n", "not finite"),
    ("", "empty"),
    ("time tank\n", "fewer than two data lines"),
], ids=["garbled", "short", "nan", "empty", "header_only"])
def test_load_rejects_bad_input(tmp_path, text, message):
    path = tmp_path / "a.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.load(path)


def test_load_rejects_time_going_back(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("time tank\n0 0.9\n2e-9 0.91\n2e-9 0.92\n")
    with pytest.raises(MeasureError, match="does not increase"):
        measure.load(path)


def test_missing_column_fails_the_run(tmp_path, capsys):
    data = bench()
    names = [name for name in data if name != "isup_ref"]
    path = write(tmp_path / "bench.txt", data, names)
    assert run(path, "--start", str(START), "--cycles", str(CYCLES), "--code", "7") != 0
    assert "isup_ref" in capsys.readouterr().err


def test_too_few_periods_fail_the_run(tmp_path, capsys):
    path = write(tmp_path / "bench.txt", bench(count=6))
    assert run(path, "--start", str(START), "--cycles", str(CYCLES), "--code", "7") != 0
    assert "periods" in capsys.readouterr().err


def test_garbled_file_fails_the_command(tmp_path):
    path = write(tmp_path / "bench.txt", bench())
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(
        [sys.executable, "-m", "sailclock.measure", str(path), "--vdd", "1.8",
         "--start", str(START), "--cycles", str(CYCLES), "--code", "7"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot parse" in result.stderr


# Waveform arithmetic

def test_integral_on_uneven_grid():
    time = np.array([0.0, 0.1, 0.5, 0.6, 2.0])
    value = 3 * time + 1
    # Exact for a linear function, window ends between samples
    assert measure.integral(time, value, 0.05, 1.5) == pytest.approx(
        1.5 * (1.5**2 - 0.05**2) + (1.5 - 0.05))


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.crossings(time, value, 0.5, True) == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.5, False) == pytest.approx([2.75])


def test_runt_is_not_an_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    value = np.array([0.0, 1.0, 0.0, 0.0, 2.0, 2.0, 0.0]) * VDD / 2
    rises, falls = measure.edges(time, value, VDD)
    assert np.array(rises) == pytest.approx(np.array([[3.1, 3.9]]))
    assert np.array(falls) == pytest.approx(np.array([[5.1, 5.9]]))


# Function figures

def test_clean_bench_passes(tmp_path, capsys):
    result = function(capsys, write(tmp_path / "bench.txt", bench()))
    for name in ("edges_ok", "tank_direction_ok", "code_ok", "tank_ok", "drift_ok", "function_ok"):
        assert result[name] == 1, name


def test_energy_of_square_currents(tmp_path, capsys):
    result = function(capsys, write(tmp_path / "bench.txt", bench()))
    # Supply at half duty plus clock current over 30% of the period at full clock voltage
    mac = VDD * 2e-3 * PERIOD / 2 + VDD * 1e-3 * 0.3 * PERIOD
    ref = VDD * 3e-3 * PERIOD / 2 + VDD * 1e-3 * 0.3 * PERIOD
    assert result["energy_mac_pj"] == pytest.approx(mac * 1e12, rel=1e-4)
    assert result["energy_ref_pj"] == pytest.approx(ref * 1e12, rel=1e-4)
    assert result["saving_pct"] == pytest.approx(100 * (1 - mac / ref), abs=0.01)
    assert result["power_mw"] == pytest.approx(mac / PERIOD * 1e3, rel=1e-4)


def test_linear_ramp_slew(tmp_path, capsys):
    result = function(capsys, write(tmp_path / "bench.txt", bench()))
    assert result["slew_rise_ps"] == pytest.approx(80, abs=0.01)
    assert result["slew_fall_ps"] == pytest.approx(80, abs=0.01)
    assert result["slew_ps"] == pytest.approx(80, abs=0.01)
    assert result["ref_slew_rise_ps"] == pytest.approx(120, abs=0.01)
    assert result["ref_slew_ps"] == pytest.approx(120, abs=0.01)


def test_two_step_edge_slew(tmp_path, capsys):
    # 10% at 8 ps on the first step, 90% at 70 + 48 ps on the second
    result = function(capsys, write(tmp_path / "bench.txt", bench(rise=two_step())))
    assert result["slew_rise_ps"] == pytest.approx(110, abs=0.01)
    assert result["slew_ps"] == pytest.approx(110, abs=0.01)


@pytest.mark.parametrize("rise_ps, fall_ps", [(100, 150), (150, 100)])
def test_worse_edge_is_picked(tmp_path, capsys, rise_ps, fall_ps):
    data = bench(rise=ramp(rise_ps * PS), down=fall(fall_ps * PS),
                 ref_rise=ramp(fall_ps * PS), ref_down=fall(rise_ps * PS))
    result = function(capsys, write(tmp_path / "bench.txt", data))
    assert result["slew_rise_ps"] == pytest.approx(0.8 * rise_ps, abs=0.01)
    assert result["slew_fall_ps"] == pytest.approx(0.8 * fall_ps, abs=0.01)
    assert result["slew_ps"] == pytest.approx(0.8 * max(rise_ps, fall_ps), abs=0.01)
    assert result["ref_slew_rise_ps"] == pytest.approx(0.8 * fall_ps, abs=0.01)
    assert result["ref_slew_fall_ps"] == pytest.approx(0.8 * rise_ps, abs=0.01)


def test_duty_cycles(tmp_path, capsys):
    # High from 50% rise to 50% fall is 0.45 of the period with equal edges
    result = function(capsys, write(tmp_path / "bench.txt", bench(out_high=0.45 * PERIOD)))
    assert result["duty_pct"] == pytest.approx(45, abs=0.01)
    assert result["duty_in_pct"] == pytest.approx(50, abs=0.01)


def test_tank_error_and_vmid(tmp_path, capsys):
    data = bench(tank_level=VDD / 2 + 0.036, tank_step=0.0, vmid=VDD / 2 - 0.009)
    result = function(capsys, write(tmp_path / "bench.txt", data))
    assert result["tank_v"] == pytest.approx(0.936, abs=1e-6)
    assert result["tank_error_pct"] == pytest.approx(2.0, abs=1e-4)
    assert result["vmid_error_pct"] == pytest.approx(-0.5, abs=1e-4)
    assert result["tank_ok"] == 1


def test_tank_far_from_mid_rail_fails(tmp_path, capsys):
    data = bench(tank_level=VDD / 2 - 0.2)
    result = function(capsys, write(tmp_path / "bench.txt", data))
    assert result["tank_error_pct"] == pytest.approx(-100 * 0.2 / VDD - 100 * 0.005 / VDD, abs=0.02)
    assert result["tank_ok"] == 0
    assert result["function_ok"] == 0


@pytest.mark.parametrize("drift_pct, ok", [(-0.5, 0), (0.1, 1), (0.3, 0)])
def test_tank_drift(tmp_path, capsys, drift_pct, ok):
    # A linear drift moves the period mean by slope * (cycles - 1) * period
    slope = drift_pct / 100 * VDD / ((CYCLES - 1) * PERIOD)
    result = function(capsys, write(tmp_path / "bench.txt", bench(tank_slope=slope)))
    assert result["tank_drift_pct"] == pytest.approx(drift_pct, abs=1e-3)
    assert result["drift_ok"] == ok
    assert result["function_ok"] == ok


def test_tank_moving_the_wrong_way_fails(tmp_path, capsys):
    result = function(capsys, write(tmp_path / "bench.txt", bench(wrong=(9,))))
    assert result["tank_direction_ok"] == 0
    assert result["edges_ok"] == 1
    assert result["function_ok"] == 0


def test_latency_over_half_a_period_keeps_edge_pairs(tmp_path, capsys):
    # The output follows the input 1.1 ns late, so each falling edge starts in the next period
    # The window starts a period late so that its first period holds the previous fall
    path = write(tmp_path / "bench.txt", bench(delay=1100 * PS))
    result = figures(capsys, path, "--start", str(START + PERIOD), "--cycles", str(CYCLES - 1), "--code", "7")
    assert result["edges_ok"] == 1
    assert result["function_ok"] == 1


def test_missing_output_edge_fails(tmp_path, capsys):
    result = function(capsys, write(tmp_path / "bench.txt", bench(skip=(4,))))
    assert result["edges_ok"] == 0
    assert result["function_ok"] == 0


@pytest.mark.parametrize("code, ok", [(0, 0), (1, 1), (14, 1), (15, 0)])
def test_code_range(tmp_path, capsys, code, ok):
    result = function(capsys, write(tmp_path / "bench.txt", bench()), code=code)
    assert result["code_ok"] == ok
    assert result["function_ok"] == ok


# Power-down and wake

def wake_bench(slow_edges, count=CYCLES + 24):
    """Bench with power-down current and slow edges after release."""
    data = bench(count=count)
    time = data["time"]
    # 4 uA from 0 to 3 ns, then 1 mA
    data["isup_mac"] = np.where(time < 3e-9, 4e-6, 1e-3)
    marks = [(0.0, 0.0)]
    for cycle in range(count):
        begin = FIRST_EDGE + 200 * PS + cycle * PERIOD
        edge = 400 * PS if cycle < slow_edges else 100 * PS
        marks += [(begin, 0.0), (begin + edge, 1.0),
                  (begin + PERIOD / 2, 1.0), (begin + PERIOD / 2 + edge, 0.0)]
    data["out_mac"] = sample(time, marks) * VDD
    data["tank"] = np.full(time.size, VDD / 2)
    return data


def wake(capsys, path, release=4e-9):
    return figures(capsys, path, "--mode", "wake", "--pd-start", "1e-9",
                   "--pd-end", "2.5e-9", "--release", str(release))


def test_pd_current(tmp_path, capsys):
    result = wake(capsys, write(tmp_path / "bench.txt", wake_bench(0)))
    assert result["pd_current_ua"] == pytest.approx(4.0, abs=1e-6)


def down(capsys, path, *window):
    return figures(capsys, path, "--mode", "down", "--pd-start", window[0], "--pd-end", window[1])


def test_down_mode_current_and_split(tmp_path, capsys):
    data = wake_bench(0)
    time = data["time"]
    data["i_core"] = np.where(time < 3e-9, 1e-6, 2e-4)
    data["i_sense"] = np.full(time.size, 2.5e-6)
    result = down(capsys, write(tmp_path / "bench.txt", data), "1e-9", "2.5e-9")
    assert result["pd_current_ua"] == pytest.approx(4.0, abs=1e-6)
    assert result["pd_core_ua"] == pytest.approx(1.0, abs=1e-6)
    assert result["pd_sense_ua"] == pytest.approx(2.5, abs=1e-6)
    assert result["pd_bench_logic_ua"] == pytest.approx(0.5, abs=1e-6)


def test_down_mode_window_outside_data_fails(tmp_path, capsys):
    path = write(tmp_path / "bench.txt", wake_bench(0))
    assert measure.main([str(path), "--vdd", str(VDD), "--mode", "down", "--pd-start", "1e-9", "--pd-end", "1"]) == 1


def test_down_mode_needs_its_window(tmp_path, capsys):
    path = write(tmp_path / "bench.txt", wake_bench(0))
    assert measure.main([str(path), "--vdd", str(VDD), "--mode", "down", "--pd-start", "1e-9"]) == 1


def test_wake_time_after_slow_edges(tmp_path, capsys):
    # Three slow cycles give six slow edges, and the good run starts at the
    # 10% crossing of the seventh
    result = wake(capsys, write(tmp_path / "bench.txt", wake_bench(3)))
    first_good = FIRST_EDGE + 200 * PS + 3 * PERIOD + 10 * PS
    assert result["wake_ns"] == pytest.approx((first_good - 4e-9) * 1e9, abs=1e-3)
    assert result["wake_ok"] == 1


def test_wake_never_reached(tmp_path, capsys):
    data = wake_bench(100)
    path = write(tmp_path / "bench.txt", data)
    result = wake(capsys, path)
    assert result["wake_ok"] == 0
    assert result["wake_ns"] == pytest.approx((data["time"][-1] - 4e-9) * 1e9, abs=1e-3)


def test_wake_needs_tank_near_mid_rail(tmp_path, capsys):
    data = wake_bench(0)
    # Tank 20% of vdd low until 9 ns
    data["tank"] = np.where(data["time"] < 9e-9, VDD * 0.3, VDD / 2)
    result = wake(capsys, write(tmp_path / "bench.txt", data))
    first_good = FIRST_EDGE + 200 * PS + 2 * PERIOD + 10 * PS
    assert result["wake_ns"] == pytest.approx((first_good - 4e-9) * 1e9, abs=1e-3)


def test_wake_pass_only_at_record_end_fails(tmp_path, capsys):
    # Good edges in the last 5 cycles only, fewer than the 20 that wake needs
    count = CYCLES + 24
    data = wake_bench(count - 5, count=count)
    path = write(tmp_path / "bench.txt", data)
    result = wake(capsys, path)
    assert result["wake_ok"] == 0
    assert result["wake_ns"] == pytest.approx((data["time"][-1] - 4e-9) * 1e9, abs=1e-3)


def test_wake_fails_when_output_stops(tmp_path, capsys):
    data = wake_bench(0)
    data["out_mac"] = np.where(data["time"] < 12e-9, data["out_mac"], 0.0)
    result = wake(capsys, write(tmp_path / "bench.txt", data))
    assert result["wake_ok"] == 0


# Tank time constant

def test_tank_time_constant_of_an_exponential():
    time = np.linspace(0, 400e-9, 40001)
    tank = VDD / 2 + 0.09 * np.exp(-time / 45e-9)
    tau = measure.tank_time_constant(time, tank, 0.0, PERIOD)
    assert tau == pytest.approx(45e-9, rel=0.02)


def test_tank_time_constant_without_a_step():
    time = np.linspace(0, 400e-9, 40001)
    tank = np.full(time.size, VDD / 2)
    assert measure.tank_time_constant(time, tank, 0.0, PERIOD) is None


def held_step(tau, release=25e-9, end=525e-9, start_up=8e-9):
    """Tank held 3% of VDD above its balance until release, with the ripple of each edge and a
    start-up of the pulse generator that swings the held tank before release."""
    time = np.linspace(0, end, int(end / (10 * PS)) + 1)
    balance = VDD / 2
    level = balance + 0.03 * VDD
    tank = np.where(time < release, level + 0.05 * np.exp(-time / start_up),
                    balance + (level - balance) * np.exp(-(time - release) / tau))
    # Ripple of the charge shares, whose mean over a period is zero
    tank += 0.027 * np.sin(2 * np.pi * time / PERIOD)
    return time, tank


def test_tank_time_constant_after_release():
    time, tank = held_step(97e-9)
    tau = measure.tank_time_constant(time, tank, 25e-9 + PERIOD, PERIOD)
    print(f"fitted {tau * 1e9:.2f} ns against 97 ns")
    assert tau == pytest.approx(97e-9, rel=0.02)


def test_tank_time_constant_of_a_fast_tank():
    time, tank = held_step(45e-9)
    assert measure.tank_time_constant(time, tank, 25e-9 + PERIOD, PERIOD) == pytest.approx(45e-9, rel=0.02)


def test_tank_time_constant_too_short():
    time, tank = held_step(97e-9, end=40e-9)
    with pytest.raises(MeasureError, match="too short"):
        measure.tank_time_constant(time, tank, 25e-9 + PERIOD, PERIOD)


def test_tank_time_constant_start_outside_record():
    time, tank = held_step(97e-9)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.tank_time_constant(time, tank, -PERIOD, PERIOD)


def test_tank_time_constant_not_finite():
    time, tank = held_step(97e-9)
    tank[len(tank) // 2] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.tank_time_constant(time, tank, 25e-9 + PERIOD, PERIOD)


def test_tank_time_constant_time_out_of_order():
    time, tank = held_step(97e-9)
    time[1000], time[1001] = time[1001], time[1000]
    with pytest.raises(MeasureError, match="does not increase"):
        measure.tank_time_constant(time, tank, 25e-9 + PERIOD, PERIOD)


def test_tank_time_constant_columns_differ():
    time, tank = held_step(97e-9)
    with pytest.raises(MeasureError, match="differ in length"):
        measure.tank_time_constant(time, tank[:-1], 25e-9 + PERIOD, PERIOD)


# Reference from a record of its own

def split_reference(tmp_path, shift):
    data = bench()
    reference = {name: data[name] for name in ("clk_ref", "out_ref", "vsup_ref", "isup_ref", "vclk_ref", "iclk_ref")}
    reference["time"] = data["time"] + shift
    macro_only = {name: value for name, value in data.items() if name not in reference or name == "time"}
    names = ["time"] + [name for name in reference if name != "time"]
    return write(tmp_path / "macro.txt", macro_only), write(tmp_path / "reference.txt", reference, names)


def test_reference_from_its_own_record(tmp_path, capsys):
    together = function(capsys, write(tmp_path / "bench.txt", bench()))
    macro_path, reference_path = split_reference(tmp_path, 6e-9)
    apart = figures(capsys, macro_path, "--start", str(START), "--cycles", str(CYCLES), "--code", "7",
                    "--reference", str(reference_path), "--reference-start", str(START + 6e-9))
    for name in ("energy_ref_pj", "saving_pct", "ref_slew_rise_ps", "ref_slew_fall_ps", "slew_ps", "tank_v"):
        assert apart[name] == pytest.approx(together[name], rel=1e-6), name


def test_reference_record_needs_its_start(tmp_path, capsys):
    macro_path, reference_path = split_reference(tmp_path, 6e-9)
    assert run(macro_path, "--start", str(START), "--cycles", str(CYCLES), "--code", "7",
               "--reference", str(reference_path)) == 1
    assert "own start" in capsys.readouterr().err


def test_macro_record_without_reference_columns_fails(tmp_path, capsys):
    macro_path, _ = split_reference(tmp_path, 0.0)
    assert run(macro_path, "--start", str(START), "--cycles", str(CYCLES), "--code", "7") == 1
    assert "missing column" in capsys.readouterr().err


# Tank's share of the spine's charge

def test_tank_share_reads_the_tank_step_and_the_spine_current():
    time = np.arange(0.0, 20e-9, 5 * PS)
    rises = [(begin, begin + 150 * PS) for begin in np.arange(5e-9, 17e-9, PERIOD)]
    # Tank drops 10 mV across each rising edge and recovers on the falling one
    tank = np.full_like(time, 0.9)
    for begin, stop in rises:
        tank -= 0.01 * np.clip((time - begin + 0.1e-9) / 0.2e-9, 0, 1)
        tank += 0.01 * np.clip((time - begin - 0.9e-9) / 0.2e-9, 0, 1)
    # 2 mA for 1 ns into the spine at each rising edge: 2 pC
    near = np.zeros_like(time)
    for begin, _ in rises:
        near += np.where((time >= begin - 0.3e-9) & (time < begin + 0.7e-9), 2e-3 * measure.SPINE_SECTION_OHM, 0.0)
    given, spine = measure.tank_share(time, near, np.zeros_like(time), tank, rises, 20e-12, PERIOD)
    assert given / len(rises) == pytest.approx(0.2e-12, rel=1e-3)
    assert spine / len(rises) == pytest.approx(2e-12, rel=1e-2)


def test_tank_share_refuses_a_spine_without_charge():
    time = np.arange(0.0, 10e-9, 5 * PS)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        measure.tank_share(time, flat, flat, flat + 0.9, [(5e-9, 5.15e-9)], 20e-12, PERIOD)
