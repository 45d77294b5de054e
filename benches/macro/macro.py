#!/usr/bin/env python3
"""sailclock macro bench."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.flow import netlist  # noqa: E402
from sailclock import measure  # noqa: E402

PERIOD = 2e-9
GROUPS = measure.GROUPS
PROBE_SLOPE = 0.8e9
TAU_RECORD = 400e-9
DOWN_SETTLE = 30e-9
DOWN_RECORD = 40e-9
CAL_PERIOD = 10e-9
MEASURED_CYCLES = 20
SETTLING = 280e-9
SETTLE = 48
RECOVER = 150
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


class BenchError(Exception):
    pass


def log(text):
    print(f"macro: {text}", flush=True)


def header():
    pdk = os.environ["PDK_ROOT"]
    lines = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    # The levels above the leaf cells are not listed in the configuration, so they come in here
    lines += [f'.include "{ROOT}/cells/sailclock.spice"']
    lines += [f'.include "{pdk}/{KIT_CELLS}"']
    return "\n".join(lines) + "\n"


def supply(name, node):
    return (f"Vsup_{name} sup_{name} 0 {{vdd}}\nRsup_{name} sup_{name} sup_{name}_r 1\n"
            f"Lsup_{name} sup_{name}_r {node} 0.5n\nCdec_{name} {node} 0 100p\n")


def clock(name, node, start):
    return (f"Vclk_{name} clk_{name}_src 0 pulse(0 {{vdd}} {start} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})\n"
            f"Rclk_{name} clk_{name}_src {node} 50\n")


def spine(name, near):
    text, node = "", near
    for section in range(4):
        far = f"{name}_far" if section == 3 else f"{name}_s{section}"
        text += f"Rspine_{name}{section} {node} {far} 6.25\nCwire_{name}{section} {far} 0 0.05p\nCsink_{name}{section} {far} 0 0.25p\n"
        node = far
    return text


def macro(node):
    """The macro with each block group's supply pin through its own 0 V ammeter, all from one node."""
    text = "".join(f"Vgroup_{group} {node} {node}_{group} 0\n" for group in GROUPS)
    pins = " ".join(f"{node}_{group}" for group in GROUPS)
    return text + f"Xmac clk_mac mac_out pd cmp_clk cmp_out trim0 trim1 trim2 trim3 {pins} 0 sailclock\n"


def kit(cell, instance, pins, supply_node):
    """A kit standard cell, pins in its port order with the supplies filled in."""
    ports = {"VGND": "0", "VNB": "0", "VPB": supply_node, "VPWR": supply_node}
    return f"X{instance} " + " ".join(ports.get(pin, pins.get(pin, "")) for pin in KIT_PORTS[cell]) + f" sky130_fd_sc_hd__{cell}\n"


KIT_PORTS = {
    "buf_2": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "dlclkp_1": ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"],
}


def run_spice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log(f"running {path.name}")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted", line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({errors[:2]}); see {folder / (name + '.log')}")
    found = {}
    for line in re.findall(r"^RESULT (.*)$", done.stdout, re.M):
        for key, value in re.findall(r"(\w+)=(\S+)", line):
            found[key.lower()] = float(value)
    return found


def search(node):
    """The trim search in Icarus, bridged to the macro through kit buffers on node."""
    text = kit("buf_2", "bcmp", {"A": "cmp_out", "X": "cmp_out_log"}, node)
    text += "acal_adc [cal_clk rst_n start pd_in cmp_out_log] [cal_clk_d rst_n_d start_d pd_d cmp_out_d] cal_adc\n"
    text += "acal [cal_clk_d rst_n_d start_d pd_d cmp_out_d] [trim3_d trim2_d trim1_d trim0_d cmp_clk_d done_d] cal_search\n"
    text += "acal_dac [trim3_d trim2_d trim1_d trim0_d cmp_clk_d done_d] [trim3_l trim2_l trim1_l trim0_l cmp_clk_l done] cal_dac\n"
    text += ".model cal_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)\n"
    text += '.model cal_search d_cosim simulation="ivlng" sim_args=["cal.vvp"]\n'
    text += ".model cal_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)\n"
    for pin in ("trim0", "trim1", "trim2", "trim3", "cmp_clk"):
        text += kit("buf_2", f"b{pin}", {"A": f"{pin}_l", "X": pin}, node)
    return text


def held(code, node):
    """The code held in four kit flip-flops on node, loaded once at 2 ns."""
    text = "Vload load 0 pwl(0 0 2n 0 2.1n {vdd} 3n {vdd} 3.1n 0)\n"
    for bit in range(4):
        level = node if code >> bit & 1 else "0"
        text += kit("dfrtp_1", f"hold{bit}", {"CLK": "load", "D": level, "RESET_B": node, "Q": f"trim{bit}"}, node)
    return text


def record(name, columns):
    """Control lines that write each column, an ngspice expression, to NAME.txt."""
    lets = "".join(f"let {column} = {expression}\n" for column, expression in columns.items())
    return lets + f"set wr_singlescale\nset wr_vecnames\nset numdgt=12\nwrdata {name}.txt {' '.join(columns)}\n"


def search_waits(settle):
    """cal_clk cycles the search waits before each bit's strobe, most significant first."""
    return [settle, (17 * settle + 19) // 20, (7 * settle + 9) // 10, (11 * settle + 19) // 20]


def compile_search(folder, settle):
    pdk = os.environ["PDK_ROOT"]
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "cal_cosim", f"-Pcal_cosim.SETTLE={settle}", f"-Pcal_cosim.RECOVER={RECOVER}",
               "-o", str(folder / "cal.vvp"), str(ROOT / "benches/macro/cal_cosim.sv"), str(ROOT / "rtl/sailclock_cal.sv"),
               f"{pdk}/{KIT_VERILOG}/primitives.v", f"{pdk}/{KIT_VERILOG}/sky130_fd_sc_hd.v"]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError("iverilog failed: " + done.stderr[-500:])


CALIBRATE_COLUMNS = {
    "clk_mac": "v(clk_mac)", "clk_ref": "v(clk_ref)", "out_mac": "v(mac_far)", "out_ref": "v(ref_far)",
    "vsup_mac": "v(sup_mac)", "isup_mac": "-i(vsup_mac)", "vsup_ref": "v(sup_ref)", "isup_ref": "-i(vsup_ref)",
    "vclk_mac": "v(clk_mac_src)", "iclk_mac": "-i(vclk_mac)", "vclk_ref": "v(clk_ref_src)", "iclk_ref": "-i(vclk_ref)",
    "vdd_mac": "v(vdd_mac)", "tank": "v(xmac.tank)", "vmid": "v(xmac.vmid)", "out_near": "v(mac_out)",
    **{f"i_{group}": f"i(vgroup_{group})" for group in GROUPS},
}
WAKE_COLUMNS = {
    "clk_mac": "v(clk_mac)", "out_mac": "v(mac_far)", "isup_mac": "-i(vsup_mac)", "vdd_mac": "v(vdd_mac)",
    "tank": "v(xmac.tank)", **{f"i_{group}": f"i(vgroup_{group})" for group in GROUPS},
}


def calibrate_deck(vdd, end, save_from, code=None, tank=None):
    """Macro and reference with the search in Icarus, or, given a code, with that code held
    and the tank started at tank."""
    text = f"sailclock macro and reference, calibrated\n{header()}"
    text += supply("mac", "vdd_mac") + supply("ref", "vdd_ref") + supply("log", "vdd_log")
    text += clock("mac", "clk_mac", 1e-9) + clock("ref", "clk_ref", 1e-9)
    text += macro("vdd_mac") + spine("mac", "mac_out")
    text += "Xref clk_ref ref_out vdd_ref 0 reference\n" + spine("ref", "ref_out")

    # Copy of the core, switches and precharge off, its tank on a ramp at the end of the record,
    # to measure the tank's capacitance with its wiring at this corner
    text += f"Vprobe probe 0 pwl(0 {{vdd/2}} {end - 2e-9} {{vdd/2}} {end - 1e-9} {{vdd/2+{PROBE_SLOPE * 1e-9:g}}})\n"
    text += "Vprobe_vdd probe_vdd 0 {vdd}\nVprobe_mid probe_mid 0 {vdd/2}\n"
    text += "Xprobe probe_vdd 0 0 probe_vdd 0 probe_vdd 0 probe probe_mid probe_vdd 0 sailclock_core\n"
    text += "Vpd pd_src 0 0\nRpd pd_src pd_in 50\n" + kit("buf_2", "bpd", {"A": "pd_in", "X": "pd"}, "vdd_log")

    if code is None:
        # Search logic in Icarus, bridged through kit buffers on its own supply
        text += f"Vcal cal_clk 0 pulse(0 {{vdd}} 5n 100p 100p {CAL_PERIOD / 2 - 100e-12} {CAL_PERIOD})\n"
        text += "Vrst rst_n 0 pwl(0 0 12n 0 12.1n {vdd})\nVstart start 0 pwl(0 0 22n 0 22.1n {vdd} 52n {vdd} 52.1n 0)\n"
        text += search("vdd_log")
        tank = vdd / 2
    else:
        # Code found by the model, held on the logic supply, and the comparator left unclocked
        text += held(code, "vdd_log") + kit("buf_2", "bcmp", {"A": "cmp_out", "X": "cmp_out_log"}, "vdd_log")
        text += "Rcmp cmp_clk 0 1k\nVdone done 0 pwl(0 0 3n 0 3.1n {vdd})\n"

    # Start with the tank and its sense at the given level
    text += f".ic v(xmac.tank)={tank} v(xmac.vmid)={vdd / 2} v(xmac.tank_sense)={tank}\n"
    text += ".save v(clk_mac) v(clk_ref) v(mac_far) v(ref_far) v(sup_mac) i(vsup_mac) v(sup_ref) i(vsup_ref)\n"
    text += ".save v(clk_mac_src) i(vclk_mac) v(clk_ref_src) i(vclk_ref) v(vdd_mac) v(xmac.tank) v(xmac.vmid)\n"
    text += ".save v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(mac_out) i(vprobe)\n"
    text += ".save " + " ".join(f"i(vgroup_{group})" for group in GROUPS) + "\n"
    text += f"""
.tran 5p {end} {save_from}
.control
run
meas tran t_done when v(done)={vdd / 2} rise=1
meas tran code0 find v(trim0) at={end}
meas tran code1 find v(trim1) at={end}
meas tran code2 find v(trim2) at={end}
meas tran code3 find v(trim3) at={end}
echo RESULT t_done=$&t_done
echo RESULT code0=$&code0 code1=$&code1 code2=$&code2 code3=$&code3
meas tran probe_current find i(vprobe) at={end - 1.5e-9}
echo RESULT probe_current=$&probe_current
{record('calibrate', CALIBRATE_COLUMNS)}.endc
.end
"""
    return text


def wake_deck(vdd, code, tank, pd_start, release, end, name, gates=None, step=10e-12):
    """Power-down and wake-up from the calibrated state, the code held in the search's gate-level
    netlist when gates names its SPICE file, else in four kit flip-flops. pd is never asserted
    when pd_start is None, and never released when release is None."""
    text = f"sailclock power-down and wake-up\n{header()}"
    text += supply("mac", "vdd_mac") + clock("mac", "clk_mac", 1e-9)
    text += macro("vdd_mac") + spine("mac", "mac_out")
    text += kit("buf_2", "bcmp", {"A": "cmp_out", "X": "cmp_out_log"}, "vdd_mac")
    text += f"Vcal cal_clk 0 pulse(0 {{vdd}} 5n 100p 100p {CAL_PERIOD / 2 - 100e-12} {CAL_PERIOD})\n"

    if gates is not None:
        # Search as the stock flow synthesises it, on the macro supply, started as after a finished search
        text += f'.include "{gates}"\n'
        text += "Xcal cal_clk vdd_mac 0 pd cmp_out_log trim0 trim1 trim2 trim3 cmp_clk done vdd_mac 0 sailclock_cal\n"
        text += netlist.hold_code(code, "xcal")
    else:
        # Found code held in kit flip-flops, and the search's clock gate closed on a running cal_clk
        text += held(code, "vdd_mac")
        text += kit("dlclkp_1", "gate", {"CLK": "cal_clk", "GATE": "0", "GCLK": "gclk"}, "vdd_mac")
        text += "Rcmp cmp_clk 0 1k\n"

    # pd through a kit buffer on the macro supply
    if pd_start is None:
        text += "Vpd pd_src 0 0\nRpd pd_src pd_in 50\n"
    elif release is None:
        text += f"Vpd pd_src 0 pwl(0 0 {pd_start} 0 {pd_start + 50e-12} {{vdd}})\nRpd pd_src pd_in 50\n"
    else:
        text += f"Vpd pd_src 0 pwl(0 0 {pd_start} 0 {pd_start + 50e-12} {{vdd}} {release} {{vdd}} {release + 50e-12} 0)\nRpd pd_src pd_in 50\n"
    text += kit("buf_2", "bpd", {"A": "pd_in", "X": "pd"}, "vdd_mac")
    # Start from the calibrated steady state
    text += f".ic v(xmac.tank)={tank} v(xmac.vmid)={vdd / 2} v(xmac.tank_sense)={tank}\n"
    text += ".save v(clk_mac) v(mac_far) i(vsup_mac) v(vdd_mac) v(xmac.tank) v(trim0) v(trim1) v(trim2) v(trim3)\n"
    text += ".save " + " ".join(f"i(vgroup_{group})" for group in GROUPS) + "\n"
    text += f"""
.tran {step:g} {end}
.control
run
meas tran held0 find v(trim0) at={end - 1e-10}
meas tran held1 find v(trim1) at={end - 1e-10}
meas tran held2 find v(trim2) at={end - 1e-10}
meas tran held3 find v(trim3) at={end - 1e-10}
echo RESULT held0=$&held0 held1=$&held1 held2=$&held2 held3=$&held3
{record(name, WAKE_COLUMNS)}echo RESULT finished=1
.endc
.end
"""
    return text


def held_code(found, vdd, code, name):
    """Check that a deck ended with the trim pins at code."""
    levels = [found[f"held{bit}"] for bit in range(4)]
    if any(vdd * 0.1 < level < vdd * 0.9 for level in levels):
        raise BenchError(f"{name}: a trim pin ended between the rails ({levels})")
    held = sum((level > vdd / 2) << bit for bit, level in enumerate(levels))
    if held != code:
        raise BenchError(f"{name}: the trim pins ended at code {held}, not {code}")


def figures(text):
    return dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M))


def run_measure(arguments):
    done = subprocess.run([sys.executable, "-m", "sailclock.measure", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError("measure failed: " + (done.stderr or done.stdout)[-800:])
    return figures(done.stdout)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    settle = int(os.environ.get("SAILCLOCK_SETTLE", str(SETTLE)))
    full_search = os.environ.get("SIGNOFF_PROCESS", "tt") == "tt"
    log(f"corner {os.environ.get('SIGNOFF_CORNER')} vdd {vdd} settle {settle}")
    from benches.model import model as behavioural
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    parameters = model_folder / "sailclock_params.svh"
    behavioural.write_parameters(behavioural.characterise_blocks(model_folder, vdd), vdd, parameters)

    if full_search:
        # Calibrate on transistors, settle at least three tank time constants, measure 20 cycles
        compile_search(folder, settle)
        waits = search_waits(settle)
        search_end = 60e-9 + (sum(waits) + 2 * len(waits)) * CAL_PERIOD
        end = search_end + SETTLING + (MEASURED_CYCLES + 2) * PERIOD
        found = run_spice(folder, "calibrate", calibrate_deck(vdd, end, search_end - 250e-9))
        code = sum((found[f"code{bit}"] > vdd / 2) << bit for bit in range(4))
        log(f"search done at {found['t_done'] * 1e9:.1f} ns with code {code}")
        modelled = behavioural.run_model(model_folder, parameters, [f"+code={code}"])
        model_saving = modelled["saving_at_code_pct"]
    else:
        # Search on the model, then hold its code on transistors from its settled tank
        modelled = behavioural.run_model(model_folder, parameters)
        code = int(modelled["trim_code"])
        model_saving = modelled["saving_model_pct"]
        log(f"model search found code {code}, tank {modelled['tank_settled_v']:.4f} V")
        end = 5e-9 + SETTLING + (MEASURED_CYCLES + 2) * PERIOD
        found = run_spice(folder, "calibrate", calibrate_deck(vdd, end, 0.0, code, modelled["tank_settled_v"]))
        kept = sum((found[f"code{bit}"] > vdd / 2) << bit for bit in range(4))
        if kept != code:
            raise BenchError(f"the transistor deck held code {kept}, not the model's {code}")
    start = found["t_done"] + SETTLING
    if start + (MEASURED_CYCLES + 1) * PERIOD > end:
        raise BenchError(f"the search ended at {found['t_done'] * 1e9:.1f} ns, too late for the measured window")
    capacitance = -found["probe_current"] / PROBE_SLOPE
    log(f"tank capacitance {capacitance * 1e12:.2f} pF")
    active = run_measure([str(folder / "calibrate.txt"), "--vdd", str(vdd), "--start", str(start),
                          "--cycles", str(MEASURED_CYCLES), "--code", str(code), "--tank-farad", str(capacitance)])
    active["model_gap_pp"] = model_saving - active["saving_pct"]
    active["model_saving_pct"] = model_saving
    active["model_trim_code"] = modelled["trim_code"]
    active["model_tank_error_pct"] = modelled["tank_error_pct"]
    active["full_search"] = int(full_search)

    # Search as the stock flow synthesises it, for the power-down deck
    kit_spice = f"{os.environ['PDK_ROOT']}/{KIT_CELLS}"
    verilog = netlist.synthesise(folder / "synthesis")
    netlist.check_registers(verilog)
    gates = netlist.to_spice(verilog, folder / "sailclock_cal_gates.spice", kit_spice)

    # Power-down current with the search's gate-level netlist holding the code, both clocks running
    # Nothing switches fast in power-down, so a 50 ps step is taken.
    held_code(run_spice(folder, "down", wake_deck(vdd, code, active["tank_v"], 2e-9, None, DOWN_SETTLE + DOWN_RECORD, "down",
                                              gates, 50e-12)), vdd, code, "down")
    down = run_measure([str(folder / "down.txt"), "--vdd", str(vdd), "--mode", "down",
                        "--pd-start", str(DOWN_SETTLE), "--pd-end", str(DOWN_SETTLE + DOWN_RECORD)])
    log(f"power-down current {down['pd_current_ua']:.2f} uA")

    # Power down for 100 ns with both clocks running, then release just after a rise of clk_in,
    # 300 ps before its fall, and in its low phase
    pd_start = 31.2e-9
    wakes = []
    for index, phase in enumerate((100e-12, PERIOD / 2 - 300e-12, PERIOD / 2 + 500e-12)):
        release = 131e-9 + phase
        name = f"wake{index}"
        held_code(run_spice(folder, name, wake_deck(vdd, code, active["tank_v"], pd_start, release, release + 120e-9, name)),
                  vdd, code, name)
        figures = run_measure([str(folder / f"{name}.txt"), "--vdd", str(vdd), "--mode", "wake",
                               "--pd-start", str(pd_start + 60e-9), "--pd-end", str(release - 1e-9), "--release", str(release)])
        log(f"release at {phase * 1e12:.0f} ps after a rise of clk_in: wake {figures['wake_ns']:.2f} ns")
        wakes.append(figures)
    sleep = dict(wakes[0])
    sleep.update(down)

    # Fit the tank's time constant from a step of 3% of VDD above its calibrated level, at the found code
    step = active["tank_v"] + 0.03 * vdd
    held_code(run_spice(folder, "tau", wake_deck(vdd, code, step, None, 0.0, TAU_RECORD, "tau")), vdd, code, "tau")
    record = measure.load(folder / "tau.txt")
    tau = measure.tank_time_constant(record["time"], record["tank"], 2 * PERIOD, PERIOD)
    if tau is None:
        raise BenchError("the tank's time constant could not be fitted from the step deck")
    log(f"tank time constant {tau * 1e9:.1f} ns")
    sleep["tank_tau_ns"] = tau * 1e9
    sleep["wake_ns"] = max(figures["wake_ns"] for figures in wakes)
    sleep["wake_ok"] = min(figures["wake_ok"] for figures in wakes)
    for index, figures in enumerate(wakes):
        sleep[f"wake{index}_ns"] = figures["wake_ns"]

    # Report
    result = dict(active)
    result.update(sleep)
    result["trim_code"] = code
    result["tank_pf"] = capacitance * 1e12
    result["t_done_ns"] = found["t_done"] * 1e9
    result["slew_match_pct"] = 100 * (result["ref_slew_ps"] / result["slew_ps"] - 1)
    report(result)
    return 0


def report(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def run(bench, entry):
    """Run a bench's main, and exit with status 1 and one line when a simulation or its record fails."""
    try:
        sys.exit(entry())
    except (BenchError, measure.MeasureError, netlist.NetlistError, KeyError, OSError) as error:
        print(f"{bench} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run("macro", main)
