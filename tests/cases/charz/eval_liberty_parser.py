"""Evaluation of the PyPI package liberty-parser (pinned liberty-parser==0.0.29) against amstick's own Liberty
reader (amstick.formats.liberty.parse_liberty). Not a test and not part of the product: the run that
docs/characterization.md ("Reading back and comparing") quotes. Run it with a Python that has liberty-parser
installed, from the repository root:

    python3 -m venv /tmp/lp && /tmp/lp/bin/pip install liberty-parser==0.0.29
    /tmp/lp/bin/python tests/cases/charz/eval_liberty_parser.py lib/*.lib \
        $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

For each file: both readers' wall time, and every group, simple attribute (number or text) and complex
attribute of the two trees compared (numbers as floats). Then the damaged copies of tests/test_liberty.py
(GARBLED and the truncated / extra-text cases), made from lib/amstick__tt_025C_1v80.lib, read by liberty-parser:
which it rejects and which it accepts (our reader rejects every one with its line number).
"""
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from amstick.formats import liberty as ours
import liberty.parser as lp
from liberty.types import EscapedString, WithUnit

def norm_lp_value(v):
    if isinstance(v, EscapedString):
        return ("s", v.value)
    if isinstance(v, bool):
        return ("w", str(v))
    if isinstance(v, (int, float)):
        return ("n", float(v))
    if isinstance(v, WithUnit):
        return ("u", float(v.value), v.unit)
    return ("w", str(v))

def norm_our_value(s, quoted):
    if quoted:
        return ("s", s)
    try:
        return ("n", float(s))
    except ValueError:
        pass
    m = re.fullmatch(r"(-?[0-9.eE+-]+?)([A-Za-z]+)", s)
    if m:
        try:
            return ("u", float(m.group(1)), m.group(2))
        except ValueError:
            pass
    return ("w", s)

def flat_lp(g, path, out):
    p = f"{path}/{g.group_name}({','.join(a.value if isinstance(a, EscapedString) else str(a) for a in g.args)})"
    out.append(("group", p))
    for a in g.attributes:
        v = a.value
        if isinstance(v, list):
            out.append(("cplx", p, a.name, tuple(norm_lp_value(x) for x in v)))
        else:
            out.append(("attr", p, a.name, norm_lp_value(v)))
    for d in g.defines:
        out.append(("cplx", p, "define", (("w", d.attribute_name), ("w", d.group_name), ("w", d.attribute_type))))
    for s in g.groups:
        flat_lp(s, p, out)

def flat_ours(g, path, out, quoted):
    p = f"{path}/{g.type}({','.join(g.args)})"
    out.append(("group", p))
    for k, v in g.attrs.items():
        out.append(("attr", p, k, norm_our_value(v, quoted.get(id(g), {}).get(k, False))))
    for n, args in g.complex:
        out.append(("cplx", p, n, tuple(norm_our_value(x, True) for x in args)))
    for s in g.groups:
        flat_ours(s, p, out, quoted)

def run(path):
    text = open(path).read()
    t = time.monotonic(); g1 = ours.parse_liberty_text(text, path); t1 = time.monotonic() - t
    t = time.monotonic()
    try:
        g2 = lp.parse_liberty(text)
    except Exception as e:
        print(f"{path}: liberty-parser FAILED: {e}"); return
    t2 = time.monotonic() - t
    print(f"{path}: amstick reader {t1:.2f} s, liberty-parser {t2:.2f} s")
    a, b = [], []
    flat_ours(g1, "", a, {})
    flat_lp(g2, "", b)
    # our reader keeps no quote flag: compare simple attribute values as text-or-number on both sides
    def loosen(items):
        out = []
        for it in items:
            if it[0] == "attr":
                v = it[3]
                if v[0] == "s":
                    v = norm_our_value(v[1], False)
                out.append(it[:3] + (v,))
            elif it[0] == "cplx":
                vals = []
                for v in it[3]:
                    x = v[1] if v[0] in ("s", "w") else v[1]
                    try:
                        x = float(x)
                    except (TypeError, ValueError):
                        x = str(x)
                    vals.append(x)
                out.append(it[:3] + (tuple(vals),))
            else:
                out.append(it)
        return out
    a, b = loosen(a), loosen(b)
    sa, sb = {}, {}
    for it in a: sa[it] = sa.get(it, 0) + 1
    for it in b: sb[it] = sb.get(it, 0) + 1
    only_a = [k for k in sa if sa[k] != sb.get(k, 0)]
    only_b = [k for k in sb if sb[k] != sa.get(k, 0)]
    print(f"  entries: amstick {len(a)}, liberty-parser {len(b)}; differing: {len(only_a)} / {len(only_b)}")
    for k in only_a[:6]: print("   amstick only:", str(k)[:220])
    for k in only_b[:6]: print("   liberty-parser only:", str(k)[:220])


def damages(path):
    src = Path(path).read_text()
    from tests.cases.charz.liberty_garbled import GARBLED
    garbled = list(GARBLED) + [
        ("truncated", None, src[: len(src) * 2 // 3]),
        ("text_after_library", None, src + "cell (\"extra\") { }\n"),
        ("area_not_number", "area : 4.7952;", "area : 4.79x52;"),
    ]
    for name, old, new in garbled:
        if old is not None:
            assert src.count(old) >= 1, name
        text = new if old is None else src.replace(old, new, 1)
        try:
            lp.parse_liberty(text)
            print(f"{name}: liberty-parser ACCEPTS")
        except Exception as e:
            print(f"{name}: liberty-parser rejects: {str(e)[:120]}")


if __name__ == "__main__":
    for p in sys.argv[1:]:
        run(p)
    damages(Path(__file__).resolve().parents[3] / "lib" / "amstick__tt_025C_1v80.lib")
