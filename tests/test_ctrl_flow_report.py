"""Tests of flow/flow_report.py, the reader of the controller's OpenROAD reports."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "flow_report.py")
fr = importlib.util.module_from_spec(_spec)
sys.modules["flow_report"] = fr
_spec.loader.exec_module(fr)

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 266 violations.
[INFO DRT-0199]   Number of violations = 266.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 31.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

ANT = "[INFO ANT-0002] Found {} net violations.\n[INFO ANT-0001] Found {} pin violations.\n"

DRC_TWO = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer Metal2
violation type: EOL
	srcs: net7
	bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1) on Layer Metal3
"""


def sta_text(setup_slow, setup_fast, hold_slow, hold_fast, done=True):
    lines = [
        "OpenROAD 26Q2",
        f"SERTEL_STA setup_ns_slow {setup_slow}",
        f"SERTEL_STA hold_ns_slow {hold_slow}",
        f"SERTEL_STA setup_ns_fast {setup_fast}",
        f"SERTEL_STA hold_ns_fast {hold_fast}",
        "Startpoint: nacc[3]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)",
    ]
    if done:
        lines.append("SERTEL_STA done 1")
    return "\n".join(lines) + "\n"


def write(tmp_path, route=ROUTE_LOG, drc="", sta=None):
    paths = {}
    for name, text in (("route", route), ("drc", drc), ("sta", sta)):
        if text is not None:
            p = tmp_path / name
            p.write_text(text)
            paths[name] = p
        else:
            paths[name] = tmp_path / (name + ".missing")
    return paths


def test_known_answer(tmp_path):
    p = write(tmp_path, sta=sta_text(5.1234, 6.5, 0.2345, 0.1111))
    fig = fr.figures(p["route"], p["drc"], p["sta"])
    assert fig == {"route_violations": 0, "setup_slack_ns": 5.1234, "hold_slack_ns": 0.1111}


def test_main_prints_figures(tmp_path, capsys):
    p = write(tmp_path, sta=sta_text(5.1234, 6.5, 0.2345, 0.1111))
    assert fr.main(["--route-log", str(p["route"]), "--drc", str(p["drc"]), "--sta", str(p["sta"])]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["route_violations = 0", "setup_slack_ns = 5.1234", "hold_slack_ns = 0.1111"]


def test_antenna_nets_added(tmp_path):
    p = write(tmp_path, route=ROUTE_LOG + ANT.format(2, 3), drc=DRC_TWO, sta=sta_text(1, 1, 1, 1))
    assert fr.figures(p["route"], p["drc"], p["sta"])["route_violations"] == 4


def test_route_log_without_antenna_check_fails():
    with pytest.raises(fr.ReportError):
        fr.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_last_router_count_not_first():
    assert fr.route_log_violations(ROUTE_LOG) == 0
    assert fr.route_log_violations(ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 3.\n") == 3


def test_drc_entries_counted():
    assert fr.drc_report_violations("") == 0
    assert fr.drc_report_violations(DRC_TWO) == 2


@pytest.mark.parametrize("route_n, drc", [(0, DRC_TWO), (2, "")])
def test_violations_worst_of_log_and_report_both_orders(tmp_path, route_n, drc):
    route = f"[INFO DRT-0199]   Number of violations = {route_n}.\n" + ANT.format(0, 0)
    p = write(tmp_path, route=route, drc=drc, sta=sta_text(1, 1, 1, 1))
    assert fr.figures(p["route"], p["drc"], p["sta"])["route_violations"] == 2


@pytest.mark.parametrize("slow, fast", [(-0.25, 3.0), (3.0, -0.25)])
def test_setup_worst_corner_both_orders(slow, fast):
    setup, hold = fr.sta_figures(sta_text(slow, fast, 0.3, 0.4))
    assert setup == -0.25 and hold == 0.3


@pytest.mark.parametrize("slow, fast", [(0.02, 0.5), (0.5, 0.02)])
def test_hold_worst_corner_both_orders(slow, fast):
    setup, hold = fr.sta_figures(sta_text(4.0, 5.0, slow, fast))
    assert hold == 0.02 and setup == 4.0


def test_sign_kept():
    setup, hold = fr.sta_figures(sta_text(-1.5, 2.0, -0.01, 0.3))
    assert setup == -1.5 and hold == -0.01


@pytest.mark.parametrize("which", ["route", "drc", "sta"])
def test_missing_file_fails(tmp_path, which, capsys):
    texts = {"route": ROUTE_LOG, "drc": "", "sta": sta_text(1, 1, 1, 1)}
    texts[which] = None
    p = write(tmp_path, **texts)
    with pytest.raises(fr.ReportError):
        fr.figures(p["route"], p["drc"], p["sta"])
    assert fr.main(["--route-log", str(p["route"]), "--drc", str(p["drc"]), "--sta", str(p["sta"])]) == 1
    assert capsys.readouterr().out == ""


def test_route_log_without_count_fails():
    with pytest.raises(fr.ReportError):
        fr.route_log_violations("[INFO DRT-0195] Start 0th optimization iteration.\nKilled\n")


def test_garbled_drc_report_fails():
    with pytest.raises(fr.ReportError):
        fr.drc_report_violations("Segmentation fault (core dumped)\n")


@pytest.mark.parametrize(
    "text",
    [
        sta_text(1, 1, 1, 1, done=False),  # timing run cut short
        sta_text(1, 1, 1, 1).replace("SERTEL_STA hold_ns_fast 1\n", ""),  # a corner missing
        sta_text("nan", 1, 1, 1),
        sta_text("abc", 1, 1, 1),
        sta_text(1e30, 1, 1, 1),  # OpenSTA's infinity: nothing timed
        "SERTEL_STA error missing_file 6_final.spef\n",
        "",
    ],
)
def test_garbled_timing_fails(text):
    with pytest.raises(fr.ReportError):
        fr.sta_figures(text)
