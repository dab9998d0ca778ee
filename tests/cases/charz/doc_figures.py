"""Print every measured figure docs/characterization.md quotes, each with the section of the document it belongs to.

Run from the repository root:
    .venv/bin/python tests/cases/charz/doc_figures.py

Reads the stand-in netlists of this folder (am_inv_1, am_einvp_1), the committed Liberty files (lib/), the
chain netlist of this folder, the kit's models and the kit's sky130_fd_sc_hd tt Liberty; writes decks and logs under
$AMSTICK_BUILD/charz/doc_figures/ (build/ by default). The one variant that differs from the bench (a 0.2 ps
transient step) changes amstick.characterize.timing.T_STEP in its own process only; the product is not changed.
Up to 3 processes at a time, one ngspice run each at a time.
"""
from __future__ import annotations

import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from amstick import corners, kit, util  # noqa: E402
from amstick.characterize import charz, data, timing  # noqa: E402
from amstick.formats import liberty  # noqa: E402

HERE = Path(__file__).resolve().parent
STANDIN = HERE / "am_inv_1_standin.spice"
ESTANDIN = HERE / "am_einvp_1_standin.spice"
CHAIN = HERE / "am_inv_1_chain4.v"
CELL = "am_inv_1"
WORK = util.BUILD / "charz" / "doc_figures"


def _characterize(args):
    corner, step, tag = args
    charz.NGSPICE_WORKERS = 1
    if step is not None:
        timing.T_STEP = step
    t0 = time.monotonic()
    if tag == "einvp_tt":
        cd = charz.characterize("am_einvp_1", ESTANDIN, corner, WORK / tag)
    else:
        cd = charz.characterize(CELL, STANDIN, corner, WORK / tag)
    return tag, cd, time.monotonic() - t0


def _three_state(cd):
    """Figures of the three-state benches of am_einvp_1's stand-in (decks re-run from its run folder)."""
    from amstick.characterize import threestate
    v = cd.corner.vdd
    en = charz.run_ngspice(cd.workdir / "am_einvp_1_tsenable.cir", cd.workdir)
    dis = charz.run_ngspice(cd.workdir / "am_einvp_1_tsdisable.cir", cd.workdir)
    print("## Three-state arcs, am_einvp_1 stand-in, tt")
    y2 = {k: x for k, x in en.items() if k.endswith("_y2")}
    print(f"  output left floating after the disable edge: highest {max(y2.values()):.4f} V (case Z=1), lowest "
          f"{min(y2.values()):.4f} V (case Z=0), over all points")
    hold = threestate.DIS_HOLD_PCT / 100 * v
    for ci, name in ((0, "Z=1 (pull-up stack)"), (1, "Z=0 (pull-down stack)")):
        i0 = [abs(dis[f"g0c{ci}s{i}_i0"]) for i in range(3)]
        r_on = hold / min(i0)
        r_pull = 99 * r_on
        print(f"  {name}: current into the holding source before the disable edge {min(i0) * 1e6:.1f} uA at "
              f"{hold:.3f} V from the rail, so about {r_on / 1e3:.2f} kohm; a pull resistor keeping the driven "
              f"output within 1 % of its rail: at least {r_pull / 1e3:.0f} kohm; times 0.02 pF: "
              f"{r_pull * 0.02e-12 * 1e9:.2f} ns, x ln(1/0.9) for a 10 % move: "
              f"{r_pull * 0.02e-12 * 1e9 * 0.10536:.2f} ns")
    for t in ("cell_rise", "cell_fall"):
        print(f"  disable {t}: {[round(r[0] * 1e3, 2) for r in cd.arcs[2].tables[t]]} ps (slews {corners.SLEWS})")
    for st in cd.leakage:
        print(f"  leakage {st.when} held {st.held}: {st.source_nw * 1e3:.4g} pW")


def _sta(corner):
    from amstick.verify import sta
    r = sta.sta_check(liberty.lib_path(corner), CHAIN, "am_inv_1_chain4", WORK / "sta" / corner,
                      expect_cells={CELL: 4})
    return corner, r.arrival_max


def main():
    jobs = [("tt", None, "tt"), ("ss", None, "ss"), ("tt", 0.0002, "tt_step0.2ps"), ("tt", None, "einvp_tt")]
    with ProcessPoolExecutor(max_workers=3) as ex:
        res = {tag: (cd, wall) for tag, cd, wall in ex.map(_characterize, jobs)}
        arrivals = dict(ex.map(_sta, list(corners.CORNERS)))
    tt, ss, fine = res["tt"][0], res["ss"][0], res["tt_step0.2ps"][0]

    print("## Timing: 1 ps step against 0.2 ps step, stand-in, tt")
    worst_rel, worst_abs = (0.0, ""), (0.0, "")
    for a, b in zip(tt.arcs, fine.arcs):
        for t in data.TIMING_TABLES:
            for i, (ra, rb) in enumerate(zip(a.tables[t], b.tables[t])):
                for j, (x, y) in enumerate(zip(ra, rb)):
                    rel, ab = abs(x - y) / abs(y), abs(x - y) * 1e3
                    where = f"{t}[{i}][{j}] {x:.6f} vs {y:.6f} ns"
                    worst_rel = max(worst_rel, (rel, where))
                    worst_abs = max(worst_abs, (ab, where))
    print(f"  largest relative change {worst_rel[0]:.3%} at {worst_rel[1]}")
    print(f"  largest absolute change {worst_abs[0]:.4f} ps at {worst_abs[1]}")

    print("## Internal power")
    g = liberty.parse_liberty(kit.HD / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    inv = g.one("cell", "sky130_fd_sc_hd__inv_1")
    fp = inv.one("pin", "Y").one("internal_power").one("fall_power")
    i1, i2, rows = liberty.table_values(fp)
    c = i2[-1]
    print(f"  kit hd inv_1 tt fall_power at {c:g} pF: {', '.join(f'{r[-1]:.4f}' for r in rows)} pJ "
          f"(one per input transition); -0.5 x C x 1.8^2 = {-0.5 * c * 1.8 ** 2:.4f} pJ")
    longest = max(p.t2 for p in timing.points(tt.spec))         # the first window (0 to t2) is the longer one
    worst_leak = max(cd.max_leakage_state.source_nw for cd in (tt, ss))
    e_leak = worst_leak * 1e-9 * longest * 1e-9 * 1e12           # pJ
    smallest = min(abs(v) for cd in (tt, ss) for ad in cd.arcs for t in data.POWER_TABLES
                   for row in ad.tables[t] for v in row)
    print(f"  leakage energy over the longest window: {worst_leak * 1e3:.3f} pW x {longest:.3f} ns = "
          f"{e_leak:.3g} pJ; smallest |energy| written {smallest:.4g} pJ; ratio {e_leak / smallest:.2e}")

    print("## Input pin capacitance, stand-in")
    for name, cd in (("tt", tt), ("ss", ss)):
        r, f = cd.pin_caps["A"]
        print(f"  {name}: rise {r * 1e3:.3f} fF, fall {f * 1e3:.3f} fF")

    print("## Leakage, stand-in")
    for name, cd in (("tt", tt), ("ss", ss)):
        for st in cd.leakage:
            rel = abs(st.source_nw - st.device_nw) / max(st.source_nw, st.device_nw)
            vpb = -st.source_currents["VPB"] * cd.corner.vdd * 1e9 / st.source_nw
            print(f"  {name} state {st.when}: source sum {st.source_nw * 1e3:.4g} pW, device sum "
                  f"{st.device_nw * 1e3:.4g} pW (differ {rel:.4%}); VPB share {vpb:.1%}")
        print(f"  {name} mean (cell_leakage_power) {cd.cell_leakage_power * 1e3:.4g} pW")

    print("## OpenSTA read check, committed Liberty, chain of four")
    for corner, a in arrivals.items():
        print(f"  {corner}: max-path arrival {a:.3f} ns")

    _three_state(res["einvp_tt"][0])

    print("## Run time, stand-in, one ngspice run at a time per corner")
    for tag in ("tt", "ss"):
        print(f"  {tag}: characterize {res[tag][1]:.1f} s wall")


if __name__ == "__main__":
    main()
