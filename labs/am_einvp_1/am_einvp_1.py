"""am_einvp_1: the tri-state inverter of the second core lab, as an Hdl21 module.

Z = !A when TE = 1; Z lets go of its net (high impedance) when TE = 0. Six devices:

- an inverter makes TE_B from TE: MN2 (nfet_01v8) and MP2 (pfet_01v8_hvt);
- a pull-down stack VGND - MN0 (gate TE) - inner node NI - MN1 (gate A) - Z;
- a pull-up stack VPWR - MP0 (gate TE_B) - inner node PI - MP1 (gate A) - Z.

The enable devices sit next to the rails and the data devices next to Z, as in the kit's
sky130_fd_sc_hd__einvp_1: with TE = 0 the output devices' sources float at the stack's inner node.

Sizes (W, L in um): every nfet W 0.65, every pfet W 1.0, L 0.15. The stacks' devices have the widths of
am_inv_1's (so a stack of two drives about half as hard as am_inv_1, as the kit's einvp_1 does against its
inv_1). The TE inverter sits on the same two diffusion strips as the stacks, which the stick file draws at one
width each, so it is drawn at 0.65 / 1.0 too: larger than the kit's 0.42 / 0.42, which makes TE's input
capacitance larger than the kit's (the datasheet shows it).

`STATED_L` is the channel length every device is meant to have (0.15 um, as N and P below): the CDL export
states it in a comment line and the netlist check (amstick.formats.netlist.check_devices) compares every
device's L with it.

sky130-hdl21 takes W and L in microns (its MosParams: "PDK Units (um)"), as the kit's SPICE models read them
(.option scale=1e-6). The CDL view labs/am_einvp_1/am_einvp_1.cdl is exported from this module by
amstick.formats.cdl.
"""
import hdl21 as h
import sky130_hdl21
import sky130_hdl21.primitives as sky130_prims

MosParams = sky130_hdl21.Sky130MosParams
STATED_L = 0.15          # um: every device's channel length, stated for the netlist check
N = MosParams(w=0.65, l=0.15)
P = MosParams(w=1.0, l=0.15)


@h.module
class am_einvp_1:
    # Port order is the kit's for its einvp cells: A TE VGND VNB VPB VPWR Z
    A = h.Input()
    TE = h.Input()
    VGND = h.Inout()
    VNB = h.Inout()
    VPB = h.Inout()
    VPWR = h.Inout()
    Z = h.Output()

    TE_B = h.Signal()     # TE inverted, gate of the pull-up's enable device
    NI = h.Signal()       # inner node of the pull-down stack
    PI = h.Signal()       # inner node of the pull-up stack

    # TE inverter
    MN2 = sky130_prims.NMOS_1p8V_STD(N)(d=TE_B, g=TE, s=VGND, b=VNB)
    MP2 = sky130_prims.PMOS_1p8V_HIGH(P)(d=TE_B, g=TE, s=VPWR, b=VPB)
    # pull-down stack: enable device at VGND, data device at Z
    MN0 = sky130_prims.NMOS_1p8V_STD(N)(d=NI, g=TE, s=VGND, b=VNB)
    MN1 = sky130_prims.NMOS_1p8V_STD(N)(d=Z, g=A, s=NI, b=VNB)
    # pull-up stack: enable device at VPWR, data device at Z
    MP0 = sky130_prims.PMOS_1p8V_HIGH(P)(d=PI, g=TE_B, s=VPWR, b=VPB)
    MP1 = sky130_prims.PMOS_1p8V_HIGH(P)(d=Z, g=A, s=PI, b=VPB)


# The name amstick.formats.cdl exports
CELL = am_einvp_1
