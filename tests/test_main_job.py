"""The main job (`python -m amstick build`, README's first command without the grading) on every cell of labs/,
in the run's own build folder: every gate passes, and its record (build/report/build.json) is what
`python -m amstick unmet` reads when CI prints the list, so a cell leaves the list only when its gates ran and
passed in this run."""
import json
import os
import subprocess
import sys
from pathlib import Path

from amstick import cells as registry
from amstick.pipeline import main as pipeline
from amstick.pipeline import unmet
from amstick.util import ROOT


def test_main_job_passes_on_every_cell_and_writes_its_record():
    base = Path(os.environ["AMSTICK_BUILD_BASE"])
    env = dict(os.environ, AMSTICK_BUILD=str(base), AMSTICK_HEARTBEAT="60")
    p = subprocess.run([sys.executable, "-m", "amstick", "build"], cwd=ROOT, env=env, text=True,
                       capture_output=True)
    log = base / "report" / "main_job.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(p.stdout + p.stderr)
    record = json.loads((base / "report" / "build.json").read_text())
    assert p.returncode == 0, f"main job failed (log {log}):\n{p.stdout[-4000:]}\n{p.stderr[-2000:]}"
    assert set(record["verdicts"]) == set(registry.names())
    assert all(v["passed"] for v in record["verdicts"].values()), record["verdicts"]
    assert record["stages_run"] == pipeline.STAGE_NAMES
    # every cell's start and end line was printed, for every per-cell stage
    for c in registry.names():
        assert f"[drc] {c}: start" in p.stdout and f"[drc] {c}: end" in p.stdout
    assert "report " in p.stdout and "GDS " in p.stdout
    # the unmet list rendered from this run's record is the committed one
    assert unmet.render(base / "report" / "build.json") == (ROOT / "UNMET.md").read_text()
