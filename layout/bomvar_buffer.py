# ------------------------------------------------------------------------------
# bomvar: the drawn output buffer, a KLayout script
# ------------------------------------------------------------------------------
# bomvar_buffer, with the kit's PCells (SG13_dev: npn13G2, rppd, cmim, via_stack, ptap1). Run by
# make layout:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bomvar_buffer.py \
#     -rd out=build/layout/bomvar_buffer.gds [-rd wiring=build/layout/bomvar_buffer_wiring.spice]
#
# Floor plan (um; P half drawn at y > 0, N half its mirror image about y = 0, so the two halves
# match by construction; the signal runs left to right):
#   y  0      vbuf (Metal3), shared by both sinks' bases
#   y  4.0    sink QK (Nx=8), base toward vbuf, emitter to gnd (Metal5), collector to fp
#   y 11.7    follower QF (Nx=2), base from its stopper at the left, emitter fp, collector vdd
#   x -8.1    base stopper RB (rppd) beside the follower's base, cp on TopMetal1 from the left edge
#   x 18      DC block CB (cmim 26 um): top plate fp (TopMetal1 from the follower's emitter),
#             bottom plate op (Metal5), the cell's output, which runs out to the landing pad
#             of the step-up's series spiral (a lumped model, spice/passives.spice); the
#             step-up's shunt C is the fine stage's input capacitance, beyond the spiral
# A Metal5 gnd frame on substrate taps surrounds it all; vdd (Metal3 over each follower's
# collector) joins across on Metal4.
import sys

sys.path.insert(0, "layout")    # the scripts run from the project's root (make layout)
from kitdraw import Drawing         # noqa: E402
from lines import rl                # noqa: E402

# ---- sizes: the schematic's (xschem/bomvar_buffer.sch); change them here ------------------------
FOL_NX = 2          # follower QF: npn13G2 Nx=2 (1.5 mA near the fT peak)
SINK_NX = 8         # sink QK: npn13G2 Nx=8, at the bias cell's unit density
RB_W, RB_L = "7.5u", "0.5u"   # base stopper rppd: 0.5 um is the kit's least length; 7.5 um
                              # keeps the squares of the 6 um x 0.4 um first sized
CB_W = "26u"        # DC block cap_cmim, 26 um square (about 1 pF: -j6.6 ohm at 24 GHz)

# ---- placement (um) ---------------------------------------------------------------------------
XK, YK = 0.0, 4.0   # sink origin: its base bar (local y -1.14) 2.86 um from vbuf, its ring
                    # (local y -3.33) 0.67 um above y = 0, so the P and N rings stay 1.3 apart
XF, YF = 4.0, 11.7  # follower origin: its ring 0.6 above the sink's; its emitter right over
                    # the sink's collector bar, so fp is one straight Metal3 strap
XR = XF - 12.1      # stopper origin: its poly 1.45 um left of the follower's ring
YR = YF - 1.14 - 0.78  # its upper head (local y 0.78) level with the follower's base bar
SINK_RING = XK + 1.85 * (SINK_NX - 1) + 3.35   # the sink's ring's right edge (16.3 at Nx=8)
XM, YM = SINK_RING + 1.7, 1.0   # DC block origin: its Metal5 plate 1.1 um right of the sink's
                                # ring, 0.4 from y 0
XP = XM + float(CB_W.rstrip("u")) + 4.6  # the op landing pad's right end
XL = -14.0                      # the gnd frame's centre lines, left and right
XRT = XP + 3.7
YT = 30.0               # and top (the N half's bottom at -YT): 2.4 um beyond the DC block's plate
TMW = 1.64          # TopMetal1's least width
YC_PIN, YB_PIN = 1.24, -1.14    # npn13G2 collector and base bars' centres (local, unmirrored)
XV = XK + 0.3       # the vdd join across the halves (Metal4): 1.15 um left of the sinks' first
                    # emitter stack

cellname = "bomvar_buffer"
out = globals().get("out") or "build/layout/%s.gds" % cellname
wiring = globals().get("wiring") or ""

draw = Drawing(cellname)
ly, top = draw.ly, draw.top
pcell, place, box, via, label = draw.pcell, draw.place, draw.box, draw.via, draw.label


FOL = pcell("npn13G2", model="npn13G2", Nx=FOL_NX)
SINK = pcell("npn13G2", model="npn13G2", Nx=SINK_NX)
RB = pcell("rppd", w=RB_W, l=RB_L, b="0")
CB = pcell("cmim", model="cap_cmim", w=CB_W, l=CB_W)
PTAP = pcell("ptap1")
cb = float(CB_W.rstrip("u"))
rbw = float(RB_W.rstrip("u"))
sink_x1 = XK + 1.85 * (SINK_NX - 1) + 0.925   # the sink's pins' right end (local 13.875 at Nx=8)
fol_x1 = XF + 1.85 * (FOL_NX - 1) + 0.925
XFE = XF + 0.925 * (FOL_NX - 1)                # the follower's emitter strip's centre

NETS = {1: dict(c="cp", o="op"), -1: dict(c="cn", o="on")}
lines = []                      # (port, layer, width, length, distance from its pair) for the wiring
for s, net in NETS.items():
    m = s < 0
    place(SINK, XK, s * YK, m)
    place(FOL, XF, s * YF, m)
    place(RB, XR, s * YR, m)
    place(CB, XM, s * YM, m)
    # sink base to vbuf: Metal2 straps down to y = 0 (one strap for both halves, below)
    # sink emitter to gnd: via stacks along its Metal2 strip up to a Metal5 strap to the frame
    for x in (XK + 2.0, XK + 6.0, XK + 10.0):
        via("M2", "M5", x, s * YK, 3, 2)
    box("M5", XL, s * YK - 0.6, sink_x1, s * YK + 0.6)
    # fp: the follower's emitter, straight down to the sink's collector bar on Metal3, and up
    # to the DC block's top plate on TopMetal1
    via("M1", "M3", XFE, s * (YK + YC_PIN), pads=True)
    box("M3", XFE - 0.3, s * (YK + YC_PIN), XFE + 0.3, s * YF)
    via("M2", "TM1", XFE, s * YF, pads=True)
    box("TM1", XFE - TMW / 2, s * YF - TMW / 2, XM + cb / 2, s * YF + TMW / 2)
    lines.append((net["o"], "TM1", TMW, XM + 0.4 - XFE, 2 * YF))   # to the top plate's edge
    # vdd: Metal3 over the follower's collector bar
    for x in (XFE - 0.925 * FOL_NX + 0.4, XFE + 0.925 * FOL_NX - 0.4):
        via("M1", "M3", x, s * (YF + YC_PIN), pads=True)
    box("M3", XV - 0.6, s * (YF + YC_PIN) - 0.3, fol_x1, s * (YF + YC_PIN) + 0.3)
    label("M3", "vdd", XF, s * (YF + YC_PIN))
    # bp: the stopper's upper head along Metal1 into the follower's base bar
    box("M1", XR + rbw - 0.02, s * (YF + YB_PIN) - 0.12, XF - 0.9, s * (YF + YB_PIN) + 0.12)
    # cp: TopMetal1 from the left edge down onto the stopper's lower head
    yl = s * (YR - 0.28)
    via("M1", "TM1", XR + 1.0, yl, pads=True)
    box("TM1", XL - 1.0, yl - TMW / 2, XR + 1.0 + TMW / 2, yl + TMW / 2)
    lines.append((net["c"], "TM1", TMW, XR + 1.0 - (XL - 1.0), 2 * abs(yl)))
    label("TM1", net["c"], XL - 0.5, yl)
    # op: the DC block's bottom plate (Metal5) out to the series spiral's landing pad
    yo = s * (YM + cb / 2)
    box("M5", XM + cb, yo - 1.5, XP, yo + 1.5)
    label("M5", net["o"], XP - 1.1, yo)

# the sinks' bases and vbuf: one Metal2 strap a place from the P base bar to the N one, on vbuf
for x in (XK + 3.0, XK + 9.0):
    for s in (1, -1):
        via("M1", "M2", x, s * (YK + YB_PIN))
    box("M2", x - 0.15, -(YK + YB_PIN), x + 0.15, YK + YB_PIN)
    via("M2", "M3", x, 0.0)
box("M3", XK - 1.0, -0.3, sink_x1, 0.3)
label("M3", "vbuf", XK, 0.0)

# vdd joined across on Metal4, left of the sinks' emitter stacks (their Metal4 pads are gnd)
box("M4", XV - 0.5, -(YF + YC_PIN), XV + 0.5, YF + YC_PIN)
for s in (1, -1):
    via("M3", "M4", XV, s * (YF + YC_PIN), 2)

# ---- gnd frame: Metal5 on substrate taps ------------------------------------------------------
box("M5", XL - 1.0, YT - 1.0, XRT + 1.0, YT + 1.0)
box("M5", XL - 1.0, -YT - 1.0, XRT + 1.0, -YT + 1.0)
box("M5", XL - 1.0, -YT - 1.0, XL + 1.0, YT + 1.0)
box("M5", XRT - 1.0, -YT - 1.0, XRT + 1.0, YT + 1.0)
label("M5", "gnd", XL, 0.0)
for y in (YT, -YT):
    nt = int((XRT - XL) // 10)
    for i in range(nt + 1):
        x = round(XL + i * (XRT - XL) / nt, 1)
        place(PTAP, x - 0.39, y - 0.39)
        via("M1", "M5", x, y, 2)
for x in (XL, XRT):
    for y in (-20.0, -10.0, 10.0, 20.0):
        place(PTAP, x - 0.39, y - 0.39)
        via("M1", "M5", x, y, 2)

ly.write(out)
print("wrote %s: %s, %.1f x %.1f um" % (out, cellname, top.dbbox().width(), top.dbbox().height()))

# ---- wiring R and L: C-only extraction gives the lines no R and no L ------------------------------
# Two lines a side carry the signal along TopMetal1: the input from the cell's edge to the base
# stopper (cp, fed at its end), and the follower's emitter to the DC block's top plate. The
# emitter line's R and L sit at op in the lumped form, beyond the DC block: in series with it
# and with the step-up's spiral that follows, and with only the plate's few fF between.
if wiring:
    PORTS = "cp cn op on vbuf vdd gnd"
    rows = []
    for port, lay, w, length, d in lines:
        r, lh = rl(lay, w, length, d)
        what = "the input line" if port in ("cp", "cn") else "the emitter line to the DC block"
        rows.append("* %s: %s, TopMetal1, %.1f um x %.2f um, %.1f um from its pair: R %.3f ohm, "
                    "L %.1f pH\nr%s %s %s_r %.4g\nl%s %s_r %s_w %.4g"
                    % (port, what, length, w, d, r, lh * 1e12, port, port, port, r, port, port,
                       port, lh))
    inner = {p: p + "_w" for p, *_ in lines}
    with open(wiring, "w") as f:
        f.write("""* ------------------------------------------------------------------------------
* bomvar: the drawn buffer with its lines' series R and L at its ports (bomvar_buffer_wired)
* ------------------------------------------------------------------------------
* GENERATED by layout/bomvar_buffer.py (make layout) from the drawn lengths and widths: do not
* edit. Each line's whole R and L (each is fed at one end), from layout/lines.py.
.subckt bomvar_buffer_wired %s
xbuf %s bomvar_buffer
%s
.ends bomvar_buffer_wired
""" % (PORTS, " ".join(inner.get(n, n) for n in PORTS.split()), "\n".join(rows)))
    print("wrote", wiring)
