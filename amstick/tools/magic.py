"""Magic in batch with the kit's magicrc.

Reads a Tcl script (usually written from amstick/tools/tcl/ by amstick.tools.runner.script); writes the log.
Values reach the script through the environment (in batch mode Magic's $argv holds its own options). Error
lines: Tcl errors reported by Magic's interpreter and the "Creating new cell" that `load` prints for a name
with no .mag (a silent empty cell otherwise: toolchain notes).
"""
from __future__ import annotations

from pathlib import Path

from amstick import kit
from amstick.tools import runner
from amstick.util import require_file

ERRORS = (r"^Error while reading cell", r"^Error parsing", r"^Error:", r"invalid command name", r"illegal character",
          r"^couldn't read file", r"^Creating new cell")


def run(script: Path, cwd: Path, log: Path | None = None, *, env: dict | None = None, errors=ERRORS,
        marker: bool = True, check: bool = True, what: str | None = None) -> runner.ToolRun:
    require_file(kit.MAGICRC, "Magic rc file of the kit")
    return runner.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.MAGICRC), str(Path(script).resolve())],
                      cwd=cwd, log=log, env=env, stdin="", errors=errors, marker=marker, check=check,
                      what=what or f"Magic {Path(script).name}")
