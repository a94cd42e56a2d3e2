"""Figures from the reports of the sequencer's flow."""

import json
import math
import os
import re


class ReportError(Exception):
    pass


TIME_UNITS_NS = {"1ps": 1e-3, "1ns": 1.0, "1us": 1e3}

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
TIME_UNIT = re.compile(r"^\s*time (\S+)$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRV_METRICS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)


def read_text(path, empty_ok=False):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    if not text.strip() and not empty_ok:
        raise ReportError(f"{path}: empty")
    return text


def make_variables(text, names):
    """Values from the flow's print-NAME targets, one 'NAME: value' line each."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise ReportError(f"flow variables without a value: {' '.join(missing)}")
    return found


def _sections(text):
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in sections:
                raise ReportError(f"section {current} appears twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    return sections


def _time_scale(text):
    units = [m.group(1) for m in map(TIME_UNIT.match, text.splitlines()) if m]
    if len(units) != 1 or units[0] not in TIME_UNITS_NS:
        raise ReportError(f"time unit not read: {units or 'none'}")
    return TIME_UNITS_NS[units[0]]


def _worst(lines, side):
    values = [m for m in map(WORST_SLACK.match, lines) if m]
    if len(values) != 1 or values[0].group(1) != side:
        raise ReportError(f"no single 'worst slack {side}' line")
    try:
        value = float(values[0].group(2))
    except ValueError as error:
        raise ReportError(f"worst slack {side} is not a number: {values[0].group(2)}") from error
    if not math.isfinite(value):
        raise ReportError(f"worst slack {side} is {value}: nothing is timed")
    return value


def corner_slacks(text):
    """Worst setup and hold slack in ns from one corner's timing log."""
    sections = _sections(text)
    for name in ("setup", "hold", "end"):
        if name not in sections:
            raise ReportError(f"timing log has no section {name}")
    scale = _time_scale(text)
    return _worst(sections["setup"], "max") * scale, _worst(sections["hold"], "min") * scale


def worst_slacks(logs):
    """Worst setup and hold over the corners' timing logs, {corner: text}."""
    if not logs:
        raise ReportError("no corner was timed")
    slacks = {corner: corner_slacks(text) for corner, text in logs.items()}
    return min(s[0] for s in slacks.values()), min(s[1] for s in slacks.values())


def drc_count(text):
    """Markers in the detailed router's DRC report."""
    count = 0
    boxes = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line.startswith("bbox = "):
            boxes += 1
        elif not line.startswith("srcs:"):
            raise ReportError(f"unknown line in the DRC report: {line}")
    if boxes != count:
        raise ReportError(f"DRC report has {count} markers and {boxes} boxes")
    return count


def _last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise ReportError(f"route log has no {what} count")
    return int(counts[-1])


def router_count(log):
    return _last_count(ROUTER_COUNT, log, "router violation")


def antenna_count(log):
    return _last_count(ANTENNA_NETS, log, "antenna")


def drv_count(metrics_text):
    """Slew, capacitance and fanout violations in the final report's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"final metrics are not JSON: {error}") from error
    total = 0
    for key in DRV_METRICS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"final metrics: {key} is {value!r}")
        total += value
    return total


def violations(drc_text, route_log, metrics_text):
    """Violations left after the route: DRC markers, antenna nets and electrical rules."""
    markers = drc_count(drc_text)
    logged = router_count(route_log)
    if markers != logged:
        raise ReportError(f"DRC report has {markers} markers, the router's log says {logged}")
    return markers + antenna_count(route_log) + drv_count(metrics_text)
