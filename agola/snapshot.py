"""Node voltages at the last point of an ngspice binary raw file, as a later run's initial state."""
import struct
from pathlib import Path

# nodes that a later deck drives itself: supplies, PWL sources and the breakpoint node
DRIVEN = ("vdd", "vdrv", "break")


def last_point(path):
    """{node: volts} of every voltage in the raw file's last point. Device-internal nodes (their
    names hold a '#') and currents are left out; a file that is not a whole binary transient raises."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3:
                raise ValueError(f"{path}: garbled variable line '{line}'")
            variables.append((parts[1], parts[2]))
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    if count != len(variables) or points < 1 or variables[0][0] != "time":
        raise ValueError(f"{path}: header lists {len(variables)} of {count} variables, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    size = 8 * count
    if len(body) < size * points:
        raise ValueError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    values = struct.unpack(f"<{count}d", body[size * (points - 1):size * points])
    found = {}
    for (name, kind), value in zip(variables, values):
        if kind != "voltage" or "#" in name:
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        found[node.lower()] = value
    return found


def initial_state(voltages, keep=lambda node: True):
    """.ic entries for the nodes of a snapshot that a deck does not drive itself."""
    return [f"v({node})={value:.6g}" for node, value in sorted(voltages.items())
            if node not in DRIVEN and not node.endswith("_src") and keep(node)]
