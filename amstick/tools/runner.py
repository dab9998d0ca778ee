"""The one rule for running an external program.

Reads the program's output; writes it to the run's log file. Every wrapper (amstick.tools.magic, netgen,
ngspice, klayout, opensta, orfs) calls `run` here, so that these hold for every program alike:

- a program that is not on PATH, a missing input script, an exit status other than the accepted ones, a
  missing end marker, or a line that matches one of the program's error patterns raises CheckError, whose
  message names the program, the log file and the first offending lines: never a pass;
- the end marker is spelled one way, DONE_MARKER ("AMSTICK_DONE"), printed alone on a line as the last thing a
  script of ours does (Tcl `puts`, ngspice `echo`, Python `print`); a run that should print it and does not
  has not finished;
- every run has a folder of its own (`cwd`, created here) and a log file, given by the caller.

Scripts kept as files (amstick/tools/tcl/*.tcl) are filled in by `script`, which replaces @NAME@ placeholders
and fails on a placeholder left unfilled or a value that fills nothing.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from amstick.util import CheckError

DONE_MARKER = "AMSTICK_DONE"
TCL_DIR = Path(__file__).resolve().parent / "tcl"
HEARTBEAT_S = 30.0            # a line on stderr every 30 s while a program runs (AMSTICK_HEARTBEAT=0: none)
_PLACEHOLDER = re.compile(r"@([A-Z][A-Z0-9_]*)@")


@dataclass
class ToolRun:
    program: str
    cmd: list[str]
    cwd: Path
    log: Path | None
    returncode: int
    output: str

    @property
    def done(self) -> bool:
        return has_marker(self.output)


def has_marker(text: str, marker: str = DONE_MARKER) -> bool:
    return any(line.strip() == marker for line in text.splitlines())


def require_program(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise CheckError(f"tool not found on PATH: {name}")
    return path


def error_lines(text: str, patterns) -> list[str]:
    pats = [re.compile(p) if isinstance(p, str) else p for p in patterns]
    return [ln for ln in text.splitlines() if any(p.search(ln) for p in pats)]


def _heartbeat(stop: threading.Event, what: str, t0: float):
    period = float(os.environ.get("AMSTICK_HEARTBEAT", HEARTBEAT_S))
    if period <= 0:
        return
    while not stop.wait(period):
        print(f"amstick: ... {what} still running ({time.monotonic() - t0:.0f} s)", file=sys.stderr, flush=True)


def run(cmd: list[str], cwd: Path, log: Path | None = None, *, env: dict | None = None, stdin: str | None = "",
        marker: bool = True, errors=(), ok_codes=(0,), what: str | None = None, check: bool = True) -> ToolRun:
    """Run `cmd` in `cwd` with its output (stdout and stderr together) written to `log`.

    With `check` (the default) the run must exit with a status in `ok_codes`, print DONE_MARKER when `marker`
    is set, and print no line matching `errors` (regular expressions); otherwise CheckError. With
    check=False the ToolRun is returned as it is, for a caller that reads the failure itself (a test of a
    damaged input, a verdict that the caller parses); the program must still exist."""
    program = Path(cmd[0]).name
    require_program(cmd[0])
    full_env = dict(os.environ)
    if env:
        full_env.update({k: str(v) for k, v in env.items()})
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    what = what or f"{program} in {cwd}"
    stop = threading.Event()
    t0 = time.monotonic()
    beat = threading.Thread(target=_heartbeat, args=(stop, what, t0), daemon=True)
    beat.start()
    try:
        p = subprocess.run([str(c) for c in cmd], cwd=cwd, env=full_env, input=stdin, text=True,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, errors="replace")
    finally:
        stop.set()
    if log:
        log = Path(log)
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(p.stdout)
    r = ToolRun(program, [str(c) for c in cmd], cwd, log, p.returncode, p.stdout)
    if check:
        verdict(r, marker=marker, errors=errors, ok_codes=ok_codes, what=what)
    return r


def verdict(r: ToolRun, *, marker: bool = True, errors=(), ok_codes=(0,), what: str | None = None) -> None:
    """The rule itself, for a ToolRun (also one read back from a log): CheckError on a bad exit status, a missing
    end marker or an error line."""
    what = what or f"{r.program} in {r.cwd}"
    where = f" (log {r.log})" if r.log else ""
    bad = error_lines(r.output, errors)
    if r.returncode not in ok_codes:
        tail = bad[:3] or r.output.strip().splitlines()[-3:]
        raise CheckError(f"{what}: {r.program} exited with status {r.returncode}{where}: " + " | ".join(tail))
    if bad:
        raise CheckError(f"{what}: {r.program} reported errors{where}: " + " | ".join(bad[:5]))
    if marker and not has_marker(r.output):
        raise CheckError(f"{what}: {r.program} did not finish: no '{DONE_MARKER}' line{where}")


def script(name: str, **values) -> str:
    """The text of amstick/tools/tcl/<name> with each @KEY@ replaced by values[KEY] (str()). A placeholder with
    no value, or a value with no placeholder, is a CheckError: a script is never run half filled."""
    path = TCL_DIR / name
    if not path.is_file():
        raise CheckError(f"script template missing: {path}")
    text = path.read_text()
    used = set(_PLACEHOLDER.findall(text))
    missing = sorted(used - set(values))
    unused = sorted(set(values) - used)
    if missing or unused:
        raise CheckError(f"{path}: placeholders without values {missing}, values without placeholders {unused}")
    return _PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text)


def write_script(name: str, dest: Path, **values) -> Path:
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(script(name, **values))
    return dest
