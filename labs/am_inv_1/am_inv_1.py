"""am_inv_1: the schematic of the first lab's inverter, as an Hdl21 module.

One sky130 nfet_01v8 pull-down (W 0.65 um, L 0.15 um) and one pfet_01v8_hvt pull-up (W 1.0 um,
L 0.15 um). sky130-hdl21 takes W and L in microns (its MosParams: "PDK Units (um)"), which is also
how the kit's SPICE models read them (.option scale=1e-6).

`STATED_L` is the channel length every device is meant to have (the minimum, 0.15 um): the CDL export states
it in a comment line and the netlist check (amstick.formats.netlist.check_devices) compares every device's L
with it.

The CDL view labs/am_inv_1/am_inv_1.cdl is exported from this module by amstick.formats.cdl.
"""
import hdl21 as h
import sky130_hdl21
import sky130_hdl21.primitives as sky130_prims

MosParams = sky130_hdl21.Sky130MosParams
STATED_L = 0.15          # um: every device's channel length, stated for the netlist check


@h.module
class am_inv_1:
    # Port order is the kit style for an inverter: A VGND VNB VPB VPWR Y
    A = h.Input()
    VGND = h.Inout()
    VNB = h.Inout()
    VPB = h.Inout()
    VPWR = h.Inout()
    Y = h.Output()

    # Pull-down: sky130_fd_pr__nfet_01v8, body on VNB
    MN0 = sky130_prims.NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=A, s=VGND, b=VNB)
    # Pull-up: sky130_fd_pr__pfet_01v8_hvt, body on VPB
    MP0 = sky130_prims.PMOS_1p8V_HIGH(MosParams(w=1.0, l=0.15))(d=Y, g=A, s=VPWR, b=VPB)


# The name amstick.formats.cdl exports
CELL = am_inv_1
