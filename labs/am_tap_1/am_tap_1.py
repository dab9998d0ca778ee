"""am_tap_1: the well tap, as an Hdl21 module with its ports and no devices.

The layout ties the p-region to VGND and the n-well to VPWR through tap diffusion; neither is a device, so the
netlist has none. LVS of the tap compares ports and the absence of devices.
"""
import hdl21 as h


@h.module
class am_tap_1:
    VGND = h.Inout()
    VPWR = h.Inout()


# No devices: the exporter accepts an empty netlist only where this is set.
PHYSICAL_ONLY = True

CELL = am_tap_1
