"""Tests of amstick.block (through its facade amstick.block.flow): the block's SDC and its netlist's ports against
its specification, the flow's corner and RC set, tap counting, the LVS reference netlist, the nets with two drivers
(the floorplan hook's lines, the flow's netlist against the block's, the paths timed through each driver), the
platform's KLayout technology file, each program call through amstick.tools (fake programs that garble their
output), and a whole flow run with its sign-off.

The whole-flow tests build the cells (amstick.layout.gen, Magic LEF), take the Liberty from lib/ and the tap policy's
distance from amstick.layout.template; any of them missing makes those tests fail (never skip).
"""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

from amstick import cells as registry
from amstick import util
from amstick.block import flow
from amstick.layout import template
from amstick.tools import orfs, runner
from amstick.util import CheckError

CASES = Path(__file__).parent / "cases" / "flow"
SDC = flow.BLOCK_SRC / f"{flow.DESIGN}.sdc"
SPEC = flow.SPEC
KIT_SETRC = flow.KIT_PLATFORM / "setRC.tcl"
KIT_PDN = flow.KIT_PLATFORM / "pdn.tcl"
NUM = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?![\w.])")


def bump(num: str) -> str:
    """A different value of the same form: the last digit of the mantissa moved by one."""
    mant, exp = (num.split("e", 1) if "e" in num else num.split("E", 1)) if re.search("[eE]", num) else (num, None)
    d = mant[-1]
    mant = mant[:-1] + ("0" if d == "9" else str(int(d) + 1))
    return mant if exp is None else f"{mant}{'E' if 'E' in num else 'e'}{exp}"


def numeric_sites(text: str, line_filter) -> list[tuple[int, int, int]]:
    """(line index, start, end) of each number on the lines that line_filter accepts."""
    out = []
    for i, line in enumerate(text.splitlines()):
        if line_filter(line):
            out += [(i, m.start(), m.end()) for m in NUM.finditer(line)]
    return out


def changed(text: str, site: tuple[int, int, int]) -> str:
    i, a, b = site
    lines = text.splitlines()
    lines[i] = lines[i][:a] + bump(lines[i][a:b]) + lines[i][b:]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------- SDC and spec

def test_sdc_agrees_with_spec():
    assert flow.check_sdc_against_spec(SDC, SPEC) == []


SDC_SITES = numeric_sites(SDC.read_text(), lambda l: not l.lstrip().startswith("#"))


def test_sdc_has_every_spec_value():
    # 23 numbers in the SDC: period, 2 uncertainties, 10 IO delays (a, en0, en1, y, z), 3 transitions (a, en0,
    # en1), 2 loads (y, z), 2 derates, 3 limits
    assert len(SDC_SITES) == 23
    assert len(flow.parse_sdc(SDC)) == len(flow.read_spec(SPEC).constraints) == 26


def test_spec_has_the_shared_net_rows():
    c = flow.read_spec(SPEC).constraints
    assert {k for k in c if k[-1] in ("en0", "en1", "z")} == {
        ("input delay", "max", "en0"), ("input delay", "min", "en0"), ("input transition", "en0"),
        ("input delay", "max", "en1"), ("input delay", "min", "en1"), ("input transition", "en1"),
        ("output delay", "max", "z"), ("output delay", "min", "z"), ("load", "z")}


@pytest.mark.parametrize("site", SDC_SITES, ids=lambda s: f"sdc-line{s[0] + 1}-col{s[1]}")
def test_changed_sdc_value_fails(tmp_path, site):
    bad = tmp_path / "block.sdc"
    bad.write_text(changed(SDC.read_text(), site))
    diffs = flow.check_sdc_against_spec(bad, SPEC)
    assert len(diffs) == 1, diffs


def _spec_value_sites(text: str) -> list[tuple[int, int, int]]:
    """Each numeric value cell of the spec's tables (the last number of each table row)."""
    out = []
    for i, line in enumerate(text.splitlines()):
        if line.startswith("|") and not line.startswith("|---"):
            for m in NUM.finditer(line):
                cell_start = line.rfind("|", 0, m.start())
                cell = line[cell_start + 1:line.find("|", m.end())].strip()
                if cell == m.group(0):                   # the whole cell is this number
                    out.append((i, m.start(), m.end()))
    return out


SPEC_SITES = _spec_value_sites(SPEC.read_text())


def test_spec_value_sites_found():
    # 23 constraint numbers + 12 layer R/C + 5 via R
    assert len(SPEC_SITES) == 40


@pytest.mark.parametrize("site", SPEC_SITES, ids=lambda s: f"spec-line{s[0] + 1}")
def test_changed_spec_value_fails(tmp_path, site):
    bad = tmp_path / "block-spec.md"
    bad.write_text(changed(SPEC.read_text(), site))
    platform, config = _platform(tmp_path)
    diffs = flow.check_sdc_against_spec(SDC, bad) + flow.check_corners_against_spec(platform, config, bad)
    assert len(diffs) == 1, diffs


@pytest.mark.parametrize("old,new,key", [
    ("| design | am_chain |", "| design | am_chainx |", "design"),
    ("| clock name | vclk |", "| clock name | vclk2 |", "clock name"),
    ("| clock kind | virtual |", "| clock kind | port |", "clock kind"),
    ("| input delay max | a | 1.000 |", "| input delay max | y | 1.000 |", "input delay max"),
    ("| input delay min | en0 | 0.300 |", "| input delay min | en2 | 0.300 |", "input delay min"),
    ("| input transition | en1 | 0.180 |", "| input transition | en2 | 0.180 |", "input transition"),
    ("| output delay max | z | 1.200 |", "| output delay max | z2 | 1.200 |", "output delay max"),
    ("| output load | z | 0.008 |", "| output load | z2 | 0.008 |", "load"),
])
def test_changed_spec_text_fails(tmp_path, old, new, key):
    bad = tmp_path / "block-spec.md"
    text = SPEC.read_text()
    assert old in text
    bad.write_text(text.replace(old, new))
    diffs = flow.check_sdc_against_spec(SDC, bad)
    assert diffs and all(key in d for d in diffs), diffs


@pytest.mark.parametrize("old,new,key", [
    ("current_design am_chain", "current_design am_chainx", "design"),
    ("-name vclk", "-name vclk -add_placeholder", None),          # unknown option: unreadable
    ("set_load 0.010 [get_ports y]", "set_load 0.010 [get_ports a]", "load"),
    ("set_load 0.008 [get_ports z]", "set_load 0.008 [get_ports en0]", "load"),
    ("-max 1.500 -clock vclk [get_ports en0]", "-max 1.500 -clock vclk [get_ports en2]", "input delay max"),
    ("-min 0.100 -clock vclk [get_ports z]", "-min 0.100 -clock vclk [get_ports y2]", "output delay min"),
])
def test_changed_sdc_text_fails(tmp_path, old, new, key):
    bad = tmp_path / "block.sdc"
    text = SDC.read_text()
    assert old in text
    bad.write_text(text.replace(old, new))
    if key is None:
        with pytest.raises(CheckError):
            flow.check_sdc_against_spec(bad, SPEC)
    else:
        diffs = flow.check_sdc_against_spec(bad, SPEC)
        assert diffs and all(key in d for d in diffs), diffs


def test_renamed_clock_in_sdc_fails(tmp_path):
    bad = tmp_path / "block.sdc"
    bad.write_text(SDC.read_text().replace("vclk", "vclk2"))
    assert flow.check_sdc_against_spec(bad, SPEC) == ["clock name: SDC vclk2, specification vclk"]


SDC_COMMAND_LINES = [i for i, l in enumerate(SDC.read_text().splitlines())
                     if l.strip() and not l.lstrip().startswith("#")]


@pytest.mark.parametrize("line", SDC_COMMAND_LINES, ids=lambda i: f"sdc-line{i + 1}")
def test_sdc_line_removed_fails(tmp_path, line):
    lines = SDC.read_text().splitlines()
    del lines[line]
    bad = tmp_path / "block.sdc"
    bad.write_text("\n".join(lines) + "\n")
    try:
        diffs = flow.check_sdc_against_spec(bad, SPEC)
    except CheckError:        # without create_clock the delays name an unknown clock
        return
    assert diffs


def test_sdc_unknown_command_fails(tmp_path):
    bad = tmp_path / "block.sdc"
    bad.write_text(SDC.read_text() + "set_false_path -from [get_ports a]\n")
    with pytest.raises(CheckError, match="not read"):
        flow.parse_sdc(bad)


def test_sdc_value_given_twice_fails(tmp_path):
    bad = tmp_path / "block.sdc"
    bad.write_text(SDC.read_text() + "set_timing_derate -late 1.050\n")
    with pytest.raises(CheckError, match="twice"):
        flow.parse_sdc(bad)


def test_sdc_missing_fails(tmp_path):
    with pytest.raises(CheckError):
        flow.check_sdc_against_spec(tmp_path / "none.sdc", SPEC)


def test_spec_missing_fails(tmp_path):
    with pytest.raises(CheckError):
        flow.check_sdc_against_spec(SDC, tmp_path / "none.md")


def test_spec_unknown_row_fails(tmp_path):
    bad = tmp_path / "block-spec.md"
    bad.write_text(SPEC.read_text().replace("| early | 0.950 |", "| early | 0.950 |\n| middle | 1.000 |"))
    with pytest.raises(CheckError, match="unknown quantity"):
        flow.read_spec(bad)


def test_spec_missing_section_fails(tmp_path):
    bad = tmp_path / "block-spec.md"
    bad.write_text(SPEC.read_text().replace("## Derates", "## Derate factors"))
    with pytest.raises(CheckError, match="Derates"):
        flow.read_spec(bad)


def test_spec_missing_row_fails(tmp_path):
    bad = tmp_path / "block-spec.md"
    bad.write_text(SPEC.read_text().replace("| late | 1.050 |\n", ""))
    with pytest.raises(CheckError, match="late"):
        flow.read_spec(bad)


# ------------------------------------------------------------------------------------------- ports and nets

BLOCK_V = flow.BLOCK_SRC / f"{flow.DESIGN}.v"


def test_block_ports_agree_with_spec():
    assert flow.netlist_ports(BLOCK_V) == {"a": "input", "en0": "input", "en1": "input", "y": "output",
                                           "z": "output"}
    assert flow.check_ports_against_spec(BLOCK_V, SPEC) == []


def test_port_without_spec_rows_fails():
    diffs = flow.check_ports_against_spec(CASES / "chain_port_without_spec.v", SPEC)
    assert diffs == ["input port en2: no row 'input delay max' in the specification",
                     "input port en2: no row 'input delay min' in the specification",
                     "input port en2: no row 'input transition' in the specification"]


def test_port_without_spec_rows_stops_the_run(tmp_path):
    with pytest.raises(CheckError, match="ports differ from the block specification: input port en2"):
        flow.run_block(tmp_path / "run", tmp_path, tmp_path, 20.0, verilog=CASES / "chain_port_without_spec.v",
                       tap_end_distance=10.0)
    assert not (tmp_path / "run").exists()


# each row of the shared net's ports removed from the specification: the check names that row
SHARED_ROWS = [l for l in SPEC.read_text().splitlines()
               if re.fullmatch(r"\| (input|output) [a-z ]+ \| (en0|en1|z) \| [0-9.]+ \|", l)]


def test_shared_rows_found():
    assert len(SHARED_ROWS) == 9


@pytest.mark.parametrize("row", SHARED_ROWS)
def test_spec_row_of_a_port_removed_fails(tmp_path, row):
    bad = tmp_path / "block-spec.md"
    bad.write_text(SPEC.read_text().replace(row + "\n", ""))
    port = row.split("|")[2].strip()
    diffs = flow.check_ports_against_spec(BLOCK_V, bad)
    assert len(diffs) == 1 and f"port {port}: no row" in diffs[0], diffs


@pytest.mark.parametrize("old,new,words", [
    ("| input transition | en1 | 0.180 |", "| input transition | z | 0.180 |", "names z, an output port"),
    ("| output load | z | 0.008 |", "| output load | en0 | 0.008 |", "names en0, an input port"),
    ("| output load | z | 0.008 |", "| output load | z | 0.008 |\n| output load | q | 0.008 |",
     "names q, not a port of the block"),
])
def test_spec_row_of_a_wrong_port_fails(tmp_path, old, new, words):
    bad = tmp_path / "block-spec.md"
    text = SPEC.read_text()
    assert old in text
    bad.write_text(text.replace(old, new))
    diffs = flow.check_ports_against_spec(BLOCK_V, bad)
    assert any(words in d for d in diffs), diffs


@pytest.mark.parametrize("damage,match", [
    (lambda t: t.replace("  input en1;\n", "  inout en1;\n"), "inout"),
    (lambda t: t.replace("  output z;\n", ""), "no input/output declaration"),
    (lambda t: t.replace("  output z;\n", "  output z;\n  output q;\n"), "not in the port list"),
    (lambda t: t.replace("  input en0;\n", "  input [1:0] en0;\n"), "not read"),
])
def test_netlist_ports_garbled_fails(tmp_path, damage, match):
    bad = tmp_path / "block.v"
    bad.write_text(damage(BLOCK_V.read_text()))
    with pytest.raises(CheckError, match=match):
        flow.netlist_ports(bad)


def test_block_has_one_net_with_two_drivers():
    assert flow.shared_nets(BLOCK_V) == {"z": ["t0/Z", "t1/Z"]}
    assert flow.through_pairs(BLOCK_V) == [("t0/A", "t0/Z"), ("t0/TE", "t0/Z"), ("t1/A", "t1/Z"),
                                           ("t1/TE", "t1/Z")]
    assert flow.kept_lines(BLOCK_V) == [
        "AMSTICK-KEPT: net z drivers t0 t1: dont_touch during eliminate_dead_logic"]
    assert flow.compare_netlists(BLOCK_V, BLOCK_V) == []


def _netlist(tmp_path: Path, fn) -> Path:
    out = tmp_path / "6_final.v"
    text = BLOCK_V.read_text()
    new = fn(text)
    assert new != text
    out.write_text(new)
    return out


@pytest.mark.parametrize("damage,words", [
    (lambda t: t.replace("  am_einvp_1 t0 (.A(n8), .TE(en0), .Z(z));\n", ""),
     ["instance t0 (am_einvp_1) is not in the flow's netlist",
      "net z: drivers ['t0/Z', 't1/Z'] in the block, [] in the flow's"]),
    (lambda t: t.replace(".TE(en1), .Z(z)", ".TE(en1), .Z(z1)").replace("wire n1,", "wire z1, n1,"),
     ["instance t1 pin Z: net z in the block, z1 in the flow's",
      "net z: drivers ['t0/Z', 't1/Z'] in the block, [] in the flow's"]),
    (lambda t: t.replace(".TE(en1), .Z(z)", ".TE(en0), .Z(z)"),
     ["instance t1 pin TE: net en1 in the block, en0 in the flow's"]),
    (lambda t: t.replace("am_einvp_1 t1 (.A(n12), .TE(en1), .Z(z));",
                         "am_einvp_1 t1 (.A(n12), .TE(en1), .Z(z));\n  am_einvp_1 t2 (.A(n4), .TE(en1), .Z(z));"),
     ["instance t2 (am_einvp_1) of the flow's netlist is not in the block",
      "net z: drivers ['t0/Z', 't1/Z'] in the block, ['t0/Z', 't1/Z', 't2/Z'] in the flow's"]),
    (lambda t: t.replace("module am_chain (a, en0, en1, y, z);", "module am_chain (a, en0, en1, y, z, q);")
     .replace("  output z;\n", "  output z;\n  output q;\n"),
     ["ports: block ['a', 'en0', 'en1', 'y', 'z'], flow ['a', 'en0', 'en1', 'q', 'y', 'z']"]),
], ids=["driver-removed", "driver-split", "enable-swapped", "third-driver", "extra-port"])
def test_flow_netlist_differences_found(tmp_path, damage, words):
    assert flow.compare_netlists(BLOCK_V, _netlist(tmp_path, damage)) == words


def test_unknown_cell_in_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="am_nand_9 is not in the list of cells"):
        flow.shared_nets(CASES / "chain_unknown_cell.v")


FLOORPLAN_LOG = """read_db ./results/amstick/am_chain/base/1_synth.odb
AMSTICK-KEPT: net z drivers t0 t1: dont_touch during eliminate_dead_logic
AMSTICK-KEPT: 1 nets with more than one driver
Removed 0 unused instances and 0 unused nets.
"""


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("AMSTICK-KEPT: net z drivers t0 t1: dont_touch during eliminate_dead_logic\n", ""),
    lambda t: t.replace("drivers t0 t1", "drivers t1"),
    lambda t: t.replace("AMSTICK-KEPT: 1 nets", "AMSTICK-KEPT: net y drivers u15 u16: dont_touch\n"
                                                "AMSTICK-KEPT: 1 nets"),
    lambda t: "read_db ./results/amstick/am_chain/base/1_synth.odb\nRemoved 1 unused instances and 0 unused nets.\n",
], ids=["no-line", "one-driver", "other-net", "no-hook"])
def test_kept_lines_checked(tmp_path, damage):
    log = tmp_path / "2_1_floorplan.log"
    log.write_text(FLOORPLAN_LOG)
    assert flow.check_kept(log, BLOCK_V) == flow.kept_lines(BLOCK_V)
    log.write_text(damage(FLOORPLAN_LOG))
    with pytest.raises(CheckError, match="floorplan hook"):
        flow.check_kept(log, BLOCK_V)
    with pytest.raises(CheckError):
        flow.check_kept(tmp_path / "none.log", BLOCK_V)


def test_keep_hook_is_in_the_design_config(tmp_path):
    config = flow.write_config(tmp_path / "config.mk", tmp_path / "platform", 20.0).read_text()
    hook = flow.config_value(config, "PRE_FLOORPLAN_TCL")
    assert hook == str(flow.BLOCK_SRC / "keep_shared_drivers.tcl") and Path(hook).is_file()
    assert flow.KEPT_MARKER in Path(hook).read_text()


@pytest.mark.parametrize("value,ok", [(None, True), ("1", True), ("3", True), ("64", True), ("0", False),
                                      ("-2", False), ("two", False), ("", False), ("1.5", False)])
def test_num_cores_from_the_environment(value, ok):
    from amstick.util import cores
    env = {} if value is None else {flow.CORES_VARIABLE: value}
    if not ok:
        with pytest.raises(CheckError, match=flow.CORES_VARIABLE):
            flow.num_cores(env)
        return
    top = min(4, cores())
    assert flow.num_cores(env) == (top if value is None else min(top, int(value)))


# ------------------------------------------------------------------------------------------- corner and RC

def _platform(tmp_path: Path, setrc_text: str | None = None, liberty: str = "amstick__tt_025C_1v80.lib",
              platform_config: str | None = None):
    platform = tmp_path / "platform"
    platform.mkdir(exist_ok=True)
    (platform / "setRC.tcl").write_text(setrc_text if setrc_text is not None else KIT_SETRC.read_text())
    (platform / "config.mk").write_text(platform_config if platform_config is not None
                                        else (flow.PLATFORM_SRC / "config.mk").read_text())
    config = flow.write_config(tmp_path / "config.mk", platform, 20.0, liberty)
    return platform, config


def test_corners_agree_with_spec(tmp_path):
    platform, config = _platform(tmp_path)
    assert flow.check_corners_against_spec(platform, config, SPEC) == []


SETRC_SITES = numeric_sites(KIT_SETRC.read_text(), lambda l: l.startswith("set_layer_rc"))


def test_setrc_sites_found():
    assert len(SETRC_SITES) == 17           # 6 layers x (R, C) + 5 vias


@pytest.mark.parametrize("site", SETRC_SITES, ids=lambda s: f"setRC-line{s[0] + 1}-col{s[1]}")
def test_changed_rc_value_fails(tmp_path, site):
    platform, config = _platform(tmp_path, changed(KIT_SETRC.read_text(), site))
    diffs = flow.check_corners_against_spec(platform, config, SPEC)
    assert len(diffs) == 1, diffs


@pytest.mark.parametrize("old,new", [("-signal -layer met2", "-signal -layer met3"),
                                     ("-clock -layer met5", "-clock -layer met4")])
def test_changed_wire_layer_fails(tmp_path, old, new):
    platform, config = _platform(tmp_path, KIT_SETRC.read_text().replace(old, new))
    assert len(flow.check_corners_against_spec(platform, config, SPEC)) == 1


def test_rc_line_removed_fails(tmp_path):
    text = KIT_SETRC.read_text().replace("set_layer_rc -via via3 -resistance 0.376635E-3\n", "")
    platform, config = _platform(tmp_path, text)
    assert flow.check_corners_against_spec(platform, config, SPEC) == [
        "via via3 resistance: specification RC set sky130hs 0.000376635, not in platform RC setup"]


def test_changed_liberty_in_config_fails(tmp_path):
    platform, config = _platform(tmp_path, liberty="amstick__ss_025C_1v80.lib")
    diffs = flow.check_corners_against_spec(platform, config, SPEC)
    assert len(diffs) == 2 and all("tt_025C_1v80" in d for d in diffs), diffs


def test_changed_liberty_in_spec_fails(tmp_path):
    bad = tmp_path / "block-spec.md"
    old = "| tt_025C_1v80 | flow | amstick__tt_025C_1v80.lib |"
    assert old in SPEC.read_text()
    bad.write_text(SPEC.read_text().replace(old, "| tt_025C_1v80 | flow | amstick__tt_100C_1v80.lib |"))
    platform, config = _platform(tmp_path)
    assert len(flow.check_corners_against_spec(platform, config, bad)) == 1


def test_changed_rcx_rules_fail_each_side(tmp_path):
    text = SPEC.read_text()
    row = "| tt_025C_1v80 | flow | amstick__tt_025C_1v80.lib | sky130hs | rcx_patterns.rules |"
    assert row in text
    bad = tmp_path / "block-spec.md"
    bad.write_text(text.replace(row, row.replace("rcx_patterns.rules", "rcx_other.rules")))
    platform, config = _platform(tmp_path)
    assert len(flow.check_corners_against_spec(platform, config, bad)) == 1
    pconf = (flow.PLATFORM_SRC / "config.mk").read_text()
    assert "export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules" in pconf
    platform, config = _platform(tmp_path, platform_config=pconf.replace("rcx_patterns.rules", "rcx_x.rules"))
    assert len(flow.check_corners_against_spec(platform, config, SPEC)) == 1


def test_spec_needs_one_flow_corner(tmp_path):
    bad = tmp_path / "block-spec.md"
    bad.write_text(SPEC.read_text().replace("| ss_025C_1v80 | sign-off STA |", "| ss_025C_1v80 | flow |"))
    with pytest.raises(CheckError, match="exactly one corner"):
        flow.read_spec(bad)


def test_spec_corners():
    c = flow.read_spec(SPEC).corners
    assert {k: (v.use, v.liberty) for k, v in c.items()} == {
        "tt_025C_1v80": ("flow", "amstick__tt_025C_1v80.lib"),
        "ss_025C_1v80": ("sign-off STA", "amstick__ss_025C_1v80.lib")}


def test_unknown_rc_command_fails(tmp_path):
    platform, config = _platform(tmp_path, KIT_SETRC.read_text() + "set_layer_rc -layer met6\n")
    with pytest.raises(CheckError):
        flow.check_corners_against_spec(platform, config, SPEC)


# ------------------------------------------------------------------------------------------- taps

# A small DEF written for these tests (kept as text here: no .def file lives in the repository tree).
TAPS_DEF_TEXT = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 43200 23310 ) ;
ROW ROW_0 unit 4800 6660 N DO 70 BY 1 STEP 480 0 ;
ROW ROW_1 unit 4800 9990 FS DO 70 BY 1 STEP 480 0 ;
ROW ROW_2 unit 4800 13320 N DO 70 BY 1 STEP 480 0 ;
COMPONENTS 13 ;
    - PHY_EDGE_ROW_0_Left_0 am_tap_1 + SOURCE DIST + FIXED ( 4800 6660 ) N ;
    - TAP_TAPCELL_ROW_0_1 am_tap_1 + SOURCE DIST + FIXED ( 18720 6660 ) N ;
    - TAP_TAPCELL_ROW_0_2 am_tap_1 + SOURCE DIST + FIXED ( 32640 6660 ) N ;
    - PHY_EDGE_ROW_0_Right_3 am_tap_1 + SOURCE DIST + FIXED ( 37920 6660 ) FN ;
    - PHY_EDGE_ROW_1_Left_4 am_tap_1 + SOURCE DIST + FIXED ( 4800 9990 ) FS ;
    - TAP_TAPCELL_ROW_1_5 am_tap_1 + SOURCE DIST + FIXED ( 18720 9990 ) FS ;
    - TAP_TAPCELL_ROW_1_6 am_tap_1 + SOURCE DIST + FIXED ( 32640 9990 ) FS ;
    - PHY_EDGE_ROW_1_Right_7 am_tap_1 + SOURCE DIST + FIXED ( 37920 9990 ) S ;
    - PHY_EDGE_ROW_2_Left_8 am_tap_1 + SOURCE DIST + FIXED ( 4800 13320 ) N ;
    - TAP_TAPCELL_ROW_2_9 am_tap_1 + SOURCE DIST + FIXED ( 18720 13320 ) N ;
    - TAP_TAPCELL_ROW_2_10 am_tap_1 + SOURCE DIST + FIXED ( 32640 13320 ) N ;
    - PHY_EDGE_ROW_2_Right_11 am_tap_1 + SOURCE DIST + FIXED ( 37920 13320 ) FN ;
    - u0 am_inv_1 + PLACED ( 19200 9990 ) FS ;
END COMPONENTS
PINS 2 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 400 18130 ) N ;
    - y + NET y + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 42800 19610 ) N ;
END PINS
END DESIGN
"""
# taps.def: rows of 70 sites from x 4.80 to 38.40; taps (0.48 wide) at 4.80 18.72 32.64 37.92 in each row:
# spacings (left edge to left edge) 13.92, 13.92, 5.28; no gap at the row ends.
D = 13.92
E = D / 2


@pytest.fixture
def taps_def(tmp_path) -> Path:
    p = tmp_path / "taps_case.def"
    p.write_text(TAPS_DEF_TEXT)
    return p


def damaged_def(tmp_path: Path, fn) -> Path:
    out = tmp_path / "taps.def"
    out.write_text(fn(TAPS_DEF_TEXT))
    return out


def test_count_taps_per_row(taps_def):
    assert flow.count_taps(taps_def) == {r: [4.8, 18.72, 32.64, 37.92] for r in ("ROW_0", "ROW_1", "ROW_2")}


def test_taps_at_the_limit_pass(taps_def):
    t = flow.check_taps(taps_def, D, E)
    assert t.ok and t.problems == []
    assert t.worst_gap == {"ROW_0": 13.92, "ROW_1": 13.92, "ROW_2": 13.92}


def test_taps_one_site_too_far_fail(tmp_path):
    # ROW_1's second tap one site (0.48 um) to the right: 14.40 um from the first, limit 13.92
    bad = damaged_def(tmp_path, lambda t: t.replace("( 18720 9990 )", "( 19200 9990 )"))
    t = flow.check_taps(bad, D, E)
    assert len(t.problems) == 1 and "ROW_1" in t.problems[0] and "14.400" in t.problems[0], t.problems
    assert t.worst_gap["ROW_1"] == 14.4 and t.worst_gap["ROW_0"] == 13.92


def test_row_without_taps_fails_others_pass(tmp_path):
    def drop_row1(text):
        lines = [l for l in text.splitlines() if not ("am_tap_1" in l and " 9990 )" in l)]
        return "\n".join(lines).replace("COMPONENTS 13 ;", "COMPONENTS 9 ;") + "\n"
    bad = damaged_def(tmp_path, drop_row1)
    taps = flow.count_taps(bad)
    assert taps["ROW_1"] == [] and taps["ROW_0"] == taps["ROW_2"] == [4.8, 18.72, 32.64, 37.92]
    t = flow.check_taps(bad, D, E)
    assert t.problems == ["row ROW_1: no tap cell"]


def test_row_start_gap_fails(tmp_path):
    # without its left end tap, ROW_2 starts 13.92 um before its first tap (limit E = 6.96)
    def drop(text):
        text = "\n".join(l for l in text.splitlines() if "PHY_EDGE_ROW_2_Left" not in l)
        return text.replace("COMPONENTS 13 ;", "COMPONENTS 12 ;") + "\n"
    t = flow.check_taps(damaged_def(tmp_path, drop), D, E)
    assert len(t.problems) == 1 and "ROW_2" in t.problems[0] and "start" in t.problems[0], t.problems


def _rows(n=1, x0=0.0, x1=30.0):
    return {f"R{i}": flow.Row(f"R{i}", x0, x1, 3.33 * i) for i in range(n)}


@pytest.mark.parametrize("gap,ok", [(5.0, True), (5.48, False)])
def test_end_gap_limit_each_side(gap, ok):
    # a row from 0 to 30 um, taps 0.5 um wide, spacing limit 10 um, end limit 5.0 um; 5.48 is one site more
    rows = _rows()
    left = [gap, gap + 10.0, gap + 20.0, 29.5]             # start gap = gap, spacings <= 10
    last = 29.5 - gap
    right = [0.0, last - 20.0, last - 10.0, last]          # end gap = gap, spacings <= 10
    for xs, side in ((left, "start"), (right, "end")):
        t = flow.judge_taps({"R0": xs}, rows, 10.0, 0.5, 5.0)
        assert t.ok == ok, (side, t.problems)
        if not ok:
            assert len(t.problems) == 1 and side in t.problems[0]


@pytest.mark.parametrize("order", ["big-first", "big-last"])
def test_worst_gap_is_the_widest(order):
    rows = _rows()
    # spacings 13, 4, 12 and 4, 13, 12 (taps 1 wide in a 0..30 row)
    xs = [0.0, 13.0, 17.0, 29.0] if order == "big-first" else [0.0, 4.0, 17.0, 29.0]
    t = flow.judge_taps({"R0": xs}, rows, 20.0, 1.0, 10.0)
    assert t.worst_gap["R0"] == 13.0


@pytest.mark.parametrize("spacing,ok", [(10.0, True), (10.48, False)])
def test_spacing_limit(spacing, ok):
    rows = _rows()
    t = flow.judge_taps({"R0": [0.0, spacing, 20.0, 29.5]}, rows, 10.0, 0.5, 5.0)
    assert t.ok == ok, t.problems


def test_overlapping_taps_fail():
    t = flow.judge_taps({"R0": [0.0, 0.2, 10.0, 20.0, 29.5]}, _rows(), 10.0, 0.5, 5.0)
    assert len(t.problems) == 1 and "overlaps" in t.problems[0]


@pytest.mark.parametrize("order", ["start-wider", "end-wider"])
def test_worst_end_is_the_wider(order):
    rows = _rows()
    # taps 1 wide in a 0..30 row: end gaps 8 and 2, in both orders
    xs = [8.0, 27.0] if order == "start-wider" else [2.0, 21.0]
    t = flow.judge_taps({"R0": xs}, rows, 20.0, 1.0, 10.0)
    assert t.worst_end["R0"] == 8.0


def test_tap_distances_default_from_template(monkeypatch, taps_def):
    monkeypatch.setattr(template, "TAP_END_DISTANCE", E, raising=False)
    monkeypatch.setattr(template, "TAP_MAX_DISTANCE", None)
    with pytest.raises(CheckError, match="tap policy's distance"):
        flow.check_taps(taps_def)
    monkeypatch.setattr(template, "TAP_MAX_DISTANCE", 13.44)
    assert not flow.check_taps(taps_def).ok
    monkeypatch.setattr(template, "TAP_MAX_DISTANCE", D)
    t = flow.check_taps(taps_def)
    assert t.ok and (t.max_distance, t.end_distance) == (D, E)
    monkeypatch.setattr(template, "TAP_END_DISTANCE", None)
    with pytest.raises(CheckError, match="end distance"):
        flow.check_taps(taps_def)


def test_missing_def_fails(tmp_path):
    with pytest.raises(CheckError):
        flow.count_taps(tmp_path / "none.def")


@pytest.mark.parametrize("damage", [
    lambda t: t[: t.index("    - TAP_TAPCELL_ROW_1_6")],                     # truncated in COMPONENTS
    lambda t: t.replace("COMPONENTS 13 ;", "COMPONENTS 14 ;"),             # count disagrees
    lambda t: t.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""),             # no units
    lambda t: re.sub(r"^ROW .*\n", "", t, flags=re.M),                      # no rows
    lambda t: t.replace("( 18720 9990 ) FS", "( 18720 9990 FS"),            # unreadable component
    lambda t: t.replace("( 18720 9990 )", "( 18720 9000 )"),                # tap off every row
    lambda t: t.replace("ROW ROW_1 unit 4800 9990 FS DO 70", "ROW ROW_1 unit 4800 9990 FS DO x70"),
    lambda t: t[: t.index("PINS 2 ;")],                                     # cut after the components
], ids=["truncated", "count", "units", "rows", "component", "off-row", "row-line", "cut-after-components"])
def test_garbled_def_fails(tmp_path, damage):
    with pytest.raises(CheckError):
        flow.count_taps(damaged_def(tmp_path, damage))


# ------------------------------------------------------------------------------------------- reference netlist

INV_CDL = util.LABS / "am_inv_1" / "am_inv_1.cdl"
CHAIN_V = """module am_chain (a,
    y);
 input a;
 output y;

 wire n1;

 am_inv_1 u0 (.A(a),
    .Y(n1));
 am_inv_1 u1 (.A(n1),
    .Y(y));
endmodule
"""


def test_reference_spice_ties_power_as_pdn(tmp_path):
    v = tmp_path / "6_final.v"
    v.write_text(CHAIN_V)
    out = flow.reference_spice(v, {"am_inv_1": INV_CDL}, KIT_PDN, tmp_path / "ref.spice")
    text = out.read_text()
    ports = flow.cdl_subckts(INV_CDL)["am_inv_1"][0]
    tie = {"A": "a", "Y": "n1", "VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}
    assert f"Xu0 {' '.join(tie[p] for p in ports)} am_inv_1" in text
    assert ".SUBCKT am_chain a y VDD VSS" in text
    assert text.count(".SUBCKT am_inv_1") == 1


@pytest.mark.parametrize("damage,match", [
    (lambda t: t.replace(" wire n1;", " wire n1;\n assign y = n1;"), "not read"),
    (lambda t: t.replace(".A(n1)", ".B(n1)"), "not ports"),
    (lambda t: t.replace("am_inv_1 u1", "am_nand_9 u1"), "no CDL"),
    (lambda t: t.replace(".A(n1)", ".A()"), "left open"),
])
def test_reference_spice_refuses_bad_verilog(tmp_path, damage, match):
    v = tmp_path / "6_final.v"
    v.write_text(damage(CHAIN_V))
    with pytest.raises(CheckError, match=match):
        flow.reference_spice(v, {"am_inv_1": INV_CDL}, KIT_PDN, tmp_path / "ref.spice")


def test_reference_spice_unconnected_power_pin_fails(tmp_path):
    v = tmp_path / "6_final.v"
    v.write_text(CHAIN_V)
    pdn = tmp_path / "pdn.tcl"
    pdn.write_text("\n".join(l for l in KIT_PDN.read_text().splitlines() if "{VNB}" not in l) + "\n")
    with pytest.raises(CheckError, match="VNB: 0 global connections"):
        flow.reference_spice(v, {"am_inv_1": INV_CDL}, pdn, tmp_path / "ref.spice")


# ------------------------------------------------------------------------------------------- platform files

def test_fixed_lyt_maps_routing_and_pins():
    import klayout.db as kdb

    keep = []

    def cfg(text):
        tech = kdb.Technology.technology_from_xml(text)
        opts = tech.load_layout_options
        keep.extend([tech, opts])            # the reader configuration lives inside these objects
        return opts.lefdef_config
    kit = cfg((flow.KIT_PLATFORM / "sky130hs.lyt").read_text())
    ours = cfg(flow.fix_lyt((flow.KIT_PLATFORM / "sky130hs.lyt").read_text()))
    # the measured fault: KLayout 0.30 reads no routing suffix from the kit's file
    assert kit.routing_suffix == "" and kit.special_routing_suffix == ""
    assert ours.routing_suffix == ours.special_routing_suffix == ours.via_geometry_suffix == ".drawing"
    assert ours.pins_suffix == ours.lef_pins_suffix == ".pin"
    assert ours.layer_map.is_mapped(kdb.LayerInfo("met1.drawing"))
    # the measured fault: the kit's outline layer OUTLINE is not in its layer map (the die outline went to 14/0)
    assert kit.cell_outline_layer == "OUTLINE" and not kit.layer_map.is_mapped(kdb.LayerInfo("OUTLINE"))
    assert ours.cell_outline_layer == flow.CELL_OUTLINE_LAYER == "prBoundary.boundary"
    assert ours.layer_map.is_mapped(kdb.LayerInfo(flow.CELL_OUTLINE_LAYER))


def test_fix_lyt_refuses_a_file_without_outline_layer():
    text = (flow.KIT_PLATFORM / "sky130hs.lyt").read_text()
    with pytest.raises(CheckError, match="cell-outline-layer"):
        flow.fix_lyt(re.sub(r"<cell-outline-layer>[^<]*</cell-outline-layer>", "", text))
    with pytest.raises(CheckError, match="layer map has no prBoundary.boundary"):
        flow.fix_lyt(text.replace("'prBoundary.boundary : 235/4';", ""))


def test_final_gds_layers_all_in_the_layer_map(block):
    """Every layer of 6_final.gds is one of the platform's layer map (a name the .lyt does not map would get a
    new layer number, as the die outline once did); the die outline is on prBoundary (235/4)."""
    import klayout.db as kdb
    lyt = (block.platform_dir / "sky130hs.lyt").read_text()
    mapped = {(int(a), int(b)) for a, b in re.findall(r"'[\w.]+ : (\d+)/(\d+)'", lyt)}
    assert len(mapped) > 300
    ly = kdb.Layout()
    ly.read(str(block.final_gds))
    layers = {(ly.get_info(i).layer, ly.get_info(i).datatype) for i in ly.layer_indexes()}
    assert layers - mapped == set()
    outline = ly.cell(flow.DESIGN).shapes(ly.find_layer(235, 4))
    assert outline.size() == 1


def test_fix_lyt_refuses_a_file_without_lefdef():
    with pytest.raises(CheckError):
        flow.fix_lyt("<technology></technology>")


def test_unmet_lines_name_every_skip(tmp_path):
    config = flow.write_config(tmp_path / "config.mk", tmp_path / "platform", 20.0).read_text()
    lines = flow.unmet_lines()
    assert len(lines) == len(flow.SKIPS)
    for (skip, cfg), line in zip(flow.SKIPS, lines):
        assert skip.step in line and skip.reason in line
        if cfg:
            assert cfg.split("=")[0].strip() in config
    assert "SYNTH_NETLIST_FILES" in config


def test_platform_takes_tap_and_fill_cells_from_the_registry(tmp_path):
    config = flow.write_config(tmp_path / "config.mk", tmp_path / "platform", 20.0).read_text()
    assert flow.config_value(config, "AMSTICK_TAP_CELL") == registry.tap().name
    assert flow.config_value(config, "AMSTICK_FILL_CELLS") == registry.fill().name
    platform = (flow.PLATFORM_SRC / "config.mk").read_text()
    assert flow.config_value(platform, "TAP_CELL_NAME") == "$(AMSTICK_TAP_CELL)"
    # no cell is named in the platform's settings: they come from the design config
    settings = [l for l in platform.splitlines() if l.strip() and not l.lstrip().startswith("#")]
    assert not [l for l in settings for c in registry.names() if c in l]


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="tool not found"):
        flow.run_block(tmp_path / "run", tmp_path, tmp_path, 20.0, tap_end_distance=10.0)


def test_changed_sdc_stops_the_run(tmp_path):
    bad = tmp_path / "block.sdc"
    bad.write_text(SDC.read_text().replace("-period 5.000", "-period 5.500"))
    with pytest.raises(CheckError, match="differs from the block specification"):
        flow.run_block(tmp_path / "run", tmp_path, tmp_path, 20.0, sdc=bad, tap_end_distance=10.0)
    assert not (tmp_path / "run").exists()


# ------------------------------------------------------------------------------------------- flow output readers

SUMMARY = """./logs/amstick/am_chain/base
Log                        Elapsed/s Peak Memory/MB  sha1sum .odb [0:20)
1_synth                            0             88 6d9ba22816e150a1f75b
3_3_place_gp                       0            167 3b6a2f60f30e67f4a883
5_2_route                          1            529 fb517aa2a9c7b8b976f6
6_report                           1            150                  N/A
Total                              3            529
"""


def test_flow_summary_and_peak():
    steps = flow.flow_summary(SUMMARY)
    assert [s[0] for s in steps] == ["1_synth", "3_3_place_gp", "5_2_route", "6_report", "Total"]
    assert flow.peak_memory(steps) == 529


@pytest.mark.parametrize("order", ["peak-first", "peak-last"])
def test_peak_memory_is_the_largest(order):
    rows = [("a", 1, 529.0), ("b", 1, 88.0)]
    rows = rows if order == "peak-first" else rows[::-1]
    assert flow.peak_memory(rows + [("Total", 2, 529.0)]) == 529.0


def test_peak_memory_disagreeing_total_fails():
    with pytest.raises(CheckError):
        flow.peak_memory([("a", 1, 100.0), ("Total", 1, 529.0)])


@pytest.mark.parametrize("damage", [lambda t: t.replace("Total", "Sum"),
                                    lambda t: t.replace("Log                        Elapsed/s", "Log  Time"),
                                    lambda t: ""])
def test_flow_summary_garbled_fails(damage):
    with pytest.raises(CheckError):
        flow.flow_summary(damage(SUMMARY))


def test_metrics_missing_key_fails(tmp_path):
    import json
    keys = {k: 0.0 for k, _, _ in flow.METRICS}
    p = tmp_path / "6_report.json"
    p.write_text(json.dumps(keys))
    assert flow.read_metrics(p) == keys
    for k in keys:
        d = dict(keys)
        del d[k]
        p.write_text(json.dumps(d))
        with pytest.raises(CheckError):
            flow.read_metrics(p)
    p.write_text("{ truncated")
    with pytest.raises(CheckError):
        flow.read_metrics(p)


ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""


def test_route_log_counts(tmp_path):
    p = tmp_path / "5_2_route.log"
    p.write_text(ROUTE_LOG)
    assert flow.route_log_counts(p) == (0, 0)            # the last count of each
    p.write_text(ROUTE_LOG.replace("= 0.", "= 2."))
    assert flow.route_log_counts(p) == (2, 0)
    for line in ("DRT-0199", "ANT-0002"):
        p.write_text("\n".join(l for l in ROUTE_LOG.splitlines() if line not in l))
        with pytest.raises(CheckError):
            flow.route_log_counts(p)


STA_LOG = """AMSTICK_WS max 2.1137723281122134
AMSTICK_WS min 1.0540758564343922
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
u0/A                                    0.50    0.15    0.35 (MET)

max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
a                                         4      1      3 (MET)

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
u15/Y                                   0.02    0.01    0.01 (MET)

AMSTICK_DONE
"""


def test_sta_log_read():
    r = flow.parse_sta_log(STA_LOG, "ss", Path("x"))
    assert (r.setup_ws, r.hold_ws) == (2.1137723281122134, 1.0540758564343922)
    assert r.limits["max capacitance"] == ("u15/Y", 0.01, True) and r.problems == []


PAIRS = [("t0/A", "t0/Z"), ("t0/TE", "t0/Z")]
THROUGH_LINES = """AMSTICK_THROUGH t0/A t0/Z max 2.124144 a z
AMSTICK_THROUGH t0/A t0/Z min 0.703938 a z
AMSTICK_THROUGH t0/TE t0/Z max 1.982944 en0 z
AMSTICK_THROUGH t0/TE t0/Z min 0.452936 en0 z
"""
STA_THROUGH_LOG = STA_LOG.replace("max slew\n", THROUGH_LINES + "max slew\n", 1)


def test_sta_log_paths_through_read():
    r = flow.parse_sta_log(STA_THROUGH_LOG, "ss", Path("x"), PAIRS)
    assert r.through == {("t0/A", "t0/Z", "max"): (2.124144, "a", "z"), ("t0/A", "t0/Z", "min"): (0.703938, "a", "z"),
                         ("t0/TE", "t0/Z", "max"): (1.982944, "en0", "z"),
                         ("t0/TE", "t0/Z", "min"): (0.452936, "en0", "z")}
    assert r.problems == []


@pytest.mark.parametrize("old,new,words", [
    ("t0/TE t0/Z max 1.982944 en0 z", "t0/TE t0/Z max none", "no max path through t0/TE and t0/Z"),
    ("t0/A t0/Z min 0.703938 a z", "t0/A t0/Z min -0.001 a z", "min path through t0/A and t0/Z (a to z) has slack"),
])
def test_sta_path_through_missed_fails(old, new, words):
    r = flow.parse_sta_log(STA_THROUGH_LOG.replace(old, new), "ss", Path("x"), PAIRS)
    assert len(r.problems) == 1 and words in r.problems[0], r.problems


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("AMSTICK_THROUGH t0/TE t0/Z min 0.452936 en0 z\n", ""),            # a pair's line missing
    lambda t: t.replace("AMSTICK_THROUGH t0/A t0/Z max", "AMSTICK_THROUGH t0/A t0/Z min"),  # given twice
    lambda t: t.replace("max 2.124144 a z", "max 2.124144 a"),                             # unreadable
    lambda t: t.replace("max 2.124144 a z", "max 2.1x4144 a z"),                            # not a number
    lambda t: t.replace(THROUGH_LINES, THROUGH_LINES + "AMSTICK_THROUGH t1/A t1/Z max 1.0 a z\n"),  # not asked
], ids=["missing", "twice", "unreadable", "not-a-number", "not-asked"])
def test_sta_through_lines_garbled_fail(damage):
    with pytest.raises(CheckError):
        flow.parse_sta_log(damage(STA_THROUGH_LOG), "ss", Path("x"), PAIRS)


@pytest.mark.parametrize("old,new,word", [
    ("AMSTICK_WS max 2.1137723281122134", "AMSTICK_WS max -0.001", "setup"),
    ("AMSTICK_WS min 1.0540758564343922", "AMSTICK_WS min -0.001", "hold"),
    ("0.01    0.01 (MET)", "0.03   -0.01 (VIOLATED)", "max capacitance"),
    ("0.15    0.35 (MET)", "0.60   -0.10 (VIOLATED)", "max slew"),
    ("1      3 (MET)", "5     -1 (VIOLATED)", "max fanout"),
])
def test_sta_violation_fails(old, new, word):
    assert old in STA_LOG
    r = flow.parse_sta_log(STA_LOG.replace(old, new), "ss", Path("x"))
    assert len(r.problems) == 1 and word in r.problems[0]


@pytest.mark.parametrize("old,new", [
    ("AMSTICK_WS max 2.1137723281122134", "AMSTICK_WS max 0"),
    ("AMSTICK_WS min 1.0540758564343922", "AMSTICK_WS min 0"),
    ("0.01    0.01 (MET)", "0.02    0.00 (MET)"),
    ("0.15    0.35 (MET)", "0.50    0.00 (MET)"),
    ("1      3 (MET)", "4      0 (MET)"),
], ids=["setup", "hold", "max-capacitance", "max-slew", "max-fanout"])
def test_sta_at_the_limit_passes(old, new):
    """Each sign-off STA judge at its limit (slack 0) passes; -0.001 or a violation fails (above)."""
    assert old in STA_LOG
    assert flow.parse_sta_log(STA_LOG.replace(old, new), "ss", Path("x")).problems == []


@pytest.mark.parametrize("damage", [lambda t: t.replace("AMSTICK_DONE", ""),
                                    lambda t: t.replace("max fanout\n", ""),
                                    lambda t: t.replace("AMSTICK_WS min", "WS min"),
                                    lambda t: "Error: sta.tcl, 3 cell am_nand_9 not found\n" + t])
def test_sta_log_garbled_fails(damage):
    with pytest.raises(CheckError):
        flow.parse_sta_log(damage(STA_LOG), "ss", Path("x"))


# ------------------------------------------------------------------------------------------- program calls
# Each program the block flow runs goes through amstick.tools (runner.run): a fake program first on PATH (a shell
# script in the test's own folder) prints what a broken run would print, and the call must fail with CheckError.
# The "good" fake shows that each fake is otherwise accepted, so the failure is the garbling's.

def fake_program(monkeypatch, bin_dir: Path, name: str, body: str) -> Path:
    """An executable shell script `name` in bin_dir, put first on PATH."""
    bin_dir.mkdir(parents=True, exist_ok=True)
    p = bin_dir / name
    p.write_text("#!/bin/sh\n" + body + "\n")
    p.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    return p


def say(lines: str, status: int) -> str:
    """Shell lines printing `lines` and exiting with `status`."""
    return f"cat <<'AMSTICK_FAKE_EOF'\n{lines}\nAMSTICK_FAKE_EOF\nexit {status}"


DONE = runner.DONE_MARKER
# mode -> (output, exit status): the end marker missing, an error line, a non-zero exit
GARBLE = {"no-marker": ("finished", 0), "error-line": ("{error}\n" + DONE, 0), "status": (DONE, 1)}


def garbled(mode: str, error: str) -> tuple[str, int]:
    out, status = GARBLE[mode]
    return out.format(error=error), status


# the last argument of a call is the script (openroad, sta, magic)
LAST_ARG = 'for a in "$@"; do last="$a"; done'


def test_tcl_words_are_braced_and_unusable_paths_refused(tmp_path):
    from amstick.block import scripts
    assert scripts.tcl_word(Path("/a b/c[1]$x.lib")) == "{/a b/c[1]$x.lib}"
    for bad in ("/a{b", "/a}b", "/a\\b", "/a\nb"):
        with pytest.raises(CheckError, match="Tcl word"):
            scripts.tcl_word(bad)
    text = scripts.write("flow_write_def.tcl", tmp_path / "w.tcl", ODB="/x y/6_final.odb", DEF="/x y/o.def")
    assert text.read_text().splitlines()[1:] == ["read_db {/x y/6_final.odb}", "write_def {/x y/o.def}",
                                                 f"puts {DONE}"]
    with pytest.raises(CheckError, match="placeholders"):
        scripts.write("flow_write_def.tcl", tmp_path / "w.tcl", ODB="/x.odb")


@pytest.mark.parametrize("mode", ["good", *GARBLE])
def test_openroad_write_def_garbled_fails(monkeypatch, tmp_path, mode):
    """count_taps on an .odb: openroad writes the DEF (flow_write_def.tcl)."""
    (tmp_path / "src.def").write_text(TAPS_DEF_TEXT)
    out, status = (DONE, 0) if mode == "good" else garbled(mode, "[ERROR ODB-0100] garbled database")
    fake_program(monkeypatch, tmp_path / "bin", "openroad",
                 f'{LAST_ARG}\ndef=$(sed -n "s/^write_def {{\\(.*\\)}}$/\\1/p" "$last")\n'
                 f'cp "{tmp_path / "src.def"}" "$def"\n' + say(out, status))
    odb = tmp_path / "6_final.odb"
    odb.write_bytes(b"not read by the fake")
    if mode == "good":
        assert flow.count_taps(odb) == flow.count_taps(tmp_path / "src.def")
        script = (tmp_path / "6_final.write_def.tcl").read_text()
        assert f"read_db {{{odb.resolve()}}}" in script and script.rstrip().endswith(f"puts {DONE}")
    else:
        with pytest.raises(CheckError, match="openroad"):
            flow.count_taps(odb)


def _sta_inputs(tmp_path: Path) -> dict:
    files = {}
    for name in ("lib.lib", "final.v", "final.spef"):
        files[name] = tmp_path / name
        files[name].write_text("read by the fake\n")
    return files


@pytest.mark.parametrize("mode", ["good", *GARBLE, "warning-line"])
def test_sta_garbled_fails(monkeypatch, tmp_path, mode):
    if mode == "good":
        out, status = STA_LOG, 0
    elif mode == "warning-line":          # a warning is an error for this gate (amstick.tools.opensta)
        out, status = "Warning: final.spef line 3, net n9 not found.\n" + STA_LOG, 0
    else:
        out, status = garbled(mode, "Error: sta.tcl, 3 cell am_nand_9 not found")
        if mode != "no-marker":
            out = STA_LOG.replace(DONE, out)
    fake_program(monkeypatch, tmp_path / "bin", "sta", say(out, status))
    f = _sta_inputs(tmp_path)
    call = lambda: flow.sta_corner("ss_025C_1v80", f["lib.lib"], f["final.v"], f["final.spef"], SDC,
                                   tmp_path / "sta")
    if mode == "good":
        r = call()
        assert r.problems == [] and r.setup_ws > 0
        script = (tmp_path / "sta" / "sta_ss_025C_1v80.tcl").read_text()
        assert f"read_sdc {{{SDC.resolve()}}}" in script and "@" not in script
        assert "foreach {amstick_from amstick_to} {} {" in script
    else:
        with pytest.raises(CheckError):
            call()


def test_sta_script_asks_for_the_pairs(monkeypatch, tmp_path):
    fake_program(monkeypatch, tmp_path / "bin", "sta", say(STA_THROUGH_LOG, 0))
    f = _sta_inputs(tmp_path)
    r = flow.sta_corner("ss_025C_1v80", f["lib.lib"], f["final.v"], f["final.spef"], SDC, tmp_path / "sta", PAIRS)
    assert len(r.through) == 4 and r.problems == []
    script = (tmp_path / "sta" / "sta_ss_025C_1v80.tcl").read_text()
    assert "foreach {amstick_from amstick_to} {t0/A t0/Z t0/TE t0/Z} {" in script
    with pytest.raises(CheckError, match="asked for"):
        flow.sta_corner("ss_025C_1v80", f["lib.lib"], f["final.v"], f["final.spef"], SDC, tmp_path / "sta",
                        PAIRS + [("t1/A", "t1/Z")])


@pytest.mark.parametrize("mode", ["good", *GARBLE, "tcl-error"])
def test_magic_gds_to_mag_garbled_fails(monkeypatch, tmp_path, mode):
    """gds_to_mag (gds_to_mag.tcl): the fake writes the block's .mag each time, so only the garbling fails."""
    if mode == "good":
        out, status = DONE, 0
    elif mode == "tcl-error":             # the template's own line for a Tcl error it caught
        out, status = "AMSTICK_TCL_ERROR no cell am_chain in 6_final.gds", 0
    else:
        out, status = garbled(mode, "Error while reading cell \"am_chain\"")
    fake_program(monkeypatch, tmp_path / "bin", "magic",
                 'printf "magic\\n" > "$AMSTICK_MAG_DIR/$AMSTICK_TOP.mag"\n' + say(out, status))
    gds = tmp_path / "6_final.gds"
    gds.write_bytes(b"read by the fake")
    call = lambda: flow.gds_to_mag(gds, flow.DESIGN, tmp_path / "mag", tmp_path / "magic")
    if mode == "good":
        assert call() == (tmp_path / "mag").resolve()
    else:
        with pytest.raises(CheckError, match="Magic"):
            call()


NETGEN_REPORT = "Circuits match uniquely.\nFinal result: Circuits match uniquely.\n"


@pytest.mark.parametrize("mode", ["good", "no-report", "no-final-result", "error-line", "status"])
def test_netgen_garbled_fails(monkeypatch, tmp_path, mode):
    """run_lvs: netgen prints no end marker of its own that we can ask for in every version; its report must
    exist and hold a 'Final result:' line."""
    report_text = {"no-report": None, "no-final-result": "Circuits match uniquely.\n"}.get(mode, NETGEN_REPORT)
    out, status = {"error-line": ("Error: cannot read file x.spice\n" + DONE, 0),
                   "status": (DONE, 1)}.get(mode, (DONE, 0))
    write = "" if report_text is None else f"cat > \"${{AMSTICK_REPORT:-$6}}\" <<'EOR'\n{report_text}EOR\n"
    fake_program(monkeypatch, tmp_path / "bin", "netgen", write + say(out, status))
    lay, ref = tmp_path / "lay.spice", tmp_path / "ref.spice"
    lay.write_text(".subckt am_chain a y VDD VSS\n.ends\n")
    ref.write_text(".subckt am_chain a y VDD VSS\n.ends\n")
    if mode == "good":
        report, text = flow.run_lvs(lay, ref, tmp_path / "lvs")
        assert report.is_file() and "Final result" in text
    else:
        with pytest.raises(CheckError, match="netgen"):
            flow.run_lvs(lay, ref, tmp_path / "lvs")


GOOD_MAKE = f"""[INFO GRT-0018] Total wirelength: 10 um
{SUMMARY}"""


@pytest.mark.parametrize("mode", ["good", "no-summary", "error-line", "status"])
def test_make_garbled_fails(monkeypatch, tmp_path, mode):
    """run_block's make (amstick.tools.orfs): a fake make stands in for the flow. make prints no end marker of
    ours; its step summary is what shows it finished."""
    out, status = {"good": (GOOD_MAKE, 0), "no-summary": ("finished", 0),
                   "error-line": ("[ERROR DRT-0073] No access point for u3/A.\n" + GOOD_MAKE, 0),
                   "status": ("make: *** [Makefile:512: do-route] Error 1", 2)}[mode]
    fake_program(monkeypatch, tmp_path / "bin", "make", f'echo "$@" > "{tmp_path / "args"}"\n' + say(out, status))
    cells, lefs = _fake_views(tmp_path)
    call = lambda: flow.run_block(tmp_path / "run", cells=cells, lefs=lefs, lib_dir=util.LIB,
                                  tap_max_distance=20.0, tap_end_distance=10.0)
    if mode == "good":
        # the fake wrote no logs: the skip lines of the hooks are missing
        with pytest.raises(CheckError, match="lack the skip lines"):
            call()
        args = (tmp_path / "args").read_text().split()
        assert f"DESIGN_CONFIG={tmp_path / 'run' / 'config.mk'}" in args and f"NUM_CORES={flow.NUM_CORES}" in args
        assert 1 <= flow.NUM_CORES <= 4
    elif mode == "no-summary":
        with pytest.raises(CheckError, match="no step summary"):
            call()
    else:
        with pytest.raises(CheckError, match=rf"OpenROAD-flow-scripts failed \(status {status}\)"):
            call()
        report = (tmp_path / "run" / f"{flow.DESIGN}_report.md").read_text()
        assert f"flow exit status: {status}" in report and "flow failed in step" in report


# ------------------------------------------------------------------------------------------- the whole flow

@pytest.fixture(scope="module")
def block():
    out = util.BUILD / "flow" / "test"
    cells = flow.prepare_cell_views(out / "cells")
    return flow.run_block(out / "run", cells, util.LIB)        # tap distances: the template's


def test_block_flow_and_signoff(block):
    assert block.returncode == 0
    assert block.problems == [], block.problems
    assert block.ok
    so = block.signoff
    assert so.magic_drc.count == 0 and so.klayout_drc.count == 0 and so.lvs_ok
    assert so.taps.ok and all(so.taps.taps[r] for r in so.taps.rows)
    assert so.metrics["finish__design__instance__count__class:inverter"] == 16
    assert so.metrics["finish__design__instance__count__class:multi_input_combinational_cell"] == 2
    assert [r.corner for r in so.sta] == ["ss_025C_1v80"] and not any(r.problems for r in so.sta)
    assert block.wall_s > 0 and block.peak_mem_mb > 0


def test_block_keeps_and_times_the_two_driver_net(block):
    """The routed block still has net z with its two drivers (the floorplan hook kept them), and the sign-off STA
    timed a max and a min path through each driver's A->Z and TE->Z arcs, from the input the arc starts at."""
    so = block.signoff
    assert block.kept == flow.kept_lines(BLOCK_V)
    assert so.netlist_diffs == [] and so.shared_nets == {"z": ["t0/Z", "t1/Z"]}
    (r,) = so.sta
    assert sorted(r.through) == sorted((a, b, k) for a, b in flow.through_pairs(BLOCK_V) for k in ("max", "min"))
    start = {"t0/A": "a", "t1/A": "a", "t0/TE": "en0", "t1/TE": "en1"}
    for (a, b, kind), got in r.through.items():
        assert got is not None and got[0] >= 0 and got[1:] == (start[a], "z"), (a, b, kind, got)
    text = block.report.read_text()
    assert "## Nets with more than one driver" in text and "| z | t0/Z t1/Z |" in text
    assert flow.kept_lines(BLOCK_V)[0] in text


def test_block_report_names_every_skip(block):
    text = block.report.read_text()
    for section in ("## Run", "## Steps run", "## Steps not run", "## Taps", "## Final report", "## Sign-off STA",
                    "## Magic DRC", "## KLayout DRC", "## LVS", "## Result"):
        assert section in text
    for skip, _ in flow.SKIPS:
        assert f"- {skip.step}: taken out by {skip.how}. Reason: {skip.reason}." in text
    assert "wall time" in text and "peak memory" in text


def test_count_taps_odb_equals_def(block):
    odb = block.results_dir / "6_final.odb"
    assert flow.count_taps(odb) == flow.count_taps(block.final_def)


def _copy_results(block, dst: Path, skip: str = "") -> tuple[Path, Path]:
    res, logs = dst / "results", dst / "logs"
    res.mkdir(parents=True)
    logs.mkdir()
    for n in ("6_final.def", "6_final.gds", "6_final.v", "6_final.spef"):
        if n != skip:
            shutil.copy2(block.results_dir / n, res / n)
    logs_src = block.workdir / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    for n in ("6_report.json", "5_2_route.log"):
        if n != skip:
            shutil.copy2(logs_src / n, logs / n)
    return res, logs


def _block_cdl(block) -> dict[str, Path]:
    return {c: flow.find_view(c, "cdl", block.workdir.parent / "cells") for c in ("am_inv_1", "am_einvp_1")}


def _signoff(block, res, logs, work):
    cdl = _block_cdl(block)
    sta_libs = {c.name: util.LIB / c.liberty for c in flow.read_spec(SPEC).corners.values()
                if c.use == "sign-off STA"}
    return flow.signoff(res, logs, block.platform_dir, cdl, work, block.tap_max_distance,
                        block.tap_end_distance, sta_libs)


# Each final-report judge planted alone in a copy of this run's report, just past its limit (must fail, with that
# judge's problem alone) and at it (must pass): slacks at -0.001 and 0 ns, violation counts at 1 and 0.
FINAL_REPORT_PLANTS = [
    ("finish__timing__setup__ws", -0.001, "final report: worst setup slack (ns) = -0.001"),
    ("finish__timing__setup__ws", 0.0, None),
    ("finish__timing__hold__ws", -0.001, "final report: worst hold slack (ns) = -0.001"),
    ("finish__timing__hold__ws", 0.0, None),
    ("finish__timing__drv__max_slew", 1, "final report: max transition violations = 1"),
    ("finish__timing__drv__max_slew", 0, None),
    ("finish__timing__drv__max_cap", 1, "final report: max capacitance violations = 1"),
    ("finish__timing__drv__max_cap", 0, None),
    ("finish__timing__drv__max_fanout", 1, "final report: max fanout violations = 1"),
    ("finish__timing__drv__max_fanout", 0, None),
]


def test_final_report_of_the_run_passes_its_judges(block, tmp_path):
    _, logs = _copy_results(block, tmp_path)
    metrics, problems = flow.judge_final_report(logs)
    assert problems == [] and metrics["route_drc"] == 0 and metrics["antenna_nets"] == 0


@pytest.mark.parametrize("key,value,problem", FINAL_REPORT_PLANTS,
                         ids=[f"{k.split('__')[-1]}={v}" for k, v, _ in FINAL_REPORT_PLANTS])
def test_final_report_judge_planted_alone(block, tmp_path, key, value, problem):
    import json
    _, logs = _copy_results(block, tmp_path)
    report = logs / "6_report.json"
    d = json.loads(report.read_text())
    assert key in d
    d[key] = value                                   # deliberate test damage: one figure of the copy changed
    report.write_text(json.dumps(d, indent=2))
    _, problems = flow.judge_final_report(logs)
    assert problems == ([problem] if problem else []), problems


@pytest.mark.parametrize("which,count", [("DRT-0199", 1), ("DRT-0199", 0), ("ANT-0002", 1), ("ANT-0002", 0)])
def test_route_judges_planted_alone(block, tmp_path, which, count):
    """The last detailed-route violation count and the antenna net count of a copy of this run's route log, one
    set to `count` (1: just past the limit of 0; 0: at it)."""
    _, logs = _copy_results(block, tmp_path)
    log = logs / "5_2_route.log"
    text = log.read_text(errors="replace")
    pat = {"DRT-0199": r"(\[INFO DRT-0199\]\s+Number of violations = )(\d+)(\.)",
           "ANT-0002": r"(\[INFO ANT-0002\] Found )(\d+)( net violations\.)"}[which]
    last = list(re.finditer(pat, text))[-1]
    # deliberate test damage: the last count of the copy changed
    log.write_text(text[:last.start(2)] + str(count) + text[last.end(2):])
    _, problems = flow.judge_final_report(logs)
    want = {"DRT-0199": f"detailed route: {count} DRC violations",
            "ANT-0002": f"antenna check: {count} net violations (the library has no antenna diode)"}[which]
    assert problems == ([want] if count else []), problems


@pytest.mark.parametrize("missing", ["6_final.gds", "6_final.def", "6_final.v", "6_final.spef", "6_report.json",
                                     "5_2_route.log"])
def test_signoff_missing_file_fails(block, tmp_path, missing):
    res, logs = _copy_results(block, tmp_path, skip=missing)
    with pytest.raises(CheckError):
        _signoff(block, res, logs, tmp_path / "so")


def test_signoff_garbled_def_fails(block, tmp_path):
    res, logs = _copy_results(block, tmp_path)
    text = (res / "6_final.def").read_text()
    (res / "6_final.def").write_text(text[: len(text) // 2])
    with pytest.raises(CheckError):
        _signoff(block, res, logs, tmp_path / "so")


def test_signoff_catches_a_planted_drc_error(block, tmp_path):
    import klayout.db as kdb
    res, logs = _copy_results(block, tmp_path)
    ly = kdb.Layout()
    ly.read(str(res / "6_final.gds"))
    top = ly.cell(flow.DESIGN)
    # deliberate test damage: a met1 bar 0.10 um wide (met1 minimum width 0.14) in the die's empty margin
    top.shapes(ly.layer(68, 20)).insert(kdb.Box(1000, 1000, 1100, 3000))
    ly.write(str(res / "6_final.gds"))
    so = _signoff(block, res, logs, tmp_path / "so")
    assert so.magic_drc.count >= 1 and so.klayout_drc.count >= 1
    assert any(p.startswith("Magic drc(full)") for p in so.problems)
    assert any(p.startswith("KLayout deck") for p in so.problems)


# Sign-off calls made through amstick.signoff (its DRC runs and extraction): the fake stands in for one call only
# (a Magic script holding the keyword; every KLayout run) and passes every other call to the real program.
SIGNOFF_FAKES = {"magic-drc": ("magic", "drc check"), "extraction": ("magic", "ext2spice"),
                 "klayout-deck": ("klayout", "")}


@pytest.mark.parametrize("mode", list(GARBLE))
@pytest.mark.parametrize("call", list(SIGNOFF_FAKES))
def test_signoff_program_garbled_fails(block, monkeypatch, tmp_path, call, mode):
    program, keyword = SIGNOFF_FAKES[call]
    real = shutil.which(program)
    assert real
    out, status = garbled(mode, "Error: garbled by the test")
    hit = tmp_path / "fake_called"
    bad = f'touch "{hit}"\n' + say(out, status)
    if keyword:
        body = f'{LAST_ARG}\nif grep -q "{keyword}" "$last"; then\n{bad}\nfi\nexec "{real}" "$@"'
    else:
        body = bad
    res, logs = _copy_results(block, tmp_path / "in")
    fake_program(monkeypatch, tmp_path / "bin", program, body)
    with pytest.raises(CheckError):
        _signoff(block, res, logs, tmp_path / "so")
    assert hit.is_file()


@pytest.mark.parametrize("old,new", [
    (" am_inv_1 u3 (.A(n3),", " am_inv_1 u3 (.A(n2),"),                         # u3 fed from n2 instead of n3
    (" am_einvp_1 t1 (.A(n12),\n    .TE(en1),", " am_einvp_1 t1 (.A(n12),\n    .TE(en0),"),   # t1 enabled by en0
    (" am_einvp_1 t0 (.A(n8),\n    .TE(en0),\n    .Z(z));", " am_einvp_1 t0 (.A(n8),\n    .TE(en0),\n    .Z(n9));"),
], ids=["chain", "enable", "shared-net-driver"])
def test_lvs_catches_a_miswired_netlist(block, tmp_path, old, new):
    from amstick.signoff import lvs
    v = tmp_path / "6_final.v"
    text = (block.results_dir / "6_final.v").read_text()
    # deliberate test damage: one connection of the routed netlist changed
    assert old in text
    v.write_text(text.replace(old, new))
    cdl = _block_cdl(block)
    ref = flow.reference_spice(v, cdl, block.platform_dir / "pdn.tcl", tmp_path / "ref.spice")
    layout = block.workdir / "signoff" / "extract" / f"{flow.DESIGN}_lvs.spice"
    _, report = flow.run_lvs(layout, ref, tmp_path / "lvs")
    ok, reasons = lvs.netgen_verdict(report)
    assert not ok and reasons


def test_flow_step_failure_fails(block, tmp_path):
    with pytest.raises(CheckError, match="failed .* in step 1_synth.*am_nand_9"):
        flow.run_block(tmp_path / "run", block.workdir.parent / "cells", util.LIB, block.tap_max_distance,
                       verilog=CASES / "chain_unknown_cell.v", tap_end_distance=block.tap_end_distance)


def test_keep_hook_is_needed(block, tmp_path):
    """Without the PRE_FLOORPLAN_TCL line the flow finishes, but the floorplan's eliminate_dead_logic removes one
    driver of net z (when the flow keeps every driver of a net without the hook, this fails and the hook can go)."""
    lines = block.config.read_text().splitlines()
    kept = [l for l in lines if not re.match(r"^export PRE_FLOORPLAN_TCL\s*=", l)]
    assert len(kept) == len(lines) - 1
    config = tmp_path / "config.mk"
    config.write_text("\n".join(kept) + "\n")
    r = orfs.make(config, cwd=tmp_path, log=tmp_path / "make.log", variables={"NUM_CORES": flow.NUM_CORES})
    assert r.returncode == 0
    base = Path(flow.PLATFORM) / flow.DESIGN / "base"
    log = (tmp_path / "logs" / base / "2_1_floorplan.log").read_text()
    assert "Removed 1 unused instances and 0 unused nets." in log and flow.KEPT_MARKER not in log
    diffs = flow.compare_netlists(BLOCK_V, tmp_path / "results" / base / "6_final.v")
    assert len(diffs) == 2 and re.fullmatch(r"instance t[01] \(am_einvp_1\) is not in the flow's netlist", diffs[0])
    assert diffs[1] == "net z: drivers ['t0/Z', 't1/Z'] in the block, [] in the flow's"


OTHER_CORES = [1] if flow.NUM_CORES != 1 else [2]       # one thread against several


@pytest.mark.parametrize("cores", OTHER_CORES)
def test_flow_result_independent_of_cores(block, tmp_path, cores):
    """NUM_CORES follows the machine (at most 4); with the fixed OR_SEED the flow must give the same database
    at every step (the summary's .odb digests) and the same final DEF with another thread count."""
    r = orfs.make(block.config, cwd=tmp_path, log=tmp_path / "make.log", variables={"NUM_CORES": cores})
    assert flow.step_digests(r.output) == flow.step_digests((block.workdir / "make.log").read_text())
    final = tmp_path / "results" / flow.PLATFORM / flow.DESIGN / "base" / "6_final.def"
    assert final.read_text() == block.final_def.read_text()


def test_step_digests_garbled_fails():
    assert flow.step_digests(SUMMARY)["5_2_route"] == "fb517aa2a9c7b8b976f6"
    assert flow.step_digests(SUMMARY)["6_report"] == "N/A"
    with pytest.raises(CheckError):
        flow.step_digests(SUMMARY.replace("sha1sum .odb [0:20)", ""))
    with pytest.raises(CheckError):
        flow.step_digests(re.sub(r"[0-9a-f]{20}", "N/A", SUMMARY))


def _skip_variable(skip, cfg) -> str:
    return cfg.split()[1] if cfg else skip.how


@pytest.mark.parametrize("skip,cfg", flow.SKIPS, ids=[_skip_variable(s, c) for s, c in flow.SKIPS])
def test_each_skip_is_needed(block, tmp_path, skip, cfg):
    """With one skip line left out of the design config the flow must stop with the error its reason names
    (when the library gains a buffer or a tie cell, this fails and the skip can go)."""
    var = _skip_variable(skip, cfg)
    lines = block.config.read_text().splitlines()
    kept = [l for l in lines if not re.match(rf"^export {var}\s*=", l)]
    assert len(kept) == len(lines) - 1
    config = tmp_path / "config.mk"
    config.write_text("\n".join(kept) + "\n")
    r = orfs.make(config, cwd=tmp_path, log=tmp_path / "make.log", variables={"NUM_CORES": flow.NUM_CORES},
                  check=False)
    logs = "\n".join(l.read_text(errors="replace") for l in tmp_path.glob("logs/**/*.log"))
    assert r.returncode != 0
    with pytest.raises(CheckError):
        orfs.make_verdict(r)
    assert re.search(skip.error, r.output + logs), skip.error


# ------------------------------------------------------------------------------------------- views and Liberty

def _fake_views(tmp_path: Path):
    from types import SimpleNamespace
    cells, lefs = {}, {}
    for c in registry.names():
        d = tmp_path / "gen" / c
        d.mkdir(parents=True)
        (d / f"{c}.gds").write_bytes(b"gds of " + c.encode())
        lefs[c] = tmp_path / "lef" / f"{c}.lef"
        lefs[c].parent.mkdir(exist_ok=True)
        lefs[c].write_text(f"MACRO {c}\nEND {c}\n")
        cells[c] = SimpleNamespace(gds=d / f"{c}.gds", mag=d / f"{c}.mag", dir=d)
    return cells, lefs


def test_cell_views_from_layout_views_and_lefs(tmp_path):
    cells, lefs = _fake_views(tmp_path)
    v = flow.cell_views(cells=cells, lefs=lefs)
    for c in registry.names():
        assert v[c]["gds"] == cells[c].gds and v[c]["lef"] == lefs[c]
    assert v["am_inv_1"]["cdl"] == util.LABS / "am_inv_1" / "am_inv_1.cdl"


def test_cell_views_missing_cell_or_view_fails(tmp_path):
    cells, lefs = _fake_views(tmp_path)
    del cells["am_tap_1"]
    with pytest.raises(CheckError, match="am_tap_1"):
        flow.cell_views(cells=cells, lefs=lefs)
    cells, lefs = _fake_views(tmp_path / "b")
    del lefs["am_fill_1"]
    with pytest.raises(CheckError, match="lef view of am_fill_1"):
        flow.cell_views(cells=cells, lefs=lefs)


@pytest.mark.parametrize("cell", ["am_inv_1", "am_tap_1"])
def test_cell_views_missing_cdl_fails(tmp_path, monkeypatch, cell):
    """A cell whose CDL is found nowhere fails before the flow runs (it was once left out of the views without a
    word, and the block's LVS reference then lacked it); with every CDL in place the same call passes."""
    from amstick.block import platform
    labs = tmp_path / "labs"
    for c in registry.names():
        (labs / c).mkdir(parents=True)
        shutil.copy(util.LABS / c / f"{c}.cdl", labs / c / f"{c}.cdl")
    monkeypatch.setattr(platform, "LABS", labs)
    cells, lefs = _fake_views(tmp_path / "v")
    assert flow.cell_views(cells=cells, lefs=lefs)[cell]["cdl"] == labs / cell / f"{cell}.cdl"
    (labs / cell / f"{cell}.cdl").unlink()
    with pytest.raises(CheckError, match=f"no cdl view of {cell}"):
        flow.cell_views(cells=cells, lefs=lefs)
    (labs / cell / f"{cell}.cdl").write_text("")          # an empty file is no view either
    with pytest.raises(CheckError, match=f"no cdl view of {cell}"):
        flow.cell_views(cells=cells, lefs=lefs)


def test_find_liberty(tmp_path):
    a = tmp_path / "a" / "amstick__tt_025C_1v80.lib"
    a.parent.mkdir()
    a.write_text("library (x) {}\n")
    (tmp_path / "a" / "amstick__ss_025C_1v80.lib").write_text("library (y) {}\n")
    assert flow.find_liberty("amstick__tt_025C_1v80.lib", libs=[a]) == a
    assert flow.find_liberty("amstick__ss_025C_1v80.lib", libs=[a]) == tmp_path / "a" / "amstick__ss_025C_1v80.lib"
    with pytest.raises(CheckError):
        flow.find_liberty("amstick__ff_025C_1v80.lib", libs=[a])
    with pytest.raises(CheckError):
        flow.find_liberty("amstick__tt_025C_1v80.lib", lib_dir=tmp_path / "none")


def test_no_pin_shape_dropped_by_openroad(block):
    """The platform copy defines nwell and pwell, so OpenROAD keeps every pin shape of our LEF (no ODB-0176 or
    ODB-0034 in the flow's logs); and no instance is left dont-touch by the floorplan hook (no ODB-0383: every
    cell's power pins are in the flow's global connections)."""
    logs = block.workdir / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    assert logs.is_dir()
    assert [k for k in flow.log_warnings(logs) if k.startswith("ODB")] == []


def test_add_well_layers():
    tlef = (flow.KIT_PLATFORM / "lef" / "sky130_fd_sc_hs.tlef").read_text()
    once = flow.add_well_layers(tlef)
    assert once.index("LAYER nwell") < once.index("LAYER pwell") < once.index("LAYER li1")
    assert flow.add_well_layers(once) == once
    with pytest.raises(util.CheckError):
        flow.add_well_layers(tlef.replace("LAYER li1", "LAYER lx1"))
