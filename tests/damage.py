"""Helpers that damage copies of files for tests; the product is never changed."""
from pathlib import Path


def damaged_copy(src: Path, dst: Path, old: str, new: str) -> Path:
    """Copy `src` to `dst` with `old` replaced by `new` exactly once (a deliberate test bug)."""
    text = src.read_text()
    assert text.count(old) == 1, f"damage target {old!r} not found once in {src}"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text.replace(old, new))
    return dst


def swap_ports(netlist: Path, dst: Path, cell: str, a: str, b: str) -> Path:
    """Copy `netlist` to `dst` with ports `a` and `b` swapped in the `.subckt CELL` line (a deliberate test
    bug)."""
    lines = netlist.read_text().splitlines()
    hits = [i for i, l in enumerate(lines) if l.split()[:2] and l.split()[0].lower() == ".subckt"
            and l.split()[1] == cell]
    assert len(hits) == 1, f"damage target: .subckt {cell} not found once in {netlist}"
    tok = lines[hits[0]].split()
    ia, ib = tok.index(a), tok.index(b)
    tok[ia], tok[ib] = tok[ib], tok[ia]
    lines[hits[0]] = " ".join(tok)
    dst.write_text("\n".join(lines) + "\n")
    return dst
