"""Running ngspice from a bench and reading back its measures."""
import contextlib
import fcntl
import os
import re
import subprocess
import tempfile
import time
from pathlib import Path

ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|no such (vector|command)|could not find", re.I | re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", re.M)


class SimulationError(RuntimeError):
    pass


class Cancelled(SimulationError):
    """A run given up because its bench no longer needs it."""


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


# Every ngspice run made through run() takes one of a core's lock files, so no more of them run
# than there are cores (the code emulation's ring runs and the ready bench's deck, each well under
# a minute, start ngspice themselves and take none): with more runs than cores, each ran up to four times slower for the same
# Newton iterations. Short runs (the sampled benches' decks) go first: while one waits, it holds
# the queue file shared, and whole-macro runs take no slot until no short run waits.
SLOTS = Path(tempfile.gettempdir()) / f"agola-macro-slots-{os.getuid()}"


def macro_slots():
    """Slots for ngspice runs: one a core."""
    return len(os.sched_getaffinity(0))


def _take(folder, count):
    """The lock file of a free slot, held, or None."""
    for index in range(count):
        handle = open(folder / f"slot{index}.lock", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return index, handle
    return None


@contextlib.contextmanager
def slot(count=None, folder=SLOTS, poll=0.5, first=False, cancel=None):
    """Hold one of count lock files while the block runs; wait while all are held. A run with
    first=True is taken before any waiting run without it. A set cancel event ends the wait."""
    count = count or macro_slots()
    folder.mkdir(parents=True, exist_ok=True)
    queue = open(folder / "queue.lock", "w")
    try:
        if first:
            fcntl.flock(queue, fcntl.LOCK_SH)
        while True:
            if cancel is not None and cancel.is_set():
                raise Cancelled("given up before it started")
            if not first:
                try:
                    fcntl.flock(queue, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    time.sleep(poll)
                    continue
                fcntl.flock(queue, fcntl.LOCK_UN)
            taken = _take(folder, count)
            if taken:
                break
            time.sleep(poll)
        if first:
            fcntl.flock(queue, fcntl.LOCK_UN)
        index, handle = taken
        try:
            yield index
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)
            handle.close()
    finally:
        queue.close()


def run_either(decks, folder, name, minutes=60, macro=False):
    """Run the first deck; only where it stops with 'timestep too small', run the next.
    Returns the log of the first that finishes."""
    return run_first(decks, folder, name, minutes, macro)[1]


def run_first(decks, folder, name, minutes=60, macro=False, cancel=None, raw=None):
    """As run_either, but returns (index of the deck that finished, its log). A whole-macro
    deck (macro=True) gives way to waiting short runs."""
    for index, deck in enumerate(decks):
        try:
            return index, run(deck, folder, name if index == 0 else f"{name}_{index}", minutes, macro, cancel, raw)
        except SimulationError as error:
            if not STIFF.search(str(error)) or index == len(decks) - 1:
                raise
    raise SimulationError(f"{name}: no deck to run")


ACCOUNT = {"accepted": r"Accepted timepoints", "rejected": r"Rejected timepoints",
           "iterations": r"Transient iterations", "seconds": r"Total analysis time \(seconds\)"}


def accounting(text):
    """Time points, Newton iterations and CPU seconds from a log run with 'option acct'."""
    found = {}
    for key, label in ACCOUNT.items():
        match = re.search(rf"^{label}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not match:
            raise SimulationError(f"the log has no '{label.replace(chr(92), '')}' line")
        found[key] = float(match.group(1))
    return found


def run(deck, folder, name, minutes=60, macro=False, cancel=None, raw=None):
    """Write and run one deck in a slot of its own; return its log. Any error or failed measure
    raises. The time limit counts from the start of the run, not from the wait for a slot; a set
    cancel event ends the run (Cancelled). With raw, ngspice also writes that binary raw file."""
    folder = Path(folder)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    with slot(first=not macro, cancel=cancel):
        command = ["ngspice", "-b"] + (["-r", str(raw)] if raw else []) + [path.name]
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True)
        deadline = time.monotonic() + minutes * 60
        while True:
            try:
                stdout, stderr = process.communicate(timeout=1)
                break
            except subprocess.TimeoutExpired:
                given_up = cancel is not None and cancel.is_set()
                if given_up or time.monotonic() > deadline:
                    process.kill()
                    process.wait()
                    process.stdout.close()
                    process.stderr.close()
                    if given_up:
                        raise Cancelled(f"{path.name} was given up while it ran") from None
                    raise SimulationError(f"{path.name} ran past {minutes} minutes") from None
    text = stdout + stderr
    log.write_text(text)
    bad = ERROR.search(text)
    if bad:
        line = text[bad.start():].split("\n", 1)[0]
        raise SimulationError(f"{path.name}: {line.strip()[:160]}; see {log}")
    if process.returncode:
        raise SimulationError(f"{path.name} ended with code {process.returncode}; see {log}")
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
