"""Figures of the logic's layout: what bench `flow` reads from the stock OpenROAD flow's outputs.

scripts/flow.tcl runs the flow on kniq_ctrl and then times the routed block in openroad at one
corner at a time (scripts/flow_timing.tcl), each into a report of "name = value" lines (times in
ps, the ASAP7 Liberty's unit). This module reads:

    parse_timing(text, corner)     one corner's report: clocks, registers, worst setup and hold
                                   slack (ps), total negative slack, violators, clock skew
    clock_period_ns(timing, port)  the period (ns) of the clock whose source is PORT
    derate_pct(sdc_text)           the smallest early or late derate (%) on cell and net delays in
                                   an SDC as OpenSTA writes it (the flow's final SDC)
    route_violations(metrics, drc) violations left after detailed routing: DRC errors and nets
                                   with antenna violations, from the router's metrics, checked
                                   against the count of entries in its DRC report
    design_figures(metrics)        cells, area, core area and utilisation at the flow's finish

Anything missing, repeated where it must be single, non-numeric, or inconsistent raises
FlowReportError: a check that cannot be read is never a pass.
"""

from __future__ import annotations

import json
import math
import re
import shlex

# OpenSTA reports a slack of 1e30 (in any unit) where no path is constrained; a real slack of this
# block is below a few periods.
SLACK_LIMIT_PS = 1.0e6

CORNERS = ("slow", "fast")

_SINGLE = ("corner", "unannotated_drivers", "registers", "registers_clocked", "setup_slack_ps",
           "setup_tns_ps",
           "setup_violators", "setup_skew_ps", "hold_slack_ps", "hold_tns_ps", "hold_violators",
           "hold_skew_ps")
_INTEGER = ("unannotated_drivers", "registers", "registers_clocked", "setup_violators",
            "hold_violators")
_REPEATED = ("clock", "liberty")


class FlowReportError(ValueError):
    """A flow report that is missing, garbled or inconsistent."""


def _number(name: str, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{name}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{name}: not finite: {text!r}")
    return value


def parse_timing(text: str, corner: str) -> dict:
    """One corner's timing report of scripts/flow_timing.tcl.

    Returns corner, clocks (list of (name, [sources], period_ps)), liberty (file names),
    unannotated_drivers (0), registers, registers_clocked, and for setup and hold: <side>_slack_ps, _tns_ps, _violators,
    _skew_ps. Raises FlowReportError when a line is not "name = value" (or a comment), a figure
    is missing or repeated, the report is of another corner, no clock is defined, a connected
    driver has no parasitics, a register is not reached by a clock, or a slack is unbounded (no
    constrained path).
    """
    if corner not in CORNERS:
        raise FlowReportError(f"unknown corner {corner!r}")
    if not text.strip():
        raise FlowReportError(f"{corner}: empty timing report")
    raw: dict[str, list[str]] = {}
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = re.fullmatch(r"([a-z_]+) = (.+)", s)
        if not m:
            raise FlowReportError(f"{corner}: line {n} is not 'name = value': {line!r}")
        raw.setdefault(m.group(1), []).append(m.group(2).strip())
    for key in _SINGLE:
        if key not in raw:
            raise FlowReportError(f"{corner}: no {key} in the timing report")
        if len(raw[key]) != 1:
            raise FlowReportError(f"{corner}: {key} given {len(raw[key])} times")
    unknown = set(raw) - set(_SINGLE) - set(_REPEATED)
    if unknown:
        raise FlowReportError(f"{corner}: unknown figures {sorted(unknown)}")
    if raw["corner"][0] != corner:
        raise FlowReportError(f"report of corner {raw['corner'][0]!r} where {corner!r} was expected")

    out: dict = {"corner": corner, "liberty": raw.get("liberty", [])}
    if not out["liberty"]:
        raise FlowReportError(f"{corner}: the report names no Liberty file")
    for key in _SINGLE[1:]:
        value = _number(f"{corner}: {key}", raw[key][0])
        if key in _INTEGER:
            if value != int(value) or value < 0:
                raise FlowReportError(f"{corner}: {key} is not a count: {raw[key][0]!r}")
            value = int(value)
        out[key] = value
    for side in ("setup", "hold"):
        if abs(out[f"{side}_slack_ps"]) >= SLACK_LIMIT_PS:
            raise FlowReportError(f"{corner}: {side} slack {out[f'{side}_slack_ps']:g} ps: "
                                  "no constrained path")

    clocks = []
    for value in raw.get("clock", []):
        parts = value.split()
        if len(parts) != 3:
            raise FlowReportError(f"{corner}: clock line is not 'name sources period': {value!r}")
        period = _number(f"{corner}: clock {parts[0]} period", parts[2])
        if period <= 0:
            raise FlowReportError(f"{corner}: clock {parts[0]} has period {period:g}")
        clocks.append((parts[0], parts[1].split(","), period))
    if not clocks:
        raise FlowReportError(f"{corner}: no clock is defined")
    out["clocks"] = clocks
    if out["unannotated_drivers"]:
        raise FlowReportError(f"{corner}: {out['unannotated_drivers']} connected drivers have no "
                              "parasitics: the timing did not read the layout's extraction")
    if out["registers"] == 0:
        raise FlowReportError(f"{corner}: no registers in the design")
    if out["registers_clocked"] != out["registers"]:
        raise FlowReportError(f"{corner}: {out['registers'] - out['registers_clocked']} of "
                              f"{out['registers']} registers are reached by no clock")
    return out


def clock_period_ns(timing: dict, port: str = "clk_i") -> float:
    """The period (ns) of the clock defined on PORT; raises when none is."""
    periods = {p for name, sources, p in timing["clocks"] if port in sources}
    if not periods:
        names = ", ".join(f"{n} on {','.join(s)}" for n, s, _ in timing["clocks"])
        raise FlowReportError(f"{timing['corner']}: no clock on {port} (clocks: {names})")
    if len(periods) > 1:
        raise FlowReportError(f"{timing['corner']}: clocks of periods {sorted(periods)} on {port}")
    return periods.pop() / 1000.0


def _derate_factors(sdc_text: str) -> dict:
    """{(type, side, path, edge): factor} from the design-wide set_timing_derate commands."""
    factors: dict = {}
    for n, line in enumerate(sdc_text.splitlines(), 1):
        s = line.split("#", 1)[0].strip()
        if not s.startswith("set_timing_derate"):
            continue
        try:
            words = shlex.split(s)[1:]
        except ValueError:
            raise FlowReportError(f"SDC line {n}: unreadable: {line!r}") from None
        flags = {w for w in words if w.startswith("-")}
        values = [w for w in words if not w.startswith("-")]
        known = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-data", "-clock",
                 "-rise", "-fall"}
        if flags - known:
            raise FlowReportError(f"SDC line {n}: unknown options {sorted(flags - known)}")
        if len(values) != 1:
            # A derate on named objects (instances, nets, library cells) is not design-wide.
            continue
        factor = _number(f"SDC line {n}: derate", values[0])
        types = [t for t in ("cell_delay", "net_delay", "cell_check") if f"-{t}" in flags]
        types = types or ["cell_delay", "net_delay"]
        sides = [x for x in ("early", "late") if f"-{x}" in flags] or ["early", "late"]
        paths = [x for x in ("data", "clock") if f"-{x}" in flags] or ["data", "clock"]
        edges = [x for x in ("rise", "fall") if f"-{x}" in flags] or ["rise", "fall"]
        for t in types:
            for side in sides:
                for path in paths:
                    for edge in edges:
                        factors[(t, side, path, edge)] = factor
    return factors


def derate_pct(sdc_text: str) -> float:
    """The smallest design-wide derate (%) on cell and net delays, early and late.

    Early factor f gives (1 - f) * 100, late (f - 1) * 100; the figure is the least over cell and
    net delays, early and late, data and clock paths, rise and fall. A combination with no derate
    counts 0 %. Raises FlowReportError on an empty SDC (one without create_clock).
    """
    if "create_clock" not in sdc_text:
        raise FlowReportError("the SDC defines no clock: not the flow's constraints")
    factors = _derate_factors(sdc_text)
    worst = math.inf
    for t in ("cell_delay", "net_delay"):
        for side in ("early", "late"):
            for path in ("data", "clock"):
                for edge in ("rise", "fall"):
                    f = factors.get((t, side, path, edge), 1.0)
                    pct = (1.0 - f) * 100.0 if side == "early" else (f - 1.0) * 100.0
                    worst = min(worst, pct)
    return round(worst, 6)


def _metrics(text: str, what: str) -> dict:
    try:
        data = json.loads(text)
    except json.JSONDecodeError as e:
        raise FlowReportError(f"{what}: not JSON ({e})") from None
    if not isinstance(data, dict):
        raise FlowReportError(f"{what}: not a JSON object")
    return data


def _metric(data: dict, key: str, what: str) -> float:
    if key not in data:
        raise FlowReportError(f"{what}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{what}: {key} is not a number: {value!r}")
    return float(value)


def route_violations(metrics_text: str, drc_report_text: str) -> dict:
    """Violations left after detailed routing.

    metrics_text: the router's metrics (5_2_route.json); drc_report_text: its DRC report
    (5_route_drc.rpt, empty when clean). Returns drc_errors, antenna_nets and their sum, total.
    Raises FlowReportError when a metric is missing or the report's count of violations differs
    from the metric.
    """
    what = "detailed-route metrics"
    data = _metrics(metrics_text, what)
    drc = _metric(data, "detailedroute__route__drc_errors", what)
    antenna = _metric(data, "detailedroute__antenna__violating__nets", what)
    if drc != int(drc) or drc < 0 or antenna != int(antenna) or antenna < 0:
        raise FlowReportError(f"{what}: counts are not whole: {drc!r}, {antenna!r}")
    in_report = len(re.findall(r"^\s*violation type:", drc_report_text, re.M))
    if drc_report_text.strip() and in_report == 0:
        raise FlowReportError("the DRC report holds no 'violation type' entries but is not empty")
    if in_report != int(drc):
        raise FlowReportError(f"the DRC report lists {in_report} violations, the metrics {int(drc)}")
    return {"drc_errors": int(drc), "antenna_nets": int(antenna), "total": int(drc + antenna)}


def design_figures(metrics_text: str) -> dict:
    """Cells (standard cells with tap cells, no fillers), their area (um^2), the core area
    (um^2) and the utilisation (%) from the flow's final metrics (6_report.json)."""
    what = "final metrics"
    data = _metrics(metrics_text, what)
    cells = _metric(data, "finish__design__instance__count__stdcell", what)
    area = _metric(data, "finish__design__instance__area__stdcell", what)
    core = _metric(data, "finish__design__core__area", what)
    util = _metric(data, "finish__design__instance__utilization__stdcell", what)
    if cells <= 0 or area <= 0 or core <= 0 or not 0 < util <= 1:
        raise FlowReportError(f"{what}: implausible cells {cells}, area {area}, core {core}, "
                              f"utilisation {util}")
    return {"cells": int(cells), "area_um2": area, "core_area_um2": core,
            "utilisation_pct": 100.0 * util}
