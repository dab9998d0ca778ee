"""ngspice in batch, one thread a run, one run folder a process.

Reads a deck; writes the log beside the deck (<deck>.log) unless told otherwise. Every run gets a folder of
its own (run_<deck stem>/ under `cwd`) with a .spiceinit that sets `num_threads=1` (ngspice is an OpenMP
build), so that concurrent runs never share a folder and never take more than one core each. The deck's
control block must `echo AMSTICK_DONE` last. Error lines: ngspice's "Error:" lines, failed steps, and
"singular matrix"/"timestep too small" messages.
"""
from __future__ import annotations

import re
from pathlib import Path

from amstick.tools import runner

SPICEINIT = "set num_threads=1\n"
ERRORS = (r"^\s*Error\b", r"(?i)^\s*error on line", r"(?i)timestep too small", r"(?i)singular matrix",
          r"(?i)\b(simulation|analysis|run) .*failed", r"(?i)^\s*doAnalyses: .*failed")


def run(deck: Path, cwd: Path, log: Path | None = None, *, spiceinit: str = "", errors=ERRORS,
        marker: bool = True, check: bool = True) -> runner.ToolRun:
    deck = Path(deck).resolve()
    own = Path(cwd) / f"run_{deck.stem}"
    own.mkdir(parents=True, exist_ok=True)
    (own / ".spiceinit").write_text(SPICEINIT + spiceinit)
    return runner.run(["ngspice", "-b", str(deck)], cwd=own, log=log or deck.with_suffix(".log"), stdin="",
                      errors=errors, marker=marker, check=check, what=f"ngspice {deck.name}")


_PRINT = re.compile(r"^([A-Za-z_][\w.()\[\]#:]*)\s*=\s*([-+0-9.eE]+)\s*$")


def printed_values(text: str) -> dict[str, float]:
    """Every `name = value` line of a run (ngspice `print` and `meas` output), names in lower case."""
    vals = {}
    for ln in text.splitlines():
        m = _PRINT.match(ln.strip())
        if m:
            try:
                vals[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                continue
    return vals
