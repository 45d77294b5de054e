#!/usr/bin/env python3
"""Pull-up channel length: off-leakage against drive."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LENGTHS = (0.15, 0.155, 0.16, 0.165, 0.17, 0.175, 0.18)
WIDTH = 10.0

# Leakage at the fast corner, drive at the slow hot one
CORNERS = {"ff_100C_1v98": ("ff", 1.98, 100), "ss_100C_1v62": ("ss", 1.62, 100), "tt_27C_1v80": ("tt", 1.8, 27)}


def deck(process, vdd, temp):
    library = f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice"
    text = f"pull-up length sweep\n.lib {library} {process}\n.temp {temp}\nvdd vdd 0 {vdd}\n"
    for index, length in enumerate(LENGTHS):
        # One finger of 10 um: off with its drain low, on with its drain at mid-rail
        text += (f"voff{index} off{index} 0 0\nXoff{index} off{index} vdd vdd vdd sky130_fd_pr__pfet_01v8 "
                 f"L={length} W={WIDTH} nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16\n")
        text += (f"von{index} on{index} 0 {vdd / 2}\nXon{index} on{index} 0 vdd vdd sky130_fd_pr__pfet_01v8 "
                 f"L={length} W={WIDTH} nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16\n")
    text += ".op\n.control\nrun\n"
    for index in range(len(LENGTHS)):
        text += f"echo RESULT {index} $&i(voff{index}) $&i(von{index})\n"
    return text + ".endc\n.end\n"


def main():
    folder = ROOT / "build" / "pullup_length"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    table = {}
    for corner, (process, vdd, temp) in CORNERS.items():
        (folder / f"{corner}.sp").write_text(deck(process, vdd, temp))
        done = subprocess.run(["ngspice", "-b", f"{corner}.sp"], cwd=folder, capture_output=True, text=True)
        rows = re.findall(r"^RESULT (\d+) (\S+) (\S+)$", done.stdout, re.M)
        if done.returncode != 0 or len(rows) != len(LENGTHS):
            raise SystemExit(f"pullup_length: ngspice failed at {corner}, see {folder}")
        table[corner] = {int(index): (abs(float(off)), abs(float(on))) for index, off, on in rows}
        print(f"pullup_length: {corner} done", flush=True)

    # Report per um of width
    print("L um   leak ff nA/um   drive ss uA/um   drive tt uA/um   width for equal ss drive to 134.5 um at 0.15")
    base = table["ss_100C_1v62"][0][1]
    for index, length in enumerate(LENGTHS):
        leak = table["ff_100C_1v98"][index][0] / WIDTH * 1e9
        drive = table["ss_100C_1v62"][index][1] / WIDTH * 1e6
        typical = table["tt_27C_1v80"][index][1] / WIDTH * 1e6
        print(f"{length:.3f}  {leak:12.2f}  {drive:14.1f}  {typical:14.1f}  {134.5 * base / table['ss_100C_1v62'][index][1]:10.1f}")


if __name__ == "__main__":
    main()
