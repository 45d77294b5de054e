#!/usr/bin/env python3
"""sailclock start-up bench."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.macro import macro  # noqa: E402
from sailclock import measure  # noqa: E402

RAMP = 1e-6
RESET = 1.5e-6
# The divider charges the tank through about 125 kOhm, so the tank is within 1% of VDD of mid-rail
# only at 15.0 us (ss_m40C_1v62) and 16.0 us (ss_100C_1v62). vmid is pulled down with the tank and
# follows it within 1% after 0.6 us, so the release is set from mid-rail instead.
RELEASE = 18e-6
CAL_LEAD = 200e-9
START_DELAY = 20e-9
START_WIDTH = 30e-9
# The record ends a few cycles after the first strobe, because a record to the search's end was
# 5.3 us of clocked transient, past the bench's time-out at every corner. The rest of the search
# runs in the model bench at every corner and on transistors in the macro bench at tt.
TAIL_CYCLES = 8
STEP = 1e-9
BAND = 0.10
SETTLED = 0.01
COLUMNS = {name: f"v({name})" for name in ("vdd_mac", "pd", "clk_mac", "cmp_clk", "done", "trim0", "trim1", "trim2", "trim3")}
COLUMNS.update(tank="v(xmac.tank)", vmid="v(xmac.vmid)")


def log(text):
    print(f"startup: {text}", flush=True)


def first_strobe_cycles(settle):
    """cal_clk cycles from the release to a little past the first strobe."""
    return macro.RECOVER + macro.search_waits(settle)[0] + TAIL_CYCLES


def deck(vdd, release, end):
    text = f"sailclock start-up from power-on\n{macro.header()}"

    # Macro bench supply network with its source ramped from 0 V
    text += macro.supply("mac", "vdd_mac").replace("sup_mac 0 {vdd}\n", f"sup_mac 0 pwl(0 0 {RAMP} {{vdd}})\n", 1)

    # clk_in is held low through power-down and starts at the release. A clock left running through
    # tens of microseconds of pd would make the transient far too long, and the front gate blocks it anyway.
    text += macro.clock("mac", "clk_mac", release)
    text += macro.macro("vdd_mac") + macro.spine("mac", "mac_out")

    # pd follows the supply up and is released at a fixed time
    text += f"Vpd pd_src 0 pwl(0 0 {RAMP} {{vdd}} {release} {{vdd}} {release + 50e-12} 0)\nRpd pd_src pd_in 50\n"
    text += macro.kit("buf_2", "bpd", {"A": "pd_in", "X": "pd"}, "vdd_mac")

    # Search logic in Icarus, bridged through kit buffers on the macro supply
    # cal_clk starts shortly before the release to keep its edges out of the long pd phase.
    text += macro.cal_clock(release - CAL_LEAD)
    start = release + START_DELAY + macro.LOGIC_OFFSET
    text += f"Vrst rst_n 0 pwl(0 0 {RESET} 0 {RESET + 0.1e-9} {{vdd}})\n"
    text += f"Vstart start 0 pwl(0 0 {start} 0 {start + 0.1e-9} {{vdd}} {start + START_WIDTH} {{vdd}} {start + START_WIDTH + 0.1e-9} 0)\n"
    text += macro.search("vdd_mac")

    # Record
    # No .ic, so the tank starts from 0 V. The maximum step defaults to STEP, which keeps the pd phase
    # cheap but is too coarse once the clock runs: with code 8 at tt the tank settles about 1% of VDD
    # above the level that the macro bench's 5 ps step gives. The bench therefore reports no trim code
    # and no tank level after the release finer than the 10% band.
    text += ".save " + " ".join(COLUMNS.values()) + "\n"
    text += f"""
.tran {STEP} {end}
.control
run
{macro.record('startup', COLUMNS)}echo RESULT finished=1
.endc
.end
"""
    return text


def last_outside(time, error, limit):
    """Time after which |error| stays within limit, or None if it ends outside."""
    outside = np.nonzero(np.abs(error) > limit)[0]
    if not len(outside):
        return 0.0
    index = outside[-1]
    if index == len(time) - 1:
        return None
    high = abs(error[index]) - limit
    low = abs(error[index + 1]) - limit
    return float(time[index] + high / (high - low) * (time[index + 1] - time[index]))


def figures(data, vdd, release, settle):
    measure.require(data, COLUMNS)
    time = data["time"]
    middle = data["vdd_mac"] / 2
    result = {"release_ns": release * 1e9}

    # Tank against mid-rail before the release
    before = time <= release
    result["release_error_pct"] = 100 * float(np.interp(release, time, data["tank"] - middle)) / vdd
    settled = last_outside(time[before], (data["tank"] - middle)[before], SETTLED * vdd)
    if settled is None:
        raise measure.MeasureError(f"the tank is not within {100 * SETTLED:g}% of VDD of mid-rail at the release, "
                                   f"{release * 1e9:.0f} ns")
    result["settled_1pct_ns"] = settled * 1e9

    # Start-up time
    startup = last_outside(time, data["tank"] - middle, BAND * vdd)
    if startup is None:
        raise measure.MeasureError(f"the tank ends more than {100 * BAND:g}% of VDD from mid-rail")
    result["startup_ns"] = startup * 1e9

    # First strobe: how far the tank still moved over the most significant bit's wait before it
    strobes = measure.crossings(time, data["cmp_clk"], vdd / 2, True)
    strobes = strobes[strobes > release]
    if not len(strobes):
        raise measure.MeasureError("the search never strobed the comparator")
    strobe = float(strobes[0])
    wait = settle * macro.CAL_PERIOD
    if strobe - wait - macro.PERIOD < release:
        raise measure.MeasureError("the first strobe comes less than one bit's wait after the release")
    now = measure.mean(time, data["tank"], strobe - macro.PERIOD, strobe)
    earlier = measure.mean(time, data["tank"], strobe - wait - macro.PERIOD, strobe - wait)
    result["first_strobe_ns"] = strobe * 1e9
    result["first_decision_drift_pct"] = 100 * (now - earlier) / vdd

    result["strobes"] = len(strobes)
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    settle = int(os.environ.get("SAILCLOCK_SETTLE", str(macro.SETTLE)))
    log(f"corner {os.environ.get('SIGNOFF_CORNER')} vdd {vdd} settle {settle}")
    macro.compile_search(folder, settle)

    # Power on, release pd, run the search to its first strobe
    end = RELEASE + START_DELAY + first_strobe_cycles(settle) * macro.CAL_PERIOD
    log(f"release at {RELEASE * 1e9:.0f} ns, record to {end * 1e9:.0f} ns")
    macro.run_spice(folder, "startup", deck(vdd, RELEASE, end))
    result = figures(measure.load(folder / "startup.txt"), vdd, RELEASE, settle)
    log(f"tank within {100 * BAND:g}% of VDD of mid-rail from {result['startup_ns']:.0f} ns, "
        f"first strobe at {result['first_strobe_ns']:.0f} ns")

    macro.report(result)
    return 0


if __name__ == "__main__":
    macro.run("startup", main)
