"""Assist codes as the start-up logic would set them, from a short run of the monitor rings."""
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rtl" / "code_table.txt"

# start-up logic timing, as in rtl/agola_startup.sv
CLOCK_HZ = 16e6
WINDOW_CYCLES = 16
READY_CYCLES = 22
COUNT_MAX = 127

SKEW_EDGES = 4
SPEED_EDGES = 4
SKEW_AT, SPEED_AT, GRID_AT = 0x00, 0x04, 0x08
TABLE_WORDS = GRID_AT + (SKEW_EDGES + 1) * (SPEED_EDGES + 1)

# ring run
T_ENABLE = 2e-9
T_EDGE = 100e-12
# The run stops soon after the last rise that the measures need: 200 ns holds five periods
# of every ring at 0.76 V and above (the slowest, ss_cold at 0.76 V, rises the fifth time at
# 150 ns); a slower ring, as at 0.7 V, is run again to 600 ns.
T_STOPS = (200e-9, 600e-9)
FIRST_RISE, LAST_RISE = 2, 5
WIRE_LOAD = "5f"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi")


class CodesError(RuntimeError):
    pass


@dataclass(frozen=True)
class Codes:
    nbl: int
    bst: int
    count_n: int
    count_p: int
    ready_cycles: int


@dataclass(frozen=True)
class Table:
    skew_edges: tuple
    speed_edges: tuple
    grid: tuple

    def lookup(self, count_n, count_p):
        for count in (count_n, count_p):
            if not isinstance(count, int) or not 0 <= count <= COUNT_MAX:
                raise CodesError(f"count {count!r} outside 0..{COUNT_MAX}")
        skew = sum(128 * count_n >= edge * count_p for edge in self.skew_edges)
        speed = sum(count_n + count_p >= edge for edge in self.speed_edges)
        word = self.grid[skew * (SPEED_EDGES + 1) + speed]
        return word >> 4 & 3, word & 3


def read_table(path=TABLE):
    """Reads the table as $readmemh does: hex words, @address, // and /* */ comments."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise CodesError(f"code table: {err}") from err
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    words = {}
    address = 0
    for token in text.split():
        try:
            if token.startswith("@"):
                address = int(token[1:], 16)
                continue
            value = int(token, 16)
        except ValueError:
            raise CodesError(f"code table: bad token {token!r}") from None
        if address >= TABLE_WORDS or not 0 <= value <= 0xFF or address in words:
            raise CodesError(f"code table: bad word {token!r} at {address:#04x}")
        words[address] = value
        address += 1
    missing = [a for a in range(TABLE_WORDS) if a not in words]
    if missing:
        raise CodesError(f"code table: no word at {', '.join(hex(a) for a in missing)}")

    skew = tuple(words[SKEW_AT + i] for i in range(SKEW_EDGES))
    speed = tuple(words[SPEED_AT + i] for i in range(SPEED_EDGES))
    grid = tuple(words[a] for a in range(GRID_AT, TABLE_WORDS))
    for edges in (skew, speed):
        if list(edges) != sorted(set(edges)) or edges[0] == 0:
            raise CodesError(f"code table: edges {edges} not rising")
    if any(word & 0xCC for word in grid):
        raise CodesError("code table: grid word with bits outside 5:4 and 1:0")
    return Table(skew, speed, grid)


def count_from_frequency(frequency):
    """Rising edges that a counter holds after the window.

    Every NAND fall launched while RO_EN is high ends as one RO_N rise, the last
    one forced when the ring stops, so a ring at f gives floor(f * window) + 1.
    """
    if not isinstance(frequency, (int, float)) or not math.isfinite(frequency) or frequency <= 0:
        raise CodesError(f"ring frequency {frequency!r} is not a positive number")
    window = WINDOW_CYCLES / CLOCK_HZ
    return min(math.floor(frequency * window) + 1, COUNT_MAX)


def ring_deck(header, netlist, stdcells, vdd, stop=T_STOPS[0]):
    lines = [
        "AGOLA code emulation: monitor rings",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells}",
        "",
        f"Vdd vddp 0 {vdd}",
        f"Ven en_in 0 pwl(0 0 {T_ENABLE} 0 {T_ENABLE + T_EDGE} {vdd})",
        "Xen ro_en en_in vddp 0 sg13g2_buf_1",
        "Xmon ro_en ro_n ro_p vddp 0 monitor",
        "",
        "* counter clock buffers and wires",
        "Xcn ro_nb ro_n vddp 0 sg13g2_inv_1",
        "Xcp ro_pb ro_p vddp 0 sg13g2_inv_1",
        f"Xwn ro_n 0 cparasitic c={WIRE_LOAD}",
        f"Xwp ro_p 0 cparasitic c={WIRE_LOAD}",
        "",
        ".save v(ro_n) v(ro_p)",
        f".tran 0.1n {stop}",
        f".meas tran span_n trig v(ro_n) val={vdd / 2} rise={FIRST_RISE} targ v(ro_n) val={vdd / 2} rise={LAST_RISE}",
        f".meas tran span_p trig v(ro_p) val={vdd / 2} rise={FIRST_RISE} targ v(ro_p) val={vdd / 2} rise={LAST_RISE}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_measures(log, names=("span_n", "span_p")):
    """Each name must appear once with a positive number; anything else raises."""
    if not log or re.search(r"^\s*Error|error:|Timestep too small", log, re.M | re.I):
        raise CodesError("ngspice reported an error")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
        if len(found) != 1:
            raise CodesError(f"measure {name}: {len(found)} results")
        try:
            value = float(found[0])
        except ValueError:
            raise CodesError(f"measure {name} failed: {found[0]}") from None
        if not math.isfinite(value) or value <= 0:
            raise CodesError(f"measure {name} = {value}")
        values[name] = value
    return values


def _environment(name, default=None):
    value = os.environ.get(name, default)
    if value in (None, ""):
        raise CodesError(f"{name} is not set")
    return value


def rings_too_slow(log):
    """True where the only errors are ring rises that the run did not reach: ngspice prints
    "Error: measure span_n trig(TARG) : out of interval" for those. Any other error is no
    reason to run longer."""
    short = re.findall(r"^\s*Error: measure\s+(span_[np])\s.*out of interval", log, re.M | re.I)
    other = re.search(r"^\s*Error(?!: measure\s+span_[np]\s.*out of interval)|Timestep too small", log, re.M | re.I)
    return bool(short) and not other


def _ring_run(folder, environment, text):
    """Run the ring deck; the spans, or None where a ring has not risen often enough."""
    deck = folder / "codes_rings.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    log = run.stdout + run.stderr
    (folder / "codes_rings.log").write_text(log)
    if run.returncode != 0:
        raise CodesError(f"ngspice exit {run.returncode}, see {folder / 'codes_rings.log'}")
    if rings_too_slow(log):
        return None
    return parse_measures(log)


def calibration_header(header, calibration, folder):
    """A copy of the bench's header with the supply and temperature of a calibration elsewhere
    ("VDD,TEMP", as AGOLA_CALIBRATION gives it), for runs that wake at one condition and work
    at another. The corner's models stay."""
    try:
        vdd, temp = (float(x) for x in calibration.split(","))
    except ValueError:
        raise CodesError(f"calibration {calibration!r} is not VDD,TEMP") from None
    text = Path(header).read_text()
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text, flags=re.M | re.I)
    text, temps = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M | re.I)
    if supplies != 1 or temps != 1:
        raise CodesError(f"{header} sets vdd {supplies} and temp {temps} times, once each expected")
    path = Path(folder) / "calibration_header.spice"
    path.write_text(text)
    return str(path), vdd


def emulate(workdir=None):
    header = _environment("SIGNOFF_HEADER")
    netlist = _environment("SIGNOFF_NETLIST")
    folder = Path(_environment("SIGNOFF_DIR", workdir))
    vdd = float(_environment("SIGNOFF_VDD"))
    _environment("SIGNOFF_TEMP")
    kit = Path(_environment("PDK_ROOT")) / "ihp-sg13g2"
    stdcells = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    for path in (header, netlist, stdcells):
        if not Path(path).is_file():
            raise CodesError(f"missing {path}")
    if not re.search(r"^\.subckt\s+monitor\s", Path(netlist).read_text(), re.M | re.I):
        raise CodesError(f"{netlist} has no monitor")
    table = read_table()

    # The header carries .temp and the corner; the temperature is read above only to
    # fail early when the bench environment is incomplete.
    folder.mkdir(parents=True, exist_ok=True)
    calibration = os.environ.get("AGOLA_CALIBRATION")
    if calibration:
        header, vdd = calibration_header(header, calibration, folder)
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        osdi = kit / "libs.tech/ngspice/osdi"
        init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in OSDI]
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    for stop in T_STOPS:
        spans = _ring_run(folder, environment, ring_deck(header, netlist, stdcells, vdd, stop))
        if spans:
            break
    else:
        raise CodesError(f"rings too slow: fewer than {LAST_RISE} rises in {T_STOPS[-1] * 1e9:g} ns, "
                         f"see {folder / 'codes_rings.log'}")

    periods = LAST_RISE - FIRST_RISE
    count_n = count_from_frequency(periods / spans["span_n"])
    count_p = count_from_frequency(periods / spans["span_p"])
    nbl, bst = table.lookup(count_n, count_p)
    return Codes(nbl, bst, count_n, count_p, READY_CYCLES)


def main():
    try:
        codes = emulate()
    except CodesError as err:
        print(f"codes: {err}", file=sys.stderr)
        return 1
    for field in ("nbl", "bst", "count_n", "count_p"):
        print(f"codes.{field} = {getattr(codes, field)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
