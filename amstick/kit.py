"""The process kit and the flow installation: every path amstick reads from $PDK_ROOT and $FLOW_HOME.

Reads the environment variables PDK_ROOT (default /opt/pdk), PDK (default sky130A) and FLOW_HOME (default
/opt/orfs/flow); writes nothing. Every module that needs a kit file takes its path from here, so that the kit
is named in one place. A path here may not exist on a given machine: the module that reads it checks it
(amstick.util.require_file) and fails with CheckError, never a silent pass.
"""
from __future__ import annotations

import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

TECH_DIR = PDK_ROOT / PDK / "libs.tech"
REF_DIR = PDK_ROOT / PDK / "libs.ref"

# Magic
MAGICRC = TECH_DIR / "magic" / f"{PDK}.magicrc"
MAGIC_TECH = TECH_DIR / "magic" / f"{PDK}.tech"

# netgen
NETGEN_SETUP = TECH_DIR / "netgen" / f"{PDK}_setup.tcl"

# KLayout: the kit's DRC deck
KLAYOUT_DRC_DECK = TECH_DIR / "klayout" / "drc" / f"{PDK}_mr.drc"

# ngspice: the combined model library (loads several times faster than libs.tech/ngspice's binned one)
MODEL_LIB = TECH_DIR / "combined" / "sky130.lib.spice"
MODEL_LIB_TITLE = "combined sky130 model library (libs.tech/combined/sky130.lib.spice)"

# sky130_fd_sc_hd: the library the datasheets compare with, and one originality reference
HD = REF_DIR / "sky130_fd_sc_hd"
HD_SPICE = HD / "spice" / "sky130_fd_sc_hd.spice"
HD_GDS = HD / "gds" / "sky130_fd_sc_hd.gds"
HD_LEF = HD / "lef" / "sky130_fd_sc_hd.lef"
HD_EF_LEF = HD / "lef" / "sky130_ef_sc_hd.lef"

# sky130_fd_sc_hs as the flow's sky130hs platform ships it (GDS, LEF): the row our cells share
HS_PLATFORM = FLOW_HOME / "platforms" / "sky130hs"
HS_GDS = HS_PLATFORM / "gds" / "sky130_fd_sc_hs.gds"
HS_LEF = HS_PLATFORM / "lef" / "sky130_fd_sc_hs_merged.lef"
HS_TLEF = HS_PLATFORM / "lef" / "sky130_fd_sc_hs.tlef"

# OpenROAD-flow-scripts
FLOW_MAKEFILE = FLOW_HOME / "Makefile"
