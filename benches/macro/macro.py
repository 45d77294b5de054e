#!/usr/bin/env python3
"""sailclock macro bench."""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.flow import netlist  # noqa: E402
from sailclock import measure  # noqa: E402

PERIOD = 2e-9
GROUPS = measure.GROUPS
PROBE_SLOPE = 0.8e9
DOWN_SETTLE = 30e-9
DOWN_RECORD = 40e-9
CAL_PERIOD = 10e-9
MEASURED_CYCLES = 20
RECOVER = 300

# The logic's sources (cal_clk, rst_n, start, the code's load and done) sit 0.25 ns off clk_in's edges.
# When an edge of cal_clk fell on an edge of clk_in, the two breakpoints, reached by different sums,
# lay a rounding error apart, and ngspice cut its step below the resolution of the time: 'Timestep
# too small' at 2.065 us in the search deck at tt_m40C_1v62 and tt_100C_1v98, where both clocks
# rise (doc/failures.rst). The node that ngspice named (vpd#branch) is not the cause.
LOGIC_OFFSET = 0.25e-9

# Measured deck: the found code held, the tank stepped above its balance, and the window at the end
# The code loads at 2 to 3.1 ns and the pulse generator starts from its operating point, so the
# tank is held until the clk_in rise that follows ten more cycles. After the release the tank
# first charges the filter's capacitor, so the fit starts three filter time constants later
# and reads the slow mode that the search waits for. The 20 measured cycles are the record's last,
# more than three of the corner's time constants after the release.
STEP_SIZE = 0.03
STEP_RELEASE = 25e-9 + LOGIC_OFFSET
FILTER_TAUS = 3
# The record must leave at least four of the corner's time constants after the fit's start,
# so that the fit reaches the small-signal tail. 800 ns leaves four of 175 ns, the longest
# that any cut of the tank has shown.
STEP_RECORD = 800e-9
FIT_TAUS = 4
# The reference settles on its own supply within a few cycles; its window starts at 20 ns.
REFERENCE_START = 20e-9 + 1e-9
PROBE_RECORD = 10e-9
# Decks of one bench that run side by side, one ngspice thread each
PARALLEL = 3
# The search deck's only figure is the code
SEARCH_STEP = 10e-12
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
    # The power-down deck's operating point needs more than the default 100 iterations with the
    # comparator on the divider's tap
    lines += [".option itl1=500"]
    return "\n".join(lines) + "\n"


def supply(name, node):
    return (f"Vsup_{name} sup_{name} 0 {{vdd}}\nRsup_{name} sup_{name} sup_{name}_r 1\n"
            f"Lsup_{name} sup_{name}_r {node} 0.5n\nCdec_{name} {node} 0 100p\n")


def clock(name, node, start):
    return (f"Vclk_{name} clk_{name}_src 0 pulse(0 {{vdd}} {start} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})\n"
            f"Rclk_{name} clk_{name}_src {node} 50\n")


def cal_clock(start):
    """cal_clk, its first rise LOGIC_OFFSET after start, which lies on clk_in's grid."""
    return (f"Vcal cal_clk 0 pulse(0 {{vdd}} {start + LOGIC_OFFSET:.12g} 100p 100p {CAL_PERIOD / 2 - 100e-12:g} "
            f"{CAL_PERIOD:g})\n")


def spine(name, near):
    text, node = "", near
    for section in range(4):
        far = f"{name}_far" if section == 3 else f"{name}_s{section}"
        text += f"Rspine_{name}{section} {node} {far} {measure.SPINE_SECTION_OHM:g}\nCwire_{name}{section} {far} 0 0.05p\nCsink_{name}{section} {far} 0 0.25p\n"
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
    # The bridge's delay is kept off the transient's step grid. With 100 ps, a logic event came back
    # 1.1 ns after a crossing that the analog side had found on its 10 ps grid, so the event and the
    # grid's own point lay a rounding error apart: 'Timestep too small' at 736.405 ns in the search
    # deck at tt_27C_1v80 (doc/failures.rst).
    text += ".model cal_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=103p fall_delay=103p)\n"
    text += '.model cal_search d_cosim simulation="ivlng" sim_args=["cal.vvp"]\n'
    text += ".model cal_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)\n"
    for pin in ("trim0", "trim1", "trim2", "trim3", "cmp_clk"):
        text += kit("buf_2", f"b{pin}", {"A": f"{pin}_l", "X": pin}, node)
    return text


def held(code, node):
    """The code held in four kit flip-flops on node, loaded once at 2 ns."""
    load, off = 2e-9 + LOGIC_OFFSET, 3e-9 + LOGIC_OFFSET
    text = f"Vload load 0 pwl(0 0 {load:g} 0 {load + 1e-10:g} {{vdd}} {off:g} {{vdd}} {off + 1e-10:g} 0)\n"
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


def settle_cycles(tau, filter_tau):
    """Fewest cycles for the most significant bit's wait that let every bit's step settle."""
    # A code step of 2^bit LSB moves the tank's balance, the tank follows with tau and the
    # comparator sees it through the filter, so the residue behind the filter is the step
    # response of the two poles. Each wait loses up to one clk_in period before the new code
    # reaches the tank, because the trim acts from the next falling window.
    def residue(time):
        if math.isclose(tau, filter_tau):
            return (1 + time / tau) * math.exp(-time / tau)
        return (tau * math.exp(-time / tau) - filter_tau * math.exp(-time / filter_tau)) / (tau - filter_tau)

    settle = 1
    while any(2 ** bit * residue(wait * CAL_PERIOD - PERIOD) > SETTLED_LSB
              for bit, wait in zip((3, 2, 1, 0), search_waits(settle))):
        settle += 1
    return settle


# Search waits and the settling before the measured window, from the slowest corner
# The step deck gave 152.6 ns at ss_m40C_1v62 (code 9, clean CI run of 1a7dc64), where the
# filter's is 24.1 ns. Each corner prints the waits that its own figures need (settle_needed).
SETTLED_LSB = 0.1
SLOWEST_TAU = 152.6e-9
SLOWEST_FILTER_TAU = 24.1e-9
SETTLE = settle_cycles(SLOWEST_TAU, SLOWEST_FILTER_TAU)
SETTLING = math.ceil(3 * SLOWEST_TAU / PERIOD) * PERIOD


def compile_search(folder, settle):
    pdk = os.environ["PDK_ROOT"]
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "cal_cosim", f"-Pcal_cosim.SETTLE={settle}", f"-Pcal_cosim.RECOVER={RECOVER}",
               "-o", str(folder / "cal.vvp"), str(ROOT / "benches/macro/cal_cosim.sv"), str(ROOT / "rtl/sailclock_cal.sv"),
               f"{pdk}/{KIT_VERILOG}/primitives.v", f"{pdk}/{KIT_VERILOG}/sky130_fd_sc_hd.v"]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError("iverilog failed: " + done.stderr[-500:])


MEASURED_COLUMNS = {
    "clk_mac": "v(clk_mac)", "out_mac": "v(mac_far)", "vsup_mac": "v(sup_mac)", "isup_mac": "-i(vsup_mac)",
    "vclk_mac": "v(clk_mac_src)", "iclk_mac": "-i(vclk_mac)", "vdd_mac": "v(vdd_mac)", "tank": "v(xmac.tank)",
    "vmid": "v(xmac.vmid)", "sense": "v(xmac.tank_sense)", "out_near": "v(mac_out)", "win_r": "v(xmac.win_r)",
    "win_fb": "v(xmac.win_fb)", "spine_s0": "v(mac_s0)", "ihold": "i(vhold)", **{f"i_{group}": f"i(vgroup_{group})" for group in GROUPS},
}
REFERENCE_COLUMNS = {
    "clk_ref": "v(clk_ref)", "out_ref": "v(ref_far)", "vsup_ref": "v(sup_ref)", "isup_ref": "-i(vsup_ref)",
    "vclk_ref": "v(clk_ref_src)", "iclk_ref": "-i(vclk_ref)",
}
WAKE_COLUMNS = {
    "clk_mac": "v(clk_mac)", "out_mac": "v(mac_far)", "isup_mac": "-i(vsup_mac)", "vdd_mac": "v(vdd_mac)",
    "tank": "v(xmac.tank)", **{f"i_{group}": f"i(vgroup_{group})" for group in GROUPS},
}
SEARCH_COLUMNS = {
    "clk_mac": "v(clk_mac)", "out_mac": "v(mac_far)", "tank": "v(xmac.tank)", "vmid": "v(xmac.vmid)",
    "cmp_clk": "v(cmp_clk)", "cmp_out": "v(cmp_out)", "done": "v(done)",
    **{f"trim{bit}": f"v(trim{bit})" for bit in range(4)},
}


def measured_deck(vdd, code, level, release, end, step=5e-12):
    """The macro alone with the code held and its tank held at level by a stiff source until
    release: the tank's step response, and at its end the measured window."""
    text = f"sailclock macro, code held, tank stepped\n{header()}"
    text += supply("mac", "vdd_mac") + supply("log", "vdd_log") + clock("mac", "clk_mac", 1e-9)
    text += macro("vdd_mac") + spine("mac", "mac_out")
    text += "Vpd pd_src 0 0\nRpd pd_src pd_in 50\n" + kit("buf_2", "bpd", {"A": "pd_in", "X": "pd"}, "vdd_log")

    # The code held on the logic supply, and the comparator left unclocked
    text += held(code, "vdd_log") + kit("buf_2", "bcmp", {"A": "cmp_out", "X": "cmp_out_log"}, "vdd_log")
    done = 3e-9 + LOGIC_OFFSET
    text += f"Rcmp cmp_clk 0 1k\nVdone done 0 pwl(0 0 {done:g} 0 {done + 1e-10:g} {{vdd}})\n"

    # Bench switch from a stiff source onto the tank, opened at release
    text += f"Vhold hold 0 {level}\nShold hold xmac.tank hold_on 0 tank_hold\n"
    text += f"Vhold_on hold_on 0 pwl(0 1 {release} 1 {release + 50e-12} 0)\n"
    text += ".model tank_hold sw(vt=0.5 vh=0.2 ron=0.1 roff=1e12)\n"
    text += f".ic v(xmac.tank)={level} v(xmac.vmid)={vdd / 2} v(xmac.tank_sense)={level}\n"
    text += ".save " + " ".join(MEASURED_COLUMNS.values()) + " v(done) v(trim0) v(trim1) v(trim2) v(trim3)\n"
    text += f"""
.tran {step:g} {end}
.control
run
meas tran t_done when v(done)={vdd / 2} rise=1
echo RESULT t_done=$&t_done
"""
    text += "".join(f"meas tran held{bit} find v(trim{bit}) at={end - 1e-10}\n" for bit in range(4))
    text += "echo RESULT held0=$&held0 held1=$&held1 held2=$&held2 held3=$&held3\n"
    text += f"{record('measured', MEASURED_COLUMNS)}echo RESULT finished=1\n.endc\n.end\n"
    return text


def reference_deck(vdd, end, step=5e-12):
    """The reference of least energy alone on its own supply, clocked as the macro is."""
    text = f"sailclock reference\n{header()}"
    text += supply("ref", "vdd_ref") + clock("ref", "clk_ref", 1e-9)
    text += "Xref clk_ref ref_out vdd_ref 0 reference\n" + spine("ref", "ref_out")
    text += ".save " + " ".join(REFERENCE_COLUMNS.values()) + "\n"
    text += f"\n.tran {step:g} {end}\n.control\nrun\n{record('reference', REFERENCE_COLUMNS)}echo RESULT finished=1\n.endc\n.end\n"
    return text


def probe_deck(vdd):
    """A copy of the core, switches and precharge off, its tank on a ramp: the tank's capacitance
    with its wiring at this corner."""
    end = PROBE_RECORD
    text = f"sailclock tank capacitance\n{header()}"
    text += f"Vprobe probe 0 pwl(0 {{vdd/2}} {end - 2e-9} {{vdd/2}} {end - 1e-9} {{vdd/2+{PROBE_SLOPE * 1e-9:g}}})\n"
    text += "Vprobe_vdd probe_vdd 0 {vdd}\nVprobe_mid probe_mid 0 {vdd/2}\n"
    text += ("Xprobe probe_vdd probe_vdd probe_vdd probe_vdd probe_up_shut probe_dn_shut probe_up_n probe_dn probe_win_r "
             "probe_win_fb 0 probe_vdd 0 probe probe_mid probe_vdd probe_vdd 0 sailclock_core\n")
    text += f"""
.tran 5p {end}
.control
run
meas tran probe_current find i(vprobe) at={end - 1.5e-9}
echo RESULT probe_current=$&probe_current
.endc
.end
"""
    return text


def search_deck(vdd, end, step):
    """The macro alone with the search in Icarus, from the tank at mid-rail to the search's end.
    The reference and the capacitance probe stay out: the deck's only figure is the code."""
    text = f"sailclock macro, transistor search\n{header()}"
    text += supply("mac", "vdd_mac") + supply("log", "vdd_log") + clock("mac", "clk_mac", 1e-9)
    text += macro("vdd_mac") + spine("mac", "mac_out")
    text += "Vpd pd_src 0 0\nRpd pd_src pd_in 50\n" + kit("buf_2", "bpd", {"A": "pd_in", "X": "pd"}, "vdd_log")

    # Search logic in Icarus, bridged through kit buffers on its own supply
    text += cal_clock(5e-9)
    rst, start = 12e-9 + LOGIC_OFFSET, 22e-9 + LOGIC_OFFSET
    text += f"Vrst rst_n 0 pwl(0 0 {rst:g} 0 {rst + 1e-10:g} {{vdd}})\n"
    text += f"Vstart start 0 pwl(0 0 {start:g} 0 {start + 1e-10:g} {{vdd}} {start + 30e-9:g} {{vdd}} {start + 30.1e-9:g} 0)\n"
    text += search("vdd_log")
    text += f".ic v(xmac.tank)={vdd / 2} v(xmac.vmid)={vdd / 2} v(xmac.tank_sense)={vdd / 2}\n"
    text += ".save " + " ".join(SEARCH_COLUMNS.values()) + "\n"
    text += f"""
.tran {step:g} {end}
.control
run
meas tran t_done when v(done)={vdd / 2} rise=1
echo RESULT t_done=$&t_done
"""
    text += "".join(f"meas tran code{bit} find v(trim{bit}) at={end - 1e-10}\n" for bit in range(4))
    text += "echo RESULT code0=$&code0 code1=$&code1 code2=$&code2 code3=$&code3\n"
    text += f"{record('search', SEARCH_COLUMNS)}echo RESULT finished=1\n.endc\n.end\n"
    return text


def wake_deck(vdd, code, tank, pd_start, release, end, name, gates=None, step=10e-12):
    """Power-down and wake-up from the calibrated state, the code held in the search's gate-level
    netlist when gates names its SPICE file, else in four kit flip-flops. pd is never asserted
    when pd_start is None, and never released when release is None."""
    text = f"sailclock power-down and wake-up\n{header()}"
    text += supply("mac", "vdd_mac") + clock("mac", "clk_mac", 1e-9)
    text += macro("vdd_mac") + spine("mac", "mac_out")
    text += kit("buf_2", "bcmp", {"A": "cmp_out", "X": "cmp_out_log"}, "vdd_mac")
    text += cal_clock(5e-9)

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
    return text + held_run(step, end, name, WAKE_COLUMNS)


def held_run(step, end, name, columns):
    """Transient and record of a held-code deck, with the trim pins read at its end for held_code."""
    reads = "".join(f"meas tran held{bit} find v(trim{bit}) at={end - 1e-10}\n" for bit in range(4))
    return (f"\n.tran {step:g} {end}\n.control\nrun\n{reads}"
            "echo RESULT held0=$&held0 held1=$&held1 held2=$&held2 held3=$&held3\n"
            f"{record(name, columns)}echo RESULT finished=1\n.endc\n.end\n")


def held_code(found, vdd, code, name):
    """Check that a deck ended with the trim pins at code."""
    levels = [found[f"held{bit}"] for bit in range(4)]
    if any(vdd * 0.1 < level < vdd * 0.9 for level in levels):
        raise BenchError(f"{name}: a trim pin ended between the rails ({levels})")
    held = sum((level > vdd / 2) << bit for bit, level in enumerate(levels))
    if held != code:
        raise BenchError(f"{name}: the trim pins ended at code {held}, not {code}")


def tank_tau(record, release, filter_tau):
    """Time constant of the tank's return to its balance after the release of the step."""
    end = record["time"][-1]
    start = release + max(1, math.ceil(FILTER_TAUS * filter_tau / PERIOD)) * PERIOD
    tau = measure.tank_time_constant(record["time"], record["tank"], start, PERIOD)
    if tau is None:
        raise BenchError("the tank's time constant could not be fitted from the measured deck")
    log(f"tank time constant {tau * 1e9:.1f} ns, fitted from {start * 1e9:.0f} ns to {end * 1e9:.0f} ns")
    if end - start < FIT_TAUS * tau:
        raise BenchError(f"the measured deck's fit window is shorter than {FIT_TAUS} time constants of {tau * 1e9:.1f} ns")
    return tau


UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def rail_capacitance(path):
    """Wiring capacitance on out in the extracted core, or None where the core is a schematic.

    The rail is charged from the supply only for the part of each rising edge that the tank does
    not give, so its energy is that part of C V^2.
    """
    inside, extracted, total = False, False, 0.0
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == "sailclock_core":
            inside = True
        elif inside and keyword == ".ends":
            break
        elif inside and keyword.startswith("c") and len(fields) >= 4:
            extracted = True
            if "out" in (fields[1].lower(), fields[2].lower()):
                match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", fields[3].split("=")[-1])
                if not match:
                    raise BenchError(f"cannot read the capacitance in: {line}")
                total += float(match.group(1)) * UNITS.get(match.group(2), 1)
    return total if extracted else None


def settling_figures(tau, filter_tau, settle, settled):
    """The waits that this corner's time constants need, against those the bench runs, and the
    time from the tank's release to the measured window in time constants."""
    needed = settle_cycles(tau, filter_tau)
    log(f"this corner needs SETTLE = {needed}, the bench runs {settle}")
    if settled < 3 * tau or settled < SETTLING:
        raise BenchError(f"the measured window starts {settled * 1e9:.0f} ns after the tank's release, less than "
                         f"three time constants of {tau * 1e9:.1f} ns or the {SETTLING * 1e9:.0f} ns of the slowest corner")
    return {"tank_tau_ns": tau * 1e9, "filter_tau_ns": filter_tau * 1e9, "settle_needed": needed,
            "settle_margin": settle - needed, "settling_taus": settled / tau}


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
    # The bench derives SETTLE from the measured time constants; the RTL must carry the same waits
    if netlist.rtl_defaults() != {"SETTLE": SETTLE, "RECOVER": RECOVER}:
        raise BenchError(f"rtl/sailclock_cal.sv declares {netlist.rtl_defaults()}, the bench derives SETTLE = {SETTLE}, "
                         f"RECOVER = {RECOVER}")
    settle = int(os.environ.get("SAILCLOCK_SETTLE", str(SETTLE)))
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    full_search = process == "tt"
    log(f"corner {os.environ.get('SIGNOFF_CORNER')} vdd {vdd} settle {settle}")
    from benches.model import model as behavioural
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    parameters = model_folder / "sailclock_params.svh"
    characterised = behavioural.characterise_blocks(model_folder, vdd)
    behavioural.write_parameters(characterised, vdd, parameters)
    pool = ThreadPoolExecutor(PARALLEL)

    search = None
    if full_search:
        # At typical the search runs on transistors too, beside the held-code decks, and must find
        # the model's code. Its only figure is the code, so it leaves out the reference and the probe
        # and takes a 10 ps step (doc/failures.rst).
        compile_search(folder, settle)
        waits = search_waits(settle)
        search_end = 60e-9 + (sum(waits) + 2 * len(waits)) * CAL_PERIOD
        search = pool.submit(run_spice, folder, "search", search_deck(vdd, search_end, SEARCH_STEP))

    # Search on the model, then hold its code on transistors
    modelled = behavioural.run_model(model_folder, parameters)
    code = int(modelled["trim_code"])
    tank = modelled["tank_settled_v"]
    log(f"model search found code {code}, tank {tank:.4f} V")

    # Search as the stock flow synthesises it, for the power-down deck
    kit_spice = f"{os.environ['PDK_ROOT']}/{KIT_CELLS}"
    verilog = netlist.synthesise(folder / "synthesis")
    netlist.check_registers(verilog)
    gates = netlist.to_spice(verilog, folder / "sailclock_cal_gates.spice", kit_spice)

    # The decks that hold the code, side by side
    end = STEP_RELEASE + STEP_RECORD
    jobs = {"measured": pool.submit(run_spice, folder, "measured", measured_deck(vdd, code, tank + STEP_SIZE * vdd, STEP_RELEASE, end)),
            "reference": pool.submit(run_spice, folder, "reference", reference_deck(vdd, REFERENCE_START + (MEASURED_CYCLES + 2) * PERIOD)),
            "probe": pool.submit(run_spice, folder, "probe", probe_deck(vdd))}
    # Power-down current with the search's gate-level netlist holding the code, both clocks running,
    # where the specification sets it. Nothing switches fast in power-down, so a 50 ps step is taken.
    if process == "ff":
        jobs["down"] = pool.submit(run_spice, folder, "down", wake_deck(vdd, code, tank, 2e-9, None, DOWN_SETTLE + DOWN_RECORD,
                                                                        "down", gates, 50e-12))
    # Power down for 100 ns with both clocks running, then release just after a rise of clk_in,
    # 300 ps before its fall, and in its low phase
    pd_start = 31.2e-9
    releases = [131e-9 + phase for phase in (100e-12, PERIOD / 2 - 300e-12, PERIOD / 2 + 500e-12)]
    for index, release in enumerate(releases):
        name = f"wake{index}"
        jobs[name] = pool.submit(run_spice, folder, name, wake_deck(vdd, code, tank, pd_start, release, release + 120e-9, name))
    found = {name: job.result() for name, job in jobs.items()}
    for name in ("measured", "down", "wake0", "wake1", "wake2"):
        if name in found:
            held_code(found[name], vdd, code, name)

    # The transistor search's code against the model's
    result = {"model_trim_code": code, "full_search": int(full_search)}
    if search is not None:
        searched = search.result()
        transistor_code = sum((searched[f"code{bit}"] > vdd / 2) << bit for bit in range(4))
        log(f"transistor search done at {searched['t_done'] * 1e9:.1f} ns with code {transistor_code}")
        result.update(search_code=transistor_code, search_agrees=int(transistor_code == code), t_done_ns=searched["t_done"] * 1e9)
        if transistor_code != code:
            # Measure at the code that the transistors found
            log(f"the transistor search found code {transistor_code}, the model {code}: the measured deck runs again")
            code = transistor_code
            rerun = run_spice(folder, "measured", measured_deck(vdd, code, tank + STEP_SIZE * vdd, STEP_RELEASE, end))
            held_code(rerun, vdd, code, "measured")
    modelled_at_code = behavioural.run_model(model_folder, parameters, [f"+code={code}"])

    # Figures of the measured window, the record's last cycles
    capacitance = -found["probe"]["probe_current"] / PROBE_SLOPE
    log(f"tank capacitance {capacitance * 1e12:.2f} pF")
    start = end - (MEASURED_CYCLES + 2) * PERIOD
    active = run_measure([str(folder / "measured.txt"), "--vdd", str(vdd), "--start", str(start),
                          "--cycles", str(MEASURED_CYCLES), "--code", str(code), "--tank-farad", str(capacitance),
                          "--reference", str(folder / "reference.txt"), "--reference-start", str(REFERENCE_START)])
    model_saving = modelled_at_code["saving_at_code_pct"]
    active["model_gap_pp"] = model_saving - active["saving_pct"]
    active["model_saving_pct"] = model_saving
    active["model_tank_error_pct"] = modelled["tank_error_pct"]
    result.update(active)

    # Out rail's share of the core's energy, from the extracted core's capacitance on out
    rail = rail_capacitance(Path(os.environ["SIGNOFF_NETLIST"]))
    if rail is None:
        log("the core is simulated from its schematic here, so the out rail's energy is not given")
    else:
        result["rail_ff"] = rail * 1e15
        result["energy_rail_pj"] = rail * vdd ** 2 * (1 - active["tank_share_pct"] / 100) * 1e12

    # Tank time constant from the same record
    tau = tank_tau(measure.load(folder / "measured.txt"), STEP_RELEASE, characterised["tau_filter"])
    result.update(settling_figures(tau, characterised["tau_filter"], settle, start - STEP_RELEASE))

    if "down" in found:
        down = run_measure([str(folder / "down.txt"), "--vdd", str(vdd), "--mode", "down",
                            "--pd-start", str(DOWN_SETTLE), "--pd-end", str(DOWN_SETTLE + DOWN_RECORD)])
        log(f"power-down current {down['pd_current_ua']:.2f} uA")
        result.update(down)
    wakes = []
    for index, release in enumerate(releases):
        figures = run_measure([str(folder / f"wake{index}.txt"), "--vdd", str(vdd), "--mode", "wake",
                               "--pd-start", str(pd_start + 60e-9), "--pd-end", str(release - 1e-9), "--release", str(release)])
        log(f"release {(release - 131e-9) * 1e12:.0f} ps after a rise of clk_in: wake {figures['wake_ns']:.2f} ns")
        wakes.append(figures)
        result[f"wake{index}_ns"] = figures["wake_ns"]
    result["wake_ns"] = max(figures["wake_ns"] for figures in wakes)
    result["wake_ok"] = min(figures["wake_ok"] for figures in wakes)

    # Report
    result["trim_code"] = code
    result["tank_pf"] = capacitance * 1e12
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
