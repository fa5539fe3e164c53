# ==================================================================================================
# test_seq_flow.py: the flow script's report readers
# ==================================================================================================
"""flow/seq_flow.py's readers on small flow trees written here: known answers, the worst slack in both
orders, and missing or garbled reports, which must fail."""

import importlib.util
from pathlib import Path

import pytest

_SPEC = importlib.util.spec_from_file_location(
    "seq_flow", Path(__file__).resolve().parents[2] / "flow" / "seq_flow.py")
seq_flow = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(seq_flow)
FlowError = seq_flow.FlowError

# ---- a finished flow's outputs, as ORFS writes them (only the lines the readers use)

DRC_ONE = """violation type: Metal2.Spacing
\tsrcs: net5 net7
\tbbox = ( 30.1, 40.2 ) - ( 30.4, 40.3 ) on Layer Metal2
"""


def _section(kind, slacks):
    body = "".join(f"-----\n{s:10.2f}   slack ({'MET' if s >= 0 else 'VIOLATED'})\n\n" for s in slacks)
    return (f"\n==========\nfinish report_checks -path_delay {kind}\n----------\n"
            f"Startpoint: a\nEndpoint: b\n{body}")


def make_tree(tmp_path, setup=(22.86,), hold=(6.06, 0.11), setup_ws=22.8624, hold_ws=0.108939,
              drc=0, drc_rpt="", antenna=0, corners=("slow", "fast"),
              derate="set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"):
    sub = seq_flow.SUBDIR
    logs = tmp_path.joinpath("logs", *sub)
    reports = tmp_path.joinpath("reports", *sub)
    results = tmp_path.joinpath("results", *sub)
    for d in (logs, reports, results):
        d.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(
        f'{{"detailedroute__route__drc_errors": {drc}, '
        f'"detailedroute__antenna__violating__nets": {antenna}}}')
    (reports / "5_route_drc.rpt").write_text(drc_rpt)
    (logs / "6_report.log").write_text("".join(f"read_liberty -corner {c} x.lib\n" for c in corners))
    (logs / "6_report.json").write_text(
        f'{{"finish__timing__setup__ws": {setup_ws}, "finish__timing__hold__ws": {hold_ws}}}')
    (reports / "6_finish.rpt").write_text(
        "\n==========\nfinish report_worst_slack\n-----\nworst slack max 22.86\n"
        + _section("min", hold) + _section("max", setup) + "\n==========\nfinish report_power\n")
    (results / "6_final.sdc").write_text("create_clock -name clk -period 31.25 [get_ports clk]\n" + derate)
    return tmp_path


# ---- known answers

def test_known_figures(tmp_path):
    out = seq_flow.figures(make_tree(tmp_path))
    assert out["route_violations"] == 0
    assert out["setup_slack_ns"] == pytest.approx(22.8624)
    assert out["hold_slack_ns"] == pytest.approx(0.108939)


def test_violations_add_drc_and_antenna(tmp_path):
    out = seq_flow.figures(make_tree(tmp_path, drc=2, drc_rpt=DRC_ONE * 2, antenna=3))
    assert (out["route_drc"], out["route_antenna_nets"], out["route_violations"]) == (2, 3, 5)


def test_negative_slack_is_kept(tmp_path):
    out = seq_flow.figures(make_tree(tmp_path, hold=(6.06, -0.25), hold_ws=-0.2512))
    assert out["hold_slack_ns"] == pytest.approx(-0.2512)


# ---- the worst slack, both orders

@pytest.mark.parametrize("slacks", [(5.0, 3.0), (3.0, 5.0)])
def test_worst_report_slack_both_orders(tmp_path, slacks):
    make_tree(tmp_path, setup=slacks, setup_ws=3.0)
    rpt = tmp_path.joinpath("reports", *seq_flow.SUBDIR, "6_finish.rpt")
    assert seq_flow.worst_report_slack(rpt, "max") == pytest.approx(3.0)
    assert seq_flow.figures(tmp_path)["setup_slack_ns"] == pytest.approx(3.0)


def test_report_section_ends_at_next_title(tmp_path):
    # the min section holds 0.11; the max section's smaller slack must not leak into it
    make_tree(tmp_path, setup=(0.05,), setup_ws=0.05, hold=(0.11,), hold_ws=0.11)
    rpt = tmp_path.joinpath("reports", *seq_flow.SUBDIR, "6_finish.rpt")
    assert seq_flow.worst_report_slack(rpt, "min") == pytest.approx(0.11)


# ---- missing, garbled or disagreeing inputs fail

def test_missing_report_fails(tmp_path):
    make_tree(tmp_path)
    tmp_path.joinpath("reports", *seq_flow.SUBDIR, "6_finish.rpt").unlink()
    with pytest.raises(FlowError, match="missing"):
        seq_flow.figures(tmp_path)


def test_garbled_slack_line_fails(tmp_path):
    make_tree(tmp_path)
    rpt = tmp_path.joinpath("reports", *seq_flow.SUBDIR, "6_finish.rpt")
    rpt.write_text(rpt.read_text().replace("0.11   slack (MET)", "0.1l   slack (MET)"))
    with pytest.raises(FlowError, match="unreadable slack"):
        seq_flow.figures(tmp_path)


def test_section_without_slack_fails(tmp_path):
    make_tree(tmp_path, hold=())
    with pytest.raises(FlowError, match="no slack line"):
        seq_flow.figures(tmp_path)


def test_missing_metric_fails(tmp_path):
    make_tree(tmp_path)
    metrics = tmp_path.joinpath("logs", *seq_flow.SUBDIR, "6_report.json")
    metrics.write_text('{"finish__timing__setup__ws": 22.8624}')
    with pytest.raises(FlowError, match="finish__timing__hold__ws"):
        seq_flow.figures(tmp_path)


def test_garbled_metrics_fail(tmp_path):
    make_tree(tmp_path)
    tmp_path.joinpath("logs", *seq_flow.SUBDIR, "5_2_route.json").write_text('{"detailedroute__route__drc')
    with pytest.raises(FlowError, match="not JSON"):
        seq_flow.figures(tmp_path)


def test_non_numeric_metric_fails(tmp_path):
    make_tree(tmp_path, setup_ws='"N/A"')
    with pytest.raises(FlowError, match="not a finite number"):
        seq_flow.figures(tmp_path)


def test_metric_and_report_disagree(tmp_path):
    make_tree(tmp_path, setup_ws=12.8624)
    with pytest.raises(FlowError, match="setup_slack_ns"):
        seq_flow.figures(tmp_path)


def test_drc_count_disagree(tmp_path):
    make_tree(tmp_path, drc=0, drc_rpt=DRC_ONE)
    with pytest.raises(FlowError, match="route DRC"):
        seq_flow.figures(tmp_path)


def test_one_corner_fails(tmp_path):
    make_tree(tmp_path, corners=("slow",))
    with pytest.raises(FlowError, match="fast"):
        seq_flow.figures(tmp_path)


@pytest.mark.parametrize("derate", ["", "set_timing_derate -late 1.0500\n",
                                    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.5000\n"])
def test_derate_missing_or_wrong_fails(tmp_path, derate):
    make_tree(tmp_path, derate=derate)
    with pytest.raises(FlowError, match="set_timing_derate"):
        seq_flow.figures(tmp_path)


# ---- the run itself

def test_no_flow_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert seq_flow.main(["seq_flow.py", str(tmp_path)]) != 0
    assert "FLOW_HOME" in capsys.readouterr().err


def test_flow_home_without_makefile_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert seq_flow.main(["seq_flow.py", str(tmp_path / "run")]) != 0
    assert "Makefile" in capsys.readouterr().err


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seq_flow.main(["seq_flow.py"]) != 0
