"""Sign-off STA of the routed block: OpenSTA at each sign-off corner of the block specification.

Reads the corner's Liberty, the flow's 6_final.v and 6_final.spef and the block's SDC; writes the filled script
(amstick/tools/tcl/flow_sta.tcl) and its log in the folder given. The run goes through amstick.tools.opensta
(exit status, the end marker, error and warning lines); the log's worst slacks, limit checks and the worst path
through each pin pair asked for (each driver of a net with more than one driver: amstick.block.nets.through_pairs)
are then read here, and any section or pair missing is a CheckError. A pair with no timed path is a problem.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from amstick.block import scripts
from amstick.block.platform import DESIGN
from amstick.block.spec import _num
from amstick.tools import opensta, runner
from amstick.util import CheckError, require_file

# The wrapper's error lines (errors and warnings) and openroad-style [ERROR lines.
ERRORS = opensta.ERRORS + (r"^(Error|\[ERROR)",)
STA_LIMITS = ("max slew", "max capacitance", "max fanout")


@dataclass
class StaResult:
    corner: str
    setup_ws: float
    hold_ws: float
    limits: dict[str, tuple[str, float, bool]]     # check -> (worst pin, slack, met)
    log: Path
    # (from pin, to pin, "max"/"min") -> (slack, startpoint, endpoint), or None when no path goes through both
    through: dict[tuple[str, str, str], tuple[float, str, str] | None] = field(default_factory=dict)

    @property
    def problems(self) -> list[str]:
        out = []
        if self.setup_ws < 0:
            out.append(f"STA {self.corner}: worst setup slack {self.setup_ws:.3f} ns")
        if self.hold_ws < 0:
            out.append(f"STA {self.corner}: worst hold slack {self.hold_ws:.3f} ns")
        out += [f"STA {self.corner}: {k} violated at {pin} (slack {sl:g})"
                for k, (pin, sl, met) in self.limits.items() if not met]
        for (a, b, kind), got in self.through.items():
            if got is None:
                out.append(f"STA {self.corner}: no {kind} path through {a} and {b}")
            elif got[0] < 0:
                out.append(f"STA {self.corner}: {kind} path through {a} and {b} ({got[1]} to {got[2]}) "
                           f"has slack {got[0]:.3f} ns")
        return out


def parse_sta_log(text: str, corner: str, log: Path, through=()) -> StaResult:
    """Worst slacks, the worst pin of each limit check and the worst max and min path through each pin pair of
    `through` from the sign-off STA script's output."""
    if not runner.has_marker(text):
        raise CheckError(f"STA at {corner} did not finish: no '{runner.DONE_MARKER}' line (log {log})")
    bad = runner.error_lines(text, ERRORS)
    if bad:
        raise CheckError(f"STA at {corner}: {bad[0].strip()} (log {log})")
    ws = dict(re.findall(r"^AMSTICK_WS (max|min) (\S+)$", text, re.M))
    if set(ws) != {"max", "min"}:
        raise CheckError(f"STA at {corner}: no worst slack lines (log {log})")
    limits = {}
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.strip() in STA_LIMITS:
            rows = [l for l in lines[i + 1:i + 8] if re.search(r"\((MET|VIOLATED)\)\s*$", l)]
            if not rows:
                raise CheckError(f"STA at {corner}: section '{line.strip()}' has no pin row (log {log})")
            t = rows[0].split()
            limits[line.strip()] = (t[0], _num(t[-2], str(log)), t[-1] == "(MET)")
    missing = [k for k in STA_LIMITS if k not in limits]
    if missing:
        raise CheckError(f"STA at {corner}: no {missing} section (log {log})")
    got: dict[tuple[str, str, str], tuple[float, str, str] | None] = {}
    for line in text.splitlines():
        if not line.startswith("AMSTICK_THROUGH"):
            continue
        w = line.split()
        if len(w) == 5 and w[4] == "none":
            value = None
        elif len(w) == 7:
            value = (_num(w[4], f"{log}: {line!r}"), w[5], w[6])
        else:
            raise CheckError(f"STA at {corner}: unreadable line {line!r} (log {log})")
        key = (w[1], w[2], w[3])
        if key in got or w[3] not in ("max", "min"):
            raise CheckError(f"STA at {corner}: line {line!r} given twice or of no max/min (log {log})")
        got[key] = value
    want = [(a, b, k) for a, b in through for k in ("max", "min")]
    if sorted(got) != sorted(want):
        raise CheckError(f"STA at {corner}: paths through {sorted(got)}, asked for {sorted(want)} (log {log})")
    return StaResult(corner, _num(ws["max"], str(log)), _num(ws["min"], str(log)), limits, log,
                     {k: got[k] for k in want})


def sta_corner(corner: str, liberty: Path, verilog: Path, spef: Path, sdc: Path, workdir: Path,
               through=()) -> StaResult:
    """OpenSTA on the final netlist and SPEF with the block's SDC at one corner's Liberty; `through` is a list of
    (input pin, output pin) pairs of one cell each, whose worst max and min paths are read too."""
    through = [(str(a), str(b)) for a, b in through]
    if any(re.search(r"\s", a + b) for a, b in through):
        raise CheckError(f"STA at {corner}: a pin name with a blank in {through}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    script = scripts.write(
        "flow_sta.tcl", workdir / f"sta_{corner}.tcl",
        LIB=require_file(Path(liberty), f"Liberty of {corner}").resolve(),
        VERILOG=require_file(Path(verilog), "final Verilog").resolve(),
        SPEF=require_file(Path(spef), "final SPEF").resolve(),
        SDC=require_file(Path(sdc), "block SDC").resolve(), TOP=DESIGN,
        THROUGH=" ".join(f"{a} {b}" for a, b in through))
    log = workdir / f"sta_{corner}.log"
    r = opensta.run(script, cwd=workdir, log=log, errors=ERRORS)
    return parse_sta_log(r.output, corner, log, through)
