"""Layout versus schematic with netgen and the kit's setup, plus a port-order compare.

netgen -batch lvs "layout.spice cell" "ref.cdl cell" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
       out.txt -json

Netgen's exit status is 0 whatever happens (also when a file is missing or the cell name is wrong: then no
report is written), so the verdict is read from the report: the text after the LAST "Final result:" must
start with "Circuits match uniquely." and must not be followed by "Property errors were found". A missing
report or a report without "Final result:" is a CheckError, never a pass.

Netgen matches pins by name, so two ports swapped in a `.subckt` line are not flagged by netgen. The port
order of the layout's `.subckt` line is therefore compared with the reference's; any difference fails and
names the ports.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from amstick.signoff.extract import subckt_ports
from amstick import kit
from amstick.util import CheckError, require_file, run

SETUP = kit.NETGEN_SETUP
MATCH = "Circuits match uniquely."
PROPERTY_ERRORS = "Property errors were found"


@dataclass
class LvsResult:
    ok: bool
    reasons: list[str] = field(default_factory=list)
    report: Path | None = None

    def __bool__(self) -> bool:  # a result is truthy only when it passed
        return self.ok


def netgen_verdict(report_text: str) -> tuple[bool, list[str]]:
    """(passed, reasons) from a netgen LVS report. CheckError when there is no "Final result:"."""
    if "Final result:" not in report_text:
        raise CheckError("netgen report has no 'Final result:' (truncated or not an LVS report)")
    tail = report_text.rsplit("Final result:", 1)[1]
    verdict = tail.strip().splitlines()[0].strip() if tail.strip() else ""
    reasons: list[str] = []
    if not verdict:
        raise CheckError("netgen report ends after 'Final result:' with no verdict")
    if verdict != MATCH:
        reasons.append(f"netgen: {verdict}")
    if PROPERTY_ERRORS in tail:
        reasons.append("netgen: " + PROPERTY_ERRORS)
        # the per-device lines, e.g. " w circuit1: 0.65   circuit2: 0.6434   (delta=1.02%, cutoff=1%)"
        for line in report_text.splitlines():
            if re.search(r"circuit1:.*circuit2:.*cutoff", line):
                reasons.append("netgen property: " + line.strip())
    if verdict != MATCH:
        for line in report_text.splitlines():
            if "disconnected node" in line or "port errors" in line or "do not match" in line:
                reasons.append("netgen: " + line.strip())
    reasons = list(dict.fromkeys(reasons))   # each message once, in order
    return (not reasons), reasons


def port_order(layout_spice: Path, cdl: Path, cell: str) -> list[str]:
    """Reasons (empty when equal) why the layout's `.subckt` port order differs from the reference's."""
    lay = subckt_ports(layout_spice, cell)
    ref = subckt_ports(cdl, cell)
    if lay == ref:
        return []
    reasons = [f"port order: layout {' '.join(lay)} vs reference {' '.join(ref)}"]
    for i in range(max(len(lay), len(ref))):
        a = lay[i] if i < len(lay) else "(none)"
        b = ref[i] if i < len(ref) else "(none)"
        if a != b:
            reasons.append(f"port {i + 1}: layout {a}, reference {b}")
    return reasons


def run_netgen(layout_spice: Path, cdl: Path, cell: str, workdir: Path) -> tuple[Path, str]:
    """Run netgen LVS; returns (report path, report text). CheckError when no report was written."""
    layout_spice = require_file(Path(layout_spice).resolve(), "layout netlist")
    cdl = require_file(Path(cdl).resolve(), "reference netlist (CDL)")
    require_file(SETUP, "netgen setup of the kit")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{cell}_lvs.txt"
    report.unlink(missing_ok=True)
    (workdir / f"{cell}_lvs.json").unlink(missing_ok=True)
    p = run(["netgen", "-batch", "lvs", f"{layout_spice} {cell}", f"{cdl} {cell}", str(SETUP),
             str(report), "-json"], cwd=workdir, log=workdir / f"{cell}_netgen.log", stdin="")
    if p.returncode != 0:
        raise CheckError(f"netgen exited with status {p.returncode}")
    if not report.is_file() or report.stat().st_size == 0:
        raise CheckError(f"netgen wrote no report {report} (a file missing or a wrong cell name?)")
    return report, report.read_text()


def lvs(layout_spice: Path, cdl: Path, cell: str, workdir: Path) -> LvsResult:
    """Netgen LVS of the layout netlist against the CDL, then the port-order compare."""
    # both headers must exist before netgen runs (a wrong cell name makes netgen write nothing)
    subckt_ports(require_file(layout_spice, "layout netlist"), cell)
    subckt_ports(require_file(cdl, "reference netlist (CDL)"), cell)
    report, text = run_netgen(layout_spice, cdl, cell, workdir)
    _, reasons = netgen_verdict(text)
    reasons += port_order(layout_spice, cdl, cell)
    return LvsResult(ok=not reasons, reasons=reasons, report=report)


def check_cell(mag_dir: Path, cell: str, cdl: Path, workdir: Path) -> list[str]:
    """Extract the cell's layout, reject any device the library does not allow, then netgen LVS against the
    CDL with the port-order compare. Empty list: pass."""
    from amstick.signoff import extract
    from amstick.formats import netlist
    spice = extract.extract_lvs(mag_dir, cell, workdir)
    sub = netlist.parse_spice(spice).get(cell)
    if sub is None:
        raise CheckError(f"{spice}: no subckt {cell}")
    probs = [f"device: {p}" for p in netlist.check_devices(sub)]
    return probs + lvs(spice, cdl, cell, workdir).reasons
