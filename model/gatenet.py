"""Gate netlists written by Yosys, as SPICE subcircuits of the kit's standard cells."""

import re
from pathlib import Path

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# Storage nodes of the slave latch and the level each takes, for Q high, in the kit's SPICE
# views. Q follows the slave node in dfrtp_1 and dfstp_1, and the node after it is inverted.
SLAVE_NODES = {
    "sky130_fd_sc_hd__dfrtp_1": (("a_1108_47#", True), ("a_1283_21#", False)),
    "sky130_fd_sc_hd__dfstp_1": (("a_1032_413#", True), ("a_1182_261#", False)),
}

# Latch-based clock gates: GCLK follows CLK while GATE, latched in CLK's low phase, is high.
CLOCK_GATES = {f"sky130_fd_sc_hd__dlclkp_{size}" for size in (1, 2, 4)}

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bB][01]+|\d+|\S")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


class Netlist:
    """One flat module: its ports, cell instances and aliases."""

    def __init__(self, name):
        self.name = name
        self.ports = []          # (direction, name, width or None)
        self.instances = []      # (cell, instance, {pin: net})
        self.aliases = {}


def _name(word):
    return word[1:] if word.startswith("\\") else word


def _net(words, k):
    """A net reference at words[k]: a name, a name with a bit select, or a one-bit constant."""
    word = words[k]
    if re.fullmatch(r"1'[bB][01]", word):
        return f"const{word[-1]}", k + 1
    if not re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", word):
        raise ValueError(f"unexpected net reference {word!r}")
    name = _name(word)
    if words[k + 1] == "[":
        if not (words[k + 2].isdigit() and words[k + 3] == "]"):
            raise ValueError(f"unexpected bit select on {name}")
        return f"{name}[{words[k + 2]}]", k + 4
    return name, k + 1


def parse(text):
    """Parse the one module of a flat Yosys gate netlist."""
    words = tokens(text)
    if words.count("module") != 1:
        raise ValueError(f"expected one module, found {words.count('module')}")
    k = words.index("module")
    netlist = Netlist(_name(words[k + 1]))
    k = words.index(";", k) + 1

    while k < len(words) and words[k] != "endmodule":
        word = words[k]
        if word in ("input", "output", "inout", "wire"):
            k += 1
            width = None
            if words[k] == "[":
                high, low = int(words[k + 1]), int(words[k + 3])
                if words[k + 2] != ":" or words[k + 4] != "]" or low != 0:
                    raise ValueError("unexpected range in a declaration")
                width = high + 1
                k += 5
            name = _name(words[k])
            if words[k + 1] != ";":
                raise ValueError(f"one name a declaration expected at {name}")
            if word != "wire":
                netlist.ports.append((word, name, width))
            k += 2
        elif word == "assign":
            left, k = _net(words, k + 1)
            if words[k] != "=":
                raise ValueError("assign without =")
            right, k = _net(words, k + 1)
            if words[k] != ";":
                raise ValueError(f"assign to {left} is not one net")
            netlist.aliases[left] = right
            k += 1
        elif word.startswith("sky130_"):
            cell, instance = word, _name(words[k + 1])
            if words[k + 2] != "(":
                raise ValueError(f"instance {instance} without pins")
            k += 3
            pins = {}
            while words[k] != ")":
                if words[k] != "." or words[k + 2] != "(":
                    raise ValueError(f"instance {instance}: named pins expected")
                pin = words[k + 1]
                if words[k + 3] == ")":
                    k += 4
                else:
                    pins[pin], k = _net(words, k + 3)
                    if words[k] != ")":
                        raise ValueError(f"instance {instance} pin {pin}: one net expected")
                    k += 1
                if words[k] == ",":
                    k += 1
                elif words[k] != ")":
                    raise ValueError(f"instance {instance}: comma expected after pin {pin}")
            if words[k + 1] != ";":
                raise ValueError(f"instance {instance} not closed")
            netlist.instances.append((cell, instance, pins))
            k += 2
        else:
            raise ValueError(f"unexpected {word!r} in module {netlist.name}")
    if k >= len(words):
        raise ValueError("no endmodule")
    if not netlist.instances:
        raise ValueError("the module holds no cells")
    return netlist


def subckt_pins(spice_text):
    """Pin order of every .subckt in a SPICE library."""
    pins = {}
    for line in spice_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def port_bits(netlist):
    bits = []
    for direction, name, width in netlist.ports:
        if width is None:
            bits.append((direction, name))
        else:
            bits.extend((direction, f"{name}[{i}]") for i in range(width))
    return bits


def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net.replace("[", "_").replace("]", ""))


OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "SUM", "COUT", "HI", "LO", "GCLK"}


def gated_clocks(netlist):
    """{gated clock net: clock gate instance} of every clock gate."""
    gated = {}
    for cell, instance, pins in netlist.instances:
        if cell in CLOCK_GATES:
            net = pins.get("GCLK")
            while net in netlist.aliases:
                net = netlist.aliases[net]
            if net is None or net in gated:
                raise ValueError(f"{instance}: gated clock {net} is not its own")
            gated[net] = instance
    return gated


def clock_sinks(netlist):
    """Number of CLK pins on every net that reaches one."""
    sinks = {}
    for _, _, pins in netlist.instances:
        if "CLK" in pins:
            sinks[pins["CLK"]] = sinks.get(pins["CLK"], 0) + 1
    return sinks


def to_spice(netlist, library_pins, instances=None, ties=None, roots=None):
    """The netlist as a .subckt with its port bits, then vdd and vss, calling the kit cells by name.

    instances keeps those cells alone; ties renames nets to vdd or vss. roots maps a gated clock
    net to the node that its clock gate drives instead, and both become ports after the port
    bits, so that a driver outside can stand in for the gated clock's tree between them."""
    ports = [name for _, name in port_bits(netlist)]
    ties = ties or {}
    roots = roots or {}
    names = {}

    def node(net):
        while net in netlist.aliases:
            net = netlist.aliases[net]
        if net in ties:
            return ties[net]
        if net == "const0":
            return "vss"
        if net == "const1":
            return "vdd"
        spice = spice_name(net)
        if names.setdefault(spice, net) != net:
            raise ValueError(f"nets {names[spice]} and {net} both map to {spice}")
        return spice

    gated = gated_clocks(netlist)
    for net in roots:
        if net not in gated:
            raise ValueError(f"{net} is not a gated clock")
    nodes = [node(port) for port in ports]
    for net, root in sorted(roots.items()):
        nodes += [node(net), root]
    lines = [f".subckt {netlist.name} " + " ".join(nodes) + " vdd vss"]
    for cell, instance, pins in netlist.instances:
        if instances is not None and instance not in instances:
            continue
        if cell not in library_pins:
            raise ValueError(f"the kit library has no {cell}")
        unknown = set(pins) - set(library_pins[cell])
        if unknown:
            raise ValueError(f"{instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in library_pins[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin == "GCLK" and cell in CLOCK_GATES and pins.get(pin) in roots:
                nodes.append(roots[pins[pin]])
            elif pin in pins:
                nodes.append(node(pins[pin]))
            else:
                nodes.append(f"open_{spice_name(instance)}_{pin}")
        lines.append(f"x{spice_name(instance)} " + " ".join(nodes) + f" {cell}")
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


def driven_nets(netlist, instances):
    instances = set(instances)
    return {net for _, instance, pins in netlist.instances if instance in instances
            for pin, net in pins.items() if pin in OUTPUT_PINS}


def quiet_ties(netlist, active, levels):
    """vdd or vss for every inner net into the active cells that no active cell drives."""
    active = set(active)
    driven, used = set(), set()
    for _, instance, pins in netlist.instances:
        if instance in active:
            for pin, net in pins.items():
                (driven if pin in OUTPUT_PINS else used).add(net)
    ports = {bit for _, bit in port_bits(netlist)}
    ties = {}
    for net in used - driven - ports:
        if net in ("const0", "const1"):
            continue
        if net not in levels:
            raise ValueError(f"no level for {net}")
        ties[net] = "vdd" if levels[net] == "1" else "vss"
    return ties


def flops(netlist):
    """(cell, instance, Q net) of every flip-flop; any storage cell not in SLAVE_NODES fails.

    A clock gate's latch is no flip-flop: it follows its enable in every low phase of the clock."""
    found = []
    for cell, instance, pins in netlist.instances:
        base = cell.removeprefix("sky130_fd_sc_hd__")
        if cell in SLAVE_NODES:
            found.append((cell, instance, pins["Q"]))
        elif cell in CLOCK_GATES:
            continue
        elif re.match(r"(df|dl|edf|sdf|sedf)", base):
            raise ValueError(f"{instance}: no preset for storage cell {cell}")
    return found


def initial_conditions(netlist, values, instance_path, vdd):
    """.ic lines that put each flip-flop's slave latch at its value in `values` (instance: 0 or 1)."""
    lines = []
    for cell, instance, _ in flops(netlist):
        if instance not in values:
            raise ValueError(f"no value for {instance}")
        level = values[instance]
        if level not in (0, 1):
            raise ValueError(f"{instance} has value {level!r}")
        for storage, follows in SLAVE_NODES[cell]:
            high = bool(level) == follows
            lines.append(f".ic v({instance_path}.x{spice_name(instance)}.{storage}) = {vdd if high else 0}")
    return lines


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no netlist {path}")
    return parse(path.read_text())


def read_snapshot(path, netlist):
    """Flip-flop values and port levels of an Icarus snapshot taken in lock; any unknown bit fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no snapshot {path.name}")
    values, ports = {}, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("input", "output"):
            ports[words[1]] = words[2]
        elif len(words) == 3 and words[0] == "flop":
            if words[2] not in ("0", "1"):
                raise ValueError(f"flip-flop {words[1]} is {words[2]} in the snapshot")
            values[words[1]] = int(words[2])
    wanted = {instance for _, instance, _ in flops(netlist)}
    if set(values) != wanted:
        raise ValueError(f"the snapshot holds {len(values)} of {len(wanted)} flip-flops")
    if ports.get("lock") != "1":
        raise ValueError("the snapshot was not taken in lock")
    return values, ports


def read_vcd(path):
    """(levels at the first time, toggle count) of every bit that a VCD names; x or z fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no VCD {path.name}")
    text = path.read_text()
    if "$enddefinitions" not in text:
        raise ValueError(f"{path.name} has no header")
    header, body = text.split("$enddefinitions", 1)

    codes = {}
    for width, code, name, vector in re.findall(r"\$var\s+\S+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[(\d+):0\])?\s+\$end", header):
        name = _name(name)
        if int(width) == 1:
            bits = [name]
        elif vector and int(vector) + 1 == int(width):
            bits = [f"{name}[{i}]" for i in reversed(range(int(width)))]
        else:
            raise ValueError(f"{path.name}: {name} has width {width} but no [{int(width) - 1}:0]")
        codes.setdefault(code, []).append(bits)

    levels, toggles, initial = {}, {}, None
    stamps = 0
    for word in re.findall(r"#\d+|b[01xzXZ]+\s+\S+|[01xzXZ]\S+|\$\w+", body):
        if word.startswith("#"):
            stamps += 1
            if stamps == 2:
                initial = dict(levels)
            continue
        if word.startswith("$"):
            continue
        value, code = word[1:].split() if word.startswith("b") else (word[0], word[1:])
        if code not in codes:
            raise ValueError(f"{path.name}: unknown code {code}")
        if re.search(r"[xzXZ]", value):
            raise ValueError(f"{path.name}: unknown value {value} on {codes[code][0][0]}")
        for bits in codes[code]:
            for bit, level in zip(bits, value.rjust(len(bits), "0")):
                if stamps >= 2 and levels[bit] != level:
                    toggles[bit] = toggles.get(bit, 0) + 1
                levels[bit] = level
    if not levels:
        raise ValueError(f"{path.name} holds no values")
    return (initial if initial is not None else levels), toggles


CLOCK_PINS = {"CLK"}


def partition(netlist, toggles):
    """Cells with a pin that toggles (the clock aside), and the flip-flops that only see the clock.

    A clock gate whose clock runs is active even with its gate closed: its latch is clocked."""
    active, quiet = [], []
    for cell, instance, pins in netlist.instances:
        moving = any(toggles.get(net) for pin, net in pins.items() if pin not in CLOCK_PINS)
        if cell in CLOCK_GATES and toggles.get(pins.get("CLK")):
            moving = True
        if moving:
            active.append(instance)
        elif cell in SLAVE_NODES:
            quiet.append(instance)
    return active, quiet


SLEEP_STATE = 12
STATUS_ADDRESS = 4


def read_sleep_snapshot(path, netlist):
    """Flip-flop values, port levels and search cycles of an Icarus snapshot taken in SLEEP.

    The register port must read STATUS, whose bits 11:8 give the state; standby, div8 and the
    divider's reset must be high. Any unknown bit fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no snapshot {path.name}")
    values, ports, search = {}, {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("input", "output"):
            ports[words[1]] = words[2]
        elif len(words) == 3 and words[0] == "flop":
            if words[2] not in ("0", "1"):
                raise ValueError(f"flip-flop {words[1]} is {words[2]} in the snapshot")
            values[words[1]] = int(words[2])
        elif len(words) == 2 and words[0] == "search_cycles":
            if not words[1].isdigit():
                raise ValueError(f"search_cycles is {words[1]}")
            search = int(words[1])
    wanted = {instance for _, instance, _ in flops(netlist)}
    if set(values) != wanted:
        raise ValueError(f"the snapshot holds {len(values)} of {len(wanted)} flip-flops")
    if search is None:
        raise ValueError("the snapshot has no search_cycles")
    if ports.get("cfg_addr") != f"{STATUS_ADDRESS:04b}":
        raise ValueError(f"the snapshot reads address {ports.get('cfg_addr')}, not STATUS")
    status = ports.get("cfg_rdata", "")
    if not re.fullmatch(r"[01]{16}", status):
        raise ValueError(f"STATUS reads {status!r} in the snapshot")
    if int(status[4:8], 2) != SLEEP_STATE:
        raise ValueError(f"the snapshot was taken in state {int(status[4:8], 2)}, not SLEEP")
    for bit in ("standby", "div8", "div_rst_req"):
        if ports.get(bit) != "1":
            raise ValueError(f"{bit} is {ports.get(bit)} in the snapshot, not 1")
    for bit in ("above", "below", "dac"):
        if not re.fullmatch(r"[01]+", ports.get(bit, "")):
            raise ValueError(f"{bit} is {ports.get(bit)} in the snapshot")
    return values, ports, search
