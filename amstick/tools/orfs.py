"""OpenROAD-flow-scripts (make with $FLOW_HOME/Makefile) and openroad on a script file.

Reads the design's config.mk or the script; writes the log. `make` reports success by its status; a timing
miss does not fail the flow (toolchain notes), so the block's judges read its reports (amstick.block).
"""
from __future__ import annotations

from pathlib import Path

from amstick import kit
from amstick.tools import runner
from amstick.util import require_file

MAKE_ERRORS = (r"^make(\[\d+\])?: \*\*\*",)
OPENROAD_ERRORS = (r"^\[ERROR", r"^Error:")


def make(config: Path, cwd: Path, log: Path, targets=(), variables: dict | None = None, check: bool = True,
         env: dict | None = None) -> runner.ToolRun:
    require_file(kit.FLOW_MAKEFILE, "OpenROAD-flow-scripts Makefile")
    cmd = ["make", "-f", str(kit.FLOW_MAKEFILE), f"DESIGN_CONFIG={Path(config).resolve()}"]
    cmd += [f"{k}={v}" for k, v in (variables or {}).items()] + list(targets)
    return runner.run(cmd, cwd=cwd, log=log, marker=False, errors=MAKE_ERRORS, check=check, env=env,
                      what=f"OpenROAD-flow-scripts {' '.join(targets) or 'all'}")


def openroad(script: Path, cwd: Path, log: Path, check: bool = True) -> runner.ToolRun:
    return runner.run(["openroad", "-no_init", "-no_splash", "-exit", str(Path(script).resolve())], cwd=cwd,
                      log=log, errors=OPENROAD_ERRORS, check=check, what=f"openroad {Path(script).name}")
