"""Drawn core of sailclock"""

import os
import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "sailclock_core.gds")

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

# Tank array
UNIT = 22.2          # capm side, 1.0 pF
UNIT_PITCH = 23.4    # 1.2 um between units, above the 0.84 capm spacing
COLUMNS, ROWS = 7, 6 # 5 x 4 tank units inside a ring of dummies
VIA3_PITCH = 1.2


def snap(value):
    """Round down to the 5 nm grid, so that a cut keeps its exact size."""
    return int(value * 200 + 1e-6) / 200


def dbu(value):
    return int(round(value * 200)) * 5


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
        self.x1 = x0 + fingers * length + (fingers + 1) * SD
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

    def band(self, which):
        """Metal-2 band over the inner or outer half of the diffusion."""
        if (which == "inner") == (self.inner < self.outer):
            return self.y_low, self.middle - 0.07
        return self.middle + 0.07, self.y_high

    def strap(self, parity, which):
        """Join the strips of one parity to the metal-2 band of one half."""
        low, high = self.band(which)
        self.core.box("met2", self.x0, low, self.x1, high)
        for k in self.strips(parity):
            cx = self.strip_x(k)
            self.core.cuts("via1", cx - 0.075, max(low, self.y_low) + 0.085, cx + 0.075, min(high, self.y_high) - 0.085)
        return low, high

    def gate_strap(self, side_x):
        """Vertical metal-1 on the left joining the gate bars."""
        bars = list(self.bar_met1.values())
        low = min(bar[1] for bar in bars)
        high = max(bar[3] for bar in bars)
        self.core.box("met1", side_x, low, self.x0 - 0.15, high)
        for bar in bars:
            self.core.box("met1", side_x, bar[1], bar[2], bar[3])
        return side_x, low, self.x0 - 0.15, high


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


def draw_tank(core):
    """Tank units and their ring of dummies; the top plates of the units are one metal-4 sheet."""
    span_x = COLUMNS * UNIT_PITCH - (UNIT_PITCH - UNIT)
    span_y = ROWS * UNIT_PITCH - (UNIT_PITCH - UNIT)
    bus_column = COLUMNS // 2

    # Draw the bottom plates as one metal-3 sheet on vss
    core.box("met3", -1.0, -1.0, span_x + 1.0, span_y + 1.0)

    for i in range(COLUMNS):
        for j in range(ROWS):
            x, y = i * UNIT_PITCH, j * UNIT_PITCH
            core.box("capm", x, y, x + UNIT, y + UNIT)
            if 0 < i < COLUMNS - 1 and 0 < j < ROWS - 1:
                grid_via3(core, x, y)
                continue

            # Tie each dummy's top plate to the bottom sheet outside the array
            # The dummy under the tank bus keeps metal 4 on its left edge only, so that the bus can cross it.
            if i == bus_column and j == ROWS - 1:
                core.box("met4", x, y, x + 2.0, y + UNIT)
                core.cuts("via3", x + 0.14, y + 0.14, x + 2.0 - 0.14, y + UNIT - 0.14)
                sides = ["left"]
            else:
                core.box("met4", x, y, x + UNIT, y + UNIT)
                grid_via3(core, x, y)
                sides = [name for name, edge in (("left", i == 0), ("right", i == COLUMNS - 1),
                                                 ("bottom", j == 0), ("top", j == ROWS - 1)) if edge]
            for side in sides:
                pad, cut = dummy_tie(side, x, y)
                core.box("met4", *pad)
                core.cuts("via3", *cut)

    # Strap the units' top plates
    core.box("met4", UNIT_PITCH, UNIT_PITCH, (COLUMNS - 1) * UNIT_PITCH - (UNIT_PITCH - UNIT),
             (ROWS - 1) * UNIT_PITCH - (UNIT_PITCH - UNIT))
    return span_x, span_y


def dummy_tie(side, x, y):
    """Metal-4 pad beside a unit, and the room for its via3 down to the sheet, 0.28 um clear of the capm."""
    left, bottom, right, top = x, y, x + UNIT, y + UNIT
    if side == "left":
        return (left - 0.7, bottom, left, top), (left - 0.6, bottom + 0.14, left - 0.28, top - 0.14)
    if side == "right":
        return (right, bottom, right + 0.7, top), (right + 0.28, bottom + 0.14, right + 0.6, top - 0.14)
    if side == "bottom":
        return (left, bottom - 0.7, right, bottom), (left + 0.14, bottom - 0.6, right - 0.14, bottom - 0.28)
    return (left, top, right, top + 0.7), (left + 0.14, top + 0.28, right - 0.14, top + 0.6)


def grid_via3(core, x, y):
    count = int((UNIT - 0.28 - CUT["via3"]) // VIA3_PITCH) + 1
    start = (UNIT - (count - 1) * VIA3_PITCH - CUT["via3"]) / 2
    for i in range(count):
        for j in range(count):
            cx, cy = x + start + i * VIA3_PITCH, y + start + j * VIA3_PITCH
            core.box("via3", cx, cy, cx + CUT["via3"], cy + CUT["via3"])


def main():
    core = Core()
    span_x, span_y = draw_tank(core)

    # Place the switch column above the middle column of the array
    # The rows sit 8.3 um above the array, so that their metal 3 keeps 1.34 um from every capm.
    tg_x = (COLUMNS // 2) * UNIT_PITCH + UNIT / 2 - 1.5
    y_n = span_y + 8.3
    y_p = y_n + ROW_GAP

    # Switch halves, rising window (nmos) and falling window (pmos)
    tg_p = Device(core, tg_x, y_p, 3.67, 0.16, 6, pmos=True, up=True)  # 22 um in 6 fingers
    tg_n = Device(core, tg_x + (tg_p.x1 - tg_x - 1.61) / 2, y_n, 13 / 3, 0.15, 3,
                  pmos=False, lvt=True, up=False)  # 13 um in 3 fingers, centred under the pmos

    # Last stage left of the switch, pull-up over pull-down
    mp_x = tg_x - DEVICE_GAP - (30 * 0.16 + 31 * SD)
    mp = Device(core, mp_x, y_p, 5.2, 0.16, 30, pmos=True, up=True)  # 156 um in 30 fingers
    mn_x = tg_n.x0 - DEVICE_GAP - (10 * 0.15 + 11 * SD)
    mn = Device(core, mn_x, y_n, 4.7, 0.15, 10, pmos=False, up=False)  # 47 um in 10 fingers

    # Precharge right of the switch, gate bars on the outer ends only
    pre_x = max(tg_p.x1, tg_n.x1) + DEVICE_GAP
    pre_p = Device(core, pre_x, y_p, 1.0, 0.15, 1, pmos=True, up=True, bars=("outer",))
    pre_n = Device(core, pre_x, y_n, 2.0, 0.15, 1, pmos=False, lvt=True, up=False, bars=("outer",))

    left = mp.x0 - 1.0
    right = pre_p.x1 + 1.2

    # Gate straps and their ports
    for device, name in ((mp, "up_n"), (mn, "dn"), (tg_p, "win_fb"), (tg_n, "win_r")):
        box = device.gate_strap(device.x0 - 0.5)
        core.label("met1", name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, w=0.2, h=0.2)
    for device, name in ((pre_p, "pre_b"), (pre_n, "pre")):
        bar = device.bar_met1["outer"]
        core.label("met1", name, (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2, w=0.2, h=0.15)

    # Output rail on metal 3 over the drains (odd strips) of the last stage and switch
    # 5.8 um wide for a peak of 23 mA at ff_100C_1v98 (core bench, extracted)
    out_low = mn.inner - 1.95
    out_high = mp.inner + 2.45
    for device in (mp, mn, tg_p, tg_n):
        band = device.strap(1, "inner")
        via2_between(core, device.x0, device.x1, band, (out_low, out_high))
    core.box("met2", mp.x1, mp.inner, tg_p.x0, tg_p.band("inner")[1])
    core.box("met2", mn.x1, tg_n.band("inner")[0], tg_n.x0, mn.inner)
    core.box("met3", left, out_low, tg_p.x1, out_high)
    core.label("met3", "out", left + 0.5, (out_low + out_high) / 2, w=0.5, h=0.5)

    # Supply bands, sources of the last stage (even strips)
    vdd_low, vdd_high = mp.strap(0, "outer")
    vss_low, vss_high = mn.strap(0, "outer")

    # Well and substrate taps
    tap_n_y = mp.outer + EXTEND + BAR + 0.5
    tap_p_y = mn.outer - EXTEND - BAR - 0.5
    tap_n = tap_strip(core, mp.x0, pre_p.x1, tap_n_y, "n")
    tap_p = tap_strip(core, mn.x0, pre_n.x1, tap_p_y, "p")
    core.box("nwell", left, y_p - 0.7, right, tap_n_y + 0.205 + 0.3)
    for box, x1, x2 in ((tap_n, mp.x0, mp.x1), (tap_p, mn.x0, mn.x1)):
        core.box("met2", x1, box[1], x2, box[3])
        core.cuts("via1", x1 + 0.2, box[1] + 0.085, x2 - 0.2, box[3] - 0.085)
        core.cuts("via2", x1 + 0.1, box[1] + 0.085, x2 - 0.1, box[3] - 0.085)

    # Supply rails on metal 3
    # vdd: 3.7 um wide over the pull-up's sources and the well tap, for a peak of 27 mA at ff_100C_1v98
    vdd_rail = (out_high + M3_GAP, tap_n[3] + 0.1)
    core.box("met3", left, vdd_rail[0], mp.x1, vdd_rail[1])
    via2_between(core, mp.x0, mp.x1, (vdd_low, vdd_high), vdd_rail)
    core.label("met3", "vdd", left + 0.5, tap_n_y, w=0.5, h=0.4)
    # vss: 5.7 um wide, for a peak of 20 mA at ff_100C_1v98, joined to the array's bottom-plate sheet
    vss_rail = (span_y, out_low - M3_GAP)
    core.box("met3", mn.x0 - 1.0, vss_rail[0], mn.x1, vss_rail[1])
    via2_between(core, mn.x0, mn.x1, (vss_low, vss_high), vss_rail)
    core.label("met3", "vss", mn.x0 - 0.5, tap_p_y, w=0.5, h=0.4)

    # Tank side of the switch halves (even strips) up to the tank bus on metal 4
    bus_left = tg_p.x0 - 0.6
    bus_right = pre_p.x1 + 0.8
    for device in (tg_p, tg_n):
        low, high = device.strap(0, "outer")
        patch_low = max(low, out_high + M3_GAP) if device.up else low
        patch_high = high if device.up else min(high, out_low - M3_GAP)
        core.box("met3", device.x0 - 0.1, patch_low, device.x1 + 0.1, patch_high)
        via2_over(core, device.x0, patch_low, device.x1, patch_high)
        core.cuts("via3", device.x0, patch_low + 0.09, device.x1, patch_high - 0.09)

    # Precharge strips run across the gap between the rows
    for k in (0, 1):
        cx = pre_p.strip_x(k)
        core.box("met1", cx - 0.13, pre_n.y_high - 0.1, cx + 0.13, pre_p.y_low + 0.1)
    tank_x = pre_p.strip_x(0)
    middle = (y_p + y_n) / 2
    core.box("met2", tank_x - 0.2, middle - 0.45, tank_x + 0.13, middle + 0.45)
    core.cuts("via1", tank_x - 0.075, middle - 0.36, tank_x + 0.075, middle + 0.36)
    core.box("met3", tank_x - 0.25, middle - 0.45, tank_x + 0.15, middle + 0.45)
    core.cuts("via2", tank_x - 0.15, middle - 0.36, tank_x + 0.05, middle + 0.36)
    core.cuts("via3", tank_x - 0.15, middle - 0.36, tank_x + 0.05, middle + 0.36)
    vmid_x = pre_p.strip_x(1)
    core.box("met1", vmid_x - 0.13, middle - 0.13, right, middle + 0.13)
    core.label("met1", "vmid", right - 0.3, middle, w=0.3, h=0.2)

    # Tank bus, straight down from the switch to the units' sheet
    # 5.9 um of metal 4, for a peak of 5 mA at ff_100C_1v98
    core.box("met4", bus_left, (ROWS - 1) * UNIT_PITCH - (UNIT_PITCH - UNIT), bus_right, tg_p.y_high + 0.1)
    core.label("met4", "tank", (bus_left + bus_right) / 2, tg_p.y_high - 0.5, w=0.6, h=0.6)

    core.save(OUT)
    box = core.cell.bbox()
    print(f"layout: wrote {OUT}, {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")


if __name__ == "__main__":
    main()
