"""OpenSTA (`sta`) on a script file.

Reads the script; writes the log. A script file run with -exit stops at its first error with status 1
(commands fed on stdin keep going: never do that); scripts end with `puts AMSTICK_DONE`. Warnings are errors
for our gates (a bad related_pin or a black box is only a warning in OpenSTA: toolchain notes).
"""
from __future__ import annotations

from pathlib import Path

from amstick.tools import runner

ERRORS = (r"(?i)^\s*Error\b", r"(?i)^\s*Warning\b")


def run(script: Path, cwd: Path, log: Path | None = None, *, errors=ERRORS, check: bool = True) -> runner.ToolRun:
    return runner.run(["sta", "-no_init", "-no_splash", "-exit", str(Path(script).resolve())], cwd=cwd, log=log,
                      errors=errors, check=check, what=f"OpenSTA {Path(script).name}")
