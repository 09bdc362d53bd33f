"""The start-up logic synthesised onto the kit's standard cells, as a SPICE subcircuit."""
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rtl" / "synth.tcl"
GATES = "agola_startup_gates.v"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SUPPLIES = ("VDD", "VSS")

# cells that the converter places itself
TIE = {0: ("sg13g2_tielo", "L_LO"), 1: ("sg13g2_tiehi", "L_HI")}
BUFFER = ("sg13g2_buf_1", "A", "X")


class GatesError(RuntimeError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    """One flat module: ports as (bit, direction) in order, instances with nets by bit name,
    and the constant that drives a net, where one does."""
    name: str
    ports: list
    instances: list
    constants: dict = field(default_factory=dict)


# kit views

def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GatesError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise GatesError(f"missing {path}")
    return path


def cell_pins(text):
    """Pin order of every .subckt, continuation lines included."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^\s*\.subckt\s+(\S+)((?:[ \t]+[^\s=]+(?=\s|$))*)", text, re.M | re.I):
        found[match.group(1)] = match.group(2).split()
    if not found:
        raise GatesError("no .subckt in the cell file")
    return found


def pin_directions(text):
    """Direction of every pin of every Liberty cell: input, output, internal, or clock for an
    input that Liberty marks as a clock."""
    found, clocks = {}, set()
    cell = pin = None
    for line in text.splitlines():
        match = re.match(r"\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", line)
        if match:
            cell, pin = match.group(1), None
            found[cell] = {}
            continue
        match = re.match(r"\s*pin\s*\(\s*\"?([\w$]+)\"?\s*\)", line)
        if match and cell:
            pin = match.group(1)
            found[cell][pin] = None
            continue
        if not (cell and pin):
            continue
        match = re.match(r"\s*direction\s*:\s*\"?(\w+)\"?\s*;", line)
        if match:
            found[cell][pin] = match.group(1)
        elif re.match(r"\s*clock\s*:\s*true\s*;", line):
            clocks.add((cell, pin))
    if not found:
        raise GatesError("no cell in the Liberty file")
    for cell, pins in found.items():
        for pin, direction in pins.items():
            if direction not in ("input", "output", "inout", "internal"):
                raise GatesError(f"{cell} pin {pin}: direction {direction}")
            if (cell, pin) in clocks and direction == "input":
                pins[pin] = "clock"
    return found


def kit_views():
    return (cell_pins(kit_file(KIT_SPICE).read_text()),
            pin_directions(kit_file(KIT_LIBERTY).read_text()))


# gate-level Verilog as Yosys writes it

TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][\w$]*)|(\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)|(\d+)|([()\[\]{}:;,.=#]))")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    position, found = 0, []
    while True:
        match = TOKEN.match(text, position)
        if not match:
            rest = text[position:].strip()
            if rest:
                line = text.count("\n", 0, position) + 1
                raise GatesError(f"line {line}: cannot read {rest[:30]!r}")
            return found
        position = match.end()
        escaped, word, constant, number, mark = match.groups()
        if escaped:
            found.append(("id", escaped[1:]))
        elif word:
            found.append(("id", word))
        elif constant:
            found.append(("const", constant))
        elif number:
            found.append(("int", int(number)))
        else:
            found.append(("mark", mark))


class Reader:
    def __init__(self, items):
        self.items = items
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else (None, None)

    def take(self, kind=None, value=None):
        item = self.peek()
        if item[0] is None:
            raise GatesError("netlist ends too early")
        if (kind and item[0] != kind) or (value is not None and item[1] != value):
            raise GatesError(f"expected {value or kind}, found {item[1]!r}")
        self.index += 1
        return item[1]

    def mark(self, value):
        return self.peek() == ("mark", value)


def constant_value(text):
    digits = text.split("'", 1)[1].lstrip("sS")[1:].replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise GatesError(f"undefined constant {text}")
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[text.split("'", 1)[1].lstrip("sS")[0].lower()]
    value = int(digits, base)
    if value > 1:
        raise GatesError(f"constant {text} is wider than one bit")
    return value


def parse_verilog(text):
    """A flat gate-level module: declarations, cell instances with named pins and one-bit
    assigns. Anything else raises."""
    reader = Reader(tokens(text))
    reader.take("id", "module")
    name = reader.take("id")
    order = []
    if reader.mark("("):
        reader.take("mark", "(")
        while not reader.mark(")"):
            order.append(reader.take("id"))
            if not reader.mark(")"):
                reader.take("mark", ",")
        reader.take("mark", ")")
    reader.take("mark", ";")

    widths, directions, instances, assigns = {}, {}, [], []
    while True:
        kind, word = reader.peek()
        if kind is None:
            raise GatesError("netlist ends too early")
        if kind != "id":
            raise GatesError(f"expected a statement, found {word!r}")
        if word == "endmodule":
            reader.take()
            break
        reader.take()
        if word in ("input", "output", "wire", "inout"):
            span = None
            if reader.mark("["):
                reader.take("mark", "[")
                high = reader.take("int")
                reader.take("mark", ":")
                low = reader.take("int")
                reader.take("mark", "]")
                span = (high, low)
            while True:
                net = reader.take("id")
                if net in widths and widths[net] != span:
                    raise GatesError(f"{net} declared twice with different widths")
                widths[net] = span
                if word != "wire":
                    directions[net] = word
                if reader.mark(";"):
                    break
                reader.take("mark", ",")
            reader.take("mark", ";")
        elif word == "assign":
            # Yosys assigns whole buses and concatenations where outputs are tied together or
            # to constants (a uniform code table makes the codes copies of READY); they are
            # split into one-bit assigns here.
            targets = bit_list(reader, widths)
            reader.take("mark", "=")
            sources = bit_list(reader, widths, constants=True)
            reader.take("mark", ";")
            if len(targets) != len(sources):
                raise GatesError(f"assign of {len(sources)} bits to {len(targets)}")
            assigns += list(zip(targets, sources))
        else:
            cell, instance = word, reader.take("id")
            reader.take("mark", "(")
            pins = {}
            while not reader.mark(")"):
                reader.take("mark", ".")
                pin = reader.take("id")
                reader.take("mark", "(")
                if reader.mark(")"):
                    raise GatesError(f"{instance}: pin {pin} is unconnected")
                if pin in pins:
                    raise GatesError(f"{instance}: pin {pin} connected twice")
                pins[pin] = reference(reader, widths, constants=True)
                reader.take("mark", ")")
                if not reader.mark(")"):
                    reader.take("mark", ",")
            reader.take("mark", ")")
            reader.take("mark", ";")
            instances.append(Instance(instance, cell, pins))
    if reader.peek()[0] is not None:
        raise GatesError(f"text after endmodule: {reader.peek()[1]!r}")

    ports = []
    for port in order:
        if port not in directions:
            raise GatesError(f"port {port} has no direction")
        if directions[port] == "inout":
            raise GatesError(f"inout port {port}")
        ports += [(bit, directions[port]) for bit in bits(port, widths[port])]
    return merge(Netlist(name, ports, instances), assigns)


def bits(name, span):
    if span is None:
        return [name]
    high, low = span
    step = -1 if high >= low else 1
    return [f"{name}[{k}]" for k in range(high, low + step, step)]


def constant_bits(text):
    """A sized constant as its bits, most significant first."""
    size, rest = text.split("'", 1)
    digits = rest.lstrip("sS")[1:].replace("_", "")
    if not size or re.search(r"[xXzZ?]", digits):
        raise GatesError(f"undefined or unsized constant {text}")
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[rest.lstrip("sS")[0].lower()]
    value, width = int(digits, base), int(size)
    if value >= 1 << width:
        raise GatesError(f"constant {text} is wider than its size")
    return [value >> k & 1 for k in range(width - 1, -1, -1)]


def bit_list(reader, widths, constants=False):
    """The bits of an assign's side, most significant first: a net, a bit, a whole bus, a
    sized constant or a concatenation of these."""
    kind, word = reader.peek()
    if reader.mark("{"):
        reader.take("mark", "{")
        found = bit_list(reader, widths, constants)
        while reader.mark(","):
            reader.take("mark", ",")
            found += bit_list(reader, widths, constants)
        reader.take("mark", "}")
        return found
    if kind == "const":
        if not constants:
            raise GatesError(f"assign to the constant {word}")
        reader.take()
        return constant_bits(word)
    following = reader.items[reader.index + 1:reader.index + 5]
    if kind == "id" and word in widths and widths[word] is not None and following[:1] != [("mark", "[")]:
        reader.take()
        return bits(word, widths[word])
    if kind == "id" and len(following) == 4 and following[0] == ("mark", "[") and following[2] == ("mark", ":"):
        # a part-select, name[high:low]
        reader.take()
        reader.take("mark", "[")
        high = reader.take("int")
        reader.take("mark", ":")
        low = reader.take("int")
        reader.take("mark", "]")
        span = widths.get(word)
        if span is None or not (min(span) <= min(high, low) and max(high, low) <= max(span)):
            raise GatesError(f"{word}[{high}:{low}] is outside its declaration")
        return bits(word, (high, low))
    return [reference(reader, widths, constants)]


def reference(reader, widths, constants=False):
    kind, word = reader.peek()
    if kind == "const" and constants:
        reader.take()
        return constant_value(word)
    name = reader.take("id")
    if name not in widths:
        raise GatesError(f"undeclared net {name}")
    if reader.mark("["):
        reader.take("mark", "[")
        index = reader.take("int")
        reader.take("mark", "]")
        span = widths[name]
        if span is None or not min(span) <= index <= max(span):
            raise GatesError(f"{name}[{index}] is outside its declaration")
        return f"{name}[{index}]"
    if widths[name] is not None and widths[name][0] != widths[name][1]:
        raise GatesError(f"bus {name} used as one bit")
    return bits(name, widths[name])[0]


def merge(netlist, assigns):
    """Folds one-bit assigns into the instances' nets. A port keeps its own name, a second port
    on the same net gets a buffer, and a constant stays on the net for the converter."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    values = {}
    for target, source in assigns:
        if isinstance(target, int):
            raise GatesError("assign to a constant")
        if isinstance(source, int):
            root = find(target)
            if values.get(root, source) != source:
                raise GatesError(f"{target} tied to both constants")
            values[root] = source
            continue
        a, b = find(target), find(source)
        if a != b:
            if a in values and b in values and values[a] != values[b]:
                raise GatesError(f"{target} tied to both constants")
            parent[a] = b
            if a in values:
                values[b] = values.pop(a)

    port_names = [bit for bit, _ in netlist.ports]
    chosen, extra = {}, []
    for bit, direction in sorted(netlist.ports, key=lambda port: port[1] != "input"):
        root = find(bit)
        if root not in chosen:
            chosen[root] = bit
        elif direction == "input":
            raise GatesError(f"input ports {chosen[root]} and {bit} are one net")
        else:
            extra.append((chosen[root], bit))

    # Away from the ports a net keeps a name from the RTL where it has one, so that the
    # registers can still be found by name.
    for net in sorted(set(parent) | set(parent.values())):
        root = find(net)
        if root not in chosen and not re.fullmatch(r"_\d+_", net):
            chosen[root] = net

    def named(net):
        if isinstance(net, int):
            return net
        root = find(net)
        if root in values:
            return values[root]
        return chosen.get(root, root)

    instances = [Instance(i.name, i.cell, {pin: named(net) for pin, net in i.pins.items()})
                 for i in netlist.instances]
    constants = {}
    for bit in port_names:
        root = find(bit)
        if root in values and chosen.get(root) == bit:
            constants[bit] = values[root]
    for source, target in extra:
        cell, a, x = BUFFER
        instances.append(Instance(f"port_{plain(target)}", cell, {a: named(source), x: target}))
    return Netlist(netlist.name, netlist.ports, instances, constants)


# checks and SPICE

def plain(bit):
    """count_n[3] -> count_n3"""
    name = re.sub(r"\[(\d+)\]$", r"\1", bit)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise GatesError(f"net name {bit!r} has no plain form")
    return name


def drivers(netlist, directions):
    """Net -> the instance (or port) that drives it; every instance pin checked on the way."""
    found = {bit: "port" for bit, direction in netlist.ports if direction == "input"}
    for instance in netlist.instances:
        cell = directions.get(instance.cell)
        if cell is None:
            raise GatesError(f"{instance.name}: unknown cell {instance.cell}")
        for pin, net in instance.pins.items():
            if pin not in cell:
                raise GatesError(f"{instance.name}: {instance.cell} has no pin {pin}")
            if cell[pin] != "output":
                continue
            if isinstance(net, int):
                raise GatesError(f"{instance.name}: output {pin} drives a constant")
            if net in found:
                raise GatesError(f"net {net} has two drivers")
            found[net] = instance.name
    return found


def check(netlist, pins, directions, keep=None):
    """Every pin of every kept cell connected, every net read driven, every output port driven."""
    driven = drivers(netlist, directions)
    for instance in netlist.instances:
        if keep is not None and instance.name not in keep:
            continue
        if instance.cell not in pins:
            raise GatesError(f"{instance.name}: {instance.cell} is not in the kit's SPICE")
        order = [pin for pin in pins[instance.cell] if pin not in SUPPLIES]
        missing = [pin for pin in order if pin not in instance.pins]
        if missing:
            raise GatesError(f"{instance.name}: pin {', '.join(missing)} unconnected")
        for pin in instance.pins:
            if pin not in order:
                raise GatesError(f"{instance.name}: the kit's {instance.cell} has no pin {pin}")
        for pin, net in instance.pins.items():
            if directions[instance.cell][pin] != "output" and not isinstance(net, int) and net not in driven:
                raise GatesError(f"{instance.name}: net {net} on pin {pin} has no driver")
    if keep is None:
        for bit, direction in netlist.ports:
            if direction == "output" and bit not in driven and bit not in netlist.constants:
                raise GatesError(f"output {bit} has no driver")
    return driven


def cone(netlist, directions, prefixes):
    """Names of the instances that the registers on nets prefix[k] depend on, found by walking
    back from those registers through every input pin."""
    driven = drivers(netlist, directions)
    by_name = {instance.name: instance for instance in netlist.instances}
    roots = [driven[net] for net in driven
             if any(re.fullmatch(rf"{re.escape(prefix)}\[\d+\]", net) for prefix in prefixes)]
    roots = [root for root in roots if root != "port"]
    if not roots:
        raise GatesError(f"no register drives {', '.join(prefixes)}")
    kept, todo = set(), list(roots)
    while todo:
        name = todo.pop()
        if name in kept:
            continue
        kept.add(name)
        instance = by_name[name]
        for pin, net in instance.pins.items():
            if directions[instance.cell][pin] == "output" or isinstance(net, int):
                continue
            if net not in driven:
                raise GatesError(f"{name}: net {net} has no driver")
            if driven[net] != "port":
                todo.append(driven[net])
    return kept


def to_spice(netlist, pins, directions, name=None, keep=None, title=None):
    """The subcircuit text: kit cells in the kit's pin order, constants on VDD or VSS, and a tie
    cell for a port that a constant drives. With keep, only those instances, and only the ports
    that they touch."""
    check(netlist, pins, directions, keep)
    name = name or netlist.name
    kept = [i for i in netlist.instances if keep is None or i.name in keep]

    used = {net for instance in kept for net in instance.pins.values() if not isinstance(net, int)}
    ports = [bit for bit, _ in netlist.ports if keep is None or bit in used]
    spelled = {}
    for net in sorted(used | set(ports)):
        text = plain(net)
        if text.lower() in (s.lower() for s in SUPPLIES) or text.lower() in spelled:
            raise GatesError(f"net {net} clashes with {spelled.get(text.lower(), text)}")
        spelled[text.lower()] = net

    def node(net):
        if isinstance(net, int):
            return SUPPLIES[0] if net else SUPPLIES[1]
        return plain(net)

    lines = [f"* {title}"] if title else []
    lines.append(f".subckt {name} " + " ".join(plain(bit) for bit in ports) + " " + " ".join(SUPPLIES))
    for instance in kept:
        nodes = [SUPPLIES[SUPPLIES.index(pin)] if pin in SUPPLIES else node(instance.pins[pin])
                 for pin in pins[instance.cell]]
        lines.append(f"X{plain(instance.name)} {' '.join(nodes)} {instance.cell}")
    for bit in ports:
        if bit in netlist.constants:
            cell, pin = TIE[netlist.constants[bit]]
            if cell not in pins or pin not in pins[cell]:
                raise GatesError(f"{cell} with pin {pin} is not in the kit's SPICE")
            nodes = [plain(bit) if name == pin else name for name in pins[cell]]
            if any(name not in SUPPLIES for name in nodes if name != plain(bit)):
                raise GatesError(f"{cell} has pins {pins[cell]}")
            lines.append(f"Xtie_{plain(bit)} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def count_cells(netlist, directions, keep=None):
    """Cells and, of those, flops (cells with a clock pin)."""
    cells = [i.cell for i in netlist.instances if keep is None or i.name in keep]
    return len(cells), sum("clock" in directions[cell].values() for cell in cells)


# synthesis

def synthesise(folder):
    """Runs Yosys on the RTL and the code table in the tree; the gate-level netlist parsed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, AGOLA_LIBERTY=str(kit_file(KIT_LIBERTY)))
    run = subprocess.run(["yosys", "-Q", "-T", "-q", "-l", "synth.log", "-c", str(SCRIPT)],
                         cwd=folder, capture_output=True, text=True, env=environment)
    if run.returncode != 0:
        raise GatesError(f"yosys exit {run.returncode}, see {folder / 'synth.log'}")
    path = folder / GATES
    if not path.is_file():
        raise GatesError(f"yosys wrote no {path}")
    return parse_verilog(path.read_text())


@dataclass
class Subcircuit:
    netlist: Netlist
    keep: set
    path: Path
    ports: list
    directions: dict


def write_subcircuit(folder, name="agola_startup", prefixes=None):
    """Synthesis and conversion into folder/<name>.spice; with prefixes, only the cone of those
    registers (keep is None for the whole netlist)."""
    netlist = synthesise(folder)
    pins, directions = kit_views()
    keep = cone(netlist, directions, prefixes) if prefixes else None
    cells, flops = count_cells(netlist, directions, keep)
    title = f"{name}: {cells} cells, {flops} flops, written by agola/gates.py from rtl/agola_startup.sv"
    text = to_spice(netlist, pins, directions, name, keep, title)
    path = Path(folder) / f"{name}.spice"
    path.write_text(text)
    ports = re.search(rf"^\.subckt {name} (.*)$", text, re.M).group(1).split()
    return Subcircuit(netlist, keep, path, ports, directions)


def clock_nets(netlist, directions, prefix):
    """Nets on the clock pins of the registers whose outputs are prefix[k]."""
    found = set()
    for instance in netlist.instances:
        cell = directions.get(instance.cell, {})
        outputs = [net for pin, net in instance.pins.items() if cell.get(pin) == "output"]
        if any(isinstance(net, str) and re.fullmatch(rf"{re.escape(prefix)}\[\d+\]", net) for net in outputs):
            found |= {net for pin, net in instance.pins.items() if cell.get(pin) == "clock"}
    if not found:
        raise GatesError(f"no clocked register drives {prefix}")
    return found


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m agola.gates FOLDER", file=sys.stderr)
        return 2
    try:
        found = write_subcircuit(sys.argv[1])
    except GatesError as err:
        print(f"gates: {err}", file=sys.stderr)
        return 1
    cells, flops = count_cells(found.netlist, found.directions)
    print(f"gates: {cells} cells, {flops} flops in {found.path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
