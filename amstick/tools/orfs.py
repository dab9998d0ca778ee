"""OpenROAD-flow-scripts (make with $FLOW_HOME/Makefile) and openroad on a script file.

Reads the design's config.mk or the script; writes the log. `make` reports success by its status and prints no
end marker of ours; its output holds every step's output, so an error line of make, OpenROAD or a flow script
fails the run too (a good run of the am_chain block prints none: its make.log, 2026-12-18). A timing miss does
not fail the flow (toolchain notes), so the block's judges read its reports (amstick.block). openroad runs a
script of ours, which ends with `puts AMSTICK_DONE`.
"""
from __future__ import annotations

from pathlib import Path

from amstick import kit
from amstick.tools import runner
from amstick.util import require_file

MAKE_ERRORS = (r"^make(\[\d+\])?: \*\*\*", r"^\[ERROR [A-Z]+-\d+\]", r"^Error: ")
OPENROAD_ERRORS = (r"^\[ERROR", r"^Error:")


def make(config: Path, cwd: Path, log: Path, targets=(), variables: dict | None = None, check: bool = True,
         env: dict | None = None) -> runner.ToolRun:
    """`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<config> VAR=value... targets` in cwd. With check=False the
    run is returned as it is (the caller reads the failure, then calls make_verdict)."""
    require_file(kit.FLOW_MAKEFILE, "OpenROAD-flow-scripts Makefile")
    cmd = ["make", "-f", str(kit.FLOW_MAKEFILE), f"DESIGN_CONFIG={Path(config).resolve()}"]
    cmd += [f"{k}={v}" for k, v in (variables or {}).items()] + list(targets)
    return runner.run(cmd, cwd=cwd, log=log, marker=False, errors=MAKE_ERRORS, check=check, env=env,
                      what=_make_what(targets))


def _make_what(targets) -> str:
    return f"OpenROAD-flow-scripts {' '.join(targets) or 'all'}"


def make_verdict(r: runner.ToolRun, targets=()) -> None:
    """The runner's rule on a make run taken with check=False: CheckError on a bad status or an error line."""
    runner.verdict(r, marker=False, errors=MAKE_ERRORS, what=_make_what(targets))


def openroad(script: Path, cwd: Path, log: Path, check: bool = True) -> runner.ToolRun:
    return runner.run(["openroad", "-no_init", "-no_splash", "-exit", str(Path(script).resolve())], cwd=cwd,
                      log=log, errors=OPENROAD_ERRORS, check=check, what=f"openroad {Path(script).name}")
