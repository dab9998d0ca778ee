"""A cell is one folder: am_inv_1's folder copied to a new name, in a copy of the repository, goes through every
gate of the main job with no code edited.

The copy (am_cpy_1) is a test input made here, never a committed cell: its definition, netlist module and stick
file are am_inv_1's with the name replaced. The copy's author does what a cell author does: `amstick build
--update --cell am_cpy_1` writes its views (CDL, .mag, LEF, Verilog, datasheet) and the library's Liberty, then
`amstick build --cell am_cpy_1` must pass every gate the cell needs."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from amstick.pipeline import main as pipeline
from amstick.util import ROOT

NEW = "am_cpy_1"
SOURCES = (".json", ".py", ".stick")


def _copy_repo(dest: Path) -> Path:
    ignore = shutil.ignore_patterns(".git", ".venv", ".venv-hdl21", "build", "__pycache__", "*.pyc")
    shutil.copytree(ROOT, dest, ignore=ignore)
    src, dst = dest / "labs" / "am_inv_1", dest / "labs" / NEW
    dst.mkdir()
    for ext in SOURCES:
        text = (src / f"am_inv_1{ext}").read_text()
        (dst / f"{NEW}{ext}").write_text(text.replace("am_inv_1", NEW))
    return dest


def _run(repo: Path, build: Path, *args):
    env = dict(os.environ, AMSTICK_BUILD=str(build), AMSTICK_HEARTBEAT="60",
               AMSTICK_HDL21_PYTHON=str(ROOT / ".venv-hdl21" / "bin" / "python"))
    env.pop("PYTHONPATH", None)
    p = subprocess.run([sys.executable, "-m", "amstick", "build", *args], cwd=repo, env=env, text=True,
                       capture_output=True)
    (build / "log.txt").parent.mkdir(parents=True, exist_ok=True)
    (build / f"log_{'_'.join(a.strip('-') for a in args)}.txt").write_text(p.stdout + p.stderr)
    return p


def test_copied_folder_goes_through_every_gate(tmp_path):
    repo = _copy_repo(tmp_path / "repo")
    before = {p.relative_to(repo): p.read_bytes() for p in (repo / "amstick").rglob("*.py")}
    first = _run(repo, tmp_path / "b1", "--update", "--cell", NEW)
    # the first run writes the views; its comparisons with committed views that did not exist yet fail
    assert (repo / "labs" / NEW / f"{NEW}.lef").is_file(), first.stdout[-3000:] + first.stderr[-2000:]
    for ext in (".cdl", ".mag", ".lef", ".v", "_datasheet.md"):
        assert (repo / "labs" / NEW / f"{NEW}{ext}").is_file(), ext
    assert NEW in (repo / "lib" / "amstick__tt_025C_1v80.lib").read_text()
    second = _run(repo, tmp_path / "b2", "--cell", NEW)
    record = json.loads((tmp_path / "b2" / "report" / "build.json").read_text())
    v = record["verdicts"][NEW]
    assert second.returncode == 0 and v["passed"], (v, second.stdout[-4000:], second.stderr[-2000:])
    assert v["ran"] == list(pipeline.GATES_LOGIC)
    # no code was edited: the package in the copy is byte for byte the one it was copied from
    assert {p.relative_to(repo): p.read_bytes() for p in (repo / "amstick").rglob("*.py")} == before
