"""Small helpers shared by every step: paths, tool look-up and running commands."""
from __future__ import annotations

import os
import shutil
import subprocess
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


def run(cmd: list[str], cwd: Path, env: dict | None = None, log: Path | None = None,
        stdin: str | None = None) -> subprocess.CompletedProcess:
    """Run a tool; its output goes to `log` (and is returned). A missing tool raises CheckError."""
    require_tool(cmd[0])
    full_env = dict(os.environ)
    if env:
        full_env.update(env)
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(cmd, cwd=cwd, env=full_env, input=stdin, text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if log:
        Path(log).write_text(p.stdout)
    return p


from amstick.kit import MAGICRC  # noqa: E402


def magic(script: Path, cwd: Path, env: dict | None = None, log: Path | None = None):
    """Run Magic in batch with the kit's magicrc. Pass values through env (batch $argv is Magic's)."""
    require_file(MAGICRC, "Magic rc file of the kit")
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
               cwd=cwd, env=env, log=log, stdin="")
