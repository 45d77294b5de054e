"""Tests of the macro and start-up benches' decks: no logic source may break on an edge of clk_in.

Two sources whose breakpoints coincide, reached by different sums, stopped the search deck with
'Timestep too small' (doc/failures.rst). These tests read the decks as the benches write them.
"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.macro import macro, startup  # noqa: E402

VDD = 1.8
PS = 1e-12


@pytest.fixture(autouse=True)
def bench_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("PDK_ROOT", "/nokit")


def number(text):
    units = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    if text[-1] in units:
        return float(text[:-1]) * units[text[-1]]
    return float(text)


def pulse_breaks(fields, end):
    """Breakpoints of a SPICE pulse source (v1 v2 delay rise fall width period) up to end."""
    delay, rise, fall, width, period = (number(field) for field in fields[2:7])
    times, start = [], delay
    while start < end:
        times += [start, start + rise, start + rise + width, start + rise + width + fall]
        start += period
    return times


def source_breaks(deck, name, end):
    line = re.search(rf"^{name} \S+ \S+ (pulse|pwl)\((.*)\)", deck, re.M)
    assert line, f"{name} is not in the deck"
    fields = line.group(2).split()
    if line.group(1) == "pulse":
        return pulse_breaks(fields, end)
    return [number(field) for field in fields[0::2]]


def clash(deck, clock, logic, end):
    """Logic breakpoints closer than 1 ps to a breakpoint of the clock, with none at time 0."""
    clock_times = source_breaks(deck, clock, end)
    found = []
    for name in logic:
        for time in source_breaks(deck, name, end):
            if time > 0 and any(abs(time - edge) < PS for edge in clock_times):
                found.append((name, time))
    return found


def test_search_deck_keeps_logic_off_clock_edges():
    deck = macro.search_deck(VDD, 2.4e-6, 10e-12)
    assert clash(deck, "Vclk_mac", ("Vcal", "Vrst", "Vstart"), 2.4e-6) == []


def test_measured_deck_keeps_logic_and_release_off_clock_edges():
    end = macro.STEP_RELEASE + macro.STEP_RECORD
    deck = macro.measured_deck(VDD, 6, 0.95, macro.STEP_RELEASE, end)
    assert clash(deck, "Vclk_mac", ("Vload", "Vdone", "Vhold_on"), end) == []


def test_measured_window_settles_three_slowest_time_constants():
    start = macro.STEP_RELEASE + macro.STEP_RECORD - (macro.MEASURED_CYCLES + 2) * macro.PERIOD
    assert start - macro.STEP_RELEASE >= macro.SETTLING >= 3 * macro.SLOWEST_TAU


def test_wake_deck_keeps_logic_off_clock_edges():
    deck = macro.wake_deck(VDD, 6, VDD / 2, 31.2e-9, 131.1e-9, 251.1e-9, "wake0")
    assert clash(deck, "Vclk_mac", ("Vcal", "Vload"), 251.1e-9) == []


def test_startup_deck_keeps_logic_off_clock_edges():
    end = 24e-6
    deck = startup.deck(VDD, startup.RELEASE, end)
    assert clash(deck, "Vclk_mac", ("Vcal", "Vstart"), end) == []


def test_clash_finds_coinciding_edges():
    # The release's sources: cal_clk from 5 ns, clk_in from 1 ns, both rising at 2.065 us
    deck = ("Vclk_mac clk_mac_src 0 pulse(0 {vdd} 1e-09 50p 50p 9.5e-10 2e-09)\n"
            "Vcal cal_clk 0 pulse(0 {vdd} 5n 100p 100p 4.9e-09 1e-08)\n")
    found = clash(deck, "Vclk_mac", ("Vcal",), 2.1e-6)
    assert any(abs(time - 2.065e-6) < PS for _, time in found)
