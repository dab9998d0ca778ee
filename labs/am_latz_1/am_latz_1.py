"""am_latz_1: the low-leakage latch with a tri-state output, as an Hdl21 module.

A static latch (transparent while GATE = 1, holding while GATE = 0) whose output stage is a tri-state driver:
Z drives the stored value while RE = 1 and lets go of its net (high impedance) while RE = 0, so that latches of
an array read onto one shared bitline without multiplexers. This follows the leakage recipe of the Slides "500
fW/bit, 14 fJ/bit-access 4 kb standard-cell based sub-VT memory in 65 nm CMOS", section "Low-Leakage Latch with
Tri-State Output": few VDD-GND paths, stacks of at most two devices, every channel length stretched to 1.5 times
the minimum (0.225 um).

Eighteen devices, six stages (docs/latch-design.md gives the candidates measured and the reason for this one):

- GATE inverter GATE -> GATE_B (MN0, MP0) and RE inverter RE -> RE_B (MN1, MP1);
- input stage, a clocked inverter D -> X, on while GATE = 1: VGND - MN2 (GATE) - NI1 - MN3 (D) - X and
  VPWR - MP2 (D) - PI1 - MP3 (GATE_B) - X;
- storage inverter X -> Q (MN4, MP4);
- feedback, a clocked inverter Q -> X, on while GATE = 0: VGND - MN5 (Q) - NI2 - MN6 (GATE_B) - X and
  VPWR - MP5 (Q) - PI2 - MP6 (GATE) - X;
- output stage, a clocked inverter X -> Z, on while RE = 1: VGND - MN7 (X) - NI3 - MN8 (RE) - Z and
  VPWR - MP7 (X) - PI3 - MP8 (RE_B) - Z.

X holds the complement of the stored value and Q the stored value; Z = Q when RE = 1. In each stack the data
device sits at the rail and the clock or enable device at the shared node (X or Z), except the input stage's
pull-down, whose GATE device sits at VGND: there its n-only gate shares a poly contact with the GATE inverter's
gate across the rail contact between them (labs/am_latz_1/am_latz_1.stick).

The channel length is the parameter `l` of `build`; `CELL` is the cell at the stated length `STATED_L`
(0.225 um). The unstretched copy is `build(l=0.15)`, the same module with another value
(`python -m amstick.formats.cdl labs/am_latz_1/am_latz_1.py OUT.cdl --length 0.15`).

Widths (um): every nfet_01v8 W_N = 0.42, every pfet_01v8_hvt W_P = 1.0, chosen by the held-state leakage study
(docs/latch-design.md, "Widths"). The n strips may be 0.42 to 0.65 wide: with the template's poly contacts on
track 3 (y 1.295, licon from 1.21) an n strip may reach y 1.02 at most (licon.14, 0.19 from diffusion), which is
W 0.66 from the strips' anchor at y 0.36. Of the n widths measured at L 0.225 (0.42, 0.5, 0.55, 0.6, 0.65), 0.42
leaks least in every held state: 8-13 % less than 0.65 at tt and 22-35 % less at ss; 0.5 to 0.6 leak more than
0.65 (the models' W/L bins, not a smooth law). W_P 1.0 is the pfet_01v8_hvt width whose bin has the lowest
off-current (GIDL) at L 0.225 among the widths the p strips allow (0.95 to 1.11).

sky130-hdl21 takes W and L in microns (its MosParams: "PDK Units (um)"), as the kit's SPICE models read them
(.option scale=1e-6). The CDL view labs/am_latz_1/am_latz_1.cdl is exported from this module by
amstick.formats.cdl.
"""
import hdl21 as h
import sky130_hdl21
import sky130_hdl21.primitives as sky130_prims

MosParams = sky130_hdl21.Sky130MosParams

STATED_L = 0.225          # um, 1.5 x the minimum 0.15 (the specification's stretch)
W_N = 0.42                # um, every nfet_01v8 (the held-state leakage study's choice)
W_P = 1.0                 # um, every pfet_01v8_hvt


def build(l: float = STATED_L) -> h.Module:
    """am_latz_1 with every device at channel length l (um)."""
    N = MosParams(w=W_N, l=l)
    P = MosParams(w=W_P, l=l)
    nfet = sky130_prims.NMOS_1p8V_STD(N)
    pfet = sky130_prims.PMOS_1p8V_HIGH(P)

    @h.module
    class am_latz_1:
        # Port order is the kit's for its latches (D GATE ... VGND VNB VPB VPWR Q), with the read enable after
        # GATE: D GATE RE VGND VNB VPB VPWR Z
        D = h.Input()
        GATE = h.Input()
        RE = h.Input()
        VGND = h.Inout()
        VNB = h.Inout()
        VPB = h.Inout()
        VPWR = h.Inout()
        Z = h.Output()

        GATE_B = h.Signal()   # GATE inverted
        RE_B = h.Signal()     # RE inverted
        X = h.Signal()        # storage node: the complement of the stored value
        Q = h.Signal()        # storage node: the stored value
        NI1 = h.Signal()      # inner nodes of the stacks: input stage, feedback, output stage
        PI1 = h.Signal()
        NI2 = h.Signal()
        PI2 = h.Signal()
        NI3 = h.Signal()
        PI3 = h.Signal()

        # GATE and RE inverters
        MN0 = nfet(d=GATE_B, g=GATE, s=VGND, b=VNB)
        MP0 = pfet(d=GATE_B, g=GATE, s=VPWR, b=VPB)
        MN1 = nfet(d=RE_B, g=RE, s=VGND, b=VNB)
        MP1 = pfet(d=RE_B, g=RE, s=VPWR, b=VPB)
        # input stage D -> X, on while GATE = 1
        MN2 = nfet(d=NI1, g=GATE, s=VGND, b=VNB)
        MN3 = nfet(d=X, g=D, s=NI1, b=VNB)
        MP2 = pfet(d=PI1, g=D, s=VPWR, b=VPB)
        MP3 = pfet(d=X, g=GATE_B, s=PI1, b=VPB)
        # storage inverter X -> Q
        MN4 = nfet(d=Q, g=X, s=VGND, b=VNB)
        MP4 = pfet(d=Q, g=X, s=VPWR, b=VPB)
        # feedback Q -> X, on while GATE = 0
        MN5 = nfet(d=NI2, g=Q, s=VGND, b=VNB)
        MN6 = nfet(d=X, g=GATE_B, s=NI2, b=VNB)
        MP5 = pfet(d=PI2, g=Q, s=VPWR, b=VPB)
        MP6 = pfet(d=X, g=GATE, s=PI2, b=VPB)
        # output stage X -> Z, on while RE = 1
        MN7 = nfet(d=NI3, g=X, s=VGND, b=VNB)
        MN8 = nfet(d=Z, g=RE, s=NI3, b=VNB)
        MP7 = pfet(d=PI3, g=X, s=VPWR, b=VPB)
        MP8 = pfet(d=Z, g=RE_B, s=PI3, b=VPB)

    return am_latz_1


# The name amstick.formats.cdl exports: the cell at its stated length
CELL = build()
