"""Print the numbers of the stand-in Liberty (am_inv_1_standin_tt.lib) from the stand-in netlist.

Run from the repository root:  .venv/bin/python tests/cases/resim/standin_numbers.py
Writes its decks under $AMSTICK_BUILD/resim/standin/ (build/ by default). The timing, internal energy and leakage
figures come from amstick.verify.resim's own measure_* functions (so the stand-in passes by construction and only shows
that the reading and the plumbing work); the pin capacitances come from a separate charge-integration
bench below (input current integrated over a 0.1 ns input ramp into a 5 fF load), which is a
different method from the RC bench that amstick.verify.resim uses to check them.
"""
from __future__ import annotations

import itertools
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from amstick import corners, util  # noqa: E402
from amstick.verify import resim  # noqa: E402

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "am_inv_1_standin.spice"
SKELETON = HERE / "am_inv_1_standin_tt.lib"   # only its indices, thresholds and units are read
WORK = util.BUILD / "resim" / "standin"


def charge_caps(corner="tt", transition=0.1e-9, load=5e-15, work=None):
    """Pin capacitance (rise, fall) in F from the charge the input source gives over the input ramp."""
    c = corners.get(corner)
    lib = resim.Liberty(SKELETON)
    sub = resim.read_subckt(NETLIST, "am_inv_1")
    work = work or WORK / "charge"
    work.mkdir(parents=True, exist_ok=True)
    sub_file = work / "am_inv_1.subckt.spice"
    sub_file.write_text(sub.text)
    lines = ["* charge-integration pin capacitance", resim._model_section(c), f'.include "{sub_file}"',
             f".temp {c.temp:g}"]
    meas = []
    for edge in ("rise", "fall"):
        k = edge[0]
        ramp = resim._ramp_time(lib.thresholds, edge, transition, lib.slew_derate)
        v0, v1 = (0, c.vdd) if edge == "rise" else (c.vdd, 0)
        lines += [f"vp_{k} p_{k} 0 {c.vdd:g}", f"vg_{k} g_{k} 0 0",
                  f"va_{k} a_{k} 0 PWL(0 {v0} 100p {v0} {100e-12 + ramp:.6e} {v1})",
                  f"xi_{k} a_{k} g_{k} g_{k} p_{k} p_{k} y_{k} am_inv_1", f"cl_{k} y_{k} 0 {load:.6e}"]
        meas.append(f"meas tran q_{k} INTEG i(va_{k}) FROM=100p TO={100e-12 + ramp:.6e}")
    lines += resim.control(["tran 0.2p 2n 0 0.5p"] + meas)
    out = resim.run_ngspice("\n".join(lines) + "\n", work, "charge")
    got = resim._values(out, ["q_r", "q_f"], "charge bench")
    return abs(got["q_r"]) / c.vdd, abs(got["q_f"]) / c.vdd


def main():
    pts = list(itertools.product(range(3), range(3)))
    m = resim.measure_transitions(NETLIST, SKELETON, "am_inv_1", "A", "Y", "tt", WORK, pts)
    for name, scale in (("cell_rise", 1e9), ("cell_fall", 1e9), ("rise_transition", 1e9),
                        ("fall_transition", 1e9), ("rise_power", 1e12),
                        ("fall_power", 1e12)):
        rows = [", ".join(f"{m.values[((i, j), name)] * scale:.6g}" for j in range(3)) for i in range(3)]
        print(name, "values (" + ", ".join(f'"{r}"' for r in rows) + ");")
    leak = resim.measure_leakage(NETLIST, SKELETON, "am_inv_1", "tt", WORK)
    for when, s in leak.states.items():
        print(f"leakage {when}: sources {s['sources'] * 1e9:.6g} nW, devices {s['devices'] * 1e9:.6g} nW")
    rc = resim.measure_capacitance(NETLIST, SKELETON, "am_inv_1", "A", "tt", WORK)
    cr, cf = charge_caps()
    print(f"charge integration: rise {cr * 1e12:.6g} pF, fall {cf * 1e12:.6g} pF, "
          f"mean {(cr + cf) / 2 * 1e12:.6g} pF")
    print(f"RC bench (for comparison): rise {rc.values['rise'] * 1e12:.6g} pF, "
          f"fall {rc.values['fall'] * 1e12:.6g} pF; AC bench {rc.values['quasi_static'] * 1e12:.6g} pF")


if __name__ == "__main__":
    main()
