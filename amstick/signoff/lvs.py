"""Layout versus schematic with netgen and the kit's setup, plus a port-order compare.

Reads the extracted layout netlist, the CDL and the kit's netgen setup; writes into the work folder the
netgen script, <cell>_lvs.txt (netgen's report), <cell>_lvs.json and <cell>_netgen.log. Netgen runs through
amstick.tools.netgen (template amstick/tools/tcl/netgen_lvs.tcl), i.e. under amstick.tools.runner's rule:

    netgen -batch source netgen_lvs.tcl     (lvs {layout.spice cell} {ref.cdl cell} sky130A_setup.tcl
                                             <cell>_lvs.txt -json, then the end marker)

Netgen's exit status is 0 whatever happens (also when a file is missing or the cell name is wrong: then no
report is written), so besides the runner's rule the verdict is read from the report: the text after the
LAST "Final result:" must start with "Circuits match uniquely." and must not be followed by "Property errors
were found". A missing report or a report without "Final result:" is a CheckError, never a pass. A failed
verdict comes with the device and net counts of both sides, netgen's lines that name a line number (with the
file that line is in: the extracted layout netlist or the CDL) and the paths of the report and the log.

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
from amstick.tools import netgen, runner
from amstick.util import CheckError, require_file

SETUP = kit.NETGEN_SETUP
MATCH = "Circuits match uniquely."
PROPERTY_ERRORS = "Property errors were found"


@dataclass
class LvsResult:
    ok: bool
    reasons: list[str] = field(default_factory=list)
    report: Path | None = None
    log: Path | None = None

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


def _netgen(layout_spice: Path, cdl: Path, cell: str, workdir: Path) -> tuple[Path, str, runner.ToolRun]:
    layout_spice = require_file(Path(layout_spice).resolve(), "layout netlist")
    cdl = require_file(Path(cdl).resolve(), "reference netlist (CDL)")
    require_file(SETUP, "netgen setup of the kit")
    workdir = Path(workdir).resolve()
    return netgen.lvs(layout_spice, cell, cdl, cell, workdir / f"{cell}_lvs.txt", workdir,
                      log=workdir / f"{cell}_netgen.log", setup=SETUP)


def run_netgen(layout_spice: Path, cdl: Path, cell: str, workdir: Path) -> tuple[Path, str]:
    """Run netgen LVS (layout is circuit 1, the CDL circuit 2) through amstick.tools.netgen; returns (report
    path, report text). CheckError when the run breaks the runner's rule or writes no report."""
    report, text, _ = _netgen(layout_spice, cdl, cell, workdir)
    return report, text


_COUNT = re.compile(r"^Number of (devices|nets):\s*(\d+)")
_LOG_COUNT = re.compile(r"^Circuit 1 contains (\d+) (devices|nets),\s*Circuit 2 contains (\d+) \2")
_CONTENTS = re.compile(r"^Contents of circuit ([12]):\s*Circuit: '(\S+)'")
_CONTENTS_DEVICES = re.compile(r"^Circuit (\S+) contains (\d+) device instances\.")
_CONTENTS_NETS = re.compile(r"^Circuit contains (\d+) nets\b")
_LINE_NO = re.compile(r"\bline(?: number)? (\d+)\b")


def _summary_counts(report_text: str, cell: str | None) -> dict[str, tuple[str, str]]:
    counts: dict[str, tuple[str, str]] = {}
    lines = report_text.splitlines()
    starts = [i for i, l in enumerate(lines) if l.strip() == "Subcircuit summary:"]
    for i in reversed(starts):
        head = lines[i + 1].split("|") if i + 1 < len(lines) else []
        if cell is not None and (len(head) != 2 or head[0].split()[-1:] != [cell]):
            continue
        for line in lines[i + 2:]:
            if line.startswith("----") and counts:
                break
            parts = line.split("|")
            if len(parts) != 2:
                continue
            a, b = _COUNT.match(parts[0].strip()), _COUNT.match(parts[1].strip())
            if a and b and a.group(1) == b.group(1):
                counts[a.group(1)] = (a.group(2), b.group(2))
        if counts:
            break
    return counts


def _log_counts(log_text: str, cell: str | None) -> dict[str, tuple[str, str]]:
    counts: dict[str, tuple[str, str]] = {}
    for line in log_text.splitlines():
        m = _LOG_COUNT.match(line.strip())
        if m:
            counts[m.group(2)] = (m.group(1), m.group(3))
    if set(counts) == {"devices", "nets"}:
        return counts
    # netgen's "Contents of circuit N" blocks (also printed for a cell with no devices, where the lines above
    # are not): the last block of each side for the cell
    side: dict[str, dict[str, str]] = {}
    current = None
    for line in log_text.splitlines():
        line = line.strip()
        m = _CONTENTS.match(line)
        if m:
            current = m.group(1) if cell is None or m.group(2) == cell else None
            if current:
                side[current] = {}
            continue
        if current is None:
            continue
        d, n = _CONTENTS_DEVICES.match(line), _CONTENTS_NETS.match(line)
        if d:
            side[current]["devices"] = d.group(2)
        elif n:
            side[current]["nets"] = n.group(1)
            current = None
    if all(len(side.get(k, {})) == 2 for k in ("1", "2")):
        return {what: (side["1"][what], side["2"][what]) for what in ("devices", "nets")}
    return {}


def netgen_counts(report_text: str, log_text: str = "", cell: str | None = None) -> str | None:
    """Devices and nets of both sides as netgen counted them: from the report's last "Subcircuit summary" (of
    `cell` when given), else from the log ("Circuit 1 contains N devices, Circuit 2 contains M devices", or
    the last "Contents of circuit 1/2" blocks). None when neither has them."""
    counts = _summary_counts(report_text, cell)
    if set(counts) != {"devices", "nets"}:
        counts = _log_counts(log_text, cell)
    if set(counts) != {"devices", "nets"}:
        return None
    d, n = counts["devices"], counts["nets"]
    return (f"netgen counts: layout (circuit 1) {d[0]} devices, {n[0]} nets; "
            f"reference (circuit 2) {d[1]} devices, {n[1]} nets")


def netlist_lines(text: str, files: dict[Path, str]) -> list[str]:
    """netgen's lines that name a line number ("line number 4 = '...'"), each with the file it belongs to:
    netgen says "Reading netlist file <path>" before it reads one, and `files` names each path (the
    extracted layout netlist, the CDL)."""
    out: list[str] = []
    current = None
    prev = ""
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("Reading netlist file "):
            rest = line[len("Reading netlist file "):]
            current = next((f for f in files if rest.startswith(str(f))), None)
        elif line.startswith("Reading setup file "):
            current = None
        else:
            m = _LINE_NO.search(line)
            if m:
                what = f"line {m.group(1)} of the {files[current]} {current}" if current is not None else \
                    f"line {m.group(1)} of a file netgen read (which one its log does not say)"
                said = f"{prev} {line}" if prev and not _LINE_NO.search(prev) else line
                out.append(f"netgen: {said} ({what})")
        prev = line
    return list(dict.fromkeys(out))


def lvs(layout_spice: Path, cdl: Path, cell: str, workdir: Path) -> LvsResult:
    """Netgen LVS of the layout netlist against the CDL, then the port-order compare.

    When netgen's verdict fails, the reasons also give the device and net counts of both sides, the lines
    where netgen names a line number (with the file it is in) and the paths of the report and the log."""
    # both headers must exist before netgen runs (a wrong cell name makes netgen write nothing)
    subckt_ports(require_file(layout_spice, "layout netlist"), cell)
    subckt_ports(require_file(cdl, "reference netlist (CDL)"), cell)
    report, text, run = _netgen(layout_spice, cdl, cell, workdir)
    ok, reasons = netgen_verdict(text)
    if not ok:
        counts = netgen_counts(text, run.output, cell)
        reasons.append(counts or "netgen: no device or net counts in its report or its log")
        files = {Path(layout_spice).resolve(): "extracted layout netlist",
                 Path(cdl).resolve(): "CDL (reference netlist)"}
        reasons += netlist_lines(run.output + "\n" + text, files)
        reasons.append(f"netgen report {report}, log {run.log}")
    reasons += port_order(layout_spice, cdl, cell)
    return LvsResult(ok=not reasons, reasons=reasons, report=report, log=run.log)


def check_cell(mag_dir: Path, cell: str, cdl: Path, workdir: Path) -> list[str]:
    """Extract the cell's layout, reject any device the library does not allow, any L other than the length the
    CDL states and any series chain from a rail longer than two (amstick.formats.netlist.check_devices), then
    netgen LVS against the CDL with the port-order compare. Empty list: pass."""
    from amstick.signoff import extract
    from amstick.formats import netlist
    spice = extract.extract_lvs(mag_dir, cell, workdir)
    sub = netlist.parse_spice(spice).get(cell)
    if sub is None:
        raise CheckError(f"{spice}: no subckt {cell}")
    # the extracted devices' L against the length the CDL states (the module's STATED_L): an extraction
    # states none of its own
    ref = netlist.parse_spice(cdl).get(cell)
    if ref is None:
        raise CheckError(f"{cdl}: no subckt {cell}")
    probs = [f"device: {p}" for p in netlist.check_devices(sub, stated_l=ref.stated_l)]
    return probs + lvs(spice, cdl, cell, workdir).reasons
