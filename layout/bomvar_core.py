# ------------------------------------------------------------------------------
# bomvar: the drawn core (input stage and steering array), a KLayout script
# ------------------------------------------------------------------------------
# bomvar_core, with the kit's PCells (SG13_dev: npn13G2, rppd, cap_cmim,
# via_stack, ptap1). Run by make layout:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bomvar_core.py \
#     -rd out=build/layout/bomvar_core.gds [-rd cell=bomvar_slice] [-rd wiring=build/layout/bomvar_wiring.spice]
#     [-rd png=doc/layout.png] [-rd ladder=DIR -rd slices=NETLIST -rd cfrom=NETLIST] [-rd neut=UM]
#
# Floor plan (um; P half drawn at y > 0, N half its mirror image about y = 0):
#   y  0        base bus: one Metal3 track per base net, shared by P and N
#   y 10.4      signal | dump cascodes side by side, bases toward the bus
#   y 11.9      dump collector line vdd (Metal3), over the cascodes' collector pins
#   y 17.9      compensation junctions (collector line to db), under the collector line cp
#               (TopMetal1)
#   y 23.2      ballast rppd, under the shared line xp (Metal3, on its top contact)
#   y 28.7      input unit, collector toward xp, under the emitter line ep (TopMetal1, y 28.0)
#               and beside the input line inp (Metal3, y 30.3, over the base pins)
# 28 columns a side in the common-centroid order below, a dummy column at each end, a Metal5
# gnd frame on substrate taps around it all, and the ten base-net MIMs in a row under the N half.
# Every line lies over (or at) the pins it takes, so that each tap is a via stack or a short strap:
# a strap's or a line's edges cost about 35 aF/um to the substrate in the extraction, and a
# line's length is the row's, so what is left is the row's 336 to 376 um of line and each
# device's own pins. Metal1/Metal2 are local, Metal3 runs along the rows (cp, cn, ep and en:
# TopMetal1), Metal4 crosses them; Metal5 plates at the ends of cp and cn neutralise the up
# nodes' leak (below).
import sys

import pya

sys.path.insert(0, "layout")    # the scripts run from the project's root (make layout)
from kitdraw import VIA_NAME, Drawing  # noqa: E402
from lines import rl                 # noqa: E402

# ---- sizes: the schematic's (xschem/bomvar_slice.sch, bomvar_core.sch); change them here --------
NPN_NX = 1          # input unit, signal and dump cascodes: npn13G2 Nx=1
COMP_NX = 1         # compensation junction: npn13G2 Nx=1, collector and base both on db
R_W = "1.15u"       # ballast rppd width and length: 173 ohm, as 1 um x 0.4 um was; 0.5 um is the
R_L = "0.5u"        # kit's least length (Rppd.e, SalBlock length), so 0.4 um can't be drawn
R_B = "0"           # rppd bends: 'bar 0'
RL, RW = float(R_L.rstrip("u")), float(R_W.rstrip("u"))
MIM_W = "18u"       # base-net bypass cap_cmim, 18 um square
SEGMENTS = {"0": 8, "1": 6, "2": 4, "3": 3, "4": 2, "F": 5}   # units per segment
# Common-centroid order of the 28 columns: each segment mirrored about the centre; the odd
# segments 3 and F put one unit each on the two centre columns (centroids 0.17 and 0.1 column off).
# The collector line is not short at 24 GHz: a unit's current reaches the port with a gain and
# phase that depend on its place along the line. A column scan of the per-column ladder below
# (one column at a time on its signal path, S21 at 24 GHz, slow_hot and fast_cold) gave each
# column's share: 1.105 of the mean at the row ends, 0.849 at the centre, and a phase 3.2 deg
# apart, a smooth curve that is not quadratic in the distance. The order puts each segment where
# its columns' mean share is the row's, so every code's gain goes as its count of units: the
# ladder then moves each step by 0.011 dB at most, the range by 0.015 dB and the phase spread by
# 0.12 deg, against the lumped R and L that the benches use (design failures, 40).
# Outermost column first.
LEFT = ["0", "F", "1", "3", "0", "2", "1", "4", "F", "2", "0", "0", "1"]
ORDER = LEFT + ["3", "F"] + LEFT[::-1]
assert all(ORDER.count(k) == n for k, n in SEGMENTS.items()) and len(ORDER) == 28
# Base nets of each segment (signal base, dump base); F is the fixed share on vb_on / vb_off.
BASES = {s: ("sb[%s]" % s, "db[%s]" % s) for s in "01234"}
BASES["F"] = ("vb_on", "vb_off")
# Bus tracks, bottom to top (P and N cascodes tap the same track), and the nets with a MIM.
TRACKS = ["sb[4]", "sb[3]", "sb[2]", "sb[1]", "sb[0]", "vb_on",
          "vb_off", "db[0]", "db[1]", "db[2]", "db[3]", "db[4]"]
MIMS = ["sb[0]", "sb[1]", "sb[2]", "sb[3]", "sb[4]", "db[0]", "db[1]", "db[2]", "db[3]", "db[4]"]

# ---- placement (um) ------------------------------------------------------------------------------
CP = 11.6           # column pitch: two Nx=1 devices whose 0.5 um Activ rings are shared (5.8 each)
DXS, DXD = -2.9, 2.9  # signal and dump cascode centres from the column centre (ring shared at 0)
XSC = DXS - 0.8     # the signal collector's strap up to cp, at its pin's outer end: 3.7 um from
                    # the up strap at the column centre, whose side faces it (up's leak into cp)
TP, TW = 1.2, 0.6   # bus track pitch and width (Metal3 0.21 space rule, with room for 1x1 vias)
Y_C = 10.4          # cascode centre: its pSD clears the 12-track bus (+-6.9) by 0.2
Y_VDD, W_VDD = 11.9, 1.6  # dump collectors' supply, on Metal3 just above the cascodes: one via
                          # stack a dump collector, 4.2 um from cp's edge so it loads the line
                          # little; no wider, since over the up straps it loads the up nodes
                          # (design failures, 32)
Y_K = 17.9          # compensation row: its pSD 0.4 above the cascodes'
Y_CP, W_CP = Y_K, 2.0     # collector line, on TopMetal1 over the compensation row: one via stack
                          # a compensation emitter, 6.4 um signal-collector straps. TopMetal1
                          # (0.018 ohm/sq, far from the substrate): its R stands in series with
                          # the core's own output C, inside the load's tank (design failures, 26)
DXK = 3.5 - (COMP_NX - 1) * 1.85   # the compensation device's origin from the column centre:
                    # its emitter stack stays 3.5 from the up strap at the column centre
Y_R = Y_K + 5.3     # ballast: its poly 0.8 above the compensation device's Activ ring
Y_XP, W_XP = Y_R + RL + 0.28, 0.5  # shared line, on Metal3 over the ballast's top contact: it
                          # carries no current along it (each column's runs from its input unit to
                          # its ballast), so it is narrow
Y_I = Y_R + 5.5     # input unit (mirrored: collector down), its pSD 0.6 above the ballast's head,
                    # so the xp strap from ballast to collector is 3.6 um; ep's edge, below, is
                    # then 8.3 um from cp's, with room for the gnd shield midway (Y_SH)
# The input unit's lines lie on the unit itself, so that its straps are a via stack each (a strap's
# edges cost about 35 aF/um to the substrate; design failures, 30):
Y_EP, W_EP = Y_I - 0.7, 1.64  # emitter line, on TopMetal1 (its least width) over the input
                          # units, 0.7 toward the collector side so that its edge keeps 1.0 from
                          # inp: all 28 emitters' current, 3.5 ohm end to end; the emitter's
                          # Metal2 pin rises to it through one via stack, Y_IE
Y_IE = Y_I - 0.3          # inside the emitter pin (Y_I +- 0.78), under the line
XIB = 0.7                 # the base's tap, left of the unit's centre, clear of that stack
Y_INP, W_INP = Y_I + 1.6, 1.0  # input line (base current only), on Metal3 over the base pin
                          # (at Y_I + 1.14), its edge 0.6 beside ep's
Y_TOP = Y_INP + 3.0       # gnd frame (Metal5, 2 um): 2.5 um beyond the inp line's edge
# A gnd shield between the collector line and the emitter line, on their TopMetal1, midway in the
# 8.3 um between their edges: each line then couples to gnd at 3.3 um and not to the other, so
# that no extraction's halo decides their coupling (with an 8 um halo Magic saw none; with 16 um,
# 6.05 fF of cp to ep). Its least width, 1.64: wider, it only comes nearer both lines. It ends
# 2 um inside the rows' ends, clear of cp's wider stubs, and joins the frame's sides on Metal5.
Y_SH, W_SH = (Y_CP + W_CP / 2 + Y_EP - W_EP / 2) / 2, 1.64
MIM_PITCH = 21.0    # MIM 18 um plus its Metal5 margin (0.6 a side) and a 1.8 um gap
Y_LAND = -Y_TOP     # MIM leads land (Metal4 to TopMetal1) between the inn line and the MIMs,
                    # 4.5 um beyond en's edge
Y_MIM = Y_LAND - 20.9  # MIM origin: its Metal5 top 2 um below the landing pads
STRAP = 0.3         # Metal2 strap width (0.2 least)
NEUT, NEUT_W = float(globals().get("neut") or 20.0), 5.6  # neutralising plates under cp and
                          # cn: their reach past the lines' ends, where cp and cn run on as stubs
                          # 0.4 um wider over them. Each 4 um more moves unit_dc by about +0.04 fF
                          # at tt (0.03 at slow_hot, 0.04 at fast_cold) and costs about 0.25 dB of
                          # S21 and 0.04 dB of NF at slow_hot (the plates' and stubs' C on cp and
                          # xn); 20 um holds the phase spread under 3 deg at every corner, the
                          # spirals' tolerance too (design failures, 52). -rd neut=UM tries another
JUMP = 1.8          # the up strap's Metal1 jumper reaches this far each side of cp's centre
M4W = 0.4           # Metal4 strap width

cellname = globals().get("cell") or "bomvar_core"
out = globals().get("out") or "build/layout/%s.gds" % cellname
wiring = globals().get("wiring") or ""
if cellname == "bomvar_slice":
    # One slice, both sides, for a first LVS against xschem/bomvar_slice.sch: one column of
    # segment S between two dummies, two bus tracks, no MIM; xp and xn are its ports.
    ORDER = ["S"]
    BASES = {"S": ("sb", "db")}
    TRACKS = ["sb", "db"]
    MIMS = []

draw = Drawing(cellname)
ly, top = draw.ly, draw.top
pcell, place, box, vstrap, via, label = (draw.pcell, draw.place, draw.box, draw.vstrap, draw.via,
                                          draw.label)


NPN = pcell("npn13G2", model="npn13G2", Nx=NPN_NX)
COMP = pcell("npn13G2", model="npn13G2", Nx=COMP_NX)
RES = pcell("rppd", w=R_W, l=R_L, b=R_B)
PTAP = pcell("ptap1")
# Pin centres of the kit's npn13G2 (local, unmirrored): collector Metal1 above, base Metal1
# below, emitter Metal2 in the middle; the compensation device's pins (Nx=2) sit 0.1 higher.
YC_PIN, YB_PIN = 1.13, -1.14
YC2_PIN = 1.13 if COMP_NX == 1 else 1.24
KE = (COMP_NX - 1) * 0.925      # the compensation emitter's centre, from its origin
KT = (COMP_NX - 1) * 1.85 + 0.85  # its db tie's left edge (on the pins' right ends)
XDB = DXK + KT + 1.2    # the db tie's via stack and Metal4 strap, from the column centre: 2 um
                        # from the compensation emitter's stack (1.35 apart, cp and db shared more)

ncol = len(ORDER) + 2                       # a dummy column at each end
XC = [j * CP for j in range(ncol)]
X0, X1 = XC[0] - CP / 2, XC[-1] + CP / 2      # the rows' lines span every column, dummies too
XMID = (XC[0] + XC[-1]) / 2
XF0, XF1 = X0 - 3.2 - NEUT, X1 + 3.2 + NEUT  # gnd frame centre lines, left and right
ytrack = {n: (i - (len(TRACKS) - 1) / 2) * TP for i, n in enumerate(TRACKS)}
lines = []                                  # (net, y, width, x1, x2) for the wiring netlist


def line(net, y, w, lay="M3", x1=None, x2=None):
    x1, x2 = X0 if x1 is None else x1, X1 if x2 is None else x2
    box(lay, x1, y - w / 2, x2, y + w / 2)
    lines.append((net, y, w, x1, x2, lay))


# ---- the bus ---------------------------------------------------------------------------------
for n, y in ytrack.items():
    box("M3", X0, y - TW / 2, X1, y + TW / 2)
    label("M3", n, XMID + CP / 2, y)

# ---- the two halves ----------------------------------------------------------------------------
HALF = {1: dict(cp="cp", inp="inp", ep="ep", xp="xp"), -1: dict(cp="cn", inp="inn", ep="en", xp="xn")}
for s, net in HALF.items():
    m = s < 0                                   # the N half is the P half mirrored about y = 0
    line(net["cp"], s * Y_CP, W_CP, "TM1")
    for xa, xb in ((X0 - NEUT, X0), (X1, X1 + NEUT)) if NEUT > 0 else ():   # stubs over the plates
        box("TM1", xa, s * Y_CP - NEUT_W / 2 - 0.2, xb, s * Y_CP + NEUT_W / 2 + 0.2)
    line("vdd", s * Y_VDD, W_VDD)
    # Lines run only as far as their last taps (a line's length is its capacitance): ep and inp
    # to the outermost units, xp and xn to the neutralising risers in the dummy columns; cp and
    # vdd span the dummies, for the plates and the vdd joins.
    line(net["xp"], s * Y_XP, W_XP, "M3", XC[0] - 0.5, XC[-1] + 0.5)
    line(net["inp"], s * Y_INP, W_INP, "M3", XC[1] - 1.2, XC[-2] + 1.2)
    line(net["ep"], s * Y_EP, W_EP, "TM1", XC[1] - 1.2, XC[-2] + 1.2)
    label("TM1", net["cp"], XMID, s * Y_CP)
    for n, y in (("vdd", Y_VDD), (net["inp"], Y_INP)):
        label("M3", n, XMID, s * y)
    label("TM1", net["ep"], XMID, s * Y_EP)
    if cellname == "bomvar_slice":
        label("M3", net["xp"], XMID, s * Y_XP)
    for j, x in enumerate(XC):
        dummy = j == 0 or j == ncol - 1
        place(NPN, x + DXS, s * Y_C, m)             # signal cascode
        place(NPN, x + DXD, s * Y_C, m)             # dump cascode, its twin
        place(COMP, x + DXK, s * Y_K, m)            # compensation junction
        place(RES, x - RW / 2, s * Y_R, m)          # ballast, centred
        place(NPN, x, s * Y_I, not m)               # input unit, collector toward xp
        if dummy:
            # Every pin on gnd: Metal2 over each device's pins, a bar out to the frame's taps.
            out_x = XF0 if j == 0 else XF1
            for dx in (DXS, DXD):
                via("M1", "M2", x + dx, s * (Y_C + YB_PIN))
                via("M1", "M2", x + dx, s * (Y_C + YC_PIN))
                vstrap("M2", x + dx, s * (Y_C + YB_PIN - 0.1), s * (Y_C + YC_PIN + 0.1), 0.7)
            xk = x + DXK + KE                       # the compensation device's emitter centre
            via("M1", "M2", xk, s * (Y_K + YB_PIN))
            via("M1", "M2", xk, s * (Y_K + YC2_PIN))
            vstrap("M2", xk, s * (Y_K + YB_PIN - 0.1), s * (Y_K + YC2_PIN + 0.1), 0.7)
            box("M1", x - RW / 2 + 0.02, s * (Y_R - 0.43), x + RW / 2 - 0.02, s * (Y_R + RL + 0.43))
            via("M1", "M2", x, s * (Y_R + RL / 2))
            via("M1", "M2", x, s * (Y_I - YC_PIN))
            via("M1", "M2", x, s * (Y_I - YB_PIN))
            vstrap("M2", x, s * (Y_I - YC_PIN - 0.1), s * (Y_I - YB_PIN + 0.1), 0.7)
            for y, xin in ((Y_C, x + DXD if j == 0 else x + DXS), (Y_K, xk), (Y_R + RL / 2, x),
                           (Y_I, x)):
                box("M2", xin, s * y - 0.2, out_x, s * y + 0.2)
                place(PTAP, out_x - 0.39, s * y - 0.39)
                via("M1", "M5", out_x, s * y, 2)
            continue
        sb, db = BASES[ORDER[j - 1]]
        # cascode emitters joined (node up), and up to the ballast up the column's centre
        box("M2", x + DXS, s * Y_C - 0.3, x + DXD, s * Y_C + 0.3)
        # It passes under cp on Metal1, below a Metal2 patch tied to the dump collector's vdd
        # strap, so that cp sees vdd there and not up.
        vstrap("M2", x, s * Y_C, s * (Y_CP - JUMP), STRAP)
        vstrap("M2", x, s * (Y_CP + JUMP), s * (Y_R - 0.28), STRAP)
        for y in (Y_CP - JUMP, Y_CP + JUMP):
            via("M1", "M2", x, s * y)
        vstrap("M1", x, s * (Y_CP - JUMP), s * (Y_CP + JUMP), STRAP)
        via("M1", "M2", x, s * (Y_R - 0.28))
        # bases down to the bus (the strap runs on to the N half's base: same net)
        for dx in (DXS, DXD):
            via("M1", "M2", x + dx, s * (Y_C + YB_PIN))
            vstrap("M2", x + dx, 0, s * (Y_C + YB_PIN), STRAP)
        # collectors: signal to cp, dump to vdd
        via("M1", "M2", x + XSC, s * (Y_C + YC_PIN))
        vstrap("M2", x + XSC, s * (Y_C + YC_PIN), s * Y_CP, STRAP)
        via("M2", "TM1", x + XSC, s * Y_CP)         # one via a level, as the compensation's
        for lay in ("M3", "M4"):                # 1x1 pads are under the least area
            box(lay, x + XSC - 0.2, s * Y_CP - 0.2, x + XSC + 0.2, s * Y_CP + 0.2)
        via("M1", "M3", x + DXD, s * (Y_C + YC_PIN))
        box("M2", x + DXD - 0.3, s * (Y_C + YC_PIN) - 0.145, x + DXD + 0.3, s * (Y_C + YC_PIN) + 0.145)
        # compensation: emitter to the collector line, base and collector tied to db
        # (3.9 um from the up strap: a unit's up node carries its signal when dumped too, so
        # any up-to-cp capacitance leaks the dumped current into cp, and moves the phase)
        via("M2", "TM1", x + DXK + KE, s * Y_CP)     # one via a level: small pads beside db's
        for lay in ("M3", "M4"):                # 1x1 pads are under the least area
            box(lay, x + DXK + KE - 0.2, s * Y_CP - 0.2, x + DXK + KE + 0.2, s * Y_CP + 0.2)
        box("M1", x + DXK + KT, s * (Y_K + YB_PIN - 0.12), x + XDB + 0.45, s * (Y_K + YC2_PIN + 0.22))
        via("M1", "M4", x + XDB, s * Y_K)
        for lay in ("M2", "M3"):                # a 1x1 via's pads are under the 0.144 um2 least area
            box(lay, x + XDB - 0.18, s * Y_K - 0.22, x + XDB + 0.18, s * Y_K + 0.22)
        vstrap("M4", x + XDB, 0, s * Y_K, M4W)
        # ballast top to xp, input collector to xp, base to inp, emitter to ep
        via("M1", "M2", x, s * (Y_R + RL + 0.28))
        vstrap("M2", x, s * (Y_R + RL + 0.28), s * (Y_I - YC_PIN), STRAP)
        via("M2", "M3", x, s * Y_XP)
        via("M1", "M2", x, s * (Y_I - YC_PIN))
        via("M1", "M3", x - XIB, s * (Y_I - YB_PIN))
        box("M2", x - XIB - 0.145, s * (Y_I - YB_PIN - 0.145), x - XIB + 0.145, s * (Y_I - YB_PIN + 0.45))
        via("M2", "TM1", x, s * Y_IE)
        for lay in ("M3", "M4"):                # 1x1 pads are under the least area
            box(lay, x - 0.2, s * Y_IE - 0.2, x + 0.2, s * Y_IE + 0.2)

# bus taps, once for both halves
for j, x in enumerate(XC[1:-1], start=1):
    sb, db = BASES[ORDER[j - 1]]
    via("M2", "M3", x + DXS, ytrack[sb])
    via("M2", "M3", x + DXD, ytrack[db])
    via("M3", "M4", x + XDB, ytrack[db])

# Neutralisation of the up-node leak: each unit's up node sits 0.34 fF from cp in the drawing
# (0.14 fF of it in the cascode's own pins, its collector pin beside its emitter), and carries
# the unit's signal whether the unit is on or dumped, so the 28 units put a constant current
# into cp that dumping does not steer away. xn carries the opposite signal, (1 + gm R_u), about
# 2.1 times an up node's: a Metal5 plate of xn under cp (and of xp under cn) at each end, over
# the dummy column, where cp has no vias, and under a stub of cp NEUT um long that carries no
# current, takes the same charge out. It rises on Metal4 at the dummy columns.
if cellname == "bomvar_core" and NEUT > 0:
    for s, y_from in ((1, -Y_XP), (-1, Y_XP)):
        for x_end, d in ((XC[0], 1), (XC[-1], -1)):
            # both risers inside the dummy column, 4 um apart, so xp and xn share little
            # (design failures, 30), and 5 um from the vdd joins
            xr = x_end + d * (0.5 if s > 0 else 4.5)
            vstrap("M4", xr, y_from, s * Y_CP, M4W)
            via("M3", "M4", xr, y_from)
            via("M4", "M5", xr, s * Y_CP)
            box("M5", x_end - d * CP / 2, s * Y_CP - W_CP / 2 + 0.2, x_end + d * 7.0,
                s * Y_CP + W_CP / 2 - 0.2)
            box("M5", x_end - d * (CP / 2 + NEUT), s * Y_CP - NEUT_W / 2, x_end - d * CP / 2,
                s * Y_CP + NEUT_W / 2)

# the shields between cp and ep, cn and en (TopMetal1), down to Metal5 at their ends and out to
# the gnd frame's sides
if cellname == "bomvar_core":
    for s in (1, -1):
        box("TM1", X0 + 2.0, s * Y_SH - W_SH / 2, X1 - 2.0, s * Y_SH + W_SH / 2)
        for x_in, x_out in ((X0 + 3.0, XF0), (X1 - 3.0, XF1)):
            via("M5", "TM1", x_in, s * Y_SH)
            box("M5", x_out, s * Y_SH - W_SH / 2, x_in, s * Y_SH + W_SH / 2)

# vdd: the P and N lines joined across the bus on Metal4 at both ends (dummy columns)
for x in (XC[0] - 4.5, XC[-1] + 4.5):
    vstrap("M4", x, -Y_VDD, Y_VDD, 1.0)
    for s in (1, -1):
        via("M3", "M4", x, s * Y_VDD, 2)

# ---- MIMs: a row under the N half, each fed from its track by a Metal4 strap -------------------
busy = [x + d for x in XC[1:-1] for d in (XDB, XSC, DXK + KE, 0.0)]  # db straps, cp and en vias
MIM = pcell("cmim", model="cap_cmim", w=MIM_W, l=MIM_W) if MIMS else None
mw = float(MIM_W.rstrip("u"))
xm0 = XMID - MIM_PITCH * len(MIMS) / 2
for k, n in enumerate(MIMS):
    xm = xm0 + k * MIM_PITCH + (MIM_PITCH - mw) / 2
    place(MIM, xm, Y_MIM)
    xs = xm + mw / 2
    while any(abs(xs - b) < 1.2 for b in busy):     # keep 1.2 um from any db strap
        xs += 0.5
    via("M3", "M4", xs, ytrack[n])
    vstrap("M4", xs, ytrack[n], Y_LAND, M4W)
    via("M4", "TM1", xs, Y_LAND, 2)
    vstrap("TM1", xs, Y_LAND, Y_MIM + mw - 1.0, 2.0)    # riser into the top plate

# ---- gnd frame: Metal5 on substrate taps; the MIMs' bottom plates join its lower side -----------
y_bot = Y_MIM - 2.0 if MIMS else -Y_TOP - 2.0
box("M5", XF0 - 1.0, Y_TOP, XF1 + 1.0, Y_TOP + 2.0)
box("M5", XF0 - 1.0, y_bot, XF1 + 1.0, y_bot + 2.0)
box("M5", XF0 - 1.0, y_bot, XF0 + 1.0, Y_TOP + 2.0)
box("M5", XF1 - 1.0, y_bot, XF1 + 1.0, Y_TOP + 2.0)
if MIMS:
    box("M5", xm0, y_bot + 1.0, xm0 + MIM_PITCH * len(MIMS), Y_MIM + 0.5)
label("M5", "gnd", XMID, Y_TOP + 1.0)
nt = int((XF1 - XF0) // 20)
for i in range(nt + 1):                         # a tap every 20 um along the top and bottom
    x = round(XF0 + i * (XF1 - XF0) / nt, 1)     # on the 5 nm grid
    for y in (Y_TOP + 1.0, y_bot + 1.0):
        place(PTAP, x - 0.39, y - 0.39)
        via("M1", "M5", x, y, 2)

ly.write(out)
print("wrote %s: %s, %.1f x %.1f um" % (out, cellname, top.dbbox().width(), top.dbbox().height()))

# ---- wiring R and L: C-only extraction gives the lines no R and no L ------------------------------
# Each line is a strip (inp Metal3; cp, cn, ep and en TopMetal1) as drawn above, fed at its centre,
# where its port label is; its R and L (the strip's partial self-inductance less its mutual with
# the other side's line, P and N carrying opposite currents) from layout/lines.py. With 28 equal
# taps spread along it and the feed at the centre, a line acts on its port as R / 12 and L / 12
# (each half carries a current that grows linearly to the centre: a third of its impedance, and
# the two halves in parallel): the lumped form, one R and L per port.
PORTED = {"cp": "cn", "ep": "en", "inp": "inn"}   # xp/xn have no port: see the ladder below


byname = {n: (y, w, x1, x2, lay) for n, y, w, x1, x2, lay in lines}
PORTS = ("inp inn ep en cp cn vdd sb[4] sb[3] sb[2] sb[1] sb[0] db[4] db[3] db[2] db[1] db[0] "
         "vb_on vb_off gnd")
if wiring and cellname == "bomvar_core":
    inner = {}
    rows = []
    for p, n in PORTED.items():
        for net in (p, n):
            y, w, x1, x2, lay = byname[net]
            r, lh = rl(lay, w, x2 - x1, abs(2 * y))
            inner[net] = net + "_w"
            rows.append("r%s %s %s_r %.4g\nl%s %s_r %s_w %.4g" % (net, net, net, r / 12, net, net, net, lh / 12))
            rows[-1] = "* %s: %s, %.0f um x %.1f um, %.1f um from its pair: R %.2f ohm, L %.1f pH end to end\n" % (
                net, VIA_NAME[lay], x2 - x1, w, abs(2 * y), r, lh * 1e12) + rows[-1]
    inside = " ".join(inner.get(n, n) for n in PORTS.split())
    with open(wiring, "w") as f:
        f.write("""* ------------------------------------------------------------------------------
* bomvar: the drawn core with its lines' series R and L at its ports (bomvar_core_wired)
* ------------------------------------------------------------------------------
* GENERATED by layout/bomvar_core.py (make layout) from the drawn lengths and widths: do not edit.
* This lumped form (one R and L per port, a twelfth of each line's own) is the form for the
* benches: the extraction is flat, with each line one net, so it can't take a ladder; the
* per-column ladder (-rd ladder=DIR) is a check run outside CI. xp and xn have no port
* and carry only each column's own current between its input unit and its ballast, so they
* get no lumped R and L.
.subckt bomvar_core_wired %s
xcore %s bomvar_core
%s
.ends bomvar_core_wired
""" % (PORTS, inside, "\n".join(rows)))
    print("wrote", wiring)

# ---- the per-column ladder, for a check run outside CI (-rd ladder=DIR) ------------------------
# Two cores from the schematic's slices (-rd slices=NETLIST holding .subckt bomvar_slice), each
# line's capacitance from an extraction (-rd cfrom=NETLIST, every C on the line taken to gnd):
# lumped.spice has every column on one node per line behind the lumped R and L above; ladder.spice
# puts each column on its own node of an R-L ladder of one column pitch a section, fed at the
# centre, with the line's C shared equally by the 30 columns. Their difference is the effect of
# a segment's place along the line.
ladder = globals().get("ladder") or ""
if ladder and cellname == "bomvar_core":
    import os
    os.makedirs(ladder, exist_ok=True)
    text = open(globals()["slices"]).read()
    a = text.index(".subckt bomvar_slice")
    slice_text = text[a:text.index(".ends", a) + 5]
    ctot = {}
    for ln in open(globals()["cfrom"]):
        f = ln.split()
        if ln.startswith("C") and len(f) >= 4:
            for n in f[1:3]:
                ctot[n] = ctot.get(n, 0.0) + float(f[3])
    nets = ["inp", "inn", "ep", "en", "xp", "xn", "cp", "cn"]
    pair = {"inp": "inn", "inn": "inp", "ep": "en", "en": "ep", "xp": "xn", "xn": "xp",
            "cp": "cn", "cn": "cp"}
    head = ".subckt bomvar_core " + PORTS + "\n"
    # ladder_cp and the like: that pair of lines alone as a ladder, to find which one matters
    for form in ("lumped", "ladder", "ladder_cp", "ladder_ep", "ladder_inp", "ladder_xp"):
        body = []
        lad = [n for n in nets if form == "ladder" or form in ("ladder_" + n, "ladder_" + pair[n])]
        for j, x in enumerate(XC[1:-1], start=1):
            sb, db = BASES[ORDER[j - 1]]
            pins = [("%s_c%d" % (n, j) if n in lad else n + "_w") for n in nets]
            body.append("xs%d %s vdd %s %s gnd bomvar_slice" % (j, " ".join(pins), sb, db))
        for n in nets:
            y, w, x1, x2, lay = byname[n]
            r, lh = rl(lay, w, x2 - x1, abs(y - byname[pair[n]][0]))
            c = ctot.get(n, 0.0)
            port = n if n in PORTED or n in PORTED.values() else None
            if n not in lad:
                if port:
                    body.append("r%s %s %s_r %.4g\nl%s %s_r %s_w %.4g" % (n, n, n, r / 12, n, n, n, lh / 12))
                body.append("c%s %s_w gnd %.4g" % (n, n, c))
                continue
            rs, ls = r * CP / (x2 - x1), lh * CP / (x2 - x1)
            mid = (len(XC) - 1) / 2                 # the port lies between the two centre columns
            for j in range(len(XC) - 1):
                a_, b_ = "%s_c%d" % (n, j), "%s_c%d" % (n, j + 1)
                if j + 0.5 == mid and port:
                    body.append("r%s_%da %s %s_m%d %.4g\nl%s_%da %s_m%d %s %.4g" % (n, j, a_, n, j, rs / 2, n, j, n, j, n, ls / 2))
                    body.append("r%s_%db %s %s_n%d %.4g\nl%s_%db %s_n%d %s %.4g" % (n, j, n, n, j, rs / 2, n, j, n, j, b_, ls / 2))
                else:
                    body.append("r%s_%d %s %s_m%d %.4g\nl%s_%d %s_m%d %s %.4g" % (n, j, a_, n, j, rs, n, j, n, j, b_, ls))
            for j in range(len(XC)):
                body.append("c%s_%d %s_c%d gnd %.4g" % (n, j, n, j, c / len(XC)))
        with open(os.path.join(ladder, form + ".spice"), "w") as f:
            f.write("* bomvar_core, %s form of the lines: GENERATED by layout/bomvar_core.py\n" % form)
            f.write(slice_text + "\n" + head + "\n".join(body) + "\n.ends bomvar_core\n")
    print("wrote", ladder)

# ---- a picture of the layout (-rd png=FILE), for the datasheet ------------------------------------
png = globals().get("png") or ""
if png:
    import os
    view = pya.LayoutView()
    view.load_layout(out, True)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, 1400, 520)
    print("wrote", png)
