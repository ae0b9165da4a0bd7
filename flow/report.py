# Flow report readers

import json
import math
import re

SLACK_LINE = re.compile(r"^(setup|hold) slack: (\S+)\s*$", re.M)
UNIT_LINE = re.compile(r"^time unit: (\S+)\s*$", re.M)
CORNER_LINE = re.compile(r"^corner: (\S+)\s*$", re.M)
DERATE_LINE = re.compile(r"^\s*set_timing_derate\b(.*)$", re.M)
PHYSICAL = ("fill_cell", "tap_cell", "endcap_cell", "decap_cell", "antenna_cell")


class ReportError(Exception):
    pass


def corner_slacks(text, corner):
    """Worst setup and hold slack (ns) from one corner's timing report."""
    found = CORNER_LINE.search(text)
    if not found or found.group(1) != corner:
        raise ReportError(f"report is not of corner {corner}")
    unit = UNIT_LINE.search(text)
    if not unit or unit.group(1) != "ns":
        raise ReportError("report gives no time unit of ns")

    slacks = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in slacks:
            raise ReportError(f"{kind} slack given twice")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise ReportError(f"unreadable {kind} slack '{value}'") from None

    # An unconstrained design reports an infinite slack
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise ReportError(f"no {kind} slack in the report")
        if not math.isfinite(slacks[kind]) or abs(slacks[kind]) > 1e3:
            raise ReportError(f"{kind} slack {slacks[kind]} times no path")
    return slacks["setup"], slacks["hold"]


def worst_by_side(slacks, sides):
    """Worst setup and hold slack of each side from every corner's (setup, hold) pair."""
    if set(slacks) != set(sides):
        raise ReportError(f"corners timed {sorted(slacks)} are not the corners listed {sorted(sides)}")
    worst = {}
    for corner, (setup, hold) in slacks.items():
        side = sides[corner]
        if side in worst:
            setup = min(setup, worst[side][0])
            hold = min(hold, worst[side][1])
        worst[side] = (setup, hold)
    return worst


def derate_pct(sdc_text):
    """The smaller of the early and late derates (percent) that an SDC sets on cells and nets."""
    early, late = {}, {}
    for line in DERATE_LINE.findall(sdc_text):
        words = line.split()
        numbers = [w for w in words if re.fullmatch(r"[0-9]*\.?[0-9]+", w)]
        if len(numbers) != 1:
            raise ReportError(f"unreadable derate: set_timing_derate{line}")
        factor = float(numbers[0])
        if any(w.startswith("[") or w.startswith("{") for w in words):
            raise ReportError(f"derate on some objects only: set_timing_derate{line}")
        kinds = [k for k in ("cell_delay", "net_delay") if f"-{k}" in words] or ["cell_delay", "net_delay"]
        if "-early" in words:
            for k in kinds:
                early[k] = 1.0 - factor
        elif "-late" in words:
            for k in kinds:
                late[k] = factor - 1.0
        else:
            raise ReportError(f"derate neither early nor late: set_timing_derate{line}")

    # Every one of the four must be there; the weakest counts
    margins = []
    for side, table in (("early", early), ("late", late)):
        for k in ("cell_delay", "net_delay"):
            if k not in table:
                raise ReportError(f"no {side} derate on {k.replace('_', ' ')}s")
            margins.append(table[k])
    return round(100.0 * min(margins), 3)


def route_violations(metrics_text):
    """DRC errors and antenna nets left after detailed routing, from the route step's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as err:
        raise ReportError(f"route metrics unreadable: {err}") from None
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        count = metrics.get(key)
        if not isinstance(count, int) or isinstance(count, bool) or count < 0:
            raise ReportError(f"route metrics give no count {key}")
        total += count
    return total


def design_figures(metrics_text):
    """Logic cell count and area (um2) from the final metrics: every class but the physical ones."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as err:
        raise ReportError(f"final metrics unreadable: {err}") from None
    prefix = "finish__design__instance__"
    cells, area = 0, 0.0
    for key, value in metrics.items():
        if not key.startswith(prefix + "count__class:"):
            continue
        kind = key.split(":", 1)[1]
        if kind in PHYSICAL:
            continue
        try:
            cells += value
            area += metrics[f"{prefix}area__class:{kind}"]
        except (KeyError, TypeError):
            raise ReportError(f"final metrics give no area for class {kind}") from None
    if cells <= 0 or area <= 0:
        raise ReportError("final metrics count no logic cells")
    return cells, round(area, 1)
