#!/usr/bin/env python3
"""Write the record of a crossings run: signoff's table, then each sampled figure per corner."""
import re
import statistics
import sys
from datetime import datetime, timezone
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")


def sampled(spec):
    """{(bench, corner, figure): [values]} from every sample folder's command.log; a sample
    that printed nothing counts as missing."""
    found, missing = {}, {}
    for folder in sorted(spec.glob("*/*_sample_*")):
        match = SAMPLE.match(folder.name)
        if not match:
            continue
        key = (folder.parent.name, match["corner"])
        log = folder / "command.log"
        values = FIGURE.findall(log.read_text()) if log.exists() else []
        if not values:
            missing[key] = missing.get(key, 0) + 1
        for name, value in values:
            found.setdefault(key + (name,), []).append(float(value))
    return found, missing


def summary(values):
    mean = statistics.mean(values)
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return mean, sigma, mean - 3 * sigma, min(values)


def record(out, date):
    spec = Path(out) / "spec"
    table = (spec / "table.md").read_text()
    found, missing = sampled(spec)
    lines = ["# Crossings", "",
             f"Written by `make crossings` (crossings/record.py) from `signoff run crossings/crossings.toml`, {date}.",
             "", "## Rows", "", table.rstrip(), "", "## Samples", "",
             "| Bench | Corner | Figure | Samples | Missing | Mean | Sigma | Mean - 3 sigma | Least |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (bench, corner, name), values in sorted(found.items()):
        mean, sigma, low, least = summary(values)
        lines.append(f"| {bench} | {corner} | {name} | {len(values)} | {missing.get((bench, corner), 0)} "
                     f"| {mean:.1f} | {sigma:.1f} | {low:.1f} | {least:.1f} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(record(sys.argv[1], datetime.now(timezone.utc).strftime("%Y-%m-%d")))
