"""Print every figure docs/resim.md quotes about the bench on the stand-in (and, given its inputs, on the project's
Liberty), each with the line of the document it belongs to.

Run from the repository root:
    .venv/bin/python tests/cases/resim/doc_figures.py                     # the stand-in figures
    .venv/bin/python tests/cases/resim/doc_figures.py --pex NETLIST       # also the project's Liberty (lib/) at
                                                                          # every corner, judged on NETLIST
Reads the stand-in netlist and Liberty of this folder, the kit's models and the kit's sky130_fd_sc_hd tt Liberty;
writes decks and logs under $AMSTICK_BUILD/resim/doc_figures/ (build/ by default). The variants that differ from
the bench (another time step, another number of AC steps, ngspice's default gmin) change one constant of
amstick.verify.resim in this process only; the product is not changed. Up to 3 ngspice runs at a time.
"""
from __future__ import annotations

import argparse
import itertools
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from amstick import corners, kit, util  # noqa: E402
from amstick.verify import resim  # noqa: E402
from amstick.verify.resim import capacitance, leakage, transitions  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import standin_numbers  # noqa: E402

NETLIST = HERE / "am_inv_1_standin.spice"
LIB = HERE / "am_inv_1_standin_tt.lib"
CELL = "am_inv_1"
WORK = util.BUILD / "resim" / "doc_figures"
TEST_POINTS = [(0, 1), (1, 2), (2, 0)]          # tests/test_resim.py POINTS
ALL_POINTS = list(itertools.product(range(3), range(3)))


# ---------------------------------------------------------------- runs (each in a process and a folder of its own)

def run_arc(tmax: float):
    old = transitions.TRAN_TMAX
    transitions.TRAN_TMAX = tmax
    try:
        return resim.measure_transitions(NETLIST, LIB, CELL, "A", "Y", "tt", WORK / f"arc_tmax_{tmax:g}", ALL_POINTS)
    finally:
        transitions.TRAN_TMAX = old


def run_cap(r_drive: float, load: float, steps: int = resim.AC_STEPS):
    old = capacitance.AC_STEPS
    capacitance.AC_STEPS = steps
    try:
        return resim.measure_capacitance(NETLIST, LIB, CELL, "A", "tt", WORK / f"cap_{r_drive:g}_{load:g}_{steps}",
                                         r_drive=r_drive, load=load)
    finally:
        capacitance.AC_STEPS = old


def run_charge(transition: float, load: float):
    return standin_numbers.charge_caps("tt", transition, load, work=WORK / f"charge_{transition:g}_{load:g}")


def run_leak(netlist_text: str | None, tag: str, options: str | None = None):
    net = NETLIST
    if netlist_text is not None:
        net = WORK / f"{tag}.spice"
        net.parent.mkdir(parents=True, exist_ok=True)
        net.write_text(netlist_text)
    old_opt, old_check = leakage.LEAK_OPTIONS, leakage.check_leak_ways
    if options is not None:
        leakage.LEAK_OPTIONS = options
        leakage.check_leak_ways = lambda *a: None      # the two sums are printed, not judged, in this variant
    try:
        return resim.measure_leakage(net, LIB, CELL, "tt", WORK / f"leak_{tag}")
    finally:
        leakage.LEAK_OPTIONS, leakage.check_leak_ways = old_opt, old_check


def run_project(pex: str, corner: str):
    lib = util.LIB / f"{corners.get(corner).library_name}.lib"     # lib/<library_name>.lib, read by resim's reader
    m = resim.measure_capacitance(pex, lib, CELL, "A", corner, WORK / f"project_cap_{corner}")
    return str(lib), resim.compare_capacitance(m, lib)


def pct(x: float) -> str:
    return f"{100 * x:+.3g} %"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--pex", help="C-only extracted netlist of am_inv_1 to judge the project's Liberty files on")
    args = ap.parse_args()
    WORK.mkdir(parents=True, exist_ok=True)
    swapped = NETLIST.read_text().replace("X0 Y A VGND VNB", "X0 VGND A Y VNB").replace(
        "X1 Y A VPWR VPB", "X1 VPWR A Y VPB")
    with ProcessPoolExecutor(max_workers=3) as ex:
        arc = {t: ex.submit(run_arc, t) for t in (1e-12, 0.2e-12)}
        rc = {(r, c): ex.submit(run_cap, r, c) for r in (5e3, 20e3, 80e3) for c in (1e-15, 5e-15, 20e-15)}
        ac720 = ex.submit(run_cap, 20e3, 5e-15, 720)
        charge = {(t, c): ex.submit(run_charge, t, c) for t in (20e-12, 100e-12, 400e-12)
                  for c in (1e-15, 5e-15, 20e-15)}
        leak = ex.submit(run_leak, None, "bench")
        leak_sd = ex.submit(run_leak, swapped, "sd_swapped")
        leak_gmin = ex.submit(run_leak, None, "default_gmin", "")
        proj = {c: ex.submit(run_project, args.pex, c) for c in corners.CORNERS} if args.pex else {}
        arc = {k: f.result() for k, f in arc.items()}
        rc = {k: f.result() for k, f in rc.items()}
        ac720, leak, leak_sd, leak_gmin = ac720.result(), leak.result(), leak_sd.result(), leak_gmin.result()
        charge = {k: f.result() for k, f in charge.items()}
        proj = {k: f.result() for k, f in proj.items()}

    print("== Delays and transitions")
    a, b = arc[1e-12].values, arc[0.2e-12].values
    moved = max(abs(b[k] / a[k] - 1) for k in a if k[1] in ("cell_rise", "cell_fall", "rise_transition",
                                                            "fall_transition"))
    print(f"time step 0.2 ps against the bench's step, 9 points: largest change of a delay or transition {pct(moved)}")
    ratios = [a[(p, r)] / a[(p, f)] - 1 for p in TEST_POINTS
              for r, f in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"))]
    print(f"test points {TEST_POINTS}: rise exceeds fall by {pct(min(ratios))} to {pct(max(ratios))}")
    t = resim.Liberty(LIB).timing_tables(CELL, "A", "Y")[1]["cell_rise"]
    print(f"stand-in Liberty cell_rise: (2, 0) {t.at((2, 0)) * 1e3:.4g} ps, (0, 2) {t.at((0, 2)) * 1e3:.4g} ps")

    print("== Internal energy")
    for e in ("rise", "fall"):
        vals = [a[(p, f"{e}_power")] * 1e15 for p in TEST_POINTS]
        print(f"{e}_power at the test points: {min(vals):+.3g} to {max(vals):+.3g} fJ")
    hd = resim.Liberty(kit.HD / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    fp = hd.power_tables("sky130_fd_sc_hd__inv_1", "A", "Y")["fall_power"]
    col = [row[-1] for row in fp.values]
    cl = fp.index_2[-1]
    print(f"kit hd inv_1 tt fall_power at {cl:.4g} pF: {max(col):.4g} to {min(col):.4g} pJ over its input transitions; "
          f"-C x VDD^2 / 2 = {-cl * corners.get('tt').vdd ** 2 / 2:.4g} pJ")

    print("== Input capacitance (fF)")
    rise = [m.values["rise"] * 1e15 for m in rc.values()]
    fall = [m.values["fall"] * 1e15 for m in rc.values()]
    print(f"RC, 5k / 20k / 80k Ohm, 1 / 5 / 20 fF: rise {min(rise):.3g} - {max(rise):.3g}, "
          f"fall {min(fall):.3g} - {max(fall):.3g}")
    d = rc[(20e3, 5e-15)].values
    print(f"RC default (20 kOhm, 5 fF): rise {d['rise'] * 1e15:.3g}, fall {d['fall'] * 1e15:.3g}; "
          f"rise exceeds fall by {pct(d['rise'] / d['fall'] - 1)}")
    acs = [m.values["quasi_static"] * 1e15 for m in rc.values()]
    print(f"AC over bias, 5 fF: {d['quasi_static'] * 1e15:.3g} (over all 9 RC runs {min(acs):.4g} - {max(acs):.4g})")
    print(f"AC with 720 steps against 180: {pct(ac720.values['quasi_static'] / d['quasi_static'] - 1)}")
    cr = [v[0] * 1e15 for v in charge.values()]
    cf = [v[1] * 1e15 for v in charge.values()]
    print(f"charge over the input ramp, 20 / 100 / 400 ps, 1 / 5 / 20 fF: rise {min(cr):.3g} - {max(cr):.3g}, "
          f"fall {min(cf):.3g} - {max(cf):.3g}")
    rel_rc = [x / (d["rise"] * 1e15) - 1 for x in cr] + [x / (d["fall"] * 1e15) - 1 for x in cf]
    rel_ac = [x / (d["quasi_static"] * 1e15) - 1 for x in cr + cf]
    print(f"charge against the default RC figures (same edge): {pct(min(rel_rc))} to {pct(max(rel_rc))}; "
          f"against the AC figure: {pct(min(rel_ac))} to {pct(max(rel_ac))}")
    std = resim.compare_capacitance(rc[(20e3, 5e-15)], LIB)
    worst = max(abs(it.diff / it.measured) for it in std.items if it.name.endswith("by RC"))
    caps = resim.Liberty(LIB).pin_caps(CELL, "A")
    print(f"stand-in Liberty against the RC items: within {100 * worst:.3g} %; its rise_capacitance exceeds its "
          f"fall_capacitance by {pct(caps['rise_capacitance'] / caps['fall_capacitance'] - 1)}")
    for corner, (lib, r) in proj.items():
        worst = max(abs(it.diff / it.measured) for it in r.items if it.name.endswith("by RC"))
        print(f"project Liberty {lib} ({corner}) against the RC items on {args.pex}: within {100 * worst:.3g} %")

    print("== Leakage (pW)")
    for name, m in (("bench", leak), ("drain and source written the other way round", leak_sd),
                    ("ngspice's default gmin and abstol (no .option line)", leak_gmin)):
        for when, s in m.states.items():
            share = {k: v / s["sources"] for k, v in s["by_source"].items()}
            top = max(share, key=share.get)
            print(f"{name}: state {when}: sources {s['sources'] * 1e12:.4g}, devices {s['devices'] * 1e12:.4g} "
                  f"(differ by {pct(s['devices'] / s['sources'] - 1)}); largest source {top} {100 * share[top]:.4g} %")
    s = leak.states
    print(f"state A / state !A = {s['A']['sources'] / s['!A']['sources']:.3g}")


if __name__ == "__main__":
    main()
