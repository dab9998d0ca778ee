"""Process corners and the characterization table indices: one line a corner.

Reads nothing; writes nothing. Characterization, the Liberty writer, the function check, the independent
re-simulation and the datasheet take their corners from CORNERS; adding a corner is one line here (and
characterizing it, which writes lib/<library_name>.lib).
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str          # short name used in file names: tt, ss
    section: str       # section of the combined model library (amstick.kit.MODEL_LIB)
    vdd: float         # V
    temp: float        # C

    @property
    def library_name(self) -> str:
        return f"amstick__{self.name}_{self.temp_tag}_{self.volt_tag}"

    @property
    def op_cond_name(self) -> str:
        return f"{self.name}_{self.temp_tag}_{self.volt_tag}"

    @property
    def temp_tag(self) -> str:
        t = int(round(self.temp))
        return f"n{abs(t):02d}C" if t < 0 else f"{t:03d}C"

    @property
    def volt_tag(self) -> str:
        mv = int(round(self.vdd * 100))
        return f"{mv // 100}v{mv % 100:02d}"


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 25.0),
    "ss": Corner("ss", "ss", 1.8, 25.0),
}

# The corner whose Liberty the Verilog view's specify delays and the routed block's flow read
TYPICAL = "tt"

# Table indices (index_1: input transition, 20-80 %, ns; index_2: output load, pF)
SLEWS = (0.02, 0.1, 0.5)
LOADS = (0.0005, 0.005, 0.02)

# Power pins and the level each takes at a corner
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
GROUNDS = ("VGND", "VNB")


def get(name: str) -> Corner:
    from amstick.util import CheckError
    if name not in CORNERS:
        raise CheckError(f"unknown corner {name!r} (known: {sorted(CORNERS)})")
    return CORNERS[name]


def supply_voltage(pin: str, corner: Corner) -> float:
    return 0.0 if pin in GROUNDS else corner.vdd
