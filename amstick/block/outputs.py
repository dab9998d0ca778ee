"""Readers of what OpenROAD-flow-scripts leaves: its step summary, final-report figures, route counts, warnings.

Reads the flow's make output (the closing step table), logs/<platform>/<design>/base/ (6_report.json,
5_2_route.log, every step log); writes nothing. A missing file, key or line is a CheckError.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from amstick.util import CheckError, require_file

# Final-report figures judged after the flow: key in 6_report.json -> (words, judge)
METRICS = (
    ("finish__timing__setup__ws", "worst setup slack (ns)", lambda v: v >= 0),
    ("finish__timing__hold__ws", "worst hold slack (ns)", lambda v: v >= 0),
    ("finish__timing__drv__max_slew", "max transition violations", lambda v: v == 0),
    ("finish__timing__drv__max_cap", "max capacitance violations", lambda v: v == 0),
    ("finish__timing__drv__max_fanout", "max fanout violations", lambda v: v == 0),
    ("finish__design__instance__count__class:inverter", "inverters", None),
    ("finish__design__instance__count__class:multi_input_combinational_cell",
     "multi-input combinational cells (the tri-state inverters)", None),
    ("finish__design__instance__count__class:tap_cell", "tap cells", None),
    ("finish__design__instance__count__class:fill_cell", "fill cells", None),
    ("finish__design_powergrid__drop__worst__net:VDD__corner:default", "worst IR drop on VDD (V)", None),
    ("finish__design_powergrid__drop__worst__net:VSS__corner:default", "worst IR drop on VSS (V)", None),
)


def read_metrics(report_json: Path) -> dict[str, float]:
    try:
        d = json.loads(require_file(Path(report_json), "final report metrics").read_text())
    except json.JSONDecodeError as e:
        raise CheckError(f"{report_json}: unreadable JSON: {e}") from e
    out = {}
    for key, words, _ in METRICS:
        if key not in d or not isinstance(d[key], (int, float)):
            raise CheckError(f"{report_json}: no {words} ({key})")
        out[key] = float(d[key])
    return out


def route_log_counts(route_log: Path) -> tuple[int, int]:
    """(detailed-route violations, antenna net violations) from the last counts in the 5_2_route log."""
    text = require_file(Path(route_log), "detailed-route log").read_text(errors="replace")
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    ant = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not drc:
        raise CheckError(f"{route_log}: no final detailed-route violation count (DRT-0199)")
    if not ant:
        raise CheckError(f"{route_log}: no antenna check count (ANT-0002)")
    return int(drc[-1]), int(ant[-1])


def flow_summary(make_output: str) -> list[tuple[str, float, float]]:
    """The flow's closing table 'Log  Elapsed/s  Peak Memory/MB': (step, seconds, MB) per step."""
    lines = make_output.splitlines()
    starts = [i for i, l in enumerate(lines) if re.match(r"^Log\s+Elapsed/s\s+Peak Memory/MB", l)]
    if not starts:
        raise CheckError("the flow's output has no step summary (Log / Elapsed/s / Peak Memory/MB)")
    out = []
    for l in lines[starts[-1] + 1:]:
        m = re.match(r"^(\w+)\s+(\d+(?:\.\d+)?)\s+(\d+(?:\.\d+)?)\b", l)
        if not m:
            break
        out.append((m.group(1), float(m.group(2)), float(m.group(3))))
    if not out or out[-1][0] != "Total":
        raise CheckError("the flow's step summary has no Total line")
    return out


def step_digests(make_output: str) -> dict[str, str]:
    """Step -> the flow summary's sha1sum column (first 20 hex digits of the step's .odb; "N/A" for a step that
    writes none): equal digests mean equal databases, step by step."""
    lines = make_output.splitlines()
    starts = [i for i, l in enumerate(lines) if re.match(r"^Log\s+Elapsed/s\s+Peak Memory/MB\s+sha1sum", l)]
    if not starts:
        raise CheckError("the flow's output has no step summary with a sha1sum column")
    out = {}
    for l in lines[starts[-1] + 1:]:
        m = re.match(r"^(\w+)\s+\d+(?:\.\d+)?\s+\d+(?:\.\d+)?\s+([0-9a-f]{20}|N/A)\s*$", l)
        if not m:
            break
        out[m.group(1)] = m.group(2)
    if not any(d != "N/A" for d in out.values()):
        raise CheckError("the flow's step summary has no .odb digest")
    return out


def peak_memory(steps: list[tuple[str, float, float]]) -> float:
    """The largest peak memory (MB) of the flow's steps; it must equal the summary's Total figure."""
    rows = [s for s in steps if s[0] != "Total"]
    total = [s for s in steps if s[0] == "Total"]
    if not rows or len(total) != 1:
        raise CheckError("the flow's step summary needs step rows and one Total row")
    peak = max(s[2] for s in rows)
    if peak != total[0][2]:
        raise CheckError(f"largest step peak memory {peak} MB differs from the summary's Total {total[0][2]} MB")
    return peak


def failed_step(logs_dir: Path, make_output: str = "") -> str:
    logs = sorted(Path(logs_dir).glob("*.log"), key=lambda p: p.stat().st_mtime) if Path(logs_dir).is_dir() else []
    if not logs:
        errs = [l.strip() for l in make_output.splitlines() if "***" in l or "Error" in l][-2:]
        return "before the first step (no log written): " + (" | ".join(errs) or "see make output")
    last = logs[-1]
    tail = [l for l in last.read_text(errors="replace").splitlines() if "ERROR" in l or "Error" in l][-3:]
    return f"{last.stem} ({last}): " + (" | ".join(tail) if tail else "see log")


def log_warnings(logs_dir: Path) -> dict[str, int]:
    """Counts of the flow's warnings that bear on the library (by message id and text)."""
    out: dict[str, int] = {}
    for log in sorted(Path(logs_dir).glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            m = re.match(r"\[WARNING (ODB-0176|GRT-0246|ODB-0034|ODB-0383)\] (.*)", line)
            if m:
                text = m.group(2)
                if m.group(1) == "ODB-0034":
                    text = re.sub(r"iterm \S+/(\w+)$", r"iterm */\1", text)     # counted per pin name
                k = f"{m.group(1)} {text}"
                out[k] = out.get(k, 0) + 1
    return out
