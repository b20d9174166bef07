#!/usr/bin/env python3
"""Bench `flow`: kniq_ctrl through the kit's stock OpenROAD flow, and its timing after routing.

Runs scripts/flow.tcl into $SIGNOFF_DIR/flow (else build/flow-bench; with --read OUT it reads
an earlier run in OUT instead, as `make flow` does): synthesis, floorplan,
placement, clock tree, routing and finish of $FLOW_HOME on ASAP7 with scripts/kniq_ctrl.sdc, then
the routed block timed at the kit's slow and at its fast Liberty, one corner at a time, with the
flow's extracted parasitics. Reads the flow's outputs through kniq.flowreport and prints:

    route_violations = N          DRC errors and antenna-violating nets after detailed routing
    route_drc_errors, route_antenna_nets
    period_ns = T                 the period of the clock on clk_i in the final SDC's timing
    derate_pct = P                the smallest early/late derate on cell and net delays in the
                                  flow's final SDC
    setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
    setup_skew_slow_ps, hold_skew_slow_ps, setup_skew_fast_ps, hold_skew_fast_ps
    setup_tns_slow_ns ... (total negative slack), setup_violators_slow ... (endpoints)
    cells, area_um2, core_area_um2, utilisation_pct (the flow's final metrics)

It exits non-zero, with the reason on stderr, when the flow fails or any report is missing or
unreadable: a check that cannot run is never a pass. No process corner of signoff bears on it
(no_corners): the script times its own slow and fast corners.
"""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from kniq import flowreport  # noqa: E402
from kniq.flowreport import FlowReportError  # noqa: E402

DESIGN = Path("asap7") / "kniq_ctrl" / "base"


def fail(msg: str) -> None:
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(1)


def read(path: Path) -> str:
    if not path.is_file():
        raise FlowReportError(f"missing {path.name} ({path.parent})")
    return path.read_text()


def figures(out: Path) -> list[str]:
    """The printed lines from the outputs of one flow run in OUT (raises FlowReportError)."""
    results = out / "results" / DESIGN
    logs = out / "logs" / DESIGN
    reports = out / "reports" / DESIGN
    lines = []

    route = flowreport.route_violations(read(logs / "5_2_route.json"),
                                        read(reports / "5_route_drc.rpt"))
    lines.append(f"route_violations = {route['total']}")
    lines.append(f"route_drc_errors = {route['drc_errors']}")
    lines.append(f"route_antenna_nets = {route['antenna_nets']}")

    timing = {c: flowreport.parse_timing(read(out / "timing" / f"{c}.rpt"), c)
              for c in flowreport.CORNERS}
    periods = {c: flowreport.clock_period_ns(timing[c]) for c in flowreport.CORNERS}
    if len(set(periods.values())) != 1:
        raise FlowReportError(f"the corners' reports give different periods: {periods}")
    lines.append(f"period_ns = {periods['slow']:.4f}")
    lines.append(f"derate_pct = {flowreport.derate_pct(read(results / '6_final.sdc')):.3f}")
    for c in flowreport.CORNERS:
        t = timing[c]
        lines.append(f"setup_slack_{c}_ns = {t['setup_slack_ps'] / 1000:.5f}")
        lines.append(f"hold_slack_{c}_ns = {t['hold_slack_ps'] / 1000:.5f}")
    for c in flowreport.CORNERS:
        t = timing[c]
        for side in ("setup", "hold"):
            lines.append(f"{side}_tns_{c}_ns = {t[f'{side}_tns_ps'] / 1000:.5f}")
            lines.append(f"{side}_violators_{c} = {t[f'{side}_violators']}")
            lines.append(f"{side}_skew_{c}_ps = {t[f'{side}_skew_ps']:.2f}")
        lines.append(f"registers_{c} = {t['registers']}")

    design = flowreport.design_figures(read(logs / "6_report.json"))
    lines.append(f"cells = {design['cells']}")
    lines.append(f"area_um2 = {design['area_um2']:.2f}")
    lines.append(f"core_area_um2 = {design['core_area_um2']:.2f}")
    lines.append(f"utilisation_pct = {design['utilisation_pct']:.2f}")
    return lines


def main() -> int:
    args = sys.argv[1:]
    if args and (args[0] != "--read" or len(args) != 2):
        fail("usage: benches/flow.py [--read OUT]  (--read: the figures of an earlier run in OUT)")
    if args:
        out = Path(args[1]).resolve()
    else:
        out = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") \
            else ROOT / "build" / "flow-bench"
        run = subprocess.run(["tclsh", str(ROOT / "scripts" / "flow.tcl"), str(out)], cwd=ROOT)
        if run.returncode != 0:
            fail(f"scripts/flow.tcl failed (exit {run.returncode}); logs in {out}")
    try:
        lines = figures(out)
    except FlowReportError as e:
        fail(str(e))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    from kniq.benchcpu import report_at_exit  # noqa: E402
    report_at_exit()
    sys.exit(main())
