#!/usr/bin/env python3
"""Datasheet plots from the behavioural model and the saving against slew."""
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# Ideal-timing bound against the least-energy reference, from the note "Ideal-timing bound of
# the saving" (Result table): worse-edge slew at tt in ps, saving in %
BOUND = [(113, 1.2), (134, 3.5), (145, 4.4), (159, 5.2), (200, 6.6), (300, 15.0), (400, 19.2)]


def run_model(parameters, folder):
    """Run the model with its own search and return the trace rows."""
    pdk = os.environ["PDK_ROOT"]
    image = folder / "model.vvp"
    sources = [ROOT / "model/sailclock_run.sv", ROOT / "model/sailclock_model.sv", ROOT / "rtl/sailclock_cal.sv"]
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", f'-DSAILCLOCK_PARAMS="{parameters}"',
                    "-s", "sailclock_run", "-o", str(image), *map(str, sources),
                    f"{pdk}/{KIT_VERILOG}/primitives.v", f"{pdk}/{KIT_VERILOG}/sky130_fd_sc_hd.v"], check=True)
    trace = folder / "trace.txt"
    done = subprocess.run(["vvp", "-n", str(image), f"+trace={trace}"], capture_output=True, text=True, check=True)
    print(done.stdout, end="")
    rows = np.loadtxt(trace)
    return rows


def tank_plots(rows, vdd, out):
    time, tank, vmid, pd, done, code = rows.T

    # Average each sample with the one before, so the tank is shown over whole periods without its ripple
    tank = np.convolve(tank, [0.5, 0.5], mode="same")
    time_us = time * 1e-3

    # Plot the search from the release to the settled tank
    print("model plots: search")
    released = time_us[np.argmax(pd == 0)]
    finished = time_us[np.argmax(done == 1)]
    keep = (time_us > released) & (time_us < finished + 3)
    figure, (level, steps) = plt.subplots(2, 1, figsize=(6, 3.8), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    level.plot(time_us[keep], 100 * (tank[keep] / vdd - 0.5), linewidth=0.6, label="tank")
    level.plot(time_us[keep], 100 * (vmid[keep] / vdd - 0.5), label="vmid")
    level.axhspan(-4, 4, color="0.9", label="limit after calibration")
    level.set_ylabel("% of VDD from mid-rail")
    level.legend(loc="lower right", fontsize=7)
    steps.step(time_us[keep], code[keep], where="post")
    steps.set_ylabel("trim code")
    steps.set_xlabel("us")
    figure.tight_layout()
    figure.savefig(out / "model_search.png", dpi=110)

    # Plot the duty-cycled tank after the search
    print("model plots: duty cycle")
    first_down = time_us[(time_us > finished) & (pd == 1)][0]
    keep = (time_us > first_down - 0.3) & (time_us < first_down + 2.5)
    figure, axis = plt.subplots(figsize=(6, 2.6))
    axis.plot(time_us[keep], 100 * (tank[keep] / vdd - 0.5), linewidth=0.6, label="tank")
    axis.fill_between(time_us[keep], -1, 1, where=pd[keep] > 0, step="post", color="0.85", label="pd asserted")
    axis.set_ylabel("% of VDD from mid-rail")
    axis.set_xlabel("us")
    axis.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "model_duty.png", dpi=110)


def saving_plot(points, out):
    """Saving against the worse-edge slew at typical: the bound, the reference and the macro."""
    print("model plots: saving against slew")
    figure, axis = plt.subplots(figsize=(6, 3.0))
    slews, savings = zip(*BOUND)
    axis.plot(slews, savings, "o-", label="ideal-timing bound")
    axis.axhline(0, color="0.5", label="reference (least energy at equal slew)")
    axis.axhline(8, color="0.5", linestyle=":", label="specification, 8%")
    for label, slew, saving, marker in points:
        axis.plot([slew], [saving], marker, markersize=7, label=label)
    axis.set_xlabel("worse-edge slew at tt_27C_1v80, ps")
    axis.set_ylabel("saving, %")
    axis.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "saving_slew.png", dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default=str(ROOT / "model/typical.svh"), help="model figures to run with")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--macro", nargs=3, action="append", default=[], metavar=("LABEL", "SLEW_PS", "SAVING_PCT"),
                        help="a measured point of the macro")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    out = Path(args.out)
    with tempfile.TemporaryDirectory() as folder:
        rows = run_model(Path(args.parameters).resolve(), Path(folder))
    tank_plots(rows, args.vdd, out)
    markers = ["s", "D", "^", "v"]
    saving_plot([(label, float(slew), float(saving), markers[index % len(markers)])
                 for index, (label, slew, saving) in enumerate(args.macro)], out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
