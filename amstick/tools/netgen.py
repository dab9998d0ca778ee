"""netgen LVS in batch with the kit's setup.

Reads the two netlists and the setup; writes the script (from amstick/tools/tcl/netgen_lvs.tcl), the text
report, netgen's JSON report beside it and the log. netgen exits 0 whatever happens and writes no report when
a file or a cell name is wrong (toolchain notes), so the run goes through the runner's rule (exit status, the
end marker the script prints after `lvs` returns, error lines) and then passes only when the report file
exists and holds a "Final result:" line; the verdict on that line is amstick.signoff.lvs's to read.
Values reach the script through the environment, each "file cell" pair as a Tcl list, so a path with a blank
stays one file name.
"""
from __future__ import annotations

from pathlib import Path

from amstick import kit
from amstick.tools import runner
from amstick.util import CheckError, require_file

# netgen's messages for a file it cannot read, a netlist it cannot parse, a cell that is not in the file.
ERRORS = (r"(?i)^\s*error\b", r"(?i)cannot open", r"(?i)no such file", r"^Cannot find cell")


def lvs(layout: Path, layout_cell: str, ref: Path, ref_cell: str, report: Path, cwd: Path,
        log: Path | None = None, setup: Path | None = None) -> tuple[Path, str, runner.ToolRun]:
    """netgen LVS of `layout_cell` in `layout` (circuit 1) against `ref_cell` in `ref` (circuit 2).

    Returns (report, report text, the ToolRun). CheckError when the run breaks the runner's rule or leaves no
    report with a "Final result:" line; a stale report (and its .json) is deleted first."""
    setup = require_file(setup or kit.NETGEN_SETUP, "netgen setup of the kit")
    report = Path(report).resolve()
    cwd = Path(cwd).resolve()
    for stale in (report, report.with_suffix(".json")):
        stale.unlink(missing_ok=True)
    script = runner.write_script("netgen_lvs.tcl", cwd / "netgen_lvs.tcl", DONE_MARKER=runner.DONE_MARKER)
    r = runner.run(["netgen", "-batch", "source", str(script)], cwd=cwd, log=log, errors=ERRORS,
                   env={"AMSTICK_LAYOUT": Path(layout).resolve(), "AMSTICK_LAYOUT_CELL": layout_cell,
                        "AMSTICK_REF": Path(ref).resolve(), "AMSTICK_REF_CELL": ref_cell,
                        "AMSTICK_SETUP": Path(setup).resolve(), "AMSTICK_REPORT": report},
                   what=f"netgen lvs {layout_cell}")
    where = f" (log {r.log})" if r.log else ""
    if not report.is_file() or report.stat().st_size == 0:
        raise CheckError(f"netgen wrote no report {report} (a file missing or a wrong cell name?){where}")
    text = report.read_text(errors="replace")
    if "Final result:" not in text:
        raise CheckError(f"netgen report {report} has no 'Final result:' line{where}")
    return report, text, r
