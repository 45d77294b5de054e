#!/usr/bin/env python3
"""Drive energy and edge timing"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/macro"))
import macro  # noqa: E402
from sailclock import measure  # noqa: E402

PERIOD = macro.PERIOD
CYCLES = 10
# The tank is held at mid-rail by the bench switch for the whole record, or let go at 25.25 ns
# with --release, so that it finds its own level at the held code.
RECORD = 50e-9
RELEASED_RECORD = 65e-9
RELEASE = 25e-9 + macro.LOGIC_OFFSET
EDGES = (("dn", False), ("win_r", True), ("up_n", False), ("win_r", False),
         ("up_n", True), ("win_fb", False), ("dn", True), ("win_fb", True))


def log(text):
    print(f"drive: {text}", flush=True)


def netlists(corner, folder):
    """The header and the netlist, extracted core included, that signoff gives the pulse-generator bench."""
    log(f"running the pulse-generator bench at {corner} for its netlists")
    bench = folder / "bench"
    done = subprocess.run(["signoff", "sim", "signoff/sailclock.toml", "pulsegen", "--corner", corner, "--at", "code=8",
                           "--out", str(bench)], cwd=ROOT, capture_output=True, text=True)
    runs = list((bench / "spec/pulsegen").glob(f"{corner}_code_*"))
    if done.returncode != 0 or len(runs) != 1:
        sys.exit(f"drive: the bench run failed:\n{done.stdout[-800:]}{done.stderr[-800:]}")
    deck = (runs[0] / "run.sp").read_text()
    header = deck[:deck.index(".include cells.spice")]
    (folder / "header.spice").write_text(header)
    # The pulse-generator bench's netlist leaves out the sense blocks and the reference, so their
    # schematics are added, as the macro bench has them
    cells = (runs[0] / "cells.spice").read_text()
    for cell in ("divider", "comparator", "filter", "reference"):
        if not re.search(rf"^\.subckt {cell}\b", cells, re.M | re.I):
            cells += f'.include "{ROOT}/cells/{cell}.spice"\n'
    (folder / "cells.spice").write_text(cells)
    shutil.copy(bench / "spice/.spiceinit", folder / ".spiceinit")
    return float(re.search(r"^\.param vdd=(\S+)", header, re.M).group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--code", type=int, default=9)
    parser.add_argument("--release", action="store_true", help="let the tank go at 25.25 ns and report its share")
    args = parser.parse_args()
    folder = ROOT / "build/drive" / f"{args.corner}_code{args.code}{'_released' if args.release else ''}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    vdd = netlists(args.corner, folder)
    os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")

    # Hold the code and the tank, and record the gate nets too
    end = RELEASED_RECORD if args.release else RECORD
    release = RELEASE if args.release else end + 1e-9
    deck = macro.measured_deck(vdd, args.code, vdd / 2, release, end)
    deck = deck.replace(".save ", ".save v(xmac.up_n) v(xmac.dn) ")
    deck = deck.replace("wrdata measured.txt", "let up_n = v(xmac.up_n)\nlet dn = v(xmac.dn)\nwrdata measured.txt up_n dn")
    log(f"running the held-code deck at {args.corner}, code {args.code}")
    macro.run_spice(folder, "drive", deck)
    data = measure.load(folder / "measured.txt")
    time = data["time"]

    # Energy of each group over the last whole periods, from clk_in's rise
    last = 1e-9 + np.floor((end - 1.3e-9) / PERIOD) * PERIOD
    first = last - CYCLES * PERIOD
    figures = {}
    for group in macro.GROUPS:
        figures[f"energy_{group}_pj"] = measure.integral(time, data["vdd_mac"] * data[f"i_{group}"], first, last) / CYCLES * 1e12
    total = data["vsup_mac"] * data["isup_mac"] + data["vclk_mac"] * data["iclk_mac"]
    figures["energy_mac_pj"] = measure.integral(time, total, first, last) / CYCLES * 1e12
    figures["hold_ua"] = measure.mean(time, data["ihold"], first, last) * 1e6
    rises, falls = measure.slews(time, data["out_mac"], vdd, first, last, "out_mac")
    figures["slew_rise_ps"], figures["slew_fall_ps"] = rises * 1e12, falls * 1e12
    figures["duty_pct"] = 100 * measure.time_above(time, data["out_mac"], vdd / 2, first, last) / (last - first)

    # Tank's share of the spine's charge, where the tank is free
    if args.release:
        probe = macro.run_spice(folder, "probe", macro.probe_deck(vdd))
        capacitance = -probe["probe_current"] / macro.PROBE_SLOPE
        figures["tank_pf"] = capacitance * 1e12
        kept = [pair for pair in measure.edges(time, data["out_mac"], vdd)[0] if first <= pair[0] < last]
        given, spine = measure.tank_share(time, data["out_near"], data["spine_s0"], data["tank"], kept, capacitance, PERIOD)
        figures["tank_share_pct"] = 100 * given / spine
        figures["tank_v"] = measure.mean(time, data["tank"], first, last)

    # Edges of the last period at mid-rail, from clk_in's rise
    base = last - PERIOD
    for net, rising in EDGES:
        later = [when for when in measure.crossings(time, data[net], vdd / 2, rising) if when >= base]
        if not later:
            raise measure.MeasureError(f"{net} does not cross mid-rail in the last period")
        figures[f"{net}_{'rise' if rising else 'fall'}_ps"] = (later[0] - base) * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
