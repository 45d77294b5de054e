#!/usr/bin/env python3
"""Datasheet plots from a macro bench run."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sailclock import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="run folder of the macro bench, holding measured.txt and reference.txt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--start", type=float, required=True, help="start of the measured window, s")
    parser.add_argument("--reference-start", type=float, required=True, help="start of the reference's window, s")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    data = measure.load(Path(args.run) / "measured.txt")
    reference = measure.load(Path(args.run) / "reference.txt")
    time = data["time"]

    # Plot two periods at the spine's far end
    print("plots: edges")
    keep = (time >= args.start) & (time <= args.start + 4e-9)
    figure, (edges, tank) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    shown = (time[keep] - args.start) * 1e9
    edges.plot(shown, data["clk_mac"][keep], color="0.7", label="clk_in")
    edges.plot(shown, data["out_mac"][keep], label="sailclock, far end")
    # The reference ran in its own deck on the same clock, so its window is moved onto the macro's
    shift = reference["time"] - args.reference_start
    near = (shift >= 0) & (shift <= 4e-9)
    edges.plot(shift[near] * 1e9, reference["out_ref"][near], "--", label="reference, far end")
    edges.set_ylabel("V")
    edges.legend(loc="upper right", fontsize=7)
    tank.plot(shown, data["tank"][keep] * 1e3, label="tank")
    tank.plot(shown, data["vmid"][keep] * 1e3, label="vmid")
    tank.set_ylabel("mV")
    tank.set_xlabel("ns")
    tank.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(Path(args.out) / "edges_tt.png", dpi=110)

    # Plot the tank from its release above the balance
    print("plots: tank")
    figure, axis = plt.subplots(figsize=(6, 2.6))
    axis.plot(time * 1e9, data["tank"] * 1e3, linewidth=0.6, label="tank")
    axis.plot(time * 1e9, data["vmid"] * 1e3, label="vmid")
    axis.axvline(args.start * 1e9, color="0.5", linestyle=":", label="measured window")
    axis.set_xlabel("ns")
    axis.set_ylabel("mV")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(Path(args.out) / "tank_tt.png", dpi=110)


if __name__ == "__main__":
    main()
