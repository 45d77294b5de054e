#!/usr/bin/env python3
"""Reference driver sizing."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.macro import macro  # noqa: E402
from sailclock import measure  # noqa: E402

RATIOS = (2.2, 2.6, 3.0, 3.4, 3.8, 4.2)
TAPERS = (3, 4, 5, 6)
STAGES = 4
MIN_WIDTH = 0.42
FINGER = 5.0
CORNER = "tt_27C_1v80"
VDD = 1.8
CLOCK_START = 1e-9
CYCLES = 10
SETTLE = 3
MEASURED = CYCLES - SETTLE - 1
TOLERANCE = 0.0025
GUESS = 40.0
EXPONENT = 0.6
STEPS = 12
FOLDER = ROOT / "build/reference"


class SizingError(Exception):
    pass


def log(text):
    print(f"reference: {text}", flush=True)


def fet(name, kind, drain, gate, source, width):
    fingers = math.ceil(width / FINGER - 1e-9)
    finger = width / fingers
    area = 0.29 * finger * (fingers + 1) / 2
    perimeter = (0.29 + finger) * (fingers + 1)
    model, bulk = ("nfet_01v8", "vss") if kind == "n" else ("pfet_01v8", "vdd")
    return (f"XM{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} L=0.15 W={width:.2f} nf={fingers} "
            f"ad={area:.2f} as={area:.2f} pd={perimeter:.2f} ps={perimeter:.2f}")


def widths(last, taper):
    return [max(MIN_WIDTH, last / taper ** (STAGES - 1 - stage)) for stage in range(STAGES)]


def cell(last, ratio, taper, notes=()):
    lines = ["* Reference tapered driver", *(f"* {note}" for note in notes), ".subckt reference in out vdd vss"]
    node = "in"
    for stage, width in enumerate(widths(last, taper)):
        out = "out" if stage == STAGES - 1 else f"stage{stage}"
        if stage == STAGES - 1:
            reason = "sets the worse edge at the spine's far end"
        elif width == MIN_WIDTH:
            reason = "minimum NMOS width"
        else:
            reason = f"1/{taper:g} of the next stage"
        lines += ["", f"* Stage {stage + 1}, {reason}, PMOS {ratio:g} times NMOS",
                  fet(f"N{stage}", "n", out, node, "vss", width), fet(f"P{stage}", "p", out, node, "vdd", width * ratio)]
        node = out
    return "\n".join(lines + [".ends"]) + "\n"


def models():
    library = f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice"
    return f".lib {library} tt\n.temp 27\n.param vdd={VDD}\n"


def control(saves, columns):
    return f"""
.save {" ".join(saves)}
.tran 5p {CLOCK_START + CYCLES * macro.PERIOD}
.control
run
{macro.record("wave", columns)}.endc
.end
"""


def macro_deck(code):
    # Leave out the reference, which this script rewrites
    config = tomllib.loads((ROOT / "signoff/sailclock.toml").read_text())
    # Simulate the core's schematic here; the drawn core's extraction is signoff's
    schematics = {cell["name"]: cell["schematic"] for cell in config.get("cell", [])}
    names = [name for name in config["library"]["cells"] if name != "reference"]
    paths = [ROOT / schematics.get(name, f"cells/{name}.spice") for name in names] + [ROOT / "cells/sailclock.spice"]
    text = f"sailclock macro slew for the reference\n{models()}" + "".join(f'.include "{path}"\n' for path in paths)
    text += macro.supply("mac", "vdd_mac") + macro.clock("mac", "clk_mac", CLOCK_START)
    trims = " ".join("vdd_mac" if code >> bit & 1 else "0" for bit in range(4))
    text += f"Xmac clk_mac mac_out 0 0 cmp_out {trims} vdd_mac vdd_mac vdd_mac vdd_mac 0 sailclock\n" + macro.spine("mac", "mac_out")
    text += f".ic v(xmac.tank)={VDD / 2} v(xmac.vmid)={VDD / 2} v(xmac.tank_sense)={VDD / 2}\n"
    return text + control(["v(clk_mac)", "v(mac_far)"], {"clk": "v(clk_mac)", "out": "v(mac_far)"})


def reference_deck(last, ratio, taper):
    text = f"reference driver trial\n{models()}{cell(last, ratio, taper)}"
    text += macro.supply("ref", "vdd_ref") + macro.clock("ref", "clk_ref", CLOCK_START)
    text += "Xref clk_ref ref_out vdd_ref 0 reference\n" + macro.spine("ref", "ref_out")
    columns = {"clk": "v(clk_ref)", "out": "v(ref_far)", "vsup_ref": "v(sup_ref)", "isup_ref": "-i(vsup_ref)",
               "vclk_ref": "v(clk_ref_src)", "iclk_ref": "-i(vclk_ref)"}
    saves = ["v(clk_ref)", "v(ref_far)", "v(sup_ref)", "i(vsup_ref)", "v(clk_ref_src)", "i(vclk_ref)"]
    return text + control(saves, columns)


def simulate(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "trial.sp").write_text(deck)
    (folder / "wave.txt").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "trial.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "trial.log").write_text(output)
    if done.returncode != 0 or re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|aborted", output, re.M):
        raise SizingError(f"ngspice failed, see {folder / 'trial.log'}")

    # Measure whole periods after the first few
    data = measure.load(folder / "wave.txt")
    window = measure.periods(data["time"], data["clk"], VDD, SETTLE * macro.PERIOD, MEASURED)
    rise, fall = measure.slews(data["time"], data["out"], VDD, window[0], window[-1], "the far end")
    energy = measure.energy(data, "ref", window) / MEASURED if "isup_ref" in data else None
    return rise, fall, energy


def next_width(tried, target):
    slow = [(width, slew) for width, slew in tried if slew > target]
    fast = [(width, slew) for width, slew in tried if slew < target]
    if not tried[1:]:
        width, slew = tried[0]
        return width * (slew / target) ** (1 / EXPONENT)

    # Interpolate log width on log slew, inside the tightest bracket once there is one
    if slow and fast:
        (first, first_slew), (second, second_slew) = max(slow), min(fast)
    else:
        (first, first_slew), (second, second_slew) = tried[-2:]
    width = first * (second / first) ** (math.log(first_slew / target) / math.log(first_slew / second_slew))
    return min(max(width, tried[-1][0] / 4), tried[-1][0] * 4)


def size(ratio, taper, target):
    folder = FOLDER / f"pn{ratio:g}_taper{taper}"
    tried, last = [], GUESS
    for step in range(STEPS):
        rise, fall, energy = simulate(folder, reference_deck(last, ratio, taper))
        worse = max(rise, fall)
        log(f"P/N {ratio:g} taper {taper} step {step}: {last:.2f} um, rise {rise * 1e12:.1f} ps, "
            f"fall {fall * 1e12:.1f} ps, {energy * 1e12:.3f} pJ")
        if abs(worse / target - 1) <= TOLERANCE:
            return {"ratio": ratio, "taper": taper, "last": last, "rise": rise, "fall": fall, "energy": energy}
        tried.append((last, worse))
        last = next_width(tried, target)
    raise SizingError(f"P/N {ratio:g} taper {taper}: no width within {TOLERANCE:.0%} after {STEPS} runs")


def record(points, best, target, source, command):
    rows = [("P/N", "Taper", "Last NMOS (um)", "Last PMOS (um)", "Rise (ps)", "Fall (ps)", "Energy (pJ)", "Note")]
    for point in points:
        rows.append((f"{point['ratio']:g}", f"{point['taper']}", f"{point['last']:.2f}", f"{point['last'] * point['ratio']:.2f}",
                     f"{point['rise'] * 1e12:.1f}", f"{point['fall'] * 1e12:.1f}", f"{point['energy'] * 1e12:.3f}",
                     "chosen" if point is best else ""))
    sizes = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "+" + "+".join("-" * (size + 2) for size in sizes) + "+"

    def line(row):
        return "| " + " | ".join(text.ljust(size) for text, size in zip(row, sizes)) + " |"

    table = [rule, line(rows[0]), rule.replace("-", "="), *(text for row in rows[1:] for text in (line(row), rule))]
    plain = next((point for point in points if point["ratio"] == 2.2 and point["taper"] == 4), None)
    paragraphs = {
        "design": "The reference is a plain four-stage inverter chain that drives the same spine as the macro. "
                  f"Each stage is a fixed taper smaller than the next, down to a {MIN_WIDTH} um NMOS, so the stage "
                  "count stays four at every taper. Every PMOS is a fixed P/N ratio times its NMOS. For every P/N "
                  "ratio and taper in the table the last stage is searched until the worse of the rising and falling "
                  f"10-90% slews at the spine's far end is within {TOLERANCE:.2%} of the target. The chain of least "
                  "energy a cycle is written to the reference cell, so the macro's saving is measured against a "
                  "driver that balances its edges as a plain clock driver would.",
        "run": f"Corner {CORNER} (tt models, 1.8 V, 27 C), netlist: schematic. The target worse-edge slew is "
               f"{target * 1e12:.1f} ps, {source}.",
        "bench": "Each trial deck holds the reference alone on the macro bench's supply, clock source and spine. "
                 f"It runs {CYCLES} clock periods and is measured over the {MEASURED} whole periods that follow the "
                 f"first {SETTLE}. The energy a cycle is the power of the supply and the power drawn from the clock "
                 "source, integrated over those periods. No other corner was run.",
        "choice": f"The chosen chain has P/N {best['ratio']:g} and taper {best['taper']}, with a "
                  f"{best['last']:.2f} um NMOS and {best['last'] * best['ratio']:.2f} um PMOS in its last stage, "
                  f"and spends {best['energy'] * 1e12:.3f} pJ a cycle."
                  + (f" The rise-limited chain of P/N 2.2 and taper 4 spends "
                     f"{100 * (plain['energy'] / best['energy'] - 1):.1f}% more at the same worse-edge slew."
                     if plain is not None and plain is not best else ""),
        "rerun": "You can rerun the sweep with ``make reference``. To size against a given slew without the macro "
                 "run, use ``python3 benches/reference/size.py --slew-ps X``.",
    }
    text = {name: textwrap.fill(paragraph, 80) for name, paragraph in paragraphs.items()}
    return f"""Reference driver sweep
======================

This page is generated by ``{command}``. Do not edit it by hand.

{text['design']}

Run
---

{text['run']}

{text['bench']}

Results
-------

{chr(10).join(table)}

{text['choice']}

{text['rerun']}
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, default=8, help="trim code of the macro run")
    parser.add_argument("--slew-ps", type=float, help="target worse-edge slew, skips the macro run")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cell", default=str(ROOT / "cells/reference.spice"))
    parser.add_argument("--record", default=str(ROOT / "doc/reference_sweep.rst"))
    args = parser.parse_args()
    began = time.monotonic()
    shutil.rmtree(FOLDER, ignore_errors=True)
    FOLDER.mkdir(parents=True)

    # Take the target from the macro
    if args.slew_ps is None:
        log(f"running the macro at {CORNER}, code {args.code}")
        rise, fall, _ = simulate(FOLDER / "macro", macro_deck(args.code))
        target = max(rise, fall)
        source = (f"the macro's at code {args.code} (rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps) "
                  "from one run of the macro alone on the same bench")
        command = "make reference" if args.code == 8 else f"python3 benches/reference/size.py --code {args.code}"
    else:
        target = args.slew_ps * 1e-12
        source = "given on the command line"
        command = f"python3 benches/reference/size.py --slew-ps {args.slew_ps:g}"
    log(f"target worse-edge slew {target * 1e12:.1f} ps")

    # Sweep P/N ratio and taper
    grid = [(ratio, taper) for ratio in RATIOS for taper in TAPERS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        points = list(pool.map(lambda point: size(*point, target), grid))
    best = min(points, key=lambda point: point["energy"])
    log(f"least energy at P/N {best['ratio']:g} taper {best['taper']}: last stage {best['last']:.2f} um, "
        f"{best['energy'] * 1e12:.3f} pJ a cycle")

    # Write the cell and its record
    notes = [f"Generated by `{command}`, do not edit by hand.",
             f"Least energy at {CORNER} for a {target * 1e12:.1f} ps worse edge at the spine's far end (schematic),",
             f"P/N {best['ratio']:g}, taper {best['taper']}, {best['energy'] * 1e12:.3f} pJ a cycle."]
    Path(args.cell).write_text(cell(best["last"], best["ratio"], best["taper"], notes))
    Path(args.record).write_text(record(points, best, target, source, command))
    log(f"wrote {args.cell} and {args.record} in {(time.monotonic() - began) / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (SizingError, measure.MeasureError) as error:
        sys.exit(f"reference: {error}")
