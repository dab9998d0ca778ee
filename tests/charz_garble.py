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


# ngspice's printed output changed by a stand-in program on PATH that runs the real ngspice into out.txt (rc: its
# exit status): (shell tail, the CheckError it must give, None: the run passes); {name} is a value the deck prints
NGSPICE_OUTPUT = {
    "unchanged": ("cat out.txt; exit $rc", None),
    "no end marker": (f"grep -v '^{DONE_MARKER}$' out.txt; exit $rc", "did not finish"),
    "an error line": (f"sed 's/^{DONE_MARKER}$/Error: garbled by the test\\n{DONE_MARKER}/' out.txt; "
                      "exit $rc", "reported errors"),
    "non-zero exit": ("cat out.txt; exit 3", "exited with status 3"),
    "a value missing": ("grep -v '^{name} ' out.txt; exit $rc", "no value for {name}"),
    "a value not a number": ("sed 's/^\\({name} *= *\\).*/\\1nan/' out.txt; exit $rc", "{name}"),
}


def garbled_ngspice_output(folder: Path, garble: str, name: str):
    """(PATH value whose ngspice garbles its printed output `garble` for the value `name`, expected error or
    None)."""
    real = shutil.which("ngspice")
    assert real, "ngspice not on PATH"
    tail, error = (x.format(name=name) if x else x for x in NGSPICE_OUTPUT[garble])
    bindir = Path(folder) / "bin"
    bindir.mkdir(parents=True)
    fake = bindir / "ngspice"
    fake.write_text(f'#!/bin/sh\n# deliberate test bug: ngspice output garbled ({garble})\n"{real}" "$@" > out.txt '
                    f'2>&1\nrc=$?\n{tail}\n')
    fake.chmod(0o755)
    return f"{bindir}{os.pathsep}{os.environ['PATH']}", error
