"""am_fill_1: the fill cell, as an Hdl21 module with its ports and no devices (rails and wells only)."""
import hdl21 as h


@h.module
class am_fill_1:
    VGND = h.Inout()
    VNB = h.Inout()
    VPB = h.Inout()
    VPWR = h.Inout()


# No devices: the exporter accepts an empty netlist only where this is set.
PHYSICAL_ONLY = True

CELL = am_fill_1
