"""A PATH on which one program's output is garbled (a deliberate test bug applied around a copy of the run, never
in the product): a shell script of the program's name that runs the real program and then drops the end marker,
adds an error line, or exits with status 3. Used by the characterization, Verilog, function and OpenSTA tests to
show that each of their tool runs fails with CheckError when the tool's output is garbled."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

from amstick.tools.runner import DONE_MARKER

HOWS = ("no_marker", "error_line", "exit_code")
# what amstick.tools.runner says for each garbling (the CheckError must be for that reason, not another)
EXPECT = {"no_marker": "did not finish", "error_line": "reported errors", "exit_code": "exited with status 3"}
ERROR_LINE = "Error: deliberate test bug: planted error line"

_BODY = {
    "no_marker": 'out=$("$REAL" "$@" 2>&1); rc=$?\nprintf \'%s\\n\' "$out" | grep -v -x "' + DONE_MARKER + '"\nexit $rc\n',
    "error_line": '"$REAL" "$@"; rc=$?\necho "' + ERROR_LINE + '"\nexit $rc\n',
    "exit_code": '"$REAL" "$@"\nexit 3\n',
}


def garbled_path(folder: Path, tool: str, how: str) -> str:
    """A PATH value whose `tool` is the real one wrapped so that its output is garbled `how` (one of HOWS)."""
    real = shutil.which(tool)
    assert real, f"{tool} not on PATH"
    bindir = Path(folder) / f"garbled_{tool}_{how}"
    bindir.mkdir(parents=True, exist_ok=True)
    script = bindir / tool
    script.write_text(f"#!/bin/sh\n# deliberate test bug: {tool} output garbled ({how})\nREAL={real}\n" + _BODY[how])
    script.chmod(0o755)
    return str(bindir) + os.pathsep + os.environ.get("PATH", "")
