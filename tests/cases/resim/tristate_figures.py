"""Print every figure docs/resim.md quotes about the three-state benches (section "Three-state outputs").

Run from the repository root, with the C-only extraction of am_einvp_1 (e.g. from
`AMSTICK_BUILD=/tmp/x .venv/bin/python -m amstick build --cell am_einvp_1 --stage pex`, file
/tmp/x/main/pex/am_einvp_1/am_einvp_1_pex.spice) and of am_inv_1:
    .venv/bin/python tests/cases/resim/tristate_figures.py --pex-einvp NETLIST --pex-inv NETLIST

Prints, in order:
  1. kit calibration: sky130_fd_sc_hd__einvp_1 (the kit's hd spice netlist, schematic) through these benches against
     the kit's own tt Liberty: the three-state arcs, and the A->Z arc (the established bench) beside them; the kit's
     TE internal power is read at the simulated points by bilinear interpolation (its power tables have other load
     indices than its timing tables);
  2. the committed Liberty (lib/, tt and ss) against am_einvp_1's extraction: resim_cell's worst item per check;
  3. the TE = 0 leakage of the extraction with Z held at 0 and at 1;
  4. the A->Z arc of both cells at two positions between grid points, against the Liberty's bilinear value;
  5. the three-state bench with a 0.2 ps largest time step against the bench's own step.
Reads the kit's hd spice and tt Liberty, the committed lib/*.lib and the netlists given; writes decks and logs under
$AMSTICK_BUILD/resim/tristate_figures/ (build/ by default). Variants change one constant of amstick.verify.resim in
this process only. Up to 3 ngspice runs at a time.
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from amstick import kit, util  # noqa: E402
from amstick.block import spec as block_spec  # noqa: E402
from amstick.verify import resim  # noqa: E402
from amstick.verify.resim import threestate  # noqa: E402

WORK = util.BUILD / "resim" / "tristate_figures"
KIT_CELL = "sky130_fd_sc_hd__einvp_1"
KIT_LIB = kit.HD / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_POINTS = [(0, 0), (0, 6), (3, 3), (6, 0), (6, 6)]       # corners and middle of the kit's 7 x 7 tables
POINTS = [(0, 0), (0, 2), (1, 1), (2, 0), (2, 2)]           # amstick.pipeline.main.RESIM_POINTS
LIBS = {c: ROOT / "lib" / f"amstick__{c}_025C_1v80.lib" for c in ("tt", "ss")}
SIDES = {1: {"A": 0}, 0: {"A": 1}}


def kit_netlist() -> Path:
    """The kit cell's .subckt block, copied out of the kit's hd spice file."""
    text = kit.HD_SPICE.read_text().splitlines()
    start = next(i for i, ln in enumerate(text) if ln.lower().startswith(f".subckt {KIT_CELL} "))
    end = next(i for i in range(start, len(text)) if text[i].lower().startswith(".ends"))
    out = WORK / f"{KIT_CELL}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text[start:end + 1]) + "\n")
    return out


def run_kit_tristate():
    lib = resim.Liberty(KIT_LIB)
    return threestate.measure_three_state(kit_netlist(), lib, KIT_CELL, "TE", "Z", "tt", WORK / "kit", KIT_POINTS,
                                          SIDES, "rise")


def run_kit_arc():
    lib = resim.Liberty(KIT_LIB)
    return resim.resim_arc(kit_netlist(), lib, KIT_CELL, "A", "Z", "tt", WORK / "kit_arc", points=KIT_POINTS,
                           other_inputs={"TE": 1})


def run_cell(pex, corner):
    w = WORK / f"cell_{corner}"
    m = resim.measure_cell(pex, LIBS[corner], "am_einvp_1", corner, w, POINTS,
                           resim.block_points(block_spec.read_spec()))
    return resim.compare_cell(m, LIBS[corner]), m


def run_between(pex, cell, pin_out, others):
    lib = LIBS["tt"]
    return resim.resim_arc(pex, lib, cell, "A", pin_out, "tt", WORK / f"between_{cell}",
                           points=[(0.5, 0.5), (1, 1.5)], other_inputs=others)


def run_tristate_step(pex, tmax):
    old = threestate.TRAN_TMAX
    threestate.TRAN_TMAX = tmax
    try:
        return threestate.measure_three_state(pex, LIBS["tt"], "am_einvp_1", "TE", "Z", "tt",
                                              WORK / f"step_{tmax:g}", POINTS, SIDES, "rise")
    finally:
        threestate.TRAN_TMAX = old


def run_te_cap(pex, a):
    return resim.measure_capacitance(pex, LIBS["tt"], "am_einvp_1", "TE", "tt", WORK / f"te_cap_a{a}", {"A": a})


def float_levels(m, what):
    """Where the floating output ended after the disabling edge, against its rail (the largest move of each sign)."""
    d = [v for k, v in m.values.items() if k[2].startswith("float_")]
    return f"  {what}: floating output after the disabling edge ends {min(d) * 1e3:+.1f} to {max(d) * 1e3:+.1f} mV " \
           f"from its rail"


def kit_power(m, lib):
    """The kit's TE internal power at the simulated points, read by bilinear interpolation."""
    out = []
    for when, g in lib.power_groups(KIT_CELL, "TE", "Z"):
        v = 0 if when == "A" else 1
        which = {"rise_power": "three_state_enable" if v else "three_state_disable",
                 "fall_power": "three_state_disable" if v else "three_state_enable"}
        t = lib.group_tables(g, tuple(which))
        for name, kind in which.items():
            for pt, (tr, cl) in m.points.items():
                if not t[name].index_2[0] * lib.cap_unit <= cl <= t[name].index_2[-1] * lib.cap_unit:
                    continue
                lv = t[name].interpolate(tr / lib.time_unit, cl / lib.cap_unit) * lib.energy_unit
                me = m.values[(kind, pt, f"energy_{v}")]
                out.append(f"  kit TE power when {when} {name} ({kind.split('_')[-1]}){list(pt)}: resim "
                           f"{me * 1e15:.3f} fJ, kit (interpolated) {lv * 1e15:.3f} fJ ({(lv - me) / abs(me):+.1%})")
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--pex-einvp", required=True, type=Path)
    ap.add_argument("--pex-inv", required=True, type=Path)
    a = ap.parse_args()
    with ProcessPoolExecutor(3) as ex:
        f_kit = ex.submit(run_kit_tristate)
        f_kit_arc = ex.submit(run_kit_arc)
        f_cells = {c: ex.submit(run_cell, a.pex_einvp, c) for c in LIBS}
        f_between = {"am_einvp_1": ex.submit(run_between, a.pex_einvp, "am_einvp_1", "Z", {"TE": 1}),
                     "am_inv_1": ex.submit(run_between, a.pex_inv, "am_inv_1", "Y", None)}
        f_step = {t: ex.submit(run_tristate_step, a.pex_einvp, t) for t in (threestate.TRAN_TMAX, 0.2e-12)}
        f_cap = {v: ex.submit(run_te_cap, a.pex_einvp, v) for v in (0, 1)}
        kit_m = f_kit.result()
        lib = resim.Liberty(KIT_LIB)
        print("== 1. kit calibration: sky130_fd_sc_hd__einvp_1 (hd spice netlist) against the kit's tt Liberty")
        print(threestate.compare_three_state(kit_m, lib, power=False).report())
        print("\n".join(kit_power(kit_m, lib)))
        print(float_levels(kit_m, KIT_CELL))
        print(f_kit_arc.result().report())
        print("== 2. committed Liberty against am_einvp_1's extraction: worst item per check")
        for c, f in f_cells.items():
            results, m = f.result()
            for r in results:
                print(f"  {c} {r.check}: {'PASS' if r.passed else 'FAIL'}, {len(r.items)} items, worst "
                      f"{r.worst.name} at {r.worst.ratio:.3f} x allowed")
            print(float_levels(m.three_state[0], f"am_einvp_1 {c}"))
            dr = m.drive
            on = [max(abs(dr.currents[(p, b, 0)]), abs(dr.currents[(p, b, 1)])) for (p, b), hz in dr.table.items()
                  if not hz]
            low = [min(abs(dr.currents[(p, b, 0)]), abs(dr.currents[(p, b, 1)])) for (p, b), hz in dr.table.items()
                   if not hz]
            off = [abs(dr.currents[(p, b, lvl)]) for (p, b), hz in dr.table.items() if hz for lvl in (0, 1)]
            print(f"  am_einvp_1 {c} drive table: driven {min(on):.3g} A at least one way, {max(low):.3g} A at most "
                  f"the other; high impedance {max(off):.3g} A at most")
            print("== 3. TE = 0 leakage, Z held at 0 and at 1 (" + c + ")")
            for when, st in m.leak.states.items():
                if "held" in st:
                    h0, h1 = st["held"][0]["sources"], st["held"][1]["sources"]
                    print(f"  {c} {when}: held at 0 {h0 * 1e12:.4f} pW, held at 1 {h1 * 1e12:.4f} pW, ratio "
                          f"{max(h0, h1) / min(h0, h1):.2f}")
        print("== 4. A->Z between grid points, against the Liberty's bilinear value (tt)")
        for c, f in f_between.items():
            for it in f.result().items:
                print(f"  {c} {it.line()}")
        print("== 5. three-state bench, largest step 0.2 ps against the bench's own")
        ref, fine = f_step[threestate.TRAN_TMAX].result(), f_step[0.2e-12].result()
        worst = max(abs(fine.values[k] - v) / abs(v) for k, v in ref.values.items()
                    if k[2].startswith(("cell_", "rise_", "fall_")))
        worst_e = max(abs(fine.values[k] - v) / abs(v) for k, v in ref.values.items() if "energy" in k[2])
        print(f"  largest relative change: delays and transitions {worst:.3%}, energies {worst_e:.3%}")
        print("== 6. TE capacitance with A held at 0 (the bench's side state) and at 1 (tt)")
        for v, f in f_cap.items():
            m = f.result()
            print(f"  A={v}: RC rise {m.values['rise'] * 1e15:.4f} fF, fall {m.values['fall'] * 1e15:.4f} fF, "
                  f"AC {m.values['quasi_static'] * 1e15:.4f} fF")


if __name__ == "__main__":
    main()
