"""Shared fixtures: each lab is built from source once per test session, into build/test/.

Under pytest-xdist every worker is a session of its own with a build folder of its own
(build/xdist/<worker>/), set before amstick is imported, so that no two workers write one run folder."""
from __future__ import annotations

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
# the build folder of the whole run (the main job's record goes there, where `amstick unmet` reads it)
os.environ.setdefault("AMSTICK_BUILD_BASE", os.environ.get("AMSTICK_BUILD", str(ROOT / "build")))
_WORKER = os.environ.get("PYTEST_XDIST_WORKER")
if _WORKER:
    os.environ["AMSTICK_BUILD"] = str(Path(os.environ["AMSTICK_BUILD_BASE"]) / "xdist" / _WORKER)

from amstick import cells as registry  # noqa: E402
from amstick.layout import gen  # noqa: E402
from amstick.util import BUILD  # noqa: E402

TEST_BUILD = BUILD / "test"


@pytest.fixture(scope="session")
def cells():
    """Every cell of labs/ (amstick.cells) generated from its stick file (netlist checked read-only)."""
    out = {}
    for c in registry.names():
        out[c] = gen.build_layout(c, out=TEST_BUILD / "cells" / c)
    return out


@pytest.fixture(scope="session")
def pex(cells):
    """C-only parasitic netlist of am_inv_1, extracted by Magic from the generated layout."""
    from amstick.signoff import extract
    return extract.extract_pex(cells["am_inv_1"].dir, "am_inv_1", TEST_BUILD / "pex" / "am_inv_1")


@pytest.fixture(scope="session")
def lvs_spice(cells):
    """LVS netlist of am_inv_1 (Magic `ext2spice lvs`) from the generated layout; tests damage copies only."""
    from amstick.signoff import extract
    return extract.extract_lvs(cells["am_inv_1"].dir, "am_inv_1", TEST_BUILD / "lvs" / "am_inv_1")
