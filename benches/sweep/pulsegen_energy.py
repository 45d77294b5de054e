#!/usr/bin/env python3
"""Pulse generator energy by sub-block."""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
GROUPS = {
    "front gate": ("Xfront", "Xfront_enable", "Xgate"),
    "synchroniser": ("Xbusy", "Xsync_clock", "Xsync_clock_b", "Xsync1", "Xsync2"),
    "precharge control": ("Xpre_b", "Xpre"),
    "delay line": tuple(f"Xline{tap}" for tap in range(1, 10)),
    "trim": ("XPs", *(f"XNs{index}" for index in range(1, 5)), *(f"Xpad{index}" for index in range(1, 6)), "Xstart",
             *(f"Xbit{bit}_{device}" for bit in range(4) for device in ("n1", "p1", "n2", "p2")),
             *(f"Xload{bit}_{k}" for bit in range(4) for k in range(1 << bit))),
    "commands": ("Xup_cmd", "Xdn_cmd", "Xopen_r", "Xopen_fb"),
}


def log(text):
    print(f"pulsegen_energy: {text}", flush=True)


def split(cells):
    """Give each sub-block of the pulse generator its own supply node behind a 0 V meter."""
    lines, inside, placed = [], False, set()
    for line in cells.splitlines():
        if line.startswith(".subckt pulsegen "):
            inside = True
            lines.append(line)
            lines += [f"Vmeter{index} vdd vdd_group{index} 0" for index in range(len(GROUPS))]
            continue
        if inside and line.startswith(".ends"):
            inside = False
        if inside and line.startswith("X"):
            fields = line.split()
            for index, names in enumerate(GROUPS.values()):
                if fields[0] in names:
                    line = " ".join(fields[:1] + [f"vdd_group{index}" if net == "vdd" else net for net in fields[1:]])
                    placed.add(fields[0])
        lines.append(line)
    missing = {name for names in GROUPS.values() for name in names} - placed
    if missing:
        sys.exit(f"pulsegen_energy: instances not found in the pulse generator: {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--code", type=int, default=8)
    args = parser.parse_args()
    folder = ROOT / "build/pulsegen_energy"
    shutil.rmtree(folder, ignore_errors=True)

    # Run the block bench once to get its deck and netlist
    log(f"running the pulse generator bench at {args.corner}, code {args.code}")
    done = subprocess.run(["signoff", "sim", "signoff/sailclock.toml", "pulsegen", "--corner", args.corner,
                           "--at", f"code={args.code}", "--out", str(folder / "bench")], cwd=ROOT, capture_output=True, text=True)
    runs = list((folder / "bench/spec/pulsegen").glob(f"{args.corner}_code_*"))
    if done.returncode != 0 or len(runs) != 1:
        sys.exit(f"pulsegen_energy: the bench run failed:\n{done.stdout[-800:]}{done.stderr[-800:]}")
    source = runs[0]

    # Meter each sub-block over the fourth period, the one the bench measures
    work = folder / "split"
    work.mkdir(parents=True)
    (work / "cells.spice").write_text(split((source / "cells.spice").read_text()))
    # The kit's models need the settings that signoff gives its own runs
    (work / ".spiceinit").write_text((folder / "bench/spice/.spiceinit").read_text())
    deck = (source / "run.sp").read_text()
    vdd = float(re.search(r"^\.param vdd=(\S+)", deck, re.M).group(1))
    measures = "".join(f"meas tran charge{index} integ i(v.xpulse.vmeter{index}) from=6.5n to=8.5n\n" for index in range(len(GROUPS)))
    echoes = " ".join(f"$&charge{index}" for index in range(len(GROUPS)))
    control = f".control\nset num_threads=1\nrun\n{measures}echo CHARGES {echoes}\n.endc\n.end\n"
    (work / "run.sp").write_text(re.sub(r"\n\.end\s*$", "\n" + control, deck))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    found = re.search(r"^CHARGES (.*)$", done.stdout, re.M)
    if done.returncode != 0 or not found:
        sys.exit(f"pulsegen_energy: ngspice failed, see {work}")

    # Report energy a cycle
    charges = [float(value) for value in found.group(1).split()]
    for name, charge in zip(GROUPS, charges):
        print(f"{name.replace(' ', '_')}_pj = {charge * vdd * 1e12:.4f}")
    print(f"total_pj = {sum(charges) * vdd * 1e12:.4f}")


if __name__ == "__main__":
    main()
