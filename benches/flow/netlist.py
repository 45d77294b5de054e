"""sailclock_cal gate-level netlist for ngspice."""
import re
import shutil
import time
from pathlib import Path

from . import flow

RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
# ngspice folds case and takes 0 and gnd as ground
RESERVED = {"0", "gnd", "vdd", "vss"}
KIT = "sky130_fd_sc_hd__"

CODE_BITS = 4


def rtl_defaults():
    """The search's SETTLE and RECOVER defaults, as rtl/sailclock_cal.sv declares them."""
    source = (Path(__file__).resolve().parents[2] / "rtl/sailclock_cal.sv").read_text()
    found = {name: int(value) for name, value in re.findall(r"parameter int (SETTLE|RECOVER)\s*=\s*(\d+)", source)}
    if sorted(found) != ["RECOVER", "SETTLE"]:
        raise RuntimeError("rtl/sailclock_cal.sv: SETTLE and RECOVER defaults not found")
    return found


# Width of the wait counter, $clog2 of the longer wait as the RTL takes it, at least one bit
COUNT_BITS = max(1, (max(rtl_defaults().values()) - 1).bit_length())

# Registers as the stock synthesis names them
REGISTERS = {
    "bit_index[0]": ("bit_index[0]$_DFFE_PN1P_", "dfstp_1"),
    "bit_index[1]": ("bit_index[1]$_DFFE_PN1P_", "dfstp_1"),
    "code[0]": ("code[0]$_DFFE_PN0P_", "dfrtp_1"),
    "code[1]": ("code[1]$_DFFE_PN0P_", "dfrtp_1"),
    "code[2]": ("code[2]$_DFFE_PN0P_", "dfrtp_1"),
    "code[3]": ("code[3]$_DFFE_PN1P_", "dfstp_1"),
    **{f"count[{bit}]": (f"count[{bit}]$_DFFE_PN0P_", "dfrtp_1") for bit in range(COUNT_BITS)},
    "done": ("done$_DFFE_PN0P_", "dfrtp_1"),
    "pd_meta": ("pd_meta$_DFFSR_PPP_", "dfbbp_1"),
    "pd_sync": ("pd_sync$_DFFSR_PPP_", "dfbbp_1"),
    "recovering": ("recovering$_DFFE_PN0P_", "dfrtp_1"),
    "request": ("request$_DFF_PN0_", "dfrtp_1"),
    "settling": ("settling$_DFFE_PN0P_", "dfrtp_1"),
    "start_prev": ("start_prev$_DFF_PN0_", "dfrtp_1"),
    "strobe": ("strobe$_DFFE_PN0P_", "dfrtp_1"),
    **{f"trial[{bit}]": (f"trial[{bit}]$_DFFE_PN0P_", "dfrtp_1") for bit in range(CODE_BITS)},
    "wake_pending": ("wake_pending$_DFF_PN0_", "dfrtp_1"),
}
# Clock gates and whether each starts open: the search's gate is closed after a
# search, and the gate of the free-running registers is open while pd is low
CLOCK_GATES = {"clock_gate": ("dlclkp_1", False), "watch_gate": ("dlclkp_1", True)}

# Storage nodes of the kit cells, True where the node follows the stored bit
# Master nodes are included because the register's D equals its Q once the
# search has finished, and a master latched by a high clock at the start of
# the transient is otherwise left to the operating point.
STORAGE = {
    "dfrtp_1": {"a_1108_47#": True, "a_1283_21#": False, "a_761_289#": True, "a_543_47#": False},
    "dfstp_1": {"a_1032_413#": True, "a_1182_261#": False, "a_652_21#": True, "a_476_47#": False},
    "dfbbp_1": {"a_1429_21#": True, "a_1255_47#": False, "a_648_21#": True, "a_474_413#": False},
    "dlclkp_1": {"a_642_307#": True, "a_476_413#": False},
}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;:.=#])
""", re.VERBOSE | re.DOTALL)

DIRECTIONS = ("input", "output", "inout")
UNSUPPORTED = {"reg", "supply0", "supply1", "parameter", "localparam", "defparam", "always", "initial",
               "generate", "function", "task", "specify", "primitive", "tri0", "tri1", "wand", "wor"}


class NetlistError(Exception):
    pass


def log(text):
    print(f"netlist: {text}", flush=True)


# Run the stock synthesis

def synthesise(folder):
    work = Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)
    # Clear an earlier run, which make would otherwise take as up to date
    for stale in flow.folders(work).values():
        if stale.exists():
            shutil.rmtree(stale)
    make_log = work / "make.log"
    make_log.unlink(missing_ok=True)

    log(f"synthesis in {work}")
    begin = time.monotonic()
    try:
        flow.make(work, "synth", make_log)
    except flow.FlowError as error:
        raise NetlistError(str(error)) from None
    log(f"synthesis took {time.monotonic() - begin:.1f} s")
    verilog = flow.folders(work)["results"] / "1_2_yosys.v"
    if not verilog.is_file():
        raise NetlistError(f"synthesis wrote no {verilog}")
    return verilog


# Read the Verilog

def tokens(text):
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"unexpected {text[position]!r} on line {line}")
        position = match.end()
        kind = match.lastgroup
        if kind in ("space", "comment", "attribute"):
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        found.append((kind, value))
    return found


class Reader:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.position = 0

    def peek(self, ahead=0):
        index = self.position + ahead
        return self.tokens[index] if index < len(self.tokens) else ("end", "")

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("netlist ends early")
        if value is not None and token[1] != value:
            raise NetlistError(f"expected {value!r}, found {token[1]!r}")
        if kind is not None and token[0] != kind:
            raise NetlistError(f"expected a {kind}, found {token[1]!r}")
        self.position += 1
        return token[1]

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.position += 1
            return True
        return False


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.declared = set()
        self.assigns = []
        self.cells = []

    def bits(self, name):
        if name not in self.declared:
            raise NetlistError(f"{name} is not declared in {self.name}")
        if name not in self.ranges:
            return [(name, None)]
        msb, lsb = self.ranges[name]
        step = -1 if msb >= lsb else 1
        return [(name, index) for index in range(msb, lsb + step, step)]

    def select(self, name, high, low):
        if name not in self.declared:
            raise NetlistError(f"{name} is not declared in {self.name}")
        if name not in self.ranges:
            raise NetlistError(f"bit select on scalar {name}")
        msb, lsb = self.ranges[name]
        for index in (high, low):
            if not min(msb, lsb) <= index <= max(msb, lsb):
                raise NetlistError(f"{name}[{index}] is outside [{msb}:{lsb}]")
        step = -1 if high >= low else 1
        return [(name, index) for index in range(high, low + step, step)]


def constant_bits(text):
    match = re.fullmatch(r"(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_?]+)", text)
    if not match or not match.group(1):
        raise NetlistError(f"unsized constant {text}")
    width = int(match.group(1))
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()]
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"constant {text} has x or z bits")
    try:
        value = int(digits, base)
    except ValueError:
        raise NetlistError(f"bad constant {text}") from None
    if value >= 1 << width:
        raise NetlistError(f"constant {text} is wider than {width} bits")
    return [("const", value >> bit & 1) for bit in range(width - 1, -1, -1)]


def read_range(reader):
    reader.take("[")
    msb = int(reader.take(kind="number"))
    reader.take(":")
    lsb = int(reader.take(kind="number"))
    reader.take("]")
    return msb, lsb


def read_expression(reader, module):
    kind, value = reader.peek()
    if reader.accept("{"):
        bits = read_expression(reader, module)
        while reader.accept(","):
            bits += read_expression(reader, module)
        reader.take("}")
        return bits
    if kind == "constant":
        reader.take()
        return constant_bits(value)
    if kind != "name":
        raise NetlistError(f"unexpected {value!r} in an expression")
    reader.take()
    if not reader.accept("["):
        return module.bits(value)
    high = int(reader.take(kind="number"))
    low = high
    if reader.accept(":"):
        low = int(reader.take(kind="number"))
    reader.take("]")
    return module.select(value, high, low)


def read_declaration(reader, module, keyword):
    if reader.peek()[1] in ("wire", "logic"):
        reader.take()
    if reader.peek()[1] == "signed":
        reader.take()
    span = read_range(reader) if reader.peek()[1] == "[" else None
    names = [reader.take(kind="name")]
    while reader.peek()[1] == "," and reader.peek(1)[0] == "name" and reader.peek(1)[1] not in DIRECTIONS:
        reader.take(",")
        names.append(reader.take(kind="name"))
    for name in names:
        if span is not None:
            if module.ranges.get(name, span) != span:
                raise NetlistError(f"{name} is declared with two ranges")
            module.ranges[name] = span
        module.declared.add(name)
        if keyword in DIRECTIONS:
            module.directions[name] = keyword
    return names


def read_header(reader, module):
    reader.take("(")
    if reader.accept(")"):
        return
    while True:
        if reader.peek()[1] in DIRECTIONS:
            keyword = reader.take()
            module.ports += read_declaration(reader, module, keyword)
        else:
            module.ports.append(reader.take(kind="name"))
        if reader.accept(")"):
            return
        reader.take(",")


def read_cell(reader, module, cell):
    if reader.peek()[1] == "#":
        raise NetlistError(f"cell {cell} has parameters")
    instance = reader.take(kind="name")
    reader.take("(")
    pins = {}
    if not reader.accept(")"):
        while True:
            if not reader.accept("."):
                raise NetlistError(f"{instance} is connected by position")
            pin = reader.take(kind="name")
            reader.take("(")
            if pin in pins:
                raise NetlistError(f"pin {pin} of {instance} is connected twice")
            if reader.accept(")"):
                pins[pin] = None
            else:
                bits = read_expression(reader, module)
                reader.take(")")
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {instance} takes {len(bits)} bits")
                pins[pin] = bits[0]
            if reader.accept(")"):
                break
            reader.take(",")
    reader.take(";")
    module.cells.append((cell, instance, pins))


def read_verilog(text):
    reader = Reader(text)
    modules = []
    while reader.peek()[0] != "end":
        reader.take("module")
        module = Module(reader.take(kind="name"))
        read_header(reader, module)
        reader.take(";")
        while True:
            kind, word = reader.peek()
            if kind != "name":
                raise NetlistError(f"unexpected {word!r} in {module.name}")
            if word == "endmodule":
                reader.take()
                break
            if word in UNSUPPORTED:
                raise NetlistError(f"{word} is not a gate-level construct")
            if word in DIRECTIONS or word in ("wire", "tri"):
                reader.take()
                read_declaration(reader, module, word)
                reader.take(";")
            elif word == "assign":
                reader.take()
                while True:
                    target = read_expression(reader, module)
                    reader.take("=")
                    source = read_expression(reader, module)
                    if len(target) != len(source):
                        raise NetlistError(f"assign of {len(source)} bits to {len(target)}")
                    module.assigns += zip(target, source)
                    if not reader.accept(","):
                        break
                reader.take(";")
            else:
                reader.take()
                read_cell(reader, module, word)
        modules.append(module)
    if len(modules) != 1:
        raise NetlistError(f"expected one flat module, found {len(modules)}")
    module = modules[0]
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")
    return module


# Read the kit cells

def kit_pins(kit_spice):
    cells = {}
    lines = Path(kit_spice).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"no subcircuits in {kit_spice}")
    return cells


def kit_outputs(kit_verilog):
    path = Path(kit_verilog)
    if not path.is_file():
        raise NetlistError(f"no kit Verilog {path} for the pin directions")
    outputs = {}
    for match in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", path.read_text(), re.DOTALL):
        names = re.findall(r"\boutput\s+(?:wire\s+|reg\s+)?(\w+)", match.group(2))
        outputs.setdefault(match.group(1), set()).update(names)
    return outputs


# Write the SPICE

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def bit_name(bit):
    name, index = bit
    return spice_name(name) if index is None else f"{spice_name(name)}{index}"


class Nodes:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def default_kit_verilog(kit_spice):
    path = Path(kit_spice)
    return path.parents[1] / "verilog" / f"{path.stem}.v"


def to_spice(verilog_path, spice_path, kit_spice, kit_verilog=None):
    module = read_verilog(Path(verilog_path).read_text())
    cells = kit_pins(kit_spice)
    outputs = None

    # Order the ports, vectors from bit 0
    port_bits = []
    for port in module.ports:
        port_bits += sorted(module.bits(port), key=lambda bit: -1 if bit[1] is None else bit[1])

    # Join nets by assigns, constants to the rails
    nodes = Nodes()
    for target, source in module.assigns:
        if target[0] == "const":
            raise NetlistError("assign to a constant")
        if source[0] == "const":
            source = ("rail", "vdd" if source[1] else "vss")
        nodes.join(target, source)

    # Check the names as ngspice folds them
    taken = {}
    for bit in sorted(module_bits(module), key=str):
        label = bit_name(bit)
        if label.lower() in RESERVED or label[0].isdigit():
            raise NetlistError(f"net {bit_text(bit)} clashes with a rail or ground")
        other = taken.setdefault(label.lower(), bit)
        if other != bit:
            raise NetlistError(f"nets {bit_text(other)} and {bit_text(bit)} are both {label} in SPICE")

    # Name each node, rails first, then ports
    members = {}
    for bit in module_bits(module) | {("rail", "vdd"), ("rail", "vss")}:
        members.setdefault(nodes.find(bit), []).append(bit)
    labels = {}
    ties = []
    order = {bit: place for place, bit in enumerate(port_bits)}
    for group in members.values():
        rails = sorted(bit[1] for bit in group if bit[0] == "rail")
        ports = sorted((bit for bit in group if bit in order), key=order.get)
        if len(rails) > 1:
            raise NetlistError("vdd and vss are joined by assigns")
        if rails:
            label = rails[0]
        elif ports:
            label = bit_name(ports[0])
        else:
            label = bit_name(min(group, key=lambda bit: (bit[0].startswith("_"), str(bit))))
        for bit in group:
            labels[bit] = label
        # Ports on one node are kept apart in the subcircuit by 0 V sources
        ties += [(bit_name(port), label) for port in ports if bit_name(port) != label]

    # Write one line per cell
    # Tap, fill and decap cells are kept like any other. Each has a kit
    # subcircuit, and a decap's devices load the supply.
    lines = []
    instances = {}
    for cell, instance, pins in module.cells:
        if cell not in cells:
            raise NetlistError(f"unknown cell {cell} ({instance})")
        name = "X" + spice_name(instance)
        other = instances.setdefault(name.lower(), instance)
        if other != instance:
            raise NetlistError(f"instances {other} and {instance} are both {name} in SPICE")
        extra = set(pins) - set(cells[cell])
        if extra:
            raise NetlistError(f"{cell} has no pin {', '.join(sorted(extra))} ({instance})")
        connections = []
        for pin in cells[cell]:
            if pin in RAILS:
                if pin in pins:
                    raise NetlistError(f"supply pin {pin} of {instance} is connected in the netlist")
                connections.append(RAILS[pin])
            elif pins.get(pin) is None:
                # Yosys leaves out unused outputs, such as a tie cell's other side
                if outputs is None:
                    outputs = kit_outputs(kit_verilog or default_kit_verilog(kit_spice))
                if pin not in outputs.get(cell, ()):
                    raise NetlistError(f"input {pin} of {instance} is not connected")
                label = f"{spice_name(instance)}_{pin}_open"
                other = taken.setdefault(label.lower(), (instance, pin))
                if other != (instance, pin):
                    raise NetlistError(f"open pin {pin} of {instance} and {bit_text(other)} are both {label} in SPICE")
                connections.append(label)
            elif pins[pin][0] == "const":
                connections.append("vdd" if pins[pin][1] else "vss")
            else:
                connections.append(labels[pins[pin]])
        lines.append(" ".join([name, *connections, cell]))

    text = f"* {module.name} from {Path(verilog_path).name}\n"
    text += f".subckt {module.name} {' '.join(bit_name(bit) for bit in port_bits)} vdd vss\n"
    text += "".join(f"Vtie_{port} {port} {label} 0\n" for port, label in ties)
    text += "\n".join(lines) + "\n"
    text += f".ends {module.name}\n"
    Path(spice_path).write_text(text)
    return Path(spice_path)


def module_bits(module):
    found = set()
    for name in module.declared:
        found.update(module.bits(name))
    return found


def bit_text(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


# Hold a finished code

def finished_state(code):
    if not 0 <= code < 1 << CODE_BITS:
        raise NetlistError(f"code {code} is outside {CODE_BITS} bits")
    # The count is left at zero. It counts only while recovering or settling,
    # and both start it from zero.
    state = {name: 0 for name in REGISTERS}
    for bit in range(CODE_BITS):
        state[f"code[{bit}]"] = code >> bit & 1
        state[f"trial[{bit}]"] = code >> bit & 1
    state["done"] = 1
    return state


def hold_code(code, instance):
    prefix = instance.lower()
    lines = []

    # Every register is set in both latches. One left to the operating point can
    # start at its midpoint, or hold a request that launches a search.
    for register, value in finished_state(code).items():
        cell_instance, cell = REGISTERS[register]
        for node, follows in STORAGE[cell].items():
            level = "{vdd}" if value == follows else "0"
            lines.append(f".ic v({prefix}.x{spice_name(cell_instance).lower()}.{node})={level}")

    # Set each clock gate's latch
    for cell_instance, (cell, opened) in CLOCK_GATES.items():
        for node, follows in STORAGE[cell].items():
            level = "{vdd}" if opened == follows else "0"
            lines.append(f".ic v({prefix}.x{spice_name(cell_instance).lower()}.{node})={level}")
    return "\n".join(lines) + "\n"


def check_registers(verilog_path):
    module = read_verilog(Path(verilog_path).read_text())
    placed = {instance: cell for cell, instance, _ in module.cells}
    wanted = dict(REGISTERS.values())
    wanted.update((instance, cell) for instance, (cell, _) in CLOCK_GATES.items())
    for instance, cell in wanted.items():
        if placed.get(instance) != KIT + cell:
            raise NetlistError(f"{instance} is {placed.get(instance, 'missing')} in {verilog_path}, not {KIT + cell}")
    for instance, cell in placed.items():
        storing = re.match(rf"{KIT}(df|dl|sdf|sdl|edf)", cell)
        if storing and instance not in wanted:
            raise NetlistError(f"{instance} ({cell}) is not set by hold_code")
