"""The committed library against am_inv_1 as built from source in this run: every Liberty entry type agrees
with the independent benches of amstick.verify.resim at every corner of amstick.corners (tt, ss) on the C-only
extraction of the layout, and damaged copies of the committed Liberty fail those benches (tests/test_liberty.py
compares the files with a fresh characterization). The damage is done to copies in tmp folders by the functions
below."""
import re
from pathlib import Path

import pytest

from amstick import corners
from amstick.formats import liberty
from amstick.verify import resim
from amstick.verify import sta
from amstick.formats import verilog
from amstick.pipeline.main import RESIM_POINTS
from amstick.util import BUILD, LABS, ROOT

CELL = "am_inv_1"
CORNERS = tuple(corners.CORNERS)
LIBS = {c: liberty.lib_path(c) for c in CORNERS}
TEST_BUILD = BUILD / "test" / "library"


@pytest.fixture(scope="module")
def measured(pex):
    out = {}
    for c in CORNERS:
        w = TEST_BUILD / "resim" / c
        out[c] = {"arc": resim.measure_transitions(pex, LIBS[c], CELL, "A", "Y", c, w / "arc", RESIM_POINTS),
                  "cap": resim.measure_capacitance(pex, LIBS[c], CELL, "A", c, w / "cap"),
                  "leak": resim.measure_leakage(pex, LIBS[c], CELL, c, w / "leak")}
    return out


def judge(meas, lib_path) -> dict:
    return {"arc": resim.compare_arc(meas["arc"], lib_path), "power": resim.compare_internal_power(meas["arc"], lib_path),
            "cap": resim.compare_capacitance(meas["cap"], lib_path), "leak": resim.compare_leakage(meas["leak"], lib_path)}


# ----------------------------------------------------------------------------- damage helpers (copies only)

def table_block(text: str, name: str) -> tuple[int, int]:
    m = re.search(rf'{name} \("\w+"\) \{{.*?values \((.*?)\);', text, re.S)
    assert m, name
    return m.start(1), m.end(1)


def get_table(text, name):
    a, b = table_block(text, name)
    return [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]+)"', text[a:b])]


def put_table(text, name, rows):
    a, b = table_block(text, name)
    body = ", \\\n".join('"' + ", ".join(f"{v:.6g}" for v in r) + '"' for r in rows)
    return text[:a] + " \\\n" + body + text[b:]


def split_cell(text: str, cell: str = CELL) -> tuple[str, str, str]:
    """The library text before the cell's group, the group, and the text after it (the damage below is done
    to the one cell's group only: the library holds other cells)."""
    start = text.index(f'cell ("{cell}")')
    m = re.compile(r'\n\s*cell \("').search(text, start + 1)
    end = m.start() if m else text.rindex("}")
    return text[:start], text[start:end], text[end:]


def on_cell(fn):
    def apply(text):
        pre, body, post = split_cell(text)
        return pre + fn(body) + post
    return apply


def damaged(tmp_path, corner, fn) -> Path:
    out = tmp_path / f"damaged_{corner}.lib"
    out.write_text(on_cell(fn)(LIBS[corner].read_text()))
    return out


# ----------------------------------------------------------------------------- the gates

@pytest.mark.parametrize("corner", CORNERS)
def test_every_entry_type_agrees_with_independent_benches(measured, corner):
    r = judge(measured[corner], LIBS[corner])
    for k, res in r.items():
        assert res.passed, res.report()
    assert {it.name.split("[")[0] for it in r["arc"].items} == {"cell_rise", "cell_fall", "rise_transition",
                                                                "fall_transition"}


DAMAGE = {
    "cell_rise halved": (lambda t: put_table(t, "cell_rise", [[v / 2 for v in r] for r in get_table(t, "cell_rise")]), "arc"),
    "cell_fall doubled": (lambda t: put_table(t, "cell_fall", [[v * 2 for v in r] for r in get_table(t, "cell_fall")]), "arc"),
    "cell_rise and cell_fall swapped": (lambda t: put_table(put_table(t, "cell_rise", get_table(t, "cell_fall")),
                                                            "cell_fall", get_table(t, "cell_rise")), "arc"),
    "transitions swapped": (lambda t: put_table(put_table(t, "rise_transition", get_table(t, "fall_transition")),
                                                "fall_transition", get_table(t, "rise_transition")), "arc"),
    "cell_rise min of rise and fall": (lambda t: put_table(t, "cell_rise", [[min(a, b) for a, b in zip(r, f)] for r, f in
                                       zip(get_table(t, "cell_rise"), get_table(t, "cell_fall"))]), "arc"),
    "cell_fall max of rise and fall": (lambda t: put_table(t, "cell_fall", [[max(a, b) for a, b in zip(r, f)] for r, f in
                                       zip(get_table(t, "cell_rise"), get_table(t, "cell_fall"))]), "arc"),
    "rise_power halved": (lambda t: put_table(t, "rise_power", [[v / 2 for v in r] for r in get_table(t, "rise_power")]), "power"),
    "internal power swapped": (lambda t: put_table(put_table(t, "rise_power", get_table(t, "fall_power")),
                                                   "fall_power", get_table(t, "rise_power")), "power"),
    "capacitance doubled": (lambda t: re.sub(r"(\n\s*(?:rise_|fall_)?capacitance : )([0-9.eE+-]+);",
                                             lambda m: f"{m.group(1)}{float(m.group(2)) * 2:.9g};", t), "cap"),
    "rise and fall capacitance swapped": (lambda t: _swap_caps(t), "cap"),
    "leakage halved": (lambda t: re.sub(r"(\n\s*value : )([0-9.eE+-]+);",
                                        lambda m: f"{m.group(1)}{float(m.group(2)) / 2:.9g};", t), "leak"),
    "leakage states swapped": (lambda t: _swap_leak(t), "leak"),
}


def _swap_caps(t):
    r = re.search(r"\n\s*rise_capacitance : ([0-9.eE+-]+);", t).group(1)
    f = re.search(r"\n\s*fall_capacitance : ([0-9.eE+-]+);", t).group(1)
    t = re.sub(r"(\n\s*rise_capacitance : )[0-9.eE+-]+;", lambda m: f"{m.group(1)}{f};", t, 1)
    return re.sub(r"(\n\s*fall_capacitance : )[0-9.eE+-]+;", lambda m: f"{m.group(1)}{r};", t, 1)


def _swap_leak(t):
    vals = re.findall(r"leakage_power \(\) \{.*?value : ([0-9.eE+-]+);", t, re.S)
    assert len(vals) == 2 and vals[0] != vals[1]
    it = iter(reversed(vals))
    return re.sub(r"(leakage_power \(\) \{.*?value : )([0-9.eE+-]+);", lambda m: f"{m.group(1)}{next(it)};", t,
                  flags=re.S)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", sorted(DAMAGE))
def test_damaged_liberty_fails_its_bench(measured, tmp_path, corner, name):
    fn, check = DAMAGE[name]
    bad = damaged(tmp_path, corner, fn)
    r = judge(measured[corner], bad)
    assert not r[check].passed, f"{name}: {r[check].report()}"
    for k, res in r.items():           # the damage touches one entry type: the other benches still pass
        if k != check:
            assert res.passed, f"{name} also failed {k}: {res.report()}"


def test_tt_liberty_fails_the_ss_bench(measured):
    """The slow corner's simulation judged against the typical Liberty: the corners must not be interchangeable."""
    from amstick.util import CheckError
    try:
        r = resim.compare_arc(measured["ss"]["arc"], LIBS["tt"])
    except CheckError as e:          # the bench refuses a Liberty of another corner than its simulation
        assert "corner" in str(e) or "tt" in str(e) or "ss" in str(e), e
        return
    assert not r.passed, r.report()


def test_verilog_equals_regenerated_and_checks(tmp_path):
    v = verilog.write_verilog(CELL, LIBS["tt"], tmp_path / f"{CELL}.v")
    assert v.read_text() == (LABS / CELL / f"{CELL}.v").read_text()
    assert verilog.check_verilog(LABS / CELL / f"{CELL}.v", LIBS["tt"], CELL, tmp_path / "chk") == []


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_committed_liberty(tmp_path, corner):
    chain = ROOT / "tests" / "cases" / "charz" / "am_inv_1_chain4.v"
    sta.sta_check(LIBS[corner], chain, "am_inv_1_chain4", tmp_path)


def _cell_leakage(text: str) -> float:
    return float(re.search(r"\n\s*cell_leakage_power : ([0-9.eE+-]+);", split_cell(text)[1]).group(1))


def judge_cell_leakage(meas, lib_text: str) -> tuple[bool, float, float]:
    """cell_leakage_power is written as the mean over the input states: compare it with the mean of the states
    re-simulated by the independent bench (sum over sources), within the bench's leakage tolerance."""
    states = meas["leak"].states
    mean_w = sum(s["sources"] for s in states.values()) / len(states)
    lib_w = _cell_leakage(lib_text) * 1e-9          # leakage_power_unit 1nW
    return abs(lib_w - mean_w) <= resim.leak_allowance(mean_w), lib_w, mean_w


@pytest.mark.parametrize("corner", CORNERS)
def test_cell_leakage_power_is_mean_of_resimulated_states(measured, corner):
    ok, lib_w, mean_w = judge_cell_leakage(measured[corner], LIBS[corner].read_text())
    assert ok, (lib_w, mean_w)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pick", ["max", "min", "double"])
def test_cell_leakage_power_damaged_fails(measured, corner, pick):
    """The states differ by more than 10x, so writing the greatest or the least state (or twice the mean) in
    place of the mean must fail."""
    states = [s["sources"] for s in measured[corner]["leak"].states.values()]
    assert max(states) > 2 * min(states)
    text = LIBS[corner].read_text()
    mean_nw = _cell_leakage(text)
    new = {"max": max(states) * 1e9, "min": min(states) * 1e9, "double": 2 * mean_nw}[pick]
    bad = on_cell(lambda t: re.sub(r"(\n\s*cell_leakage_power : )[0-9.eE+-]+;", lambda m: f"{m.group(1)}{new:.9g};",
                                   t, 1))(text)
    assert not judge_cell_leakage(measured[corner], bad)[0]
