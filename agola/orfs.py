"""Figures of the start-up logic's OpenROAD flow, read from its reports, metrics and STA log."""
import json
import math
import re
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LIMITS = ("max_slew", "max_capacitance", "max_fanout")

# Only the clock tree's dummy loads may drive a net without parasitics.
DUMMY_LOAD = re.compile(r"^clkload\d+/\w+$")


class FlowError(RuntimeError):
    pass


def metrics(text, keys):
    """Integer values of the given keys from one step's metrics JSON."""
    try:
        found = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"metrics are not JSON: {error}") from None
    if not isinstance(found, dict):
        raise FlowError("metrics are not a JSON object")
    values = {}
    for key in keys:
        value = found.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"metric {key} is {value!r}")
        values[key] = value
    return values


def route_drc(metrics_text, report_text):
    """Violations left by the detailed router: its metric, checked against its DRC report."""
    count = metrics(metrics_text, ["detailedroute__route__drc_errors"])["detailedroute__route__drc_errors"]
    listed = len(re.findall(r"^violation type:", report_text, re.M))
    if listed != count:
        raise FlowError(f"detailed routing reports {count} violations but lists {listed}")
    return count


def antenna_nets(metrics_text):
    """Nets that still break the antenna rule after the router's own repair."""
    # The step writes this key once for each antenna check, and json keeps the last one.
    key = "detailedroute__antenna__violating__nets"
    return metrics(metrics_text, [key])[key]


def klayout_drc(lyrdb_text, count_text):
    """Markers of the kit's KLayout deck, apart from density rules, and the density markers.

    Density and fill coverage are judged on the whole chip after its fill, not on a block.
    The flow's own marker count (6_drc_count.rpt) must match the database.
    """
    try:
        database = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC database is not XML: {error}") from None
    if database.tag != "report-database" or database.find("categories") is None or database.find("items") is None:
        raise FlowError("DRC database has no categories or items")
    density = set()
    for category in database.find("categories").iter("category"):
        name = (category.findtext("name") or "").strip("'")
        about = (category.findtext("description") or "").lower()
        if "density" in about or "coverage" in about:
            density.add(name)
    violations = density_markers = 0
    for item in database.find("items").iter("item"):
        category = (item.findtext("category") or "").strip("'")
        markers = len(item.findall("values/value"))
        if not category or not markers:
            raise FlowError("DRC item without a category or a marker")
        if category in density:
            density_markers += markers
        else:
            violations += markers
    if not re.fullmatch(r"\s*\d+\s*", count_text) or int(count_text) != violations + density_markers:
        raise FlowError(f"the flow counted {count_text.strip()!r} DRC markers, "
                        f"the database holds {violations + density_markers}")
    return violations, density_markers


def sta(log):
    """Slack and limit counts from the "sta:" lines of flow/sta.tcl's log.

    Returns {"setup": {corner: ns}, "hold": {corner: ns}, "max_slew": n, ...}.
    """
    if not re.search(r"^sta: done$", log, re.M):
        raise FlowError("STA did not finish")
    slack = {check: {} for check in CHECKS}
    counts = {}
    for line in re.findall(r"^sta:.*$", log, re.M):
        words = line.split()
        if words == ["sta:", "done"]:
            continue
        if len(words) == 4 and words[1] in CHECKS and words[2] in CORNERS:
            try:
                value = float(words[3])
            except ValueError:
                raise FlowError(f"unread STA line: {line}") from None
            # OpenSTA gives a huge slack when no path is timed.
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowError(f"no timed path: {line}")
            if words[2] in slack[words[1]]:
                raise FlowError(f"STA printed {words[1]} {words[2]} twice")
            slack[words[1]][words[2]] = value
        elif len(words) == 3 and words[1] in LIMITS + ("check_setup_lines",) and words[2].isdigit():
            if words[1] in counts:
                raise FlowError(f"STA printed {words[1]} twice")
            counts[words[1]] = int(words[2])
        else:
            raise FlowError(f"unread STA line: {line}")
    for check in CHECKS:
        for corner in CORNERS:
            if corner not in slack[check]:
                raise FlowError(f"STA printed no {check} slack at {corner}")
    for name in LIMITS + ("check_setup_lines",):
        if name not in counts:
            raise FlowError(f"STA printed no {name}")
    if counts.pop("check_setup_lines"):
        raise FlowError("check_setup found unconstrained or unclocked paths")

    drivers = re.findall(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", log, re.M)
    if sorted(kind for _, kind in drivers) != ["partially unannotated", "unannotated"]:
        raise FlowError("STA printed no parasitic annotation report")
    listed = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", log, re.M)
    names = listed.group(2).split()
    if len(names) != int(listed.group(1)) or any(not DUMMY_LOAD.match(name) for name in names):
        raise FlowError(f"nets without parasitics: {' '.join(names) or listed.group(1)}")
    if int(dict((kind, count) for count, kind in drivers)["partially unannotated"]):
        raise FlowError("nets with partial parasitics")
    return {**slack, **counts}
