"""Running ngspice from a bench and reading back its measures."""
import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|no such (vector|command)|could not find", re.I | re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    """The bench's corner as signoff sets it; raises if a variable is missing."""
    names = ("HEADER", "NETLIST", "DIR", "VDD", "TEMP", "CORNER")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SimulationError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset")
    found = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    found["vdd"] = float(found["vdd"])
    found["temp"] = float(found["temp"])
    found["seed"] = os.environ.get("SIGNOFF_SEED", "")
    found["dir"] = Path(found["dir"])
    return found


STIFF = re.compile(r"timestep too small", re.I)


def run_stiff(deck, folder, name, minutes=60):
    """Run a deck with trapezoidal integration and, where it stops with 'timestep too small',
    once more with gear. Trapezoidal is about a quarter faster on the macro, but its ringing
    stopped one whole-macro run at ff_hot; gear damps it."""
    try:
        return run(deck, folder, name, minutes)
    except SimulationError as error:
        if not STIFF.search(str(error)):
            raise
    gear = deck.replace("\n.tran ", "\n.options method=gear\n.tran ", 1)
    if gear == deck:
        raise SimulationError(f"{name}: no .tran line to rerun with gear")
    return run(gear, folder, f"{name}_gear", minutes)


def run(deck, folder, name, minutes=60):
    """Write and run one deck; return its log. Any error or failed measure raises."""
    folder = Path(folder)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path.name} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = ERROR.search(text)
    if bad:
        line = text[bad.start():].split("\n", 1)[0]
        raise SimulationError(f"{path.name}: {line.strip()[:160]}; see {log}")
    if done.returncode:
        raise SimulationError(f"{path.name} ended with code {done.returncode}; see {log}")
    return text


def measures(text, wanted):
    """The named measures of a log, as floats. A failed or missing one raises."""
    failed = {(a or b).lower() for a, b in FAILED.findall(text)}
    values = {key.lower(): value for key, value in VALUE.findall(text)}
    found = {}
    for name in wanted:
        key = name.lower()
        if key in failed or key not in values:
            raise SimulationError(f"measure {name} found nothing")
        found[name] = float(values[key])
    return found
