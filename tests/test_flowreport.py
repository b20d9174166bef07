"""kniq.flowreport and bench flow's reading of the flow's outputs, on small reports under
tests/cases/flow/ with known answers: both corners, both orders, a negative slack, garbled,
cut-short, unconstrained and missing reports, derates written in several ways, route metrics."""

import importlib.util
import shutil
from pathlib import Path

import pytest

from kniq import flowreport
from kniq.flowreport import FlowReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def load_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# ---- one corner's timing report ----

def test_slow_report_known_answer():
    t = flowreport.parse_timing(case("slow.rpt"), "slow")
    assert t["setup_slack_ps"] == pytest.approx(312.5)
    assert t["hold_slack_ps"] == pytest.approx(21.75)
    assert t["setup_skew_ps"] == pytest.approx(41.25)
    assert t["hold_skew_ps"] == pytest.approx(38.5)
    assert t["registers"] == 539 and t["registers_clocked"] == 539
    assert t["clocks"] == [("ckl", ["clk_i"], 2000.0)]
    assert len(t["liberty"]) == 2
    assert flowreport.clock_period_ns(t) == pytest.approx(2.0)


def test_fast_report_known_answer():
    t = flowreport.parse_timing(case("fast.rpt"), "fast")
    assert t["setup_slack_ps"] == pytest.approx(1104.0)
    assert t["hold_slack_ps"] == pytest.approx(9.25)


@pytest.mark.parametrize("text, corner", [("slow.rpt", "fast"), ("fast.rpt", "slow")])
def test_report_of_the_other_corner_fails(text, corner):
    with pytest.raises(FlowReportError, match="corner"):
        flowreport.parse_timing(case(text), corner)


def test_negative_hold_slack_is_read_as_negative():
    t = flowreport.parse_timing(case("fast_hold_miss.rpt"), "fast")
    assert t["hold_slack_ps"] == pytest.approx(-12.5)
    assert t["hold_tns_ps"] == pytest.approx(-20.0)
    assert t["hold_violators"] == 2
    assert t["setup_slack_ps"] == pytest.approx(1104.0)


@pytest.mark.parametrize("name, message", [
    ("slow_garbled.rpt", "not 'name = value'"),
    ("slow_no_hold.rpt", "no hold_slack_ps"),
    ("slow_unconstrained.rpt", "no constrained path"),
])
def test_bad_reports_fail(name, message):
    with pytest.raises(FlowReportError, match=message):
        flowreport.parse_timing(case(name), "slow")


def test_empty_report_and_repeated_figure_fail():
    with pytest.raises(FlowReportError, match="empty"):
        flowreport.parse_timing("", "slow")
    with pytest.raises(FlowReportError, match="2 times"):
        flowreport.parse_timing(case("slow.rpt") + "setup_slack_ps = 5.0\n", "slow")
    with pytest.raises(FlowReportError, match="not a number"):
        flowreport.parse_timing(case("slow.rpt").replace("= 312.500", "= nan?"), "slow")


def test_unclocked_registers_fail():
    text = case("slow.rpt").replace("registers_clocked = 539", "registers_clocked = 500")
    with pytest.raises(FlowReportError, match="39 of 539 registers"):
        flowreport.parse_timing(text, "slow")


def test_timing_without_the_layouts_parasitics_fails():
    # scripts/flow_timing.tcl without read_spef counted 5343 such drivers on the routed block
    text = case("slow.rpt").replace("unannotated_drivers = 0", "unannotated_drivers = 5343")
    with pytest.raises(FlowReportError, match="5343 connected drivers have no parasitics"):
        flowreport.parse_timing(text, "slow")


def test_clock_on_another_port_has_no_period():
    text = case("slow.rpt").replace("clock = ckl clk_i", "clock = ckl det_i")
    t = flowreport.parse_timing(text, "slow")
    with pytest.raises(FlowReportError, match="no clock on clk_i"):
        flowreport.clock_period_ns(t)


def test_period_in_ns_not_ps():
    text = case("slow.rpt").replace("clk_i 2000.000", "clk_i 4000.000")
    assert flowreport.clock_period_ns(flowreport.parse_timing(text, "slow")) == pytest.approx(4.0)


# ---- derate ----

@pytest.mark.parametrize("name, pct", [
    ("final.sdc", 5.0),           # OpenSTA's merged form: early 0.95, late 1.05 on all delays
    ("split.sdc", 5.0),           # the least of cell early 5 %, net early 6 %, late 8 %
    ("cells_only.sdc", 0.0),      # net delays not derated
    ("no_derate.sdc", 0.0),
    ("late_data_only.sdc", 0.0),  # clock paths have no late derate
])
def test_derate(name, pct):
    assert flowreport.derate_pct(case(name)) == pytest.approx(pct, abs=1e-9)


def test_derate_early_above_one_is_negative():
    text = case("no_derate.sdc") + "set_timing_derate -early 1.0200\nset_timing_derate -late 1.0500\n"
    assert flowreport.derate_pct(text) == pytest.approx(-2.0)


def test_derate_of_text_without_clock_fails():
    with pytest.raises(FlowReportError, match="no clock"):
        flowreport.derate_pct("set_timing_derate -early 0.95\n")


# ---- routing and design figures ----

def test_route_clean():
    r = flowreport.route_violations(case("route_clean.json"), case("drc_clean.rpt"))
    assert r == {"drc_errors": 0, "antenna_nets": 0, "total": 0}


def test_route_with_violations():
    r = flowreport.route_violations(case("route_dirty.json"), case("drc_dirty.rpt"))
    assert r == {"drc_errors": 3, "antenna_nets": 1, "total": 4}


def test_route_report_and_metrics_disagree():
    with pytest.raises(FlowReportError, match="lists 3 violations, the metrics 0"):
        flowreport.route_violations(case("route_clean.json"), case("drc_dirty.rpt"))
    with pytest.raises(FlowReportError, match="lists 0 violations, the metrics 3"):
        flowreport.route_violations(case("route_dirty.json"), case("drc_clean.rpt"))


def test_route_metrics_missing_or_garbled():
    with pytest.raises(FlowReportError, match="no detailedroute__route__drc_errors"):
        flowreport.route_violations(case("route_no_total.json"), case("drc_clean.rpt"))
    with pytest.raises(FlowReportError, match="not JSON"):
        flowreport.route_violations(case("route_clean.json")[:60], case("drc_clean.rpt"))


def test_design_figures():
    d = flowreport.design_figures(case("report.json"))
    assert d["cells"] == 5200
    assert d["area_um2"] == pytest.approx(650.25)
    assert d["core_area_um2"] == pytest.approx(1100.0)
    assert d["utilisation_pct"] == pytest.approx(59.1136)


# ---- the bench on a run folder made of the cases ----

def run_folder(tmp_path, slow="slow.rpt", fast="fast.rpt", sdc="final.sdc",
               route="route_clean.json", drc="drc_clean.rpt"):
    design = Path("asap7") / "kniq_ctrl" / "base"
    files = {
        tmp_path / "timing" / "slow.rpt": slow,
        tmp_path / "timing" / "fast.rpt": fast,
        tmp_path / "results" / design / "6_final.sdc": sdc,
        tmp_path / "logs" / design / "5_2_route.json": route,
        tmp_path / "reports" / design / "5_route_drc.rpt": drc,
        tmp_path / "logs" / design / "6_report.json": "report.json",
    }
    for dest, name in files.items():
        if name is None:
            continue
        dest.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, dest)
    return tmp_path


def printed(lines):
    out = {}
    for line in lines:
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def test_bench_figures_known_answer(tmp_path):
    bench = load_bench()
    f = printed(bench.figures(run_folder(tmp_path)))
    assert f["route_violations"] == 0
    assert f["period_ns"] == pytest.approx(2.0)
    assert f["derate_pct"] == pytest.approx(5.0)
    assert f["setup_slack_slow_ns"] == pytest.approx(0.3125)
    assert f["hold_slack_slow_ns"] == pytest.approx(0.02175)
    assert f["setup_slack_fast_ns"] == pytest.approx(1.104)
    assert f["hold_slack_fast_ns"] == pytest.approx(0.00925)
    assert f["setup_skew_slow_ps"] == pytest.approx(41.25)
    assert f["cells"] == 5200


def test_bench_hold_miss_lands_on_the_fast_hold_row(tmp_path):
    bench = load_bench()
    f = printed(bench.figures(run_folder(tmp_path, fast="fast_hold_miss.rpt")))
    assert f["hold_slack_fast_ns"] == pytest.approx(-0.0125)
    assert f["hold_slack_slow_ns"] == pytest.approx(0.02175)
    assert f["setup_slack_fast_ns"] == pytest.approx(1.104)


def test_bench_swapped_corner_files_fail(tmp_path):
    bench = load_bench()
    with pytest.raises(FlowReportError, match="corner"):
        bench.figures(run_folder(tmp_path, slow="fast.rpt", fast="slow.rpt"))


@pytest.mark.parametrize("missing", ["fast", "slow", "sdc", "route", "drc"])
def test_bench_missing_report_fails(tmp_path, missing):
    bench = load_bench()
    with pytest.raises(FlowReportError, match="missing"):
        bench.figures(run_folder(tmp_path, **{missing: None}))


def test_bench_route_violations_printed(tmp_path):
    bench = load_bench()
    f = printed(bench.figures(run_folder(tmp_path, route="route_dirty.json", drc="drc_dirty.rpt")))
    assert f["route_violations"] == 4
    assert f["route_drc_errors"] == 3


def test_bench_missing_derate_prints_zero(tmp_path):
    bench = load_bench()
    f = printed(bench.figures(run_folder(tmp_path, sdc="no_derate.sdc")))
    assert f["derate_pct"] == 0.0
