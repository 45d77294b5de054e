#!/usr/bin/env python3
"""Feasibility sweep of the last stage and transmission gate."""
import argparse
import itertools
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

CORNERS = {
    "tt_27C_1v80": ("tt", 1.8, 27, "nom"),
    "ss_100C_1v62": ("ss", 1.62, 100, "high"),
    "ss_m40C_1v62": ("ss", 1.62, -40, "high"),
    "ff_100C_1v98": ("ff", 1.98, 100, "low"),
}
PERIOD = 2e-9
CYCLES = 5


def models(corner):
    process, vdd, temp, passive = CORNERS[corner]
    return f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {process}\n.temp {temp}\n.param vdd={vdd}\n"


def fet(name, kind, d, g, s, b, width):
    # Split wide devices into fingers of at most 5 um for realistic junctions
    fingers = max(1, int(np.ceil(width / 5.0)))
    finger = width / fingers
    area = 0.29 * finger * (fingers + 1) / 2
    perim = 2 * (0.29 + finger) * (fingers + 1) / 2
    model = {"n": "nfet_01v8", "nl": "nfet_01v8_lvt", "p": "pfet_01v8"}[kind]
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} L=0.15 W={width:.3f} nf={fingers} "
            f"ad={area:.3f} as={area:.3f} pd={perim:.3f} ps={perim:.3f}\n")


def inverter(name, a, y, vdd, width_n, ratio=2.2):
    return fet(name + "n", "n", y, a, "0", "0", width_n) + fet(name + "p", "p", y, a, vdd, vdd, width_n * ratio)


def chain(name, a, y, vdd, load_width, stages, taper=4.0):
    """Tapered inverter chain whose last inverter is load_width/taper (NMOS width)."""
    text, node = "", a
    sizes = [max(0.42, load_width / taper ** (stages - k)) for k in range(stages)]
    for k, size in enumerate(sizes):
        out = y if k == stages - 1 else f"{name}_{k}"
        text += inverter(f"{name}{k}", node, out, vdd, size)
        node = out
    return text


def spine(name, near, far):
    text, node = "", near
    for k in range(4):
        nxt = far if k == 3 else f"{name}_s{k}"
        text += f"R{name}{k} {node} {nxt} 6.25\nC{name}w{k} {nxt} 0 0.05p\nC{name}k{k} {nxt} 0 0.25p\n"
        node = nxt
    return text


def supply(name, node):
    return (f"V{name} {name}_src 0 {{vdd}}\nR{name} {name}_src {name}_r 1\nL{name} {name}_r {node} 0.5n\n"
            f"C{name} {node} 0 100p\n")


def pwl(name, node, edges, vdd, rise=30e-12):
    """PWL logic source from a list of (time, level) transitions, starting at the first level."""
    points = [(0.0, edges[0][1])]
    for time, level in edges[1:]:
        points += [(time, points[-1][1]), (time + rise, level)]
    body = " ".join(f"{t:.4e} {v * vdd:.4f}" for t, v in points)
    return f"V{name} {node}_i 0 pwl({body})\nR{name} {node}_i {node} 50\n"


def control(vdd, start, energies, extra=(), results=()):
    """Run, integrate the named powers over two whole periods, and time the third edge pair at the far end."""
    t0, t1 = start + 2 * PERIOD, start + (CYCLES - 1) * PERIOD
    lines = [f".tran 2p {start + CYCLES * PERIOD}", ".control", "run"]
    for name, expression in energies:
        lines += [f"let p_{name} = {expression}", f"meas tran e_{name} integ p_{name} from={t0} to={t1}"]
    lines += list(extra)
    lines += [f"meas tran tr1 when v(far)={0.1 * vdd} rise=3", f"meas tran tr9 when v(far)={0.9 * vdd} rise=3",
              f"meas tran tf9 when v(far)={0.9 * vdd} fall=3", f"meas tran tf1 when v(far)={0.1 * vdd} fall=3"]
    names = list(results) + [f"e_{name}" for name, _ in energies] + ["tr1", "tr9", "tf9", "tf1"]
    echo = " ".join(name if "=" in name else f"{name}=$&{name}" for name in names)
    lines += [f"echo RESULT {echo}", ".endc", ".end", ""]
    return "\n" + "\n".join(lines)


def macro_deck(corner, tg_n, tg_p, window, dead, stage_n, gating):
    process, vdd, temp, _ = CORNERS[corner]
    stage_p = 2.5 * stage_n
    text = f"* macro point\n{models(corner)}" + supply("vm", "vddm")
    # gate timing, one edge pair per period; inputs are inverted by three stages
    dn, up, winr, winf = [(0, 0)], [(0, 0)], [(0, 1)], [(0, 0)]
    start = 0.2e-9
    for c in range(CYCLES):
        t = start + c * PERIOD
        dn += [(t, 1), (t + PERIOD / 2 + 2 * dead + window, 0)]
        winr += [(t + dead, 0), (t + dead + window, 1)]
        up += [(t + 2 * dead + window, 1), (t + PERIOD / 2, 0)]
        winf += [(t + PERIOD / 2 + dead, 1), (t + PERIOD / 2 + dead + window, 0)]
        if gating == "both":
            winr += [(t + PERIOD / 2 + dead, 0), (t + PERIOD / 2 + dead + window, 1)]
            winf += [(t + dead, 1), (t + dead + window, 0)]
    for name, node, edges in (("dn", "dn_in", dn), ("up", "up_in", up), ("wr", "wr_in", winr), ("wf", "wf_in", winf)):
        edges = sorted(edges)
        text += pwl(name, node, edges, vdd)
    # final gate drivers from the macro supply, each driven straight by its timing source
    # each final inverter's input (NMOS plus 2.2 times as much PMOS) is a quarter of the gate it drives
    drivers = {"dd": ("dn_in", "dn", stage_n), "du": ("up_in", "up_n", stage_p),
               "dwr": ("wr_in", "win_r", tg_n), "dwf": ("wf_in", "win_fb", tg_p)}
    for name, (a, y, load) in drivers.items():
        text += inverter(name, a, y, "vddm", max(0.42, load / 12.8))
    # earlier stages of each taper-4 chain, estimated at 1.5 fF/um of gate and as much again of drain
    pre_fj = sum(load / 4 * 1.5 * 2 for _, _, load in drivers.values()) * vdd ** 2 * 4 / 3
    # last stage and gate
    text += fet("on", "n", "out", "dn", "0", "0", stage_n) + fet("op", "p", "out", "up_n", "vddm", "vddm", stage_p)
    text += fet("tn", "nl", "out", "win_r", "tank", "0", tg_n) + fet("tp", "p", "out", "win_fb", "tank", "vddm", tg_p)
    text += f"Vtank tank tankc 0\nCtank tankc 0 2n ic={vdd / 2}\n.ic v(tankc)={vdd / 2}\n" + spine("sm", "out", "far")
    text += control(vdd, start, [("sup", "-v(vm_src)*i(vvm)"), ("tank", "i(vtank)")],
                    [f"meas tran vlo find v(out) when v(up_n)={vdd / 2} fall=3",
                     f"meas tran vhi find v(out) when v(dn)={vdd / 2} rise=3"],
                    [f"pre_fj={pre_fj:.2f}", "vlo", "vhi"])
    return text


def reference_deck(corner, size):
    process, vdd, temp, _ = CORNERS[corner]
    start = 0.2e-9
    edges = [(0, 0)]
    for c in range(CYCLES):
        t = start + c * PERIOD
        edges += [(t, 1), (t + PERIOD / 2, 0)]
    text = f"* reference point\n{models(corner)}" + supply("vr", "vddr")
    text += pwl("clk", "clk", edges, vdd, rise=50e-12)
    text += chain("rc", "clk", "out", "vddr", size * 4, 4)
    text += spine("sr", "out", "far")
    text += control(vdd, start, [("sup", "-v(vr_src)*i(vvr)"), ("clk", "-v(clk_i)*i(vclk)")])
    return text


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=900)
    match = re.search(r"^RESULT (.*)$", done.stdout, re.M)
    if not match:
        raise RuntimeError(f"{name}: no result\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    # a measure that found nothing leaves an empty value, kept as NaN
    values = {k: float(v) if v else float("nan") for k, v in (item.split("=") for item in match[1].split())}
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corners", default="tt_27C_1v80,ss_100C_1v62")
    parser.add_argument("--tg", default="40,60,90", help="transmission gate NMOS widths, um")
    parser.add_argument("--ratio", default="2,2.5", help="PMOS to NMOS width ratios of the gate")
    parser.add_argument("--window", default="60,90,120", help="window lengths, ps")
    parser.add_argument("--stage", default="60,90,120", help="last-stage NMOS widths, um")
    parser.add_argument("--gating", default="edge", help="edge, both or both of them")
    parser.add_argument("--dead", type=float, default=20, help="dead time, ps")
    parser.add_argument("--ref", default="20,30,40,55,70,90,120", help="reference last-stage NMOS widths, um")
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    corners = args.corners.split(",")

    # Sweep grid
    def numbers(text, scale=1.0):
        return [float(x) * scale for x in text.split(",")]

    ref_sizes = numbers(args.ref)
    grid = list(itertools.product(numbers(args.tg), numbers(args.ratio), numbers(args.window, 1e-12), numbers(args.stage),
                                  args.gating.split(",")))
    jobs = []
    for corner in corners:
        for size in ref_sizes:
            jobs.append((("ref", corner, size), f"ref_{corner}_{size}", reference_deck(corner, size)))
        for tg_n, ratio, window, stage_n, gating in grid:
            key = ("mac", corner, tg_n, ratio, window, stage_n, gating)
            name = f"mac_{corner}_{tg_n}_{ratio}_{window * 1e12:.0f}_{stage_n}_{gating}"
            jobs.append((key, name, macro_deck(corner, tg_n, tg_n * ratio, window, args.dead * 1e-12, stage_n, gating)))
    print(f"sweep: {len(jobs)} runs on {args.jobs} threads", flush=True)
    results = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {key: pool.submit(simulate, folder, name, deck) for key, name, deck in jobs}
        for n, (key, future) in enumerate(futures.items()):
            results[key] = future.result()
            if n % 20 == 0:
                print(f"  {n}/{len(jobs)} done", flush=True)

    # Reference against size
    def slew(v):
        return max(v["tr9"] - v["tr1"], v["tf1"] - v["tf9"])

    base = corners[0]
    ref_slew = {c: np.array([slew(results[("ref", c, s)]) for s in ref_sizes]) for c in corners}
    ref_energy = {c: np.array([(results[("ref", c, s)]["e_sup"] + results[("ref", c, s)]["e_clk"]) * 1e12 / (CYCLES - 3) for s in ref_sizes]) for c in corners}
    for c in corners:
        print(f"reference {c}: " + ", ".join(f"{s}:{r * 1e12:.0f}ps/{e:.2f}pJ" for s, r, e in zip(ref_sizes, ref_slew[c], ref_energy[c])))
    print("corner tg_n ratio window_ps stage_n gating | slew_ps tank_q_fC hand_lo hand_hi | E_mac E_ref saving_pct")
    rows = []
    for tg_n, ratio, window, stage_n, gating in grid:
        m = results[("mac", base, tg_n, ratio, window, stage_n, gating)]
        s_mac = slew(m)
        # reference size with equal slew at the base corner, then held fixed
        log_size = np.interp(-s_mac, -ref_slew[base], np.log(ref_sizes))
        line = []
        for c in corners:
            mc = results[("mac", c, tg_n, ratio, window, stage_n, gating)]
            e_mac = mc["e_sup"] * 1e12 / (CYCLES - 3) + mc["pre_fj"] / 1000
            e_ref = np.interp(log_size, np.log(ref_sizes), ref_energy[c])
            saving = 100 * (1 - e_mac / e_ref)
            vdd = CORNERS[c][1]
            line.append((c, slew(mc) * 1e12, mc["e_tank"] * 1e15 / (CYCLES - 3), mc["vlo"] / vdd, mc["vhi"] / vdd, e_mac, e_ref, saving))
        rows.append(((tg_n, ratio, window, stage_n, gating, np.exp(log_size)), line))
    rows.sort(key=lambda r: -min(x[-1] for x in r[1]))
    for config, line in rows:
        for c, s, q, lo, hi, em, er, sv in line:
            print(f"{c} {config[0]} {config[1]} {config[2] * 1e12:.0f} {config[3]} {config[4]} ref{config[5]:.1f} | "
                  f"{s:.0f} {q:.0f} {lo:.2f} {hi:.2f} | {em:.2f} {er:.2f} {sv:.1f}")


if __name__ == "__main__":
    sys.exit(main())
