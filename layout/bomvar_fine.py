# ------------------------------------------------------------------------------
# bomvar: the drawn fine gain stage, a KLayout script
# ------------------------------------------------------------------------------
# bomvar_fine, with the kit's PCells (SG13_dev: nmos, pmos, rppd, rhigh, cmim, via_stack, ptap1,
# ntap1). Run by make layout:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bomvar_fine.py \
#     -rd out=build/layout/bomvar_fine.gds -rd wiring=build/layout/bomvar_fine_wiring.spice
#
# Floor plan: the P half above the axis y = 0, the N half its mirror image below; the shunt
# stacks, which join mp to mn, on the axis. From the axis out (um, the P half):
#   y  0        the six shunt stacks, each one PCell of n fingers whose inner strips are left
#               open, so that its fingers are the schematic's n devices in series; each with
#               its gate resistor beside it; the gate tracks (Metal4) over them
#   y  5.5      the mp bar (Metal3 and Metal4) from the arms to the last stack
#   y  7.3      the arms RA (left of the bridge) and RB (under the bridge's left end)
#   y 10.5      the bp bar (TopMetal1) under the bridge, into CB's top plate
#   y 12.2      the bridge: six devices in one row, 70 fingers; sources down to bp, drains up
#               over the gate bar to ap, each strip by its own via stack and TopVia1
#   y 16.8      the ap bar (TopMetal1) over the bridge; a lead from its left end straight out
#               to the cell's upper edge is the ap pin
#   y 21 .. 28  the bridge's gate resistors, each over its device
#   y 29.5 ..   the bridge's gate tracks (Metal3): vddd, fine_enb[4..0]
# CB (the DC block) right of the bridge; its bottom plate is fp, out past the top plate and up
# to TopMetal1 at the right edge. The inverters fine_en -> fine_enb at the left on the axis,
# and a Metal5 bus of one bar a control net between them and the arms, joining the gate tracks
# of both halves and the axis. A Metal2 gnd ring on substrate taps round it all. Pins: ap, an
# (TopMetal1, upper and lower edges), fp, fn (TopMetal1, right edge), fine_en[4:0] and vddd
# (the bus bars' lower ends, Metal5), gnd (the ring, Metal2).
#
# The bridge's series resistance is what sets the fine stage's least loss (4.5 ohm a side at
# fine 0, all its fingers on), and Magic's extraction gives the drawing capacitance only: the
# script writes the drawn path's R (the two bars, the straps, the vias and the fingers'
# diffusion contacts) and the bars' L into build/layout/bomvar_fine_wiring.spice, in series
# with each input (bomvar_fine_wired).
import sys

sys.path.insert(0, "layout")    # the scripts run from the project's root (make layout)
import pya                          # noqa: E402
from kitdraw import Drawing         # noqa: E402
from lines import rl, RSH           # noqa: E402

# ---- sizes: the schematic's (xschem/bomvar_fine.sch); change them here -----------------------
# the bridge, left to right: (name, w, ng, gate net); sources bp, drains ap
BRIDGE = [("MBB", "29.69", 14, "vddd"), ("MB4", "6.33", 3, "fine_enb[4]"),
          ("MB3", "9.04", 4, "fine_enb[3]"), ("MB2", "14.23", 7, "fine_enb[2]"),
          ("MB1", "25.39", 13, "fine_enb[1]"), ("MB0", "57.52", 29, "fine_enb[0]")]
# the shunt stacks: (name, finger width, fingers in series, gate net)
SHUNT = [("MS0", "1.8", 3, "vddd"), ("MS1", "2.03", 5, "fine_en[0]"),
         ("MS2", "2.13", 5, "fine_en[1]"), ("MS3", "1.83", 4, "fine_en[2]"),
         ("MS4", "1.93", 4, "fine_en[3]"), ("MS5", "2.02", 4, "fine_en[4]")]
L_MOS = "0.13"
RARM_W, RARM_L = "4u", "0.5u"       # RA, RB: rppd
RHI_W, RHI_L = "0.5u", "7u"         # gate resistors and RM: rhigh
CB = 26.0                           # CB: cap_cmim 26 um x 26 um
INV_PW, INV_NW = "2", "1"           # the inverters' PMOS and NMOS widths

# ---- the kit's parasitics that the extraction leaves out (Magic's IHP extraction rules, typical)
R_VIA = 9.0         # ohm, one Via1 .. Via4
R_TVIA = 2.2        # ohm, one TopVia1
R_CONT = 17.0       # ohm, one diffusion contact
RSH_M1 = 0.11       # ohm/sq, Metal1 (Metal2's is Metal3's, RSH["M3"])
CONT_PITCH = 0.36   # um, the PCell's contacts along a strip

cellname = "bomvar_fine"
out = globals().get("out") or "build/layout/%s.gds" % cellname
wiring = globals().get("wiring") or "build/layout/%s_wiring.spice" % cellname

draw = Drawing(cellname)
ly, top = draw.ly, draw.top
pcell, place, via, label = draw.pcell, draw.place, draw.via, draw.label
L_POLY, L_CONT, L_NWELL, L_ACTIV = ly.layer(5, 0), ly.layer(6, 0), ly.layer(31, 0), ly.layer(1, 0)
PTAP, NTAP = pcell("ptap1"), pcell("ntap1")
RARM = pcell("rppd", w=RARM_W, l=RARM_L, b="0")
RHI = pcell("rhigh", w=RHI_W, l=RHI_L, b="0")
CMIM = pcell("cmim", model="cap_cmim", w="%gu" % CB, l="%gu" % CB)

# ---- the drawing's coordinates (um; y of the P half, mirrored for the N half) ------------------
Y_MP = (4.5, 6.5)           # mp bar, Metal3 and Metal4
Y_ARM = 7.3                 # the arms' origin (lower head 6.87 .. 7.17, upper 7.93 .. 8.23)
Y_BP = (9.0, 11.9)          # bp bar, TopMetal1
Y_CB = 9.1                  # CB's lower edge
Y_ROW = 12.2                # the bridge's active, lower edge
Y_AP = (15.3, 18.3)         # ap bar, TopMetal1
Y_RG = 20.9                 # the bridge's gate resistors' origin
Y_OUTER = 29.5              # the first bridge gate track; 1 um apart
OUTER = ["vddd", "fine_enb[4]", "fine_enb[3]", "fine_enb[2]", "fine_enb[1]", "fine_enb[0]"]
AXIS = {"vddd": -2.5, "fine_en[0]": -1.5, "fine_en[1]": -0.5, "fine_en[2]": 0.5,
        "fine_en[3]": 1.5, "fine_en[4]": 2.5}         # the shunt gate tracks, Metal4
ENB_Y = [-2.0, -1.0, 0.0, 1.0, 2.0]                   # fine_enb[k] from the inverters, Metal3
X_RA, X_RB = 17.0, 22.5     # the arms' left edges
X_ROW = 23.0                # the bridge's first active
X_STACK = 24.0              # the first shunt stack
GAP_ROW = 2.5               # active to active in the bridge: a substrate tap between (LU.b)
BUS = ["vddd"] + ["fine_en[%d]" % k for k in range(5)] + ["fine_enb[%d]" % k for k in range(5)]
X_BUS = {n: 1.0 + 1.2 * i for i, n in enumerate(BUS)}  # Metal5 bars, 0.6 um wide
Y_BUS = 35.0
X_INV = -22.0               # the first inverter; 4 um apart
Y_RING = 37.5


def um(s):
    return float(s.rstrip("u"))


def box(lay, x1, y1, x2, y2, s=1):
    draw.box(lay, x1, s * y1, x2, s * y2)


def poly(x1, y1, x2, y2, s=1):
    top.shapes(L_POLY).insert(pya.DBox(x1, min(s * y1, s * y2), x2, max(s * y1, s * y2)))


def hpad(lay, x, y):
    """A 0.76 um x 0.2 um pad along x, a via stack's least area (0.144 um2) on a layer that it
    passes through between tracks 0.5 um apart."""
    box(lay, x - 0.38, y - 0.1, x + 0.38, y + 0.1)


def cont(xc, yc, s=1):
    top.shapes(L_CONT).insert(pya.DBox(xc - 0.08, s * yc - 0.08, xc + 0.08, s * yc + 0.08))


def lv_mos(kind, w, ng, x, y0, s=1):
    """One LV MOS with its active's lower left corner at (x, s * y0), mirrored for s = -1.
    Returns the strips' centres and the finger width as drawn (the PCell's, w / ng rounded
    down to 10 nm)."""
    name = "nmos" if kind == "n" else "pmos"
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    ci = pcell(name, model=model, w=w + "u", l=L_MOS + "u", ng=str(ng))
    place(ci, x, s * y0, mirror=s < 0)
    p = um(L_MOS) + 0.38
    wf = ly.cell(ci).dbbox(L_ACTIV).height()
    return [round(x + 0.15 + k * p, 3) for k in range(ng + 1)], wf


def gates(x, ng, yg, s=1):
    """The gate bar of an ng-finger device whose fingers end at yg: poly yg - 0.08 .. yg + 0.4,
    a contact on each finger, Metal1 yg + 0.05 .. yg + 0.35. Returns the contacts' x."""
    p = um(L_MOS) + 0.38
    xs = [x + 0.34 + k * p + um(L_MOS) / 2 for k in range(ng)]
    poly(xs[0] - 0.16, yg - 0.08, xs[-1] + 0.16, yg + 0.4, s)
    for xc in xs:
        cont(xc, yg + 0.2, s)
    box("M1", xs[0] - 0.18, yg + 0.05, xs[-1] + 0.18, yg + 0.35, s)
    return xs


# ---- the bridge of one half --------------------------------------------------------------------
def bridge(s):
    """The six bridge devices, their bars, gate resistors and tracks, the arms and CB, for the
    P half (s = 1) or the N half (s = -1). Returns what the wiring netlist needs."""
    x = X_ROW
    last_of = {}
    n_src = n_drn = 0
    cont_src = cont_drn = 0.0       # conductance of the diffusion contacts, S
    strap_g = 0.0                   # conductance of the drain straps (Metal2), S
    strap_s = 0.0                   # of the sources' Metal1 down to their vias, S
    for name, w, ng, gnet in BRIDGE:
        strips, wf = lv_mos("n", w, ng, x, Y_ROW, s)
        ncont = max(1, int((wf - 0.14) / CONT_PITCH) + 1)
        for k, xc in enumerate(strips):
            if k % 2 == 0:      # source: Metal1 down to a via stack under the bar
                box("M1", xc - 0.08, Y_ROW - 2.49, xc + 0.08, Y_ROW, s)
                via("M1", "M5", xc, s * (Y_ROW - 1.5), 1, 6)
                via("M5", "TM1", xc, s * (Y_ROW - 1.5))
                n_src += 1
                cont_src += ncont / R_CONT
                strap_s += 1.0 / (RSH_M1 * 1.5 / 0.16)
            else:               # drain: Metal2 up to a via stack in the ap bar
                via("M1", "M2", xc, s * (Y_ROW + wf / 2), 1, 4)
                y1 = Y_ROW + wf / 2 - 0.76
                box("M2", xc - 0.1, y1, xc + 0.1, Y_AP[0] + 2.5, s)
                via("M2", "M5", xc, s * (Y_AP[0] + 1.3), 1, 6)
                via("M5", "TM1", xc, s * (Y_AP[0] + 1.3))
                n_drn += 1
                cont_drn += ncont / R_CONT
                strap_g += 1.0 / (RSH["M3"] * (Y_AP[0] + 1.3 - Y_ROW - wf / 2) / 0.2)
        yg = Y_ROW + wf + 0.18
        gates(x, ng, yg, s)
        # the gate: Metal2 from a via on the gate bar over a source strip near the middle, up
        # under the ap bar to its resistor's lower head; the resistor's upper head to its track
        xg = strips[min(range(0, ng + 1, 2), key=lambda k: abs(k - ng / 2))]
        via("M1", "M2", xg, s * (yg + 0.2))
        box("M2", xg - 0.1, yg + 0.2, xg + 0.1, Y_RG - 0.28, s)
        place(RHI, xg - 0.25, s * Y_RG, mirror=s < 0)
        via("M1", "M2", xg, s * (Y_RG - 0.28))
        yt = Y_OUTER + OUTER.index(gnet)
        via("M1", "M2", xg, s * (Y_RG + 7.28))
        box("M2", xg - 0.1, Y_RG + 7.28, xg + 0.1, yt, s)
        via("M2", "M3", xg, s * yt)
        last_of[gnet] = xg
        x_end = strips[-1] + 0.15
        x = x_end + GAP_ROW
        if name != BRIDGE[-1][0]:
            place(PTAP, x_end + GAP_ROW / 2 - 0.39, s * (Y_ROW + 1.0) - 0.39)
    # the gate tracks, from the bus to their last resistor
    for net in OUTER:
        yt = Y_OUTER + OUTER.index(net)
        box("M3", X_BUS[net] - 0.3, yt - 0.2, last_of[net] + 0.3, yt + 0.2, s)
        via("M3", "M5", X_BUS[net], s * yt, pads=True)

    # the bars
    x_m = x_end + 4.0                       # CB's left edge
    # (TopMetal1 alone, each strip's stack landing on it by its own TopVia1: every layer of a
    # bar adds its edges' capacitance to the substrate; design failures, 74)
    box("TM1", X_RB, Y_BP[0], x_m + 2.0, Y_BP[1], s)
    box("M5", X_RB, Y_ARM + 1.1, X_RB + 4.0, Y_BP[0] + 0.9, s)      # RB's Metal5, up to the bar
    via("M5", "TM1", X_RB + 2.0, s * (Y_BP[0] + 0.6), 3, 1)
    box("TM1", X_RA, Y_AP[0], x_end, Y_AP[1], s)
    # the pin: a TopMetal1 lead 2 um wide from the bar's left end straight out to the cell's
    # upper edge (the N half's to its lower edge), over the gate tracks; drawn first out to
    # the left edge, 44 um of lead added about 2 fF to ap (design failures, 74)
    x_pin = X_RA + 1.0
    box("TM1", x_pin - 1.0, Y_AP[0], x_pin + 1.0, Y_RING + 0.5, s)
    label("TM1", "ap" if s > 0 else "an", x_pin, s * Y_RING)

    # the arms: RA from mp to ap (its ap side up a Metal3 strip to the ap bar), RB from mp to bp
    for xa, upto in ((X_RA, "ap"), (X_RB, "bp")):
        place(RARM, xa, s * Y_ARM, mirror=s < 0)
        # lower head to the mp bar
        box("M1", xa + 0.02, Y_MP[1] - 0.8, xa + 3.98, Y_ARM - 0.13, s)
        via("M1", "M4", xa + 2.0, s * (Y_MP[1] - 0.5), 8, 1)
        # upper head: RB's by Metal5 up to a row of TopVia1 in the bp bar; RA's by a Metal3
        # riser to the ap bar
        box("M1", xa + 0.02, Y_ARM + 0.63, xa + 3.98, Y_ARM + 1.6, s)
        if upto == "bp":
            via("M1", "M5", xa + 2.0, s * (Y_ARM + 1.3), 8, 1)
        else:
            via("M1", "M3", xa + 2.0, s * (Y_ARM + 1.3), 3, 1)
            box("M3", xa + 1.4, Y_ARM + 1.1, xa + 2.6, Y_AP[0] + 1.0, s)
            via("M3", "TM1", xa + 2.0, s * (Y_AP[0] + 0.6), 2, 2)

    # CB: top plate (TopMetal1) on the bp bar's TopMetal1, bottom plate (Metal5) out to the
    # right, up to TopMetal1 past the top plate: the fp pin at the right edge
    place(CMIM, x_m, s * Y_CB, mirror=s < 0)
    x_out = x_m + CB + 6.0
    box("M5", x_m + CB, 20.0, x_out - 1.0, 24.0, s)
    via("M5", "TM1", x_out - 2.5, s * 22.0, 2, 4)
    box("TM1", x_out - 3.5, 20.0, x_out, 24.0, s)
    label("TM1", "fp" if s > 0 else "fn", x_out - 0.5, s * 22.0)

    # the wiring netlist's figures. R: ap enters at the left end, bp leaves at the right, so
    # each finger's path holds one bar's whole length (ap's from the left to it, bp's from it
    # to the right) and the current is spread evenly; the bars then count a third of their
    # end-to-end R each. L: all the current crosses the row's whole length, in ap's bar or
    # bp's, 3.4 um apart, so L is that of one strip over both (bp's lower edge to ap's upper)
    # and the row's length, its return the N half's. The straps, vias and contacts of each
    # side in parallel.
    length = x_end - X_ROW
    r_ap, _ = rl("TM1", Y_AP[1] - Y_AP[0], length, 2 * Y_AP[0])
    r_bp, _ = rl("TM1", Y_BP[1] - Y_BP[0], length, 2 * Y_BP[0])
    _, l_row = rl("TM1", Y_AP[1] - Y_BP[0], length, Y_AP[1] + Y_BP[0])
    r_vias = (4 * R_VIA / 6 + R_TVIA) / n_src + (R_VIA / 4 + 3 * R_VIA / 6 + R_TVIA) / n_drn
    r_cont = 1.0 / cont_src + 1.0 / cont_drn
    r_straps = 1.0 / strap_g + 1.0 / strap_s
    return x_m, x_out, dict(length=length, r_bars=(r_ap + r_bp) / 3, l_bars=l_row,
                            r_vias=r_vias, r_cont=r_cont, r_straps=r_straps,
                            n_src=n_src, n_drn=n_drn)


# ---- the axis: the shunt stacks, their gate resistors, RM, and the mp and mn bars -----------
def axis():
    x = X_STACK
    last_of = {}
    for _, wf, n, gnet in SHUNT:
        w = "%g" % (float(wf) * n)
        strips, wfin = lv_mos("n", w, n, x, -float(wf) / 2)
        # strip 0 up to mp, strip n down to mn; the inner strips are the stack's inner nets
        for k, sgn in ((0, 1), (n, -1)):
            via("M1", "M2", strips[k], 0.0, 1, 3)
            box("M2", strips[k] - 0.1, 0.0, strips[k] + 0.1, Y_MP[0] + 0.7, sgn)
            via("M2", "M4", strips[k], sgn * (Y_MP[0] + 0.5), 1, 2)
        yg = wfin / 2 + 0.18
        xs = gates(x, n, yg)
        # the gate resistor right of the stack: gate bar out to the right, up to its upper head
        xr = strips[-1] + 1.3
        box("M1", xs[-1], yg + 0.05, xr - 0.35, yg + 0.35)
        box("M1", xr - 0.65, yg + 0.05, xr - 0.35, 3.91)
        box("M1", xr - 0.65, 3.61, xr + 0.48, 3.91)
        place(RHI, xr, -3.5)
        # lower head to its track (Metal4), by Metal2 up beside the body
        via("M1", "M2", xr + 0.25, -3.78)
        yt = AXIS[gnet]
        box("M2", xr + 0.15, -3.78, xr + 0.35, yt)
        via("M2", "M4", xr + 0.25, yt, pads=True)
        last_of[gnet] = xr + 0.25
        x = xr + 1.9
    x_last = x
    for net, yt in AXIS.items():
        if net not in last_of:
            continue        # a net that no stack's gate takes has no track on the axis
        box("M4", X_BUS[net] - 0.3, yt - 0.15, last_of[net] + 0.3, yt + 0.15)
        via("M4", "M5", X_BUS[net], yt)
    # RM: one each for mp and mn, left of the stacks (its m side's Metal1 up into the arms'
    # Metal1 on the m bar), its far head on a substrate tap 1.7 or 2.2 um aside, which a
    # Metal2 strap takes to the gnd ring
    for xr, s, xt in ((X_RA + 0.5, 1, X_RA - 1.2), (X_RA + 2.5, -1, X_RA + 4.7)):
        place(RHI, xr, -3.5)
        box("M1", xr + 0.02, 3.65, xr + 0.48, Y_MP[1] - 0.6, s)
        place(PTAP, xt - 0.39, -s * 3.78 - 0.39)
        box("M1", min(xt, xr + 0.02), -3.91, max(xt, xr + 0.48), -3.65, s)
        # the tap to the gnd ring by Metal2, clear of the arms and the bars' Metal3
        via("M1", "M2", xt, -s * 3.78)
        box("M2", xt - 0.15, -3.78, xt + 0.15, -Y_RING, s)
    # the mp and mn bars, from RA to the last stack
    for s in (1, -1):
        for lay in ("M3", "M4"):
            box(lay, X_RA, Y_MP[0], x_last, Y_MP[1], s)
    return x_last


# ---- the inverters fine_en[k] -> fine_enb[k], on the axis at the left --------------------------
def inverters():
    for k in range(5):
        x = X_INV + 4.0 * k
        lv_mos("n", INV_NW, 1, x, -4.0)
        lv_mos("p", INV_PW, 1, x, 1.0)
        poly(x + 0.34, -2.82, x + 0.47, 0.82)                  # the two gates joined
        poly(x - 0.4, -1.2, x + 0.47, -0.7)                    # the input's contact pad
        cont(x - 0.2, -0.95)
        box("M1", x - 0.35, -1.1, x - 0.05, -0.8)
        via("M1", "M2", x - 0.2, -0.95)
        yt = AXIS["fine_en[%d]" % k]
        box("M2", x - 0.3, -0.95, x - 0.1, yt)
        via("M2", "M4", x - 0.2, yt)
        hpad("M3", x - 0.2, yt)
        box("M4", x - 0.5, yt - 0.15, X_BUS["fine_en[%d]" % k], yt + 0.15)
        # the output: both drains on a Metal1 strip, to its track (Metal3) and the bus
        box("M1", x + 0.58, -3.0, x + 0.74, 1.0)
        via("M1", "M3", x + 0.66, ENB_Y[k], pads=True)
        box("M3", x + 0.36, ENB_Y[k] - 0.15, X_BUS["fine_enb[%d]" % k] + 0.3, ENB_Y[k] + 0.15)
        via("M3", "M5", X_BUS["fine_enb[%d]" % k], ENB_Y[k])
        hpad("M4", X_BUS["fine_enb[%d]" % k], ENB_Y[k])
        # sources: the NMOS' down to gnd, the PMOS' up to vddd
        box("M1", x + 0.07, -5.5, x + 0.23, -4.0)
        box("M1", x + 0.07, 3.0, x + 0.23, 4.5)
    x0, x1 = X_INV - 1.0, X_INV + 4.0 * 4 + 1.8
    # gnd: a Metal1 rail on substrate taps, down to the ring
    box("M1", x0, -5.8, x1, -5.2)
    for xx in (X_INV - 0.5, X_INV + 7.5, X_INV + 15.5):
        place(PTAP, xx - 0.39, -5.5 - 0.39)
    via("M1", "M2", x0 + 0.3, -5.5)
    box("M2", x0 + 0.15, -Y_RING, x0 + 0.45, -5.5)
    # vddd: a Metal1 rail on the n-well's taps, to the bus
    box("M1", x0, 4.2, X_BUS["vddd"] + 0.3, 4.8)
    for xx in (X_INV + 1.5, X_INV + 9.5):
        place(NTAP, xx - 0.39, 4.5 - 0.39)
    via("M1", "M5", X_BUS["vddd"], 4.5, pads=True)
    top.shapes(L_NWELL).insert(pya.DBox(X_INV - 2.0, 0.6, x1 + 0.5, 7.0))


x_m, x_out, fig_p = bridge(1)
bridge(-1)
axis()
inverters()

# ---- the bus: one Metal5 bar a control net; vddd and fine_en[k] are pins at its lower end ----
for net, xb in X_BUS.items():
    box("M5", xb - 0.3, -Y_BUS, xb + 0.3, Y_BUS)
    if not net.startswith("fine_enb"):
        label("M5", net, xb, -Y_BUS + 0.5)

# ---- the gnd ring: Metal2 on substrate taps, 5 um apart -----------------------------------------
x_l, x_r = X_INV - 5.0, x_out - 1.5
for y in (-Y_RING, Y_RING):
    box("M2", x_l - 0.5, y - 0.5, x_r + 0.5, y + 0.5)
for xx in (x_l, x_r):
    box("M2", xx - 0.5, -Y_RING - 0.5, xx + 0.5, Y_RING + 0.5)
nx = int((x_r - x_l) // 5.0)
for i in range(nx + 1):
    xx = round(x_l + i * (x_r - x_l) / nx, 2)
    for y in (-Y_RING, Y_RING):
        place(PTAP, xx - 0.39, y - 0.39)
        via("M1", "M2", xx, y)
ny = int(2 * Y_RING // 5.0)
for i in range(1, ny):
    yy = round(-Y_RING + i * 2 * Y_RING / ny, 2)
    for xx in (x_l, x_r):
        place(PTAP, xx - 0.39, yy - 0.39)
        via("M1", "M2", xx, yy)
label("M2", "gnd", x_l, 0.0)

ly.write(out)
print("wrote %s: %s, %.1f x %.1f um" % (out, cellname, top.dbbox().width(), top.dbbox().height()))

# ---- the wiring netlist -------------------------------------------------------------------------
f = fig_p
r_total = f["r_bars"] + f["r_vias"] + f["r_cont"] + f["r_straps"]
with open(wiring, "w") as fh:
    fh.write("""* ------------------------------------------------------------------------------
* bomvar: the drawn fine stage with its bridge's series R and L (bomvar_fine_wired)
* ------------------------------------------------------------------------------
* GENERATED by layout/bomvar_fine.py (make layout) from the drawn lengths, widths and via
* counts: do not edit. The bridge's path from ap to bp a side, which the extraction (capacitance
* only) leaves out, lumped at the input: its current spreads evenly along the bars, so each bar
* counts a third of its end-to-end R (layout/lines.py; TopMetal1), and the L of the row's
* whole length, which every path crosses; the sources' and drains' vias and straps and the
* fingers' diffusion contacts in parallel (Magic's IHP figures: %.1f ohm a Via1 .. Via4, %.1f
* ohm a TopVia1, %.1f ohm a diffusion contact). The arms' path from ap (about 100 ohm to bp)
* sees the R too, where the drawing has it on the bridge alone: under 1 %% of the arms' own.
.subckt bomvar_fine_wired ap an fp fn fine_en[4] fine_en[3] fine_en[2] fine_en[1] fine_en[0]
+ vddd gnd
xfine ap_w an_w fp fn fine_en[4] fine_en[3] fine_en[2] fine_en[1] fine_en[0] vddd gnd
+ bomvar_fine
* bars over %.1f um: R %.4f ohm, L %.2f pH; vias (%d sources, %d drains) %.4f ohm; straps
* %.4f ohm; diffusion contacts %.4f ohm
rap ap ap_r %.4f
lap ap_r ap_w %.4g
ran an an_r %.4f
lan an_r an_w %.4g
.ends bomvar_fine_wired
""" % (R_VIA, R_TVIA, R_CONT, f["length"], f["r_bars"], f["l_bars"] * 1e12,
       f["n_src"], f["n_drn"], f["r_vias"], f["r_straps"], f["r_cont"],
       r_total, f["l_bars"], r_total, f["l_bars"]))
print("wrote %s: %.3f ohm, %.2f pH a side" % (wiring, r_total, f["l_bars"] * 1e12))
