"""KLayout in batch: a Ruby or Python script with -rd variables.

Reads the script and what its variables name; writes the log. The kit's DRC deck prints nothing we can use
as an end marker, so the caller checks the report it asked for (amstick.signoff.drc does).
"""
from __future__ import annotations

from pathlib import Path

from amstick.tools import runner

ERRORS = (r"^ERROR:", r"(?i)^\s*\*\*\* error", r"Error: ")


def run(script: Path, variables: dict, cwd: Path, log: Path | None = None, *, marker: bool = False,
        errors=ERRORS, check: bool = True) -> runner.ToolRun:
    cmd = ["klayout", "-b", "-r", str(Path(script).resolve())]
    for k, v in variables.items():
        cmd += ["-rd", f"{k}={v}"]
    return runner.run(cmd, cwd=cwd, log=log, marker=marker, errors=errors, check=check,
                      what=f"KLayout {Path(script).name}")
