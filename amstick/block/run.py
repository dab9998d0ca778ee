"""The whole block run: platform, design config, the flow (OpenROAD-flow-scripts), sign-off and report.

Reads the cells' views, the Liberty files named by the block specification, the block's netlist and SDC
(flow/block/) and the specification (the SDC's values and the netlist's ports against it); writes, in the run
folder: platform/, config.mk, the flow's logs/, objects/, reports/, results/ and make.log, signoff/ and
am_chain_report.md. The flow runs through amstick.tools.orfs (exit status and error lines checked by
amstick.tools.runner); a failed step writes the report and raises CheckError naming the step.

Run as `python -m amstick.block.flow` (or `python -m amstick.block.run`) for one block run with the committed
Liberty.
"""
from __future__ import annotations

import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from amstick.block.outputs import failed_step, flow_summary, peak_memory
from amstick.block.platform import (BLOCK_SRC, DESIGN, NUM_CORES, PLATFORM, SKIPS, SPEC, build_platform,
                                    cell_views, find_liberty, prepare_cell_views, write_config)
from amstick.block.report import write_report
from amstick.block.signoff import SignOff, signoff
from amstick.block.nets import check_kept
from amstick.block.spec import (check_corners_against_spec, check_ports_against_spec, check_sdc_against_spec,
                                read_spec)
from amstick.block.taps import tap_distance, tap_end_gap
from amstick.tools import orfs, runner
from amstick.util import BUILD, CheckError, require_file


@dataclass
class BlockResult:
    workdir: Path
    platform_dir: Path
    config: Path
    results_dir: Path
    returncode: int
    wall_s: float
    steps: list[tuple[str, float, float]]        # (step, elapsed s, peak memory MB) from the flow's summary
    peak_mem_mb: float
    skips_seen: list[str]
    tap_max_distance: float
    tap_end_distance: float
    liberty: Path
    views: dict[str, dict[str, Path]] = field(default_factory=dict)
    kept: list[str] = field(default_factory=list)      # the floorplan hook's lines: drivers kept dont-touch
    signoff: SignOff | None = None
    report: Path | None = None
    problems: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.returncode == 0 and self.signoff is not None and not self.problems

    @property
    def final_gds(self) -> Path:
        return self.results_dir / "6_final.gds"

    @property
    def final_def(self) -> Path:
        return self.results_dir / "6_final.def"


def run_block(workdir: Path, cells_dir=None, lib_dir=None, tap_max_distance: float | None = None,
              verilog: Path | None = None, sdc: Path | None = None, spec: Path = SPEC,
              tap_end_distance: float | None = None, *, cells: dict | None = None, lefs: dict | None = None,
              libs: list | None = None) -> BlockResult:
    """Build the platform, run the whole flow on the block (NUM_CORES threads, fixed OR_SEED), then sign off.

    Cell views come from cells_dir and/or cells/lefs (see cell_views); Liberty files (the flow corner's and
    each sign-off STA corner's, named by the block specification) from libs and/or lib_dir (find_liberty).
    Tap distances default to the template's.

    CheckError when the flow cannot run or a flow step fails, when the SDC, the netlist's ports or the corner
    disagree with the block specification, or when the floorplan's hook did not keep the drivers of each net with
    more than one driver (its lines in the floorplan log). Sign-off findings are in result.problems (result.ok is
    False when any)."""
    for program in ("make", "openroad", "yosys"):
        runner.require_program(program)
    dist, end = tap_distance(tap_max_distance), tap_end_gap(tap_end_distance)
    workdir = Path(workdir).resolve()
    sdc = Path(sdc or BLOCK_SRC / f"{DESIGN}.sdc").resolve()
    verilog = Path(verilog or BLOCK_SRC / f"{DESIGN}.v").resolve()
    require_file(verilog, "block netlist")
    diffs = check_sdc_against_spec(sdc, spec)
    if diffs:
        raise CheckError("block SDC differs from the block specification: " + "; ".join(diffs))
    diffs = check_ports_against_spec(verilog, spec)
    if diffs:
        raise CheckError("block netlist's ports differ from the block specification: " + "; ".join(diffs))
    corners = read_spec(spec).corners
    flow_lib = find_liberty(next(c for c in corners.values() if c.use == "flow").liberty, lib_dir, libs)
    liberty = flow_lib.name
    sta_libs = {c.name: find_liberty(c.liberty, lib_dir, libs)
                for c in corners.values() if c.use == "sign-off STA"}
    views = cell_views(cells_dir, cells, lefs)
    if workdir.exists():
        for sub in ("logs", "objects", "reports", "results", "signoff", "platform"):
            shutil.rmtree(workdir / sub, ignore_errors=True)
    workdir.mkdir(parents=True, exist_ok=True)
    platform_dir = build_platform(workdir / "platform", views, flow_lib)
    config = write_config(workdir / "config.mk", platform_dir, dist, liberty, verilog, sdc)
    diffs = check_corners_against_spec(platform_dir, config, spec)
    if diffs:
        raise CheckError("flow corner or RC set differs from the block specification: " + "; ".join(diffs))

    t0 = time.monotonic()
    r = orfs.make(config, cwd=workdir, log=workdir / "make.log", variables={"NUM_CORES": NUM_CORES}, check=False)
    wall = time.monotonic() - t0
    sub = Path(PLATFORM) / DESIGN / "base"
    logs_dir, results_dir = workdir / "logs" / sub, workdir / "results" / sub
    try:
        orfs.make_verdict(r)
    except CheckError as e:
        res = BlockResult(workdir, platform_dir, config, results_dir, r.returncode, wall, [], 0.0, [], dist, end,
                          platform_dir / "lib" / liberty, views)
        step = failed_step(logs_dir, r.output)
        res.problems.append(f"flow failed in step {step}")
        res.report = write_report(res)
        raise CheckError(f"OpenROAD-flow-scripts failed (status {r.returncode}) in step {step}; {e}") from e
    steps = flow_summary(r.output)
    peak = peak_memory(steps)
    logtext = "\n".join(l.read_text(errors="replace") for l in sorted(logs_dir.glob("*.log")))
    seen = [s.marker for s, _ in SKIPS if s.marker and s.marker in logtext]
    res = BlockResult(workdir, platform_dir, config, results_dir, 0, wall, steps, peak, seen, dist, end,
                      platform_dir / "lib" / liberty, views)
    missing = [s.marker for s, _ in SKIPS if s.marker and s.marker not in logtext]
    if missing:
        raise CheckError(f"the flow's logs lack the skip lines {missing}: the hooks did not run as written")
    res.kept = check_kept(logs_dir / "2_1_floorplan.log", verilog)
    cdl = {c: v["cdl"] for c, v in views.items()}
    res.signoff = signoff(results_dir, logs_dir, platform_dir, cdl, workdir / "signoff", dist, end, sta_libs,
                          sdc, verilog=verilog)
    res.problems += res.signoff.problems
    res.report = write_report(res)
    return res


def main(argv: list[str] | None = None) -> int:
    import argparse
    from amstick.util import LIB
    ap = argparse.ArgumentParser(prog="python -m amstick.block.flow", description=__doc__.splitlines()[0])
    ap.add_argument("--workdir", type=Path, default=BUILD / "flow" / "run")
    ap.add_argument("--tap-distance", type=float, default=None,
                    help="tap policy distance in um (default: amstick.layout.template.TAP_MAX_DISTANCE)")
    ap.add_argument("--tap-end-distance", type=float, default=None,
                    help="tap policy end distance in um (default: amstick.layout.template.TAP_END_DISTANCE)")
    ap.add_argument("--lib-dir", type=Path, default=LIB)
    a = ap.parse_args(argv)
    cells = prepare_cell_views(BUILD / "flow" / "cells")
    res = run_block(a.workdir, cells, a.lib_dir, a.tap_distance, tap_end_distance=a.tap_end_distance)
    print(res.report.read_text())
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
