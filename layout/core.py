"""Drawn core of sailclock"""

import os
import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "sailclock_core.gds")
CELLS = os.path.join(ROOT, "cells")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABELS = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}

# Rules used by the drawing, in um
SD = 0.29            # source or drain strip, one licon and its gate spacing
CUT = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.20, "via3": 0.20}
GAP = {"licon": 0.17, "mcon": 0.19, "via1": 0.17, "via2": 0.20, "via3": 0.20}
EXTEND = 0.20        # poly past the diffusion to the gate bar
BAR = 0.33           # gate bar, licon and 0.08 of poly each side
DEVICE_GAP = 0.80    # diffusion to diffusion between devices, room for a gate strap
ROW_GAP = 1.40       # pmos diffusion to nmos diffusion across the output rail
M3_GAP = 0.45        # metal 3 beside a rail wider than 3 um
WIDE_GAP = 0.28      # metal 2 beside a sheet wider than 3 um
WELL_GAP = 1.27      # n-wells on different supplies (nwell.2a)
WELL_MARGIN = 0.30   # n-well past its diffusion and taps
TRACK = 0.36         # pre-driver diffusion to the centre of a track passing it
TAP_RISE = 1.5       # substrate tap row above the array

# Output rail
# 2 um of metal 3 for 5.8 mA rms (23 mA peak) at ff_100C_1v98, against the 14.9 mA/um rms that the
# kit's technology LEF gives at 90 C.
OUT_RAIL = 2.0
OUT_CLEAR = 2.0

# Last stage, switch and precharge: finger width, length, fingers
PULL_UP = (5.2, 0.16, 30)      # 156 um
PULL_DOWN = (4.7, 0.15, 10)    # 47 um
SWITCH_P = (3.67, 0.16, 6)     # 22 um
SWITCH_N = (13 / 3, 0.15, 3)   # 13 um, lvt
PRECHARGE_P = (1.0, 0.15, 1)
PRECHARGE_N = (2.0, 0.15, 1)   # lvt
PRE_TAP = 1.5                  # precharge well tap, right of the pmos's left edge
PRE_ROUTE = 1.6                # room left of the precharge for the pre wire and vmid

# Pre-driver stages by output net, from the core's left end to the pull-up, and from the switch outward
# The dn stage stands next to the last stage, with up_n passing over it and dn_shut under the up stages, so that
# both gate wires of the last stage stay short.
LEFT_STAGES = ("dn1", "dn_shut", "up1", "up_shut", "up_n", "dn")
RIGHT_STAGES = ("win_fb", "f1", "win_r")
MODELS = {"sky130_fd_pr__nfet_01v8": (False, False), "sky130_fd_pr__nfet_01v8_lvt": (False, True),
          "sky130_fd_pr__pfet_01v8": (True, False)}

# Tank array
UNIT = 22.2          # capm side, 1.0 pF
UNIT_PITCH = 23.4    # 1.2 um between units, above the 0.84 capm spacing
COLUMNS, ROWS = 5, 4
VIA3_PITCH = 1.2
TANK_BUS = 5.9       # metal 4, for a peak of 5 mA at ff_100C_1v98


def snap(value):
    """Round down to the 5 nm grid, so that a cut keeps its exact size."""
    return int(value * 200 + 1e-6) / 200


def dbu(value):
    return int(round(value * 200)) * 5


def span(fingers, length):
    return fingers * length + (fingers + 1) * SD


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("sailclock_core")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))

    def label(self, layer, text, x, y, w=0.3, h=0.3):
        """Port text on the label and pin purposes, with a pin shape over the metal."""
        number = LABELS[layer]
        for datatype in (5, 16):
            self.cell.shapes(self.layout.layer(number, datatype)).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))
        pin = self.layout.layer(number, 16)
        self.cell.shapes(pin).insert(db.Box(dbu(x - w / 2), dbu(y - h / 2), dbu(x + w / 2), dbu(y + h / 2)))

    def cuts(self, layer, x1, y1, x2, y2):
        """Fill a rectangle with as many cuts as fit, centred."""
        size, space = CUT[layer], GAP[layer]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = int((x2 - x1 + space + 1e-6) // (size + space))
        rows = int((y2 - y1 + space + 1e-6) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
        left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def pad(self, x, y):
        """via1 from a vertical metal-1 strap up to a metal-2 pad centred at x, y."""
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        pad = (x - 0.15, y - 0.16, x + 0.15, y + 0.16)
        self.box("met2", *pad)
        return pad

    def save(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


class Device:
    """A multi-finger transistor with vertical fingers and shared strips.

    Strip k lies left of finger k. Strips alternate between two nets, so each
    inner strip is shared by two fingers.
    """

    def __init__(self, core, x0, inner, width, length, fingers, pmos, lvt=False, up=True, bars=("inner", "outer")):
        self.core, self.x0, self.width, self.length, self.fingers = core, x0, width, length, fingers
        self.pmos, self.up = pmos, up
        self.pitch = length + SD
        self.x1 = x0 + span(fingers, length)
        sign = 1 if up else -1
        self.inner = inner
        self.outer = inner + sign * width
        self.y_low, self.y_high = sorted((self.inner, self.outer))
        self.middle = (self.inner + self.outer) / 2
        self.bar_met1 = {}
        self.draw(lvt, bars)

    def strip_x(self, k):
        return self.x0 + SD / 2 + k * self.pitch

    def gate_x(self, k):
        return self.x0 + SD + k * self.pitch

    def draw(self, lvt, bars):
        core = self.core
        x0, x1, yl, yh = self.x0, self.x1, self.y_low, self.y_high

        # Draw the diffusion and its implants
        core.box("diff", x0, yl, x1, yh)
        core.box("psdm" if self.pmos else "nsdm", x0 - 0.125, yl - 0.125, x1 + 0.125, yh + 0.125)
        if lvt:
            core.box("lvtn", x0 - 0.18, yl - 0.18 - EXTEND, x1 + 0.18, yh + 0.18 + EXTEND)

        # Draw the fingers and the gate bars at the chosen ends
        sign = 1 if self.up else -1
        ends = {"inner": (self.inner, -sign), "outer": (self.outer, sign)}
        reach = {-1: yl - 0.13, 1: yh + 0.13}
        for name in bars:
            edge, direction = ends[name]
            reach[direction] = edge + direction * (EXTEND + BAR)
        for k in range(self.fingers):
            core.box("poly", self.gate_x(k), reach[-1], self.gate_x(k) + self.length, reach[1])
        first = self.gate_x(0) + self.length / 2 - CUT["licon"] / 2
        last = self.gate_x(self.fingers - 1) + self.length / 2 + CUT["licon"] / 2
        widen = max(0.0, (0.45 - (last - first)) / 2)
        for name in bars:
            edge, direction = ends[name]
            centre = edge + direction * (EXTEND + BAR / 2)
            core.box("poly", self.gate_x(0) - 0.08 - widen, centre - BAR / 2,
                     self.gate_x(self.fingers - 1) + self.length + 0.08 + widen, centre + BAR / 2)
            for k in range(self.fingers):
                cx = self.gate_x(k) + self.length / 2
                for layer in ("licon", "mcon"):
                    core.box(layer, cx - 0.085, centre - 0.085, cx + 0.085, centre + 0.085)
            core.box("npc", first - 0.1 - widen, centre - 0.185, last + 0.1 + widen, centre + 0.185)
            core.box("li", first - 0.08 - widen, centre - 0.085, last + 0.08 + widen, centre + 0.085)
            met1 = (first - 0.06 - widen, centre - 0.115, last + 0.06 + widen, centre + 0.115)
            core.box("met1", *met1)
            self.bar_met1[name] = met1

        # Contact every strip along its length
        for k in range(self.fingers + 1):
            cx = self.strip_x(k)
            core.cuts("licon", cx - 0.085, yl + 0.06, cx + 0.085, yh - 0.06)
            core.cuts("mcon", cx - 0.085, yl + 0.06, cx + 0.085, yh - 0.06)
            core.box("li", cx - 0.085, yl - 0.02, cx + 0.085, yh + 0.02)
            core.box("met1", cx - 0.13, yl, cx + 0.13, yh)

    def strips(self, parity):
        return [k for k in range(self.fingers + 1) if k % 2 == parity]

    def band(self, which, gap=0.14):
        """Metal-2 band over the inner or outer half of the diffusion."""
        if (which == "inner") == (self.inner < self.outer):
            return self.y_low, self.middle - gap / 2
        return self.middle + gap / 2, self.y_high

    def strap(self, parity, which, gap=0.14):
        """Join the strips of one parity to the metal-2 band of one half."""
        low, high = self.band(which, gap)
        self.core.box("met2", self.x0, low, self.x1, high)
        for k in self.strips(parity):
            cx = self.strip_x(k)
            self.core.cuts("via1", cx - 0.075, max(low, self.y_low) + 0.085, cx + 0.075, min(high, self.y_high) - 0.085)
        return low, high

    def gate_strap(self, side="left", reach=0.5):
        """Vertical metal-1 beside the diffusion joining the gate bars."""
        bars = list(self.bar_met1.values())
        low = min(bar[1] for bar in bars)
        high = max(bar[3] for bar in bars)
        x1, x2 = (self.x0 - reach, self.x0 - reach + 0.35) if side == "left" else (self.x1 + reach - 0.35, self.x1 + reach)
        self.core.box("met1", x1, low, x2, high)
        for bar in bars:
            self.core.box("met1", min(x1, bar[0]), bar[1], max(x2, bar[2]), bar[3])
        return x1, low, x2, high


class Transistor:
    """One X line of the schematic, sizes per finger."""

    def __init__(self, instance, nets):
        self.name = instance["name"]
        self.drain, self.gate, self.source, self.body = (nets.get(net, net) for net in instance["nets"])
        if instance["model"] not in MODELS:
            raise ValueError(f"{self.name}: no drawing for {instance['model']}")
        self.pmos, self.lvt = MODELS[instance["model"]]
        values = instance["values"]
        if float(values.get("m", 1)) != 1:
            raise ValueError(f"{self.name}: m is not drawn, give nf")
        self.fingers = int(values.get("nf", 1))
        self.length = float(values["l"])
        self.width = float(values["w"]) / self.fingers


def read_subcircuits(path):
    """Ports and X lines of each subcircuit in a SPICE file."""
    lines = []
    with open(path) as file:
        for raw in file:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line)
    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = subcircuits[words[1]] = {"ports": words[2:], "instances": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            current["instances"].append({"name": words[0], "nets": nets[:-1], "model": nets[-1], "values": values})
    return subcircuits


def read_pre_driver():
    """Inverter pairs of driver_pre by output net, on the core's net names, and the core nets of its ports."""
    core = read_subcircuits(os.path.join(CELLS, "core.spice"))["sailclock_core"]
    driver = read_subcircuits(os.path.join(CELLS, "driver_pre.spice"))["driver_pre"]
    instance = next((item for item in core["instances"] if item["model"] == "driver_pre"), None)
    if instance is None:
        raise ValueError("sailclock_core has no driver_pre")
    nets = dict(zip(driver["ports"], instance["nets"]))
    pairs = {}
    for item in driver["instances"]:
        device = Transistor(item, nets)
        kind = "p" if device.pmos else "n"
        if kind in pairs.setdefault(device.drain, {}):
            raise ValueError(f"{device.name}: a second {kind}mos on {device.drain}")
        pairs[device.drain][kind] = device

    # Check that every pair is an inverter on the pre-driver's supplies
    for output, pair in pairs.items():
        if set(pair) != {"n", "p"} or pair["n"].gate != pair["p"].gate:
            raise ValueError(f"{output} is not driven by one inverter")
        if {pair["p"].source, pair["p"].body} != {"vdd_pre"} or {pair["n"].source, pair["n"].body} != {"vss"}:
            raise ValueError(f"{output}: the drawing puts its pmos on vdd_pre and its nmos on vss")
    if set(pairs) != set(LEFT_STAGES + RIGHT_STAGES):
        raise ValueError(f"stages {sorted(pairs)} differ from the drawn ones")
    return pairs, set(nets.values()) - {"vdd_pre", "vss"}


class Stage:
    """Inverter of the pre-driver, pmos above the row gap and nmos below, gates strapped on the input side."""

    def __init__(self, core, pair, x0, y_p, y_n, side):
        p, n = pair["p"], pair["n"]
        self.core = core
        self.input, self.output = p.gate, p.drain
        self.p = Device(core, x0, y_p, p.width, p.length, p.fingers, pmos=True, lvt=p.lvt, up=True, bars=("inner",))
        self.n = Device(core, x0, y_n, n.width, n.length, n.fingers, pmos=False, lvt=n.lvt, up=False, bars=("inner",))

        # Strap the two gate bars on the input side
        left = x0 - 0.5 if side == "left" else max(self.p.x1, self.n.x1) + 0.15
        self.strap_left, self.strap_x = left, left + 0.175
        self.bars = [self.n.bar_met1["inner"], self.p.bar_met1["inner"]]
        core.box("met1", left, self.bars[0][1], left + 0.35, self.bars[1][3])
        for bar in self.bars:
            core.box("met1", min(left, bar[0]), bar[1], max(left + 0.35, bar[2]), bar[3])

        # Cover the drains of both devices with one metal-2 sheet
        drains = [(device, k) for device in (self.p, self.n) for k in device.strips(1)]
        centres = [device.strip_x(k) for device, k in drains]
        self.sheet = (min(centres) - 0.13, self.n.y_low, max(centres) + 0.13, self.p.y_high)
        core.box("met2", *self.sheet)
        for device, k in drains:
            cx = device.strip_x(k)
            core.cuts("via1", cx - 0.075, device.y_low + 0.085, cx + 0.075, device.y_high - 0.085)

    @staticmethod
    def width(pair):
        return max(span(pair["p"].fingers, pair["p"].length), span(pair["n"].fingers, pair["n"].length))

    def tie(self, top, bottom):
        """Run the pmos sources up to the well rail and the nmos sources down to the substrate tap."""
        for k in self.p.strips(0):
            cx = self.p.strip_x(k)
            self.core.box("met1", cx - 0.13, self.p.y_high, cx + 0.13, top)
        for k in self.n.strips(0):
            cx = self.n.strip_x(k)
            self.core.box("met1", cx - 0.13, bottom, cx + 0.13, self.n.y_low)

    def feed(self, pad, y):
        """Metal-2 from the drain sheet at height y across to a pad."""
        self.core.box("met2", min(self.sheet[0], pad[0]), y - 0.16, max(self.sheet[2], pad[2]), y + 0.16)

    def join_gates(self, other):
        """Carry this stage's gate bars across to the next stage's strap."""
        for bar, far in zip(self.bars, other.bars):
            self.core.box("met1", min(bar[0], far[0]), bar[1], max(bar[2], far[2]), bar[3])


def grid_via3(core, x, y):
    count = int((UNIT - 0.28 - CUT["via3"]) // VIA3_PITCH) + 1
    start = (UNIT - (count - 1) * VIA3_PITCH - CUT["via3"]) / 2
    for i in range(count):
        for j in range(count):
            cx, cy = x + start + i * VIA3_PITCH, y + start + j * VIA3_PITCH
            core.box("via3", cx, cy, cx + CUT["via3"], cy + CUT["via3"])


def draw_tank(core):
    """Tank units on a metal-3 bottom sheet; their top plates are one metal-4 sheet."""
    span_x = COLUMNS * UNIT_PITCH - (UNIT_PITCH - UNIT)
    span_y = ROWS * UNIT_PITCH - (UNIT_PITCH - UNIT)
    core.box("met3", -1.0, -1.0, span_x + 1.0, span_y + 1.0)
    core.box("met4", 0, 0, span_x, span_y)
    for i in range(COLUMNS):
        for j in range(ROWS):
            x, y = i * UNIT_PITCH, j * UNIT_PITCH
            core.box("capm", x, y, x + UNIT, y + UNIT)
            grid_via3(core, x, y)
    return span_x, span_y


def via2_over(core, x1, y1, x2, y2):
    core.cuts("via2", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085)


def via2_between(core, x1, x2, band, rail):
    """via2 where a metal-2 band lies under a metal-3 rail."""
    low = max(band[0] + 0.085, rail[0] + 0.065)
    high = min(band[1] - 0.085, rail[1] - 0.065)
    core.cuts("via2", x1 + 0.085, low, x2 - 0.085, high)


def tap_strip(core, x1, x2, y, kind):
    """Tap row with its licons, li and metal-1; returns the metal-1 box."""
    core.box("tap", x1, y - 0.205, x2, y + 0.205)
    core.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    core.cuts("licon", x1 + 0.12, y - 0.085, x2 - 0.12, y + 0.085)
    core.cuts("mcon", x1 + 0.12, y - 0.085, x2 - 0.12, y + 0.085)
    core.box("li", x1 + 0.04, y - 0.085, x2 - 0.04, y + 0.085)
    core.box("met1", x1 + 0.06, y - 0.25, x2 - 0.06, y + 0.25)
    return x1 + 0.06, y - 0.25, x2 - 0.06, y + 0.25


def place_row(pairs, origin):
    """Left edge of each part of the device row, from the sizes; returns them and the row's right end."""
    place = {"precharge": origin + PRE_ROUTE}
    x = place["precharge"] + PRE_TAP + 2 * WELL_MARGIN + WELL_GAP
    for name in LEFT_STAGES:
        place[name] = x
        x += Stage.width(pairs[name]) + DEVICE_GAP
    place["last"] = x - DEVICE_GAP + 2 * WELL_MARGIN + WELL_GAP
    place["switch"] = place["last"] + span(PULL_UP[2], PULL_UP[1]) + DEVICE_GAP
    x = place["switch"] + span(SWITCH_P[2], SWITCH_P[1]) + 2 * WELL_MARGIN + WELL_GAP
    for name in RIGHT_STAGES:
        place[name] = x
        x += Stage.width(pairs[name]) + DEVICE_GAP
    return place, x - DEVICE_GAP + 0.5


def main():
    core = Core()
    pairs, ports = read_pre_driver()
    span_x, span_y = draw_tank(core)

    # Size the rows from the tallest devices on each side of the row gap
    bars = EXTEND + BAR
    chain_p = max(pair["p"].width for pair in pairs.values())
    chain_n = max(pair["n"].width for pair in pairs.values())
    above = max(max(PULL_UP[0], SWITCH_P[0], PRECHARGE_P[0]) + bars, chain_p + TRACK + 0.45)
    below = max(max(PULL_DOWN[0], SWITCH_N[0], PRECHARGE_N[0]) + bars, chain_n + TRACK + 0.45)
    y_n = span_y + TAP_RISE + 0.5 + below
    y_p = y_n + ROW_GAP
    middle = (y_p + y_n) / 2
    tap_p_y = y_n - below - 0.5
    tap_n_y = y_p + above + 0.5
    y_rail = tap_n_y + 0.7
    top = y_rail + 0.5
    rows = {"middle": middle, "top": top, "over": y_p + chain_p + TRACK, "under": y_n - chain_n - TRACK}

    # Centre the row over the array
    place, end = place_row(pairs, 0.0)
    place, end = place_row(pairs, (span_x - end) / 2)

    # Last stage, pull-up over pull-down, gates strapped on the left
    x = place["last"]
    mp = Device(core, x, y_p, *PULL_UP, pmos=True, up=True)
    mn = Device(core, x, y_n, *PULL_DOWN, pmos=False, up=False)

    # Switch halves, rising window (nmos) and falling window (pmos), gates strapped on the right
    x = place["switch"]
    tg_p = Device(core, x, y_p, *SWITCH_P, pmos=True, up=True)
    x_n = x + (span(SWITCH_P[2], SWITCH_P[1]) - span(SWITCH_N[2], SWITCH_N[1])) / 2
    tg_n = Device(core, x_n, y_n, *SWITCH_N, pmos=False, lvt=True, up=False)

    # Precharge at the left end, gate bars on the outer ends only
    pre_x = place["precharge"]
    pre_p = Device(core, pre_x, y_p, *PRECHARGE_P, pmos=True, up=True, bars=("outer",))
    pre_n = Device(core, pre_x, y_n, *PRECHARGE_N, pmos=False, lvt=True, up=False, bars=("outer",))

    # Gate straps and their ports
    # The last stage's drain bands join the out sheet, which is wider than 3 um, so its straps stand further off.
    straps = {}
    for device, name, side, reach in ((mp, "up_n", "left", 0.65), (mn, "dn", "left", 0.65),
                                      (tg_p, "win_fb", "right", 0.5), (tg_n, "win_r", "right", 0.5)):
        box = device.gate_strap(side, reach)
        core.label("met1", name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, w=0.2, h=0.2)
        straps[name] = (device, box)

    # Output rail on metal 3 over the drains (odd strips) of the last stage and switch
    out_low = middle - OUT_RAIL / 2
    out_high = middle + OUT_RAIL / 2
    for device, gap in ((mp, WIDE_GAP), (mn, WIDE_GAP), (tg_p, 0.14), (tg_n, 0.14)):
        device.strap(1, "inner", gap)
    core.box("met2", mp.x0, out_low, tg_p.x1, out_high)
    via2_over(core, mp.x0, out_low, tg_p.x1, out_high)
    core.box("met3", mp.x0, out_low, tg_p.x1, out_high)
    core.label("met3", "out", mp.x0 + 0.5, middle, w=0.5, h=0.5)

    # Supply bands, sources of the last stage (even strips)
    vdd_low, vdd_high = mp.strap(0, "outer", WIDE_GAP)
    vss_low, vss_high = mn.strap(0, "outer", WIDE_GAP)

    # Well and substrate taps
    row_left = pre_x - PRE_ROUTE
    tap_n = tap_strip(core, mp.x0, tg_p.x1, tap_n_y, "n")
    tap_p = tap_strip(core, row_left, end, tap_p_y, "p")
    core.box("nwell", mp.x0 - WELL_MARGIN, y_p - 0.7, tg_p.x1 + WELL_MARGIN, tap_n_y + 0.505)
    for box, x1, x2 in ((tap_n, mp.x0, mp.x1), (tap_p, mn.x0, mn.x1)):
        core.box("met2", x1, box[1], x2, box[3])
        core.cuts("via1", x1 + 0.2, box[1] + 0.085, x2 - 0.2, box[3] - 0.085)
        core.cuts("via2", x1 + 0.1, box[1] + 0.085, x2 - 0.1, box[3] - 0.085)

    # Supply rails on metal 3
    # vdd: over the pull-up's sources and the well tap, for a peak of 27 mA at ff_100C_1v98
    # It stays OUT_CLEAR off the out rail, because the capacitance between the two is charged every cycle.
    vdd_rail = (out_high + OUT_CLEAR, tap_n[3] + 0.1)
    core.box("met3", mp.x0, vdd_rail[0], mp.x1, vdd_rail[1])
    via2_between(core, mp.x0, mp.x1, (vdd_low, vdd_high), vdd_rail)
    core.label("met3", "vdd", mp.x0 + 0.5, tap_n_y, w=0.5, h=0.4)
    # vss: for a peak of 20 mA at ff_100C_1v98, joined to the array's bottom-plate sheet
    vss_rail = (span_y, out_low - M3_GAP)
    core.box("met3", mn.x0 - 1.0, vss_rail[0], mn.x1, vss_rail[1])
    via2_between(core, mn.x0, mn.x1, (vss_low, vss_high), vss_rail)
    core.label("met3", "vss", mn.x0 - 0.5, tap_p_y, w=0.5, h=0.4)

    # Tank side of the switch halves (even strips) up to the tank bus on metal 4
    for device in (tg_p, tg_n):
        low, high = device.strap(0, "outer")
        patch_low = max(low, out_high + M3_GAP) if device.up else low
        patch_high = high if device.up else min(high, out_low - M3_GAP)
        core.box("met3", device.x0 - 0.1, patch_low, device.x1 + 0.1, patch_high)
        via2_over(core, device.x0, patch_low, device.x1, patch_high)
        core.cuts("via3", device.x0, patch_low + 0.09, device.x1, patch_high - 0.09)

    # Tank bus, straight down from the switch to the units' sheet
    bus_middle = (tg_p.x0 + tg_p.x1) / 2
    core.box("met4", bus_middle - TANK_BUS / 2, span_y - 1.0, bus_middle + TANK_BUS / 2, tg_p.y_high + 0.1)
    core.label("met4", "tank", bus_middle, tg_p.y_high - 0.5, w=0.6, h=0.6)

    draw_precharge(core, pre_p, pre_n, tap_n_y, mp.x0 + 0.5, middle, top, span_y)

    # Pre-driver stages, the left ones strapped on the left and driving right, the right ones mirrored
    left = [Stage(core, pairs[name], place[name], y_p, y_n, "left") for name in LEFT_STAGES]
    right = [Stage(core, pairs[name], place[name], y_p, y_n, "right") for name in RIGHT_STAGES]
    for stage in left + right:
        stage.tie(y_rail, tap_p_y)

    # Wells of the pre-driver, tied to vdd_pre along the top edge
    for group in (left, right):
        x1 = min(stage.p.x0 for stage in group) - WELL_MARGIN
        x2 = max(stage.p.x1 for stage in group) + WELL_MARGIN
        core.box("nwell", x1, y_p - 0.7, x2, top)
        tap_strip(core, x1 + WELL_MARGIN, x2 - WELL_MARGIN, y_rail, "n")
    rail_left = min(stage.p.x0 for stage in left) - WELL_MARGIN
    rail_right = max(stage.p.x1 for stage in right) + WELL_MARGIN
    core.box("met1", rail_left, y_rail - 0.25, rail_right, top)
    core.label("met1", "vdd_pre", rail_left + 0.3, top - 0.2)

    # Wire the stages in the order the signal flows, toward the device they drive
    pins = ports - set(straps)
    for flow in (left, right[::-1]):
        wire_chain(core, flow, straps, pins, rows)

    core.save(OUT)
    box = core.cell.bbox()
    width, height = box.width() / 1000, box.height() / 1000
    print(f"layout: wrote {OUT}, {width:.1f} x {height:.1f} um, {width * height:.0f} um2")


class Tracks:
    """Metal-2 tracks above the pre-driver's pmos and below its nmos, with the spans taken on each."""

    def __init__(self, over, under):
        self.y = {"over": over, "under": under}
        self.taken = {"over": [], "under": []}

    def take(self, name, x1, x2, net):
        for left, right, other in self.taken[name]:
            if other != net and x1 < right + 0.14 and left < x2 + 0.14:
                raise ValueError(f"{net} and {other} cross on the track {name} the stages")
        self.taken[name].append((x1, x2, net))

    def run(self, core, name, stage, pad):
        """Take a stage's output along one track to a pad."""
        y = self.y[name]
        sheet = stage.sheet
        if name == "under":
            core.box("met2", sheet[0], y - 0.16, sheet[2], sheet[1])
        else:
            core.box("met2", sheet[0], sheet[3], sheet[2], y + 0.16)
        stage.feed(pad, y)
        self.take(name, min(sheet[0], pad[0]), max(sheet[2], pad[2]), stage.output)


def wire_chain(core, flow, straps, pins, rows):
    """Inputs, links and outputs of one group of stages, listed from its outer end."""
    middle, top = rows["middle"], rows["top"]
    tracks = Tracks(rows["over"], rows["under"])
    for k, stage in enumerate(flow):
        before = flow[k - 1] if k else None
        drivers = {other.output: other for other in flow[:k]}

        # Bring the input from the stage before, along its gate bars, under the stages between, or down from the top edge
        if before and stage.input == before.output:
            before.feed(core.pad(stage.strap_x, middle), middle)
        elif before and stage.input == before.input:
            before.join_gates(stage)
        elif stage.input in drivers:
            y = tracks.y["under"]
            core.box("met1", stage.strap_left, y - 0.2, stage.strap_left + 0.35, stage.bars[0][3])
            tracks.run(core, "under", drivers[stage.input], core.pad(stage.strap_x, y))
        elif stage.input in pins:
            core.pad(stage.strap_x, middle)
            core.box("met2", stage.strap_x - 0.15, middle, stage.strap_x + 0.15, top)
            tracks.take("over", stage.strap_x - 0.15, stage.strap_x + 0.15, stage.input)
            core.label("met2", stage.input, stage.strap_x, top - 0.15)
        else:
            raise ValueError(f"stage {stage.output}: nothing drawn drives its input {stage.input}")

        # Send the output up to the top edge, and to the gate strap of the device it drives
        if stage.output in pins:
            x = (stage.sheet[0] + stage.sheet[2]) / 2
            core.box("met2", x - 0.15, stage.p.y_high - 0.1, x + 0.15, top)
            tracks.take("over", x - 0.15, x + 0.15, stage.output)
            core.label("met2", stage.output, x, top - 0.15)
        if stage.output in straps:
            device, strap = straps[stage.output]
            x = (strap[0] + strap[2]) / 2
            if k == len(flow) - 1:
                width = stage.p.width if device.pmos else stage.n.width
                y = device.inner + (1 if device.up else -1) * min(width, device.width) / 2
                stage.feed(core.pad(x, y), y)
            else:
                name = "over" if device.pmos else "under"
                y = tracks.y[name]
                core.box("met1", strap[0], min(strap[1], y - 0.2), strap[2], max(strap[3], y + 0.2))
                tracks.run(core, name, stage, core.pad(x, y))
        elif stage.output not in pins and all(later.input != stage.output for later in flow[k + 1:]):
            raise ValueError(f"stage {stage.output} drives nothing that is drawn")


def draw_precharge(core, pre_p, pre_n, tap_n_y, vdd_x, middle, top, span_y):
    """Precharge switch: vmid on the left strip, tank on the right one, gates up to the top edge."""
    x = pre_p.x0

    # Run both strips across the gap between the rows
    for k in (0, 1):
        cx = pre_p.strip_x(k)
        core.box("met1", cx - 0.13, pre_n.y_high - 0.1, cx + 0.13, pre_p.y_low + 0.1)
    vmid_x = pre_p.strip_x(0)
    core.box("met1", x - PRE_ROUTE, middle - 0.13, vmid_x + 0.13, middle + 0.13)
    core.label("met1", "vmid", x - PRE_ROUTE + 0.3, middle, w=0.3, h=0.2)

    # Stack the tank strip up to its own metal-4 drop onto the units' sheet
    tank_x = pre_p.strip_x(1)
    core.box("met2", tank_x - 0.13, middle - 0.45, tank_x + 0.2, middle + 0.45)
    core.cuts("via1", tank_x - 0.075, middle - 0.36, tank_x + 0.075, middle + 0.36)
    core.box("met3", tank_x - 0.15, middle - 0.45, tank_x + 0.25, middle + 0.45)
    core.cuts("via2", tank_x - 0.05, middle - 0.36, tank_x + 0.15, middle + 0.36)
    core.cuts("via3", tank_x - 0.05, middle - 0.36, tank_x + 0.15, middle + 0.36)
    core.box("met4", tank_x - 0.2, span_y - 1.0, tank_x + 0.9, middle + 0.45)

    # Take pre_b straight up and pre around the left side
    for device, name in ((pre_p, "pre_b"), (pre_n, "pre")):
        bar = device.bar_met1["outer"]
        cx, cy = (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2
        core.box("met1", cx - 0.16, cy - 0.13, cx + 0.16, cy + 0.13)
        pad = core.pad(cx, cy)
        route = cx if device.pmos else x - 0.9
        core.box("met2", min(pad[0], route - 0.15), pad[1], max(pad[2], route + 0.15), pad[3])
        core.box("met2", route - 0.15, cy, route + 0.15, top)
        core.label("met2", name, route, top - 0.15)

    # Tie the pmos well to vdd through its own tap and metal 3
    tap = tap_strip(core, x, x + PRE_TAP, tap_n_y, "n")
    core.box("nwell", x - WELL_MARGIN, pre_p.y_low - 0.7, x + PRE_TAP + WELL_MARGIN, tap_n_y + 0.505)
    stack = (x + PRE_TAP - 0.7, tap[1], tap[2], tap[3])
    core.box("met2", *stack)
    core.cuts("via1", stack[0] + 0.085, stack[1] + 0.085, stack[2] - 0.085, stack[3] - 0.085)
    via2_over(core, *stack)
    core.box("met3", stack[0] - 0.05, tap_n_y - 0.35, vdd_x, tap_n_y + 0.35)


if __name__ == "__main__":
    main()
