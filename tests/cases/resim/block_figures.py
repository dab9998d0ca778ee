"""Print every figure the independent re-simulation's document gives for the routed block's points (section "Between
grid points"): each combinational arc of am_inv_1 and am_einvp_1 simulated at every pair of an input transition and
an output load of the block specification (read through amstick.block.spec), against OpenSTA's figures for the arc
there from the committed Liberty of each corner (lib/, tt and ss), as resim_cell judges them.

Run from the repository root, with the C-only extractions of both cells (e.g. from
`AMSTICK_BUILD=/tmp/x .venv/bin/python -m amstick build --cell am_inv_1 --stage pex`, file
/tmp/x/main/pex/am_inv_1/am_inv_1_pex.spice):
    .venv/bin/python tests/cases/resim/block_figures.py --pex-inv NETLIST --pex-einvp NETLIST

Prints, per cell, arc and corner: every item (re-simulation, OpenSTA, difference, allowance), the failing count and
the worst item, the range of (OpenSTA - re-simulation) / re-simulation per quantity, and the largest difference
between OpenSTA's figure and this package's own bilinear reading of the same table (the report's 6 digits). Reads the
block specification, the committed lib/*.lib and the netlists given; writes decks, logs and OpenSTA's run folders
under $AMSTICK_BUILD/resim/block_figures/ (build/ by default). Up to 3 ngspice runs at a time.
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from amstick import cells as registry, util  # noqa: E402
from amstick.block import spec as block_spec  # noqa: E402
from amstick.verify import resim  # noqa: E402

WORK = util.BUILD / "resim" / "block_figures"
LIBS = {c: ROOT / "lib" / f"amstick__{c}_025C_1v80.lib" for c in ("tt", "ss")}
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def run(job):
    cell, pex, corner, block = job
    d = registry.get(cell)
    lines = []
    for a in d.arcs:
        if a.type != "combinational":
            continue
        sides = resim.side_states(d, a.related, a.pin, "function")[0]
        r = resim.resim_block(pex, LIBS[corner], cell, a.related, a.pin, corner,
                              WORK / cell / corner / f"{a.related}_{a.pin}", block, sides)
        lines.append(r.report())
        lib = resim.Liberty(LIBS[corner])
        _, tables = lib.timing_tables(cell, a.related, a.pin)
        for q in QUANTITIES:
            its = [it for it in r.items if it.name.split(" at ")[0].endswith(f" {q}")]
            rel = [it.diff / it.measured for it in its]
            lines.append(f"  {cell} {a.related}->{a.pin} {corner} {q}: {min(rel):+.1%} .. {max(rel):+.1%}, "
                         f"{sum(not it.passed for it in its)} of {len(its)} fail, worst "
                         f"{max(it.ratio for it in its):.2f} x allowed")
        worst_read = 0.0
        for pt, (tr, cl) in r.measurement.setup.points.items():
            for q in QUANTITIES:
                (it,) = [it for it in r.items
                         if it.name == f"{a.related}->{a.pin} {q} at {tr * 1e9:g} ns, {cl * 1e12:g} pF (OpenSTA)"]
                own = tables[q].interpolate(tr / lib.time_unit, cl / lib.cap_unit) * lib.time_unit
                worst_read = max(worst_read, abs(it.liberty - own))
        lines.append(f"  {cell} {a.related}->{a.pin} {corner}: OpenSTA against this package's bilinear reading: "
                     f"largest difference {worst_read * 1e12:.4f} ps")
    return "\n".join(lines)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--pex-inv", required=True, type=Path)
    ap.add_argument("--pex-einvp", required=True, type=Path)
    args = ap.parse_args()
    block = resim.block_points(block_spec.read_spec())
    print("block points (s, F):", ", ".join(f"({t:.4g}, {c:.4g})" for t, c in block))
    jobs = [(cell, pex.resolve(), corner, block) for cell, pex in (("am_inv_1", args.pex_inv),
                                                                   ("am_einvp_1", args.pex_einvp))
            for corner in LIBS]
    with ProcessPoolExecutor(max_workers=3) as ex:
        for out in ex.map(run, jobs):
            print(out)
            print()


if __name__ == "__main__":
    main()
