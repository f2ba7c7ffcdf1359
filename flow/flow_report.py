#!/usr/bin/env python3
"""Figures of the SERTEL controller's OpenROAD flow, read from its reports.

    route_violations = N   detailed router's last violation count or the entries of its DRC report (the
                           larger, so that neither can hide the other), plus the nets that the last
                           antenna check after routing found in violation
    setup_slack_ns = X     worst setup slack over the slow and fast corners (flow/sta.tcl, 5% derate)
    hold_slack_ns = Y      worst hold slack over the slow and fast corners

A missing file, a report without the expected lines, or a timing run that did not finish is an error
(exit 1, no figure printed): a check that can't run never passes.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
_DRT_COUNT = re.compile(r"Number of violations\s*=\s*(\d+)")
_ANT_COUNT = re.compile(r"Found\s+(\d+)\s+net violations")
_STA_LINE = re.compile(r"^SERTEL_STA\s+(\S+)\s+(\S+)\s*$")


class ReportError(Exception):
    """A report is missing, incomplete or unreadable."""


def _read(path: Path, what: str) -> str:
    try:
        return path.read_text(errors="replace")
    except OSError as exc:
        raise ReportError(f"{what}: cannot read {path}: {exc.strerror}") from exc


def route_log_violations(text: str) -> int:
    """The detailed router's last 'Number of violations = N' (it prints one per iteration)."""
    counts = _DRT_COUNT.findall(text)
    if not counts:
        raise ReportError("route log: no 'Number of violations' line (detailed routing did not run or finish)")
    return int(counts[-1])


def antenna_violations(text: str) -> int:
    """Nets in violation at the route log's last antenna check ('[INFO ANT-0002] Found N net violations.')."""
    counts = _ANT_COUNT.findall(text)
    if not counts:
        raise ReportError("route log: no antenna check after routing ('Found N net violations')")
    return int(counts[-1])


def drc_report_violations(text: str) -> int:
    """Entries of the router's DRC report: one 'violation type:' line each; an empty report is clean."""
    entries = 0
    for line in text.splitlines():
        s = line.strip()
        if not s:
            continue
        if s.lower().startswith("violation type"):
            entries += 1
        elif not (s.startswith("srcs") or s.startswith("bbox") or s.startswith("congestion")
                  or s.startswith("comment")):
            raise ReportError(f"DRC report: unexpected line {s[:60]!r}")
    return entries


def sta_figures(text: str) -> tuple[float, float]:
    """Worst setup and hold slack over the corners, from the 'SERTEL_STA key value' lines of flow/sta.tcl."""
    values: dict[str, str] = {}
    for line in text.splitlines():
        m = _STA_LINE.match(line.strip())
        if m:
            values[m.group(1)] = m.group(2)
    if "error" in values:
        raise ReportError(f"timing: sta.tcl reported an error ({values['error']})")
    if values.get("done") != "1":
        raise ReportError("timing: sta.tcl did not finish (no 'SERTEL_STA done 1')")
    setup, hold = [], []
    for corner in CORNERS:
        for key, into in ((f"setup_ns_{corner}", setup), (f"hold_ns_{corner}", hold)):
            if key not in values:
                raise ReportError(f"timing: no {key}")
            try:
                x = float(values[key])
            except ValueError as exc:
                raise ReportError(f"timing: {key} is not a number: {values[key]!r}") from exc
            if not math.isfinite(x) or abs(x) > 1.0e6:
                raise ReportError(f"timing: {key} = {values[key]}: no path was timed")
            into.append(x)
    return min(setup), min(hold)


def figures(route_log: Path, drc: Path, sta: Path) -> dict[str, float]:
    log = _read(route_log, "route log")
    violations = max(route_log_violations(log), drc_report_violations(_read(drc, "DRC report")))
    violations += antenna_violations(log)
    setup, hold = sta_figures(_read(sta, "timing log"))
    return {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--route-log", type=Path, required=True, help="ORFS 5_2_route.log")
    ap.add_argument("--drc", type=Path, required=True, help="ORFS 5_route_drc.rpt")
    ap.add_argument("--sta", type=Path, required=True, help="log of flow/sta.tcl")
    args = ap.parse_args(argv)
    try:
        fig = figures(args.route_log, args.drc, args.sta)
    except ReportError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1
    print(f"route_violations = {int(fig['route_violations'])}")
    print(f"setup_slack_ns = {fig['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {fig['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
