"""Small helpers shared by every step: the repository's paths, CheckError, and look-ups that fail loudly.

Reads the environment variable AMSTICK_BUILD (the build folder, default build/); writes nothing. Programs are
run by amstick.tools.runner, never from here."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LABS = ROOT / "labs"
LIB = ROOT / "lib"
BUILD = Path(os.environ.get("AMSTICK_BUILD", ROOT / "build"))


class CheckError(Exception):
    """A check could not run or its input was unusable: always a failure, never a pass."""


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise CheckError(f"tool not found on PATH: {name}")
    return path


def require_file(path: Path, what: str = "file") -> Path:
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise CheckError(f"missing or empty {what}: {path}")
    return path


def cores() -> int:
    """The cores this process may run on (its CPU affinity, as pytest-xdist's -n auto counts them), at least 1."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return max(1, os.cpu_count() or 1)
