# ------------------------------------------------------------------------------
# bomvar: the drawn bias cell, a KLayout script
# ------------------------------------------------------------------------------
# bomvar_bias, with the kit's PCells (SG13_dev: npn13G2, rsil, rppd, rhigh, pmosHV, cmim,
# via_stack, ptap1, ntap1). Run by make layout:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bomvar_bias.py \
#     -rd out=build/layout/bomvar_bias.gds
#
# Floor plan (um):
#   y  0       one row of devices, left to right: QH, QREF and QVB (npn13G2 Nx=1, each with its
#              emitter resistor at its right), RPD, RST, RX, ROFF, RBF, then the PMOS mirror
#              MH1 | MH2 in one n-well with its tap
#   y  8 .. 17 one Metal3 track a net along the row: iref, vbias, hd, vb_off, vb_on, vbuf, vdd;
#              every pin reaches its track by a Metal2 strap straight up
#   y -9       gnd: a Metal2 track under the row, on the emitter resistors' lower heads
#   y 24 ..    the MIMs, each beside the tracks of the nets it holds: the reservoirs CON
#              (vb_on) and COFF (vb_off), then CVB (vbias), CBF (vbuf) and CC (iref to vbias)
# Every bypass MIM has its bottom plate (Metal5) on gnd, its top plate (TopMetal1) brought down
# to its track by a via stack; CC's bottom plate is vbias. A Metal5 gnd frame on substrate taps
# surrounds it all. The pins are the tracks' left ends (Metal3) and the frame (gnd, Metal5).
#
# Matching: QREF and QVB are the input units' device (npn13G2 Nx=1) in their orientation,
# side by side, each on its own rsil emitter resistor of the same size, so that the reference
# and the rail follower sit at the units' current density; QH beside them. MH1 and MH2 are
# drawn alike, side by side in one well.
import sys

sys.path.insert(0, "layout")    # the scripts run from the project's root (make layout)
import pya                          # noqa: E402
from kitdraw import Drawing         # noqa: E402

# ---- sizes: the schematic's (xschem/bomvar_bias.sch); change them here -----------------------
NPN_NX = 1
RE_W, RE_L = "2u", "4.5u"       # RREF, RVB: rsil emitter resistors
RH_W, RH_L = "1u", "3.5u"       # RH: rppd, QH's emitter
RHI_W, RHI_L = "0.5u", "7u"     # RPD, RST: rhigh
RX_W, RX_L = "1.1u", "0.5u"     # RX: rppd (0.5 um, the kit's least length)
ROFF_W, ROFF_L = "1u", "5.8u"   # ROFF: rppd
RBF_W, RBF_L = "1u", "0.6u"     # RBF: rppd
MP_W, MP_L, MP_NG = "20u", "1u", 4   # MH1, MH2: sg13_hv_pmos
C_RES = 80.0                    # CON, COFF: two cap_cmim 80 um x 40 um each in parallel (a MIM
C_RES_L = 40.0                  # is at most 5625 um2, MIM.g), one above the other
C_VB = 30.0                     # CVB, CBF
C_CC = 40.0                     # CC

cellname = "bomvar_bias"
out = globals().get("out") or "build/layout/%s.gds" % cellname

draw = Drawing(cellname)
ly, top = draw.ly, draw.top
pcell, place, box, via, label = draw.pcell, draw.place, draw.box, draw.via, draw.label


def um(s):
    return float(s.rstrip("u"))


NPN = pcell("npn13G2", model="npn13G2", Nx=NPN_NX)
RSIL = pcell("rsil", w=RE_W, l=RE_L)
RHD = pcell("rppd", w=RH_W, l=RH_L, b="0")
RHI = pcell("rhigh", w=RHI_W, l=RHI_L, b="0")
RXD = pcell("rppd", w=RX_W, l=RX_L, b="0")
ROD = pcell("rppd", w=ROFF_W, l=ROFF_L, b="0")
RBD = pcell("rppd", w=RBF_W, l=RBF_L, b="0")
PM = pcell("pmosHV", model="sg13_hv_pmos", w=MP_W, l=MP_L, ng=str(MP_NG))
PTAP = pcell("ptap1")
NTAP = pcell("ntap1")

# ---- tracks (Metal3, 0.6 um wide) -------------------------------------------------------------
TRACK = {"iref": 8.0, "vbias": 9.5, "hd": 11.0, "vb_off": 12.5, "vb_on": 14.0, "vbuf": 15.5,
         "vdd": 17.0}
YG = -9.0           # gnd track (Metal2)
XL = -8.0           # left end of the tracks (the pins)
XR = 0.0            # right end, set below


def up(net, x, y):
    """A Metal2 strap from a via at (x, y) straight up to net's track."""
    via("M1", "M2", x, y)
    box("M2", x - 0.15, y, x + 0.15, TRACK[net])
    via("M2", "M3", x, TRACK[net])


def down(x, y):
    """A Metal2 strap from a via at (x, y) down to the gnd track."""
    via("M1", "M2", x, y)
    box("M2", x - 0.15, YG, x + 0.15, y)


def resistor(ci, x, l, w, head, top_net, bottom_net):
    """A resistor PCell with its lower head's centre at (x + w/2, -l/2 - head): the upper head
    goes up to top_net, the lower one to gnd or, beside the body, up to bottom_net."""
    y0 = -l / 2
    place(ci, x, y0)
    xc = x + w / 2
    up(top_net, xc, y0 + l + head)
    if bottom_net == "gnd":
        down(xc, y0 - head)
    else:
        # Metal1 from the lower head out to the right, 0.9 um beyond the body, then up
        box("M1", xc, y0 - head - 0.13, x + w + 1.0, y0 - head + 0.13)
        up(bottom_net, x + w + 0.9, y0 - head)


# ---- the three npn13G2: base and collector to the left, emitter (Metal2) to its resistor ------
# npn13G2 Nx=1 pins (local): collector bar y 1.01 .. 1.25, base bar y -1.26 .. -1.02 (Metal1),
# emitter Metal2 -0.925 .. 0.925 x -0.785 .. 0.77.
NPNS = [("QH", "iref", "hd", RHD, RH_W, RH_L, 0.13 + 0.15),
        ("QREF", "vbias", "iref", RSIL, RE_W, RE_L, 0.2),
        ("QVB", "vbias", "vb_off", RSIL, RE_W, RE_L, 0.2)]
x = 0.0
for name, b, c, rci, rw, rl, head in NPNS:
    place(NPN, x, 0.0)
    # base: Metal1 bar out to the left, up to its track
    box("M1", x - 2.4, -1.26, x, -1.02)
    up(b, x - 2.25, -1.14)
    # collector: Metal1 bar out to the left, up to its track
    box("M1", x - 1.6, 1.01, x, 1.25)
    up(c, x - 1.45, 1.13)
    # emitter: Metal2 out to the right onto the resistor's upper head; its lower head to gnd
    w, l = um(rw), um(rl)
    xr = x + 5.0
    place(rci, xr, -l - 0.6)
    yh = -0.6 + head if rci == RSIL else -0.6 + 0.28
    box("M2", x + 0.9, -0.3, xr + w / 2 + 0.15, 0.3)
    box("M2", xr + w / 2 - 0.15, yh, xr + w / 2 + 0.15, 0.3)
    via("M1", "M2", xr + w / 2, yh)
    down(xr + w / 2, -l - 0.6 - (0.2 if rci == RSIL else 0.28))
    x += 15.0

# ---- the resistors between nets ---------------------------------------------------------------
# rhigh heads: Metal1 0.15 .. 0.41 beyond the body; rppd 0.13 .. 0.43
x0 = x - 4.0
resistor(RHI, x0, um(RHI_L), um(RHI_W), 0.28, "vbias", "gnd")        # RPD: vbias to gnd
resistor(RHI, x0 + 4.0, um(RHI_L), um(RHI_W), 0.28, "iref", "vbias")  # RST: iref to vbias
resistor(RXD, x0 + 8.0, um(RX_L), um(RX_W), 0.28, "vdd", "vb_on")    # RX: vdd to vb_on
resistor(ROD, x0 + 12.0, um(ROFF_L), um(ROFF_W), 0.28, "vb_on", "vb_off")  # ROFF
resistor(RBD, x0 + 16.0, um(RBF_L), um(RBF_W), 0.28, "vbuf", "vbias")     # RBF: vbias to vbuf

# ---- the PMOS mirror: MH1 (diode, hd) and MH2 (vbias), gates on hd, sources and well on vdd ----
# pmosHV ng=4 (local): Metal1 strips 0.16 wide at x 0.07, 1.45, 2.83, 4.21, 5.59, y 0 .. 5;
# poly fingers 1 um at x 0.34, 1.72, 3.1, 4.48, y -0.18 .. 5.18.
XP = x0 + 22.0
YP = -2.5
for i, drain in enumerate(("hd", "vbias")):
    xp = XP + i * 9.0
    place(PM, xp, YP)
    # sources (strips 0, 2, 4) joined by a Metal1 bar under the device, up to vdd at its left
    for k in (0, 2, 4):
        box("M1", xp + 0.07 + 1.38 * k, YP - 0.9, xp + 0.23 + 1.38 * k, YP)
    box("M1", xp + 0.07, YP - 1.2, xp + 5.75, YP - 0.9)
    box("M1", xp - 1.2, YP - 1.2, xp + 0.07, YP - 0.9)
    up("vdd", xp - 1.05, YP - 1.05)
    # drains (strips 1, 3) on a Metal2 bar at mid-height, up to the drain's track
    for k in (1, 3):
        via("M1", "M2", xp + 0.15 + 1.38 * k, YP + 2.5)
    box("M2", xp + 1.38, YP + 2.35, xp + 4.29 + 0.6, YP + 2.65)
    box("M2", xp + 4.29 + 0.3, YP + 2.35, xp + 4.29 + 0.6, TRACK[drain])
    via("M2", "M3", xp + 4.29 + 0.45, TRACK[drain])
    # gates: a poly bar over the fingers' upper ends, contacts, Metal1, up to hd
    ly_poly = ly.layer(5, 0)
    ly_cont = ly.layer(6, 0)
    top.shapes(ly_poly).insert(pya.DBox(xp + 0.34, YP + 5.18, xp + 5.48, YP + 5.58))
    for k in range(MP_NG):
        xc = xp + 0.84 + 1.38 * k
        top.shapes(ly_cont).insert(pya.DBox(xc - 0.08, YP + 5.3, xc + 0.08, YP + 5.46))
    box("M1", xp + 0.6, YP + 5.25, xp + 5.2, YP + 5.51)
    up("hd", xp + 2.9, YP + 5.38)
    if drain == "hd":
        pass    # MH1's drain and gate meet on the hd track
# one n-well over both, with its tap at the right, on vdd
ly_nwell = ly.layer(31, 0)
top.shapes(ly_nwell).insert(pya.DBox(XP - 0.62, YP - 0.62, XP + 9.0 + 6.44 + 3.0, YP + 5.62))
place(NTAP, XP + 9.0 + 6.44 + 0.9, YP + 2.0)
up("vdd", XP + 9.0 + 6.44 + 1.29, YP + 2.39)

XR = XP + 9.0 + 6.44 + 4.0

# ---- the MIMs ----------------------------------------------------------------------------------
YM = 24.0
MIMS = [("CON", C_RES, "vb_on", "gnd"), ("COFF", C_RES, "vb_off", "gnd"),
        ("CVB", C_VB, "vbias", "gnd"), ("CBF", C_VB, "vbuf", "gnd"),
        ("CC", C_CC, "iref", "vbias")]
xm = 0.0
for name, size, topnet, botnet in MIMS:
    if size == C_RES:
        ci = pcell("cmim", model="cap_cmim", w="%gu" % size, l="%gu" % C_RES_L)
        place(ci, xm, YM)
        place(ci, xm, YM + C_RES_L + 1.2)
        # the two top plates joined on TopMetal1 across the 1.2 um gap
        box("TM1", xm + 0.51, YM + C_RES_L - 0.51, xm + size - 0.51, YM + C_RES_L + 1.2 + 0.51)
    else:
        ci = pcell("cmim", model="cap_cmim", w="%gu" % size, l="%gu" % size)
        place(ci, xm, YM)
    # top plate: TopMetal1 down from the plate's lower edge to a via stack on its track (CC's
    # at the plate's right edge, clear of its bottom plate's strap at the left edge, whatever
    # its size)
    xt = xm + size / 2 if botnet == "gnd" else xm + size - 1.37
    box("TM1", xt - 0.9, TRACK[topnet], xt + 0.9, YM + 1.0)
    via("M3", "TM1", xt, TRACK[topnet], 2)
    if botnet == "vbias":
        # CC's bottom plate: Metal5 down from its left edge to a via stack on the vbias track
        box("M5", xm - 0.6, TRACK["vbias"], xm + 1.4, YM + 0.5)
        via("M3", "M5", xm + 0.4, TRACK["vbias"], 2)
    xm += size + 6.0
XM_END = xm - 6.0
XR = max(XR, XM_END)

# ---- the tracks and the pins ------------------------------------------------------------------
for net, y in TRACK.items():
    box("M3", XL, y - 0.3, XR, y + 0.3)
    label("M3", net, XL + 0.4, y)
box("M2", XL + 2.0, YG - 0.3, XR, YG + 0.3)


# gnd: Metal5 strap along the bypass MIMs' lower edges, joining their bottom plates to the frame
XRT = max(XR, XM_END) + 4.0
YT = YM + 2 * C_RES_L + 1.2 + 4.0
YB = YG - 4.0
box("M5", XL - 4.0, YM - 2.0, xm - 6.0 - C_CC - 6.0 + 0.6, YM - 0.6)
# the frame
box("M5", XL - 5.0, YT - 1.0, XRT + 1.0, YT + 1.0)
box("M5", XL - 5.0, YB - 1.0, XRT + 1.0, YB + 1.0)
box("M5", XL - 5.0, YB - 1.0, XL - 3.0, YT + 1.0)
box("M5", XRT - 1.0, YB - 1.0, XRT + 1.0, YT + 1.0)
label("M5", "gnd", XL - 4.0, YM + 10.0)
# the gnd track to the frame at its left end
box("M2", XL - 4.0, YG - 0.3, XL + 2.0, YG + 0.3)
via("M2", "M5", XL - 4.0, YG, 2)
for y in (YT, YB):
    nt = int((XRT - XL) // 12)
    for i in range(nt + 1):
        xx = round(XL - 4.0 + i * (XRT - XL + 4.0) / nt, 1)
        place(PTAP, xx - 0.39, y - 0.39)
        via("M1", "M5", xx, y, 2)
for xx in (XL - 4.0, XRT):
    nt = int((YT - YB) // 12)
    for i in range(1, nt):
        yy = round(YB + i * (YT - YB) / nt, 1)
        place(PTAP, xx - 0.39, yy - 0.39)
        via("M1", "M5", xx, yy, 2)

ly.write(out)
print("wrote %s: %s, %.1f x %.1f um" % (out, cellname, top.dbbox().width(), top.dbbox().height()))
