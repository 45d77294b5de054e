#!/usr/bin/env python3
"""sailclock model bench."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.macro import macro as bench  # noqa: E402
from sailclock import characterise, measure  # noqa: E402

PERIOD = bench.PERIOD
LEAD_CYCLES = 2
CODES = range(16)
TANK_LEVELS = (0.42, 0.50, 0.58)
SPINE_FARAD = 1.2e-12
PROBE_SLOPE = bench.PROBE_SLOPE
PRECHARGE_STEP = 20e-3
INJECTED = 1e-6
REPORTED_CODES = (0, 1, 7, 8, 14, 15)
GROUPS = measure.GROUPS
KIT_VERILOG = bench.KIT_VERILOG
MODEL_SOURCES = ("model/sailclock_run.sv", "model/sailclock_model.sv", "rtl/sailclock_cal.sv")


def log(text):
    print(f"model: {text}", flush=True)


def run_deck(folder, name, text):
    """Run one deck, and return its RESULT lines and measures as figures."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log(f"running {path.name}")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines()
              if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed", line)]
    if done.returncode != 0 or errors:
        raise bench.BenchError(f"{name}: ngspice failed ({errors[:2]}); see {folder / (name + '.log')}")
    found = {}
    for line in re.findall(r"^RESULT (.*)$", done.stdout, re.M):
        for key, value in re.findall(r"(\w+)=(\S+)", line):
            found[key.lower()] = float(value)
    for key, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", done.stdout, re.M):
        found.setdefault(key.lower(), float(value))
    return found


def schedule():
    """Code and tank level of each clock period of the edge deck, and the periods measured.

    Each tank level runs through every code, one period each, after a period
    that is not measured, in which the tank moves to the new level.
    """
    periods = [(CODES[0], TANK_LEVELS[0])] * (LEAD_CYCLES - 1)
    measured = []
    for level in TANK_LEVELS:
        periods.append((CODES[0], level))
        for code in CODES:
            measured.append((len(periods), code, level))
            periods.append((code, level))
    return periods, measured


def change_time(index):
    """Time of a change 0.2 ns before the rise of clock period index."""
    return 1e-9 + index * PERIOD - 0.2e-9


def trim_sources(codes):
    """PWL trim bits that change 0.2 ns before each clock rise, through 1 kOhm."""
    text = ""
    for bit in range(4):
        points = [(0.0, codes[0] >> bit & 1)]
        for index in range(1, len(codes)):
            if (codes[index] >> bit & 1) != (codes[index - 1] >> bit & 1):
                change = change_time(index)
                points += [(change, codes[index - 1] >> bit & 1), (change + 50e-12, codes[index] >> bit & 1)]
        wave = " ".join(f"{when:.4g} {{vdd*{level}}}" for when, level in points)
        text += f"Vtrim{bit} trim{bit}_src 0 pwl({wave})\nRtrim{bit} trim{bit}_src trim{bit} 1k\n"
    return text


def tank_source(levels):
    """The tank held at each period's level, in % of VDD.

    A new level is ramped in over 0.5 ns from 1.7 ns after the rise of the first
    period that holds it, which is never measured, so that the charging current
    falls outside every measured span at every corner.
    """
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            change = change_time(index) + 1.9e-9
            points += [(change, levels[index - 1]), (change + 0.5e-9, levels[index])]
    wave = " ".join(f"{when:.4g} {{vdd*{level:g}}}" for when, level in points)
    return f"Vtank tank 0 pwl({wave})\nVswitch tank tank_core 0\n"


def macro_blocks(node):
    """The macro's own netlist, with its tank brought out to the deck's node tank.

    Each block group's supply pin goes through its own 0 V ammeter, as in the
    macro bench, and the macro's inner nets are named mac_NET.
    """
    lines = (ROOT / "cells/sailclock.spice").read_text().splitlines()
    header = next(line for line in lines if line.lower().startswith(".subckt sailclock "))
    ports = header.split()[2:]
    outside = ["clk_mac", "mac_out", "pd", "cmp_clk", "cmp_out", "trim0", "trim1", "trim2", "trim3",
               *[f"{node}_{group}" for group in GROUPS], "0"]
    if len(ports) != len(outside):
        raise bench.BenchError(f"the macro has {len(ports)} ports, the deck expects {len(outside)}")
    names = dict(zip(ports, outside), tank="tank")

    # The core's tank port is held through an ammeter, so that the switch's charge is read
    # apart from the filter's current
    core_names = dict(names, tank="tank_core")
    body = lines[lines.index(header) + 1:]
    body = body[:next(index for index, line in enumerate(body) if line.lower().startswith(".ends"))]
    text = "".join(f"Vgroup_{group} {node} {node}_{group} 0\n" for group in GROUPS)
    for line in body:
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0].upper() == "X":
            nets, cell = fields[1:-1], fields[-1]
        elif fields[0][0].upper() == "C":
            nets, cell = fields[1:3], " ".join(fields[3:])
        else:
            raise bench.BenchError(f"the macro holds a line the deck cannot copy: {line}")
        renamed = [(core_names if cell == "sailclock_core" else names).get(net, f"mac_{net}") for net in nets]
        text += f"{fields[0]}_mac {' '.join(renamed)} {cell}\n"
    return text


EDGE_COLUMNS = {
    "clk": "v(clk_mac)", "out": "v(mac_out)", "tank": "v(tank)", "tank_current": "-i(vswitch)",
    "win_r": "v(mac_win_r)", "win_fb": "v(mac_win_fb)",
    "vdd_mac": "v(vdd_mac)", "vsup_mac": "v(sup_mac)", "isup_mac": "-i(vsup_mac)", "vclk_mac": "v(clk_mac_src)", "iclk_mac": "-i(vclk_mac)",
    "clk_ref": "v(clk_ref)", "vsup_ref": "v(sup_ref)", "isup_ref": "-i(vsup_ref)", "vclk_ref": "v(clk_ref_src)", "iclk_ref": "-i(vclk_ref)",
    **{f"i_{group}": f"i(vgroup_{group})" for group in GROUPS},
}


def edge_deck(vdd, periods):
    end = 1.5e-9 + (len(periods) + 1) * PERIOD
    text = f"sailclock edges against code and tank level\n{bench.header()}"
    text += bench.supply("mac", "vdd_mac") + bench.supply("ref", "vdd_ref")
    text += bench.clock("mac", "clk_mac", 1e-9) + bench.clock("ref", "clk_ref", 1e-9)
    text += macro_blocks("vdd_mac") + bench.spine("mac", "mac_out")
    text += "Xref clk_ref ref_out vdd_ref 0 reference\n" + bench.spine("ref", "ref_out")
    text += trim_sources([code for code, _ in periods]) + tank_source([level for _, level in periods])
    text += "Vpd pd_src 0 0\nRpd pd_src pd 50\nVcmp cmp_src 0 0\nRcmp cmp_src cmp_clk 50\nCcmp cmp_out 0 5f\n"
    text += f".ic v(mac_vmid)={vdd / 2} v(mac_tank_sense)={vdd * TANK_LEVELS[0]}\n"
    text += ".save " + " ".join(sorted({expression.lstrip("-") for expression in EDGE_COLUMNS.values()})) + "\n"
    text += f"""
.tran 10p {end}
.control
run
{bench.record('edges', EDGE_COLUMNS)}.endc
.end
"""
    return text


def offset_deck(centre):
    """The comparator offset bench, read from its own deck, with its ramp centred on centre volts.

    The centre is the tap's level from the passive deck, so that a divider
    far from mid-rail still gives the comparator a trip to find.
    """
    lines = (ROOT / "benches/blocks/comparator_offset.sp").read_text().splitlines()
    body = [f".param centre={centre:.6g}" if line.startswith(".param centre=") else line
            for line in lines[1:] if line.strip().lower() != ".end"]
    if not any(line.startswith(".param centre=") for line in body):
        raise bench.BenchError("the comparator offset deck has no centre parameter")
    return "sailclock comparator offset\n" + bench.header() + "\n".join(body) + "\n.end\n"


def passive_deck():
    text = f"sailclock divider, filter and precharge\n{bench.header()}"
    text += "Vsup vdd 0 {vdd}\n"

    # Divider, and a second one with 1 uA stepped into vmid for its Thevenin resistance and capacitance
    text += "Xdivider vmid vtap vdd 0 divider\nXloaded vmid_loaded vtap_loaded vdd 0 divider\n"
    text += f"Iinject 0 vmid_loaded pwl(0 0 10n 0 10.01n {INJECTED:g})\n"

    # Filter step of 10 mV
    text += "Vstep step 0 pwl(0 {vdd/2} 10n {vdd/2} 10.01n {vdd/2+0.01})\nXfilter step sense 0 filter\n"

    # Core in power-down, tank held 20 mV above then below mid-rail, then the precharge
    # opened at mid-rail for the leakage alone, since the switch is not linear enough to
    # take the leakage from the two currents
    text += f"Vtank tank 0 pwl(0 {{vdd/2+{PRECHARGE_STEP}}} 20n {{vdd/2+{PRECHARGE_STEP}}} 20.1n {{vdd/2-{PRECHARGE_STEP}}} 40n {{vdd/2-{PRECHARGE_STEP}}} 40.1n {{vdd/2}})\n"
    text += "Vpre pre 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)\nVpre_b pre_b 0 pwl(0 0 40n 0 40.1n {vdd})\n"
    text += "Vmid mid 0 {vdd/2}\nVhigh high 0 {vdd}\n"
    text += "Xcore high 0 high high core_up_shut core_dn_shut core_up_n core_dn core_win_r core_win_fb pre pre_b out tank mid high high 0 sailclock_core\n"

    # Core with every switch off, its tank and then its output on a ramp, for their capacitance
    text += f"Vprobe probe 0 pwl(0 {{vdd/2}} 50n {{vdd/2}} 51n {{vdd/2+{PROBE_SLOPE * 1e-9:g}}})\n"
    text += f"Vprobe_out probe_out 0 pwl(0 {{vdd/2}} 60n {{vdd/2}} 61n {{vdd/2+{PROBE_SLOPE * 1e-9:g}}})\n"
    text += ("Xprobe high high high high probe_up_shut probe_dn_shut probe_up_n probe_dn probe_win_r probe_win_fb "
             "0 high probe_out probe mid high high 0 sailclock_core\n")
    text += """
.tran 0.1n 3u
.control
run
meas tran vmid_level avg v(vmid) from=1n to=9n
meas tran tap_level avg v(vtap) from=1n to=9n
meas tran loaded_start find v(vmid_loaded) at=9n
meas tran loaded_end find v(vmid_loaded) at=3u
let settled = loaded_start + 0.632 * (loaded_end - loaded_start)
meas tran loaded_time when v(vmid_loaded)=settled rise=1
meas tran filter_time when v(sense)={vdd/2+0.00632} rise=1
meas tran current_high find i(vtank) at=19n
meas tran current_low find i(vtank) at=39n
meas tran current_leak avg i(vtank) from=60n to=80n
meas tran probe_current find i(vprobe) at=50.5n
meas tran probe_out_current find i(vprobe_out) at=60.5n
echo RESULT probe_current=$&probe_current probe_out_current=$&probe_out_current
echo RESULT vmid_level=$&vmid_level tap_level=$&tap_level loaded_start=$&loaded_start loaded_end=$&loaded_end loaded_time=$&loaded_time
echo RESULT filter_time=$&filter_time current_high=$&current_high current_low=$&current_low current_leak=$&current_leak
.endc
.end
"""
    return text


def edge_figures(folder, vdd, found):
    periods, measured = schedule()
    data = measure.load(folder / "edges.txt")
    rises = measure.crossings(data["time"], data["clk"], vdd / 2, True)
    if len(rises) < len(periods):
        raise bench.BenchError(f"the edge deck has {len(rises)} clock periods, expected {len(periods)}")
    c_tank = -found["probe_current"] / PROBE_SLOPE
    c_load = SPINE_FARAD - found["probe_out_current"] / PROBE_SLOPE
    c_series = characterise.series(c_load, c_tank)
    starts = [rises[index] for index, _, _ in measured]
    rows = characterise.edge_table(data, vdd, starts, PERIOD, c_tank)
    for row, (_, code, _) in zip(rows, measured):
        row["code"] = code

    def column(name):
        return np.array([row[name] for row in rows])

    # Fit each edge's share at each tank level, from the output's own rail
    # The rising window is the same at every code, so its share has no dead time, and the
    # resistance alone carries the level's charge. Dead codes, with no falling window, are
    # left out of the falling fit.
    shares = {name: [] for name in ("level", "r_rise", "r_fall", "dead", "rise_error", "fall_error")}
    for level in TANK_LEVELS:
        here = np.array([held == level for _, _, held in measured])
        live = here & (column("window_fall") > 0)
        if np.count_nonzero(live) < np.count_nonzero(here) // 2:
            raise bench.BenchError(f"only {np.count_nonzero(live)} falling edges at {level:g} of VDD have a window")
        r_rise, _, _ = characterise.fit_share(column("charge_rise")[here], column("tank_rise")[here],
                                              column("window_rise")[here], c_series, dead=0.0, start=0.0)
        r_fall, dead, _ = characterise.fit_share(column("charge_fall")[live], column("tank_fall")[live],
                                                 column("window_fall")[live], c_series, start=vdd)
        modelled_rise = characterise.shared(0.0, column("tank_rise")[here], column("window_rise")[here], r_rise, 0.0, c_series)
        modelled_fall = characterise.shared(vdd, column("tank_fall")[live], column("window_fall")[live], r_fall, dead, c_series)
        shares["level"].append(float(np.mean(column("tank_rise")[here])))
        shares["r_rise"].append(r_rise)
        shares["r_fall"].append(r_fall)
        shares["dead"].append(dead)
        shares["rise_error"].append(float(np.max(np.abs(modelled_rise - column("charge_rise")[here]))))
        shares["fall_error"].append(float(np.max(np.abs(modelled_fall - column("charge_fall")[live]))))
    windows = [float(np.mean([row["window_fall"] for row in rows if row["code"] == code])) for code in CODES]

    # Energy of each period, and the last stage's own share once the spine above the hand-over is taken out
    energies = {group: [] for group in GROUPS + ("clock", "network", "reference", "buffer")}
    for row in rows:
        start = row["start"]
        for group in GROUPS:
            energies[group].append(characterise.cycle_energy(data, "vdd_mac", f"i_{group}", start, PERIOD))
        energies["clock"].append(characterise.cycle_energy(data, "vclk_mac", "iclk_mac", start, PERIOD))
        source = characterise.cycle_energy(data, "vsup_mac", "isup_mac", start, PERIOD)
        energies["network"].append(source - sum(energies[group][-1] for group in GROUPS))
        reference_start = float(np.interp(start, rises, measure.crossings(data["time"], data["clk_ref"], vdd / 2, True)[:len(rises)]))
        energies["reference"].append(characterise.cycle_energy(data, "vsup_ref", "isup_ref", reference_start, PERIOD)
                                     + characterise.cycle_energy(data, "vclk_ref", "iclk_ref", reference_start, PERIOD))
        energies["buffer"].append(energies["core"][-1] - vdd * (c_load * vdd + row["charge_rise"]))

    return {
        "c_tank": c_tank, "c_load": c_load, **shares,
        "window_rise": float(np.mean(column("window_rise"))), "window_fall": windows,
        "energies": {name: float(np.mean(values)) for name, values in energies.items()},
        "buffer_spread": float(np.ptp(energies["buffer"])),
        "dead_codes": sorted({row["code"] for row in rows if row["window_fall"] == 0}),
    }


def characterise_blocks(folder, vdd):
    """Run the block decks at this corner and sample, and return the model's figures."""
    passive = run_deck(folder, "passive", passive_deck())
    periods, _ = schedule()
    run_deck(folder, "edges", edge_deck(vdd, periods))
    figures = edge_figures(folder, vdd, passive)

    found = run_deck(folder, "offset", offset_deck(passive["tap_level"]))
    if "offset_mv" not in found:
        raise bench.BenchError("the offset deck printed no offset_mv")
    figures["offset"] = found["offset_mv"] * 1e-3

    r_thevenin = (passive["loaded_end"] - passive["loaded_start"]) / INJECTED
    figures["vmid_ratio"] = passive["vmid_level"] / vdd
    figures["tap_ratio"] = passive["tap_level"] / vdd
    figures["r_thevenin"] = r_thevenin
    figures["c_mid"] = (passive["loaded_time"] - 10e-9) / r_thevenin
    figures["tau_filter"] = passive["filter_time"] - 10e-9
    into_high, into_low = -passive["current_high"], -passive["current_low"]
    figures["r_precharge"] = 2 * PRECHARGE_STEP / (into_high - into_low)
    figures["i_leak"] = -passive["current_leak"]
    return figures


def write_parameters(figures, vdd, path):
    energies = figures["energies"]
    lines = [
        "// Block figures from the model bench's characterisation decks (benches/model/model.py)",
        f"vdd = {vdd:.6g};",
        f"c_tank = {figures['c_tank']:.6e};",
        f"c_load = {figures['c_load']:.6e};",
        f"window_rise = {figures['window_rise']:.6e};",
    ]
    lines += [f"window_fall[{code}] = {width:.6e};" for code, width in enumerate(figures["window_fall"])]
    for index in range(len(TANK_LEVELS)):
        lines += [
            f"level[{index}] = {figures['level'][index]:.6g};",
            f"r_rise[{index}] = {figures['r_rise'][index]:.6g};",
            f"r_fall[{index}] = {figures['r_fall'][index]:.6g};",
            f"dead[{index}] = {figures['dead'][index]:.6e};",
        ]
    lines += [
        f"e_pulsegen = {energies['pulsegen']:.6e};",
        f"e_predriver = {energies['predriver']:.6e};",
        f"e_buffer = {energies['buffer']:.6e};",
        f"e_sense = {energies['sense']:.6e};",
        f"e_clock = {energies['clock']:.6e};",
        f"e_network = {energies['network']:.6e};",
        f"e_reference = {energies['reference']:.6e};",
        f"vmid_ratio = {figures['vmid_ratio']:.6g};",
        f"tap_ratio = {figures['tap_ratio']:.6g};",
        f"r_thevenin = {figures['r_thevenin']:.6g};",
        f"c_mid = {figures['c_mid']:.6e};",
        f"r_precharge = {figures['r_precharge']:.6g};",
        f"i_leak = {figures['i_leak']:.6e};",
        f"offset = {figures['offset']:.6e};",
        f"tau_filter = {figures['tau_filter']:.6e};",
    ]
    path.write_text("\n".join(lines) + "\n")


def compile_model(folder, parameters):
    pdk = os.environ["PDK_ROOT"]
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", f'-DSAILCLOCK_PARAMS="{parameters}"',
               "-s", "sailclock_run", "-o", str(folder / "model.vvp"), *[str(ROOT / source) for source in MODEL_SOURCES],
               f"{pdk}/{KIT_VERILOG}/primitives.v", f"{pdk}/{KIT_VERILOG}/sky130_fd_sc_hd.v"]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise bench.BenchError("iverilog failed on the model: " + done.stderr[-500:])


def run_model(folder, parameters, arguments=()):
    """Run the model with the search, and return its figures."""
    compile_model(folder, parameters)
    log("running the model")
    done = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), "+verbose", *arguments], capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish called" not in done.stdout + done.stderr:
        raise bench.BenchError(f"the model run failed; see {folder / 'model.log'}")
    for line in done.stdout.splitlines():
        if not re.match(r"^\w+ = \S+$", line):
            print(line, flush=True)
    figures = bench.figures(done.stdout)
    for name in ("tank_error_pct", "tank_untrimmed_pct", "trim_code", "saving_model_pct", "tank_settled_v",
                 "tank_step_pct", "ripple_pct"):
        if name not in figures:
            raise bench.BenchError(f"the model printed no {name}")
    return figures


def characterised_figures(figures):
    """Figures of the characterisation to print, in customary units."""
    energies = figures["energies"]
    result = {
        "c_tank_pf": figures["c_tank"] * 1e12, "c_load_pf": figures["c_load"] * 1e12,
        "window_rise_ps": figures["window_rise"] * 1e12,
        "offset_mv": figures["offset"] * 1e3, "vmid_pct": 100 * figures["vmid_ratio"],
        "tap_pct": 100 * figures["tap_ratio"], "tap_above_pct": 100 * (figures["tap_ratio"] - figures["vmid_ratio"]),
        "r_thevenin_kohm": figures["r_thevenin"] * 1e-3, "c_mid_pf": figures["c_mid"] * 1e12,
        "tau_filter_ns": figures["tau_filter"] * 1e9, "r_precharge_kohm": figures["r_precharge"] * 1e-3,
        "leak_na": figures["i_leak"] * 1e9, "buffer_spread_pj": figures["buffer_spread"] * 1e12,
        "dead_codes": len(figures["dead_codes"]),
    }
    for code in REPORTED_CODES:
        result[f"window_fall_code{code}_ps"] = figures["window_fall"][code] * 1e12
    worst, mean, ratio = characterise.window_steps(figures["window_fall"])
    result["window_step_worst_ps"] = worst * 1e12
    result["window_step_mean_ps"] = mean * 1e12
    result["window_step_ratio"] = ratio
    for index, level in enumerate(TANK_LEVELS):
        name = f"{round(100 * level)}pct"
        result[f"r_rise_{name}_ohm"] = figures["r_rise"][index]
        result[f"r_fall_{name}_ohm"] = figures["r_fall"][index]
        result[f"dead_{name}_ps"] = figures["dead"][index] * 1e12
        result[f"fit_rise_{name}_fc"] = figures["rise_error"][index] * 1e15
        result[f"fit_fall_{name}_fc"] = figures["fall_error"][index] * 1e15
    for name, value in energies.items():
        result[f"char_energy_{name}_pj"] = value * 1e12
    return result


def stack_figures(figures, modelled, vdd):
    """The tank's error stack after the search, in % of VDD."""
    stack = characterise.error_stack(modelled["tank_step_pct"], 100 * (figures["tap_ratio"] - figures["vmid_ratio"]),
                                     100 * figures["vmid_ratio"], 100 * figures["offset"] / vdd, modelled["ripple_pct"])
    return {f"stack_{name}_pct": value for name, value in stack.items()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    log(f"corner {os.environ.get('SIGNOFF_CORNER')} sample seed {os.environ.get('SIGNOFF_SEED')} vdd {vdd}")

    figures = characterise_blocks(folder, vdd)
    parameters = folder / "sailclock_params.svh"
    write_parameters(figures, vdd, parameters)
    result = characterised_figures(figures)
    modelled = run_model(folder, parameters)
    result.update(modelled)
    result.update(stack_figures(figures, modelled, vdd))
    bench.report(result)
    return 0


if __name__ == "__main__":
    bench.run("model", main)
