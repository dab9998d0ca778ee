"""netgen LVS in batch with the kit's setup.

Reads the two netlists; writes the text report and the log. netgen exits 0 whatever happens, and writes no
report when a file or cell is wrong (toolchain notes), so a run passes the runner's rule only when the report
file exists and holds a "Final result:" line; the verdict on that line is amstick.signoff.lvs's to read.
"""
from __future__ import annotations

from pathlib import Path

from amstick import kit
from amstick.tools import runner
from amstick.util import CheckError, require_file

ERRORS = (r"(?i)^\s*error\b", r"(?i)cannot open", r"(?i)no such file")


def lvs(layout: Path, layout_cell: str, ref: Path, ref_cell: str, report: Path, cwd: Path,
        log: Path | None = None, setup: Path | None = None) -> tuple[Path, str]:
    setup = require_file(setup or kit.NETGEN_SETUP, "netgen setup of the kit")
    report = Path(report).resolve()
    if report.exists():
        report.unlink()
    r = runner.run(["netgen", "-batch", "lvs", f"{Path(layout).resolve()} {layout_cell}",
                    f"{Path(ref).resolve()} {ref_cell}", str(setup), str(report)],
                   cwd=cwd, log=log, marker=False, errors=ERRORS, what=f"netgen lvs {layout_cell}")
    if not report.is_file():
        raise CheckError(f"netgen wrote no report {report} (log {r.log})")
    text = report.read_text(errors="replace")
    if "Final result:" not in text:
        raise CheckError(f"netgen report {report} has no 'Final result:' line (log {r.log})")
    return report, text
