# ==================================================================================================
# seq_flow.py: the sequencer through the stock OpenROAD flow, with figures
# ==================================================================================================
"""The sequencer through the kit's stock OpenROAD flow, and the figures read from its reports.

    python3 flow/seq_flow.py [RUN_DIR]        (default: $SIGNOFF_DIR, the run folder signoff gives)

Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` (ihp-sg13g2, corners slow and fast,
rtl/seq.sv, flow/seq.sdc) with WORK_HOME = RUN_DIR/orfs (logs, objects, reports, results), its output
in RUN_DIR/flow.log, and reads what the flow wrote:
  route_drc           detailed route's DRC count (logs 5_2_route.json), the same count in 5_route_drc.rpt
  route_antenna_nets  nets that break the antenna rule after routing (5_2_route.json)
  route_violations    the sum of the two
  setup_slack_ns      worst setup slack of the routed, extracted design over both corners (6_report.json),
  hold_slack_ns       worst hold slack, likewise; each must match the worst slack line of 6_finish.rpt's
                      report_checks section (max, min) within its two printed decimals
Both corners must have been loaded for the final report (its log), and the final SDC must hold the 5 %
derate (set_timing_derate -late 1.05 and -early 0.95) that flow/seq.sdc sets.
A missing FLOW_HOME, a failed flow, a missing report, key or line, or a disagreement exits non-zero
without figures. The flow's `make lvs` is not run.
"""

from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
DERATE = {"late": 1.05, "early": 0.95}
NUM_CORES = 2            # the flow's threads
FLOW_TIMEOUT_S = 1800    # a stuck tool fails the run; a full run takes about 80 s
SUBDIR = ("ihp-sg13g2", "seq", "base")


class FlowError(Exception):
    """A report, key or line is missing or unreadable, or two readings disagree."""


# ---- readers of the flow's outputs

def _text(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"missing: {path}")
    return path.read_text(errors="replace")


def metric(path: Path, key: str) -> float:
    """One numeric metric from an ORFS metrics file (JSON)."""
    try:
        data = json.loads(_text(path))
    except json.JSONDecodeError as exc:
        raise FlowError(f"{path}: not JSON ({exc})") from exc
    if key not in data:
        raise FlowError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} = {value!r} is not a finite number")
    return float(value)


def drc_report_count(path: Path) -> int:
    """Violations listed in a detailed route DRC report (one 'violation type:' line each)."""
    return sum(1 for line in _text(path).splitlines() if line.strip().startswith("violation type:"))


def worst_report_slack(path: Path, kind: str) -> float:
    """Worst (least) slack of the report_checks -path_delay KIND section (max: setup, min: hold)."""
    lines = _text(path).splitlines()
    title = f"report_checks -path_delay {kind}"
    starts = [i for i, line in enumerate(lines) if line.strip().endswith(title)]
    if len(starts) != 1:
        raise FlowError(f"{path}: {len(starts)} sections '{title}' (one expected)")
    slacks = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("====="):
            break
        if "slack" in line and ("MET" in line or "VIOLATED" in line):
            m = re.fullmatch(r"\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*", line)
            if not m:
                raise FlowError(f"{path}: unreadable slack line: {line.strip()!r}")
            slacks.append(float(m.group(1)))
    if not slacks:
        raise FlowError(f"{path}: no slack line under '{title}'")
    return min(slacks)


def sdc_derates(path: Path) -> dict:
    """set_timing_derate -late / -early factors of an SDC that apply to every delay."""
    found = {}
    for line in _text(path).splitlines():
        m = re.fullmatch(r"\s*set_timing_derate\s+-(late|early)\s+([0-9.eE+-]+)\s*", line)
        if m:
            if m.group(1) in found:
                raise FlowError(f"{path}: two set_timing_derate -{m.group(1)} lines")
            found[m.group(1)] = float(m.group(2))
    return found


def corners_loaded(path: Path) -> set:
    """Corners whose Liberty the step's log shows read (read_liberty -corner NAME)."""
    return set(re.findall(r"read_liberty -corner (\S+)", _text(path)))


def figures(work: Path) -> dict:
    """Every figure from a finished flow under WORK_HOME = work."""
    logs = work.joinpath("logs", *SUBDIR)
    reports = work.joinpath("reports", *SUBDIR)
    results = work.joinpath("results", *SUBDIR)

    drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    listed = drc_report_count(reports / "5_route_drc.rpt")
    if int(drc) != listed:
        raise FlowError(f"route DRC: {int(drc)} in the metrics, {listed} in 5_route_drc.rpt")
    antenna = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")

    missing = set(CORNERS) - corners_loaded(logs / "6_report.log")
    if missing:
        raise FlowError(f"6_report.log: corner(s) {sorted(missing)} not loaded")
    derates = sdc_derates(results / "6_final.sdc")
    for side, factor in DERATE.items():
        if side not in derates or abs(derates[side] - factor) > 1e-6:
            raise FlowError(f"6_final.sdc: set_timing_derate -{side} {derates.get(side)}, {factor} expected")

    out = {"route_drc": int(drc), "route_antenna_nets": int(antenna),
           "route_violations": int(drc) + int(antenna)}
    for name, key, kind in (("setup_slack_ns", "finish__timing__setup__ws", "max"),
                            ("hold_slack_ns", "finish__timing__hold__ws", "min")):
        value = metric(logs / "6_report.json", key)
        printed = worst_report_slack(reports / "6_finish.rpt", kind)
        if abs(value - printed) > 0.0051:
            raise FlowError(f"{name}: {value} in 6_report.json, {printed} in 6_finish.rpt")
        out[name] = value
    return out


# ---- the run

def run_flow(run_dir: Path) -> Path:
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)")
    makefile = Path(flow_home) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile in FLOW_HOME={flow_home}")
    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)   # make would take a stale run's steps as done
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")
    cmd = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
           f"NUM_CORES={NUM_CORES}"]
    log = run_dir / "flow.log"
    with open(log, "w") as fh:
        fh.write(" ".join(cmd) + "\n")
        fh.flush()
        try:
            proc = subprocess.run(cmd, cwd=ROOT, env=env, stdout=fh, stderr=subprocess.STDOUT,
                                  timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired as exc:
            raise FlowError(f"flow timed out after {FLOW_TIMEOUT_S} s (log {log})") from exc
    if proc.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"flow failed with exit {proc.returncode} (log {log})")
    return work


def main(argv: list) -> int:
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not run_dir:
        print("ERROR: no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        out = figures(run_flow(run_dir))
    except FlowError as exc:
        print(f"ERROR: {exc}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
