"""Tests of the block figures for the behavioural model."""

import math

import numpy as np
import pytest

from sailclock import characterise
from sailclock.measure import MeasureError

C_SERIES = characterise.series(1.3e-12, 21e-12)
PERIOD = 2e-9


def test_series_capacitance():
    assert characterise.series(1e-12, 1e-12) == pytest.approx(0.5e-12)
    assert characterise.series(1e-12, 3e-12) == pytest.approx(0.75e-12)


def test_share_known_answer():
    # One time constant of conduction moves 1 - 1/e of the charge
    resistance, dead = 200.0, 50e-12
    window = dead + resistance * C_SERIES
    charge = characterise.shared(1.4, 0.9, window, resistance, dead, C_SERIES)
    assert charge == pytest.approx(C_SERIES * 0.5 * (1 - math.exp(-1)), rel=1e-9)


def test_share_sign_follows_the_voltage():
    assert characterise.shared(0.0, 0.9, 200e-12, 200.0, 0.0, C_SERIES) < 0
    assert characterise.shared(1.8, 0.9, 200e-12, 200.0, 0.0, C_SERIES) > 0


def test_share_is_zero_inside_the_dead_time():
    assert characterise.shared(1.8, 0.9, 40e-12, 200.0, 50e-12, C_SERIES) == 0.0


def synthetic(resistance, dead, start, count=32):
    window = np.linspace(130e-12, 290e-12, count)
    tank = 0.85 + 0.03 * np.sin(np.arange(count))
    return characterise.shared(start, tank, window, resistance, dead, C_SERIES), tank, window


@pytest.mark.parametrize("resistance, dead, start", [(950.0, 70e-12, 2.6), (400.0, 20e-12, 1.9)])
def test_fit_recovers_the_share(resistance, dead, start):
    charge, tank, window = synthetic(resistance, dead, start)
    fitted = characterise.fit_share(charge, tank, window, C_SERIES)
    assert fitted[0] == pytest.approx(resistance, rel=0.03)
    assert fitted[1] == pytest.approx(dead, rel=0.03)
    assert fitted[2] == pytest.approx(start, rel=0.03)


def test_fit_with_a_given_dead_time():
    window = np.full(16, 200e-12)
    tank = np.linspace(0.83, 0.92, 16)
    charge = characterise.shared(0.38, tank, window, 200.0, 70e-12, C_SERIES)
    resistance, dead, start = characterise.fit_share(charge, tank, window, C_SERIES, dead=70e-12)
    assert dead == 70e-12
    assert resistance == pytest.approx(200.0, rel=0.02)
    assert start == pytest.approx(0.38, abs=0.01)


def test_fit_refuses_too_few_edges():
    with pytest.raises(MeasureError):
        characterise.fit_share([1e-13, 2e-13], [0.9, 0.9], [1e-10, 2e-10], C_SERIES)


def test_fit_refuses_alike_windows_without_a_dead_time():
    charge, tank, _ = synthetic(900.0, 60e-12, 2.5)
    with pytest.raises(MeasureError):
        characterise.fit_share(charge, tank, np.full(len(charge), 200e-12), C_SERIES)


def gate(time, opens, closes, vdd, opening_rise):
    # Gate at its off level, with 20 ps linear edges centred on each crossing
    off, on = (0.0, vdd) if opening_rise else (vdd, 0.0)
    value = np.full_like(time, off)
    for begin, end in zip(opens, closes):
        rise = np.clip((time - begin + 10e-12) / 20e-12, 0, 1)
        fall = np.clip((time - end + 10e-12) / 20e-12, 0, 1)
        value += (on - off) * (rise - fall)
    return value


def test_windows_of_both_gates():
    time = np.arange(0, 4e-9, 1e-12)
    nmos = gate(time, [0.8e-9], [1.0e-9], 1.8, True)
    pmos = gate(time, [1.8e-9], [1.95e-9], 1.8, False)
    assert characterise.windows(time, nmos, 0.9, True, 0.0, 2e-9) == pytest.approx((0.8e-9, 1.0e-9), abs=1e-13)
    assert characterise.windows(time, pmos, 0.9, False, 1.0e-9, 3e-9) == pytest.approx((1.8e-9, 1.95e-9), abs=1e-13)


def test_windows_refuses_a_missing_window():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(MeasureError):
        characterise.windows(time, np.zeros_like(time), 0.9, True, 0.0, 2e-9)


def edge_record(rise_step, fall_step, periods=4):
    """Gates open 0.8 ns into each half-period, and the tank steps inside each window."""
    time = np.arange(0, (periods + 1) * PERIOD, 1e-12)
    rises = np.arange(periods + 1) * PERIOD
    open_rise, open_fall = rises + 0.8e-9, rises + 1.8e-9
    tank = np.full_like(time, 0.9)
    for begin in open_rise:
        tank += rise_step * (time > begin + 0.1e-9)
    for begin in open_fall:
        tank += fall_step * (time > begin + 0.05e-9)
    return {
        "time": time, "clk": np.zeros_like(time), "tank": tank, "out": np.zeros_like(time),
        "win_r": gate(time, open_rise, open_rise + 0.2e-9, 1.8, True),
        "win_fb": gate(time, open_fall, open_fall + 0.15e-9, 1.8, False),
    }, rises


def test_edge_table_charges_and_windows():
    data, rises = edge_record(-10e-3, 4e-3)
    rows = characterise.edge_table(data, 1.8, rises[:3], PERIOD, 20e-12)
    assert len(rows) == 3
    for row in rows:
        assert row["charge_rise"] == pytest.approx(-20e-12 * 10e-3, rel=1e-6)
        assert row["charge_fall"] == pytest.approx(20e-12 * 4e-3, rel=1e-6)
        assert row["window_rise"] == pytest.approx(0.2e-9, abs=1e-13)
        assert row["window_fall"] == pytest.approx(0.15e-9, abs=1e-13)
    assert rows[1]["tank_rise"] == pytest.approx(0.9 - 6e-3, abs=1e-9)


def test_edge_table_refuses_a_missing_column():
    data, rises = edge_record(-10e-3, 4e-3)
    del data["win_fb"]
    with pytest.raises(MeasureError):
        characterise.edge_table(data, 1.8, rises[:3], PERIOD, 20e-12)


def test_edge_table_refuses_a_record_too_short():
    data, rises = edge_record(-10e-3, 4e-3)
    with pytest.raises(MeasureError):
        characterise.edge_table(data, 1.8, rises, PERIOD, 20e-12)


def test_cycle_energy():
    time = np.linspace(0, 4e-9, 401)
    data = {"time": time, "supply": np.full_like(time, 1.8), "current": np.where(time < 2e-9, 1e-3, 2e-3)}
    assert characterise.cycle_energy(data, "supply", "current", 0.0, PERIOD) == pytest.approx(3.6e-12, rel=1e-3)
    assert characterise.cycle_energy(data, "supply", "current", 2e-9, PERIOD) == pytest.approx(7.2e-12, rel=1e-2)


def test_edge_table_reads_a_held_tank_from_its_current():
    # Held tank: 1 mA for 0.1 ns into the tank in each rising window, -0.4 mA for 0.1 ns in each falling one
    data, rises = edge_record(0.0, 0.0)
    time = data["time"]
    current = np.zeros_like(time)
    for begin in rises:
        current += -1e-3 * ((time > begin + 0.85e-9) & (time < begin + 0.95e-9))
        current += 0.4e-3 * ((time > begin + 1.85e-9) & (time < begin + 1.95e-9))
    data["tank_current"] = current
    rows = characterise.edge_table(data, 1.8, rises[:3], PERIOD, 20e-12)
    for row in rows:
        assert row["charge_rise"] == pytest.approx(-1e-13, rel=0.02)
        assert row["charge_fall"] == pytest.approx(4e-14, rel=0.02)
        assert row["tank_rise"] == pytest.approx(0.9)


def test_window_steps_known_answer():
    worst, mean, ratio = characterise.window_steps([100e-12, 110e-12, 125e-12, 130e-12])
    assert worst == pytest.approx(5e-12, rel=1e-9)
    assert mean == pytest.approx(10e-12, rel=1e-9)
    assert ratio == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("windows", [[100e-12, 101e-12, 111e-12, 121e-12], [100e-12, 110e-12, 120e-12, 121e-12]])
def test_window_steps_picks_the_smallest_step_wherever_it_is(windows):
    worst, mean, ratio = characterise.window_steps(windows)
    assert worst == pytest.approx(1e-12, rel=1e-9)
    assert mean == pytest.approx(7e-12, rel=1e-9)
    assert ratio == pytest.approx(1 / 7, rel=1e-9)


def test_window_steps_keeps_a_dead_code_as_a_negative_step():
    worst, mean, ratio = characterise.window_steps([100e-12, 110e-12, 0.0, 130e-12])
    assert worst == pytest.approx(-110e-12, rel=1e-9)
    assert mean == pytest.approx(10e-12, rel=1e-9)
    assert ratio == pytest.approx(-11.0, rel=1e-9)


@pytest.mark.parametrize("windows", [
    [100e-12, float("nan"), 120e-12],
    [100e-12, -5e-12, 120e-12],
    [100e-12],
    [[100e-12, 110e-12], [120e-12, 130e-12]],
    [130e-12, 120e-12, 110e-12],
])
def test_window_steps_refuses_a_garbled_law(windows):
    with pytest.raises(MeasureError):
        characterise.window_steps(windows)


def test_error_stack_known_answer():
    stack = characterise.error_stack(1.2, 0.625, 50.1, -0.3, 0.02)
    assert stack["residue"] == pytest.approx(0.6, rel=1e-9)
    assert stack["ripple"] == pytest.approx(0.02, rel=1e-9)
    assert stack["offset"] == pytest.approx(0.3, rel=1e-9)
    assert stack["divider"] == pytest.approx(0.125, rel=1e-9)
    assert stack["total"] == pytest.approx(1.045, rel=1e-9)


@pytest.mark.parametrize("tap, vmid, offset", [(0.7, 50.05, 0.2), (0.5, 49.95, -0.2)])
def test_error_stack_counts_errors_of_either_sign(tap, vmid, offset):
    stack = characterise.error_stack(1.2, tap, vmid, offset, 0.0)
    assert stack["divider"] == pytest.approx(0.15, rel=1e-9)
    assert stack["offset"] == pytest.approx(0.2, rel=1e-9)
    assert stack["total"] == pytest.approx(0.95, rel=1e-9)


@pytest.mark.parametrize("terms", [
    (float("nan"), 0.625, 50.0, 0.1, 0.01),
    (1.2, 0.625, float("inf"), 0.1, 0.01),
    (1.2, "0.625", 50.0, 0.1, 0.01),
    (0.0, 0.625, 50.0, 0.1, 0.01),
    (-1.2, 0.625, 50.0, 0.1, 0.01),
    (1.2, 0.625, 50.0, 0.1, -0.01),
])
def test_error_stack_refuses_a_garbled_term(terms):
    with pytest.raises(MeasureError):
        characterise.error_stack(*terms)
