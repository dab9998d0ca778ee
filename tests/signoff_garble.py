"""Deliberate test bugs for the runner's rule on the sign-off tools: a fake `magic` or `netgen`, first on PATH
in a test's own folder, that runs the real program and then garbles what it gives back. The product is never
changed; the real program still does its work, only its output or exit status is damaged.

Modes:
- "no_marker": the real run's output without the end marker line (runner.DONE_MARKER);
- "error_line": the real run's output followed by an error line ("Error: ..." matches both wrappers' patterns);
- "exit_3": the real run's output, then exit status 3;
- "marker_only": the real program is not run at all; only the end marker is printed (a run that claims to be
  done and wrote nothing);
- "no_final_result" (netgen only): a report without "Final result:" is written where the script asks
  (AMSTICK_REPORT), then the end marker.
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path

from amstick.tools import runner

MODES = ("no_marker", "error_line", "exit_3")

_BODY = {
    "no_marker": '"$REAL" "$@" | grep -v -x "{marker}"\nexit "${{PIPESTATUS[0]}}"\n',
    "error_line": '"$REAL" "$@"\nrc=$?\necho "Error: planted by the test after the real run"\nexit $rc\n',
    "exit_3": '"$REAL" "$@"\nexit 3\n',
    "marker_only": 'echo "{marker}"\n',
    "no_final_result": 'echo "Subcircuit summary:" > "$AMSTICK_REPORT"\necho "{marker}"\n',
}


def garbling_path(folder: Path, program: str, mode: str) -> str:
    """A PATH value with a garbling `program` (see the module text) in `folder` ahead of the current PATH."""
    real = shutil.which(program)
    assert real, f"{program} must be on PATH for this test"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fake = folder / program
    fake.write_text(f'#!/bin/bash\n# deliberate test bug: {mode}\nREAL="{real}"\n'
                    + _BODY[mode].format(marker=runner.DONE_MARKER))
    fake.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ.get('PATH', '')}"


# the message the runner gives for each mode
MESSAGE = {
    "no_marker": f"did not finish: no '{runner.DONE_MARKER}' line",
    "error_line": "reported errors.*Error: planted by the test",
    "exit_3": "exited with status 3",
}


def damaged_templates(folder: Path, monkeypatch, name: str, old: str, new: str) -> Path:
    """Deliberate test bug: a copy of amstick/tools/tcl/ in `folder` with `old` replaced by `new` once in the
    template `name`, made the runner's template folder for this test only (monkeypatch undoes it)."""
    folder = Path(folder)
    shutil.copytree(runner.TCL_DIR, folder)
    path = folder / name
    text = path.read_text()
    assert text.count(old) == 1, f"damage target {old!r} not found once in {name}"
    path.write_text(text.replace(old, new))
    monkeypatch.setattr(runner, "TCL_DIR", folder)
    return path
