"""Tcl scripts of the block flow: amstick/tools/tcl/flow_*.tcl filled with values quoted as Tcl words.

Reads the templates (amstick.tools.runner.script); writes the filled script where the caller says.
"""
from __future__ import annotations

import re
from pathlib import Path

from amstick.tools import runner
from amstick.util import CheckError


def tcl_word(value) -> str:
    """`value` as one Tcl word in braces (no substitution inside); CheckError for text that braces cannot hold."""
    text = str(value)
    if re.search(r"[{}\\\n\r]", text):
        raise CheckError(f"not usable as a Tcl word (brace, backslash or line break): {text!r}")
    return "{" + text + "}"


def write(name: str, dest: Path, **values) -> Path:
    """amstick/tools/tcl/<name> with each @KEY@ replaced by tcl_word(values[KEY]), written to dest."""
    return runner.write_script(name, dest, **{k: tcl_word(v) for k, v in values.items()})
