# ------------------------------------------------------------------------------
# bomvar: the drawn switch cell, a KLayout script
# ------------------------------------------------------------------------------
# bomvar_switch, with the kit's PCells (SG13_dev: nmosHV, pmosHV, via_stack, ptap1, ntap1). Run
# by make layout:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bomvar_switch.py \
#     -rd out=build/layout/bomvar_switch.gds
#
# Floor plan: the five segments drawn alike, one strip each, segment 0 at the bottom, 44 um
# apart. In a strip (y from the strip's origin, um):
#   y  0       one row of devices, left to right: the ten NMOS (the gate drivers' first, the
#              shifters' pull-downs last), then the fourteen PMOS in one n-well (the shifters'
#              pull-ups first, then the gate drivers', then the four selectors MSON, MSOFF,
#              MDON, MDOFF at the right end)
#   y -3       gnd: a Metal2 track on substrate taps under the NMOS; the n-well's taps on a
#              Metal1 rail at y -2.5 under the PMOS
#   y 12.5 ..  one Metal3 track a net (0.4 um wide), 1.5 um apart; each device's source, gate
#              and drain reach their tracks by Metal2 straps straight up (a source at the
#              device's left, the gate from a contact over its middle, the drain at its
#              right); a track runs only between the straps it joins
# The inputs sig_en[i], dump_en[i] are the left ends of their tracks (Metal3), the base nets
# sb[i], db[i] the right ends; vdd and gnd are Metal4 bars at the left joining every strip's
# tracks, vb_on and vb_off Metal4 bars at the right. The base nets' tracks run only over the
# selectors, so the level shifters, in the middle of the row, are away from them.
import sys

sys.path.insert(0, "layout")    # the scripts run from the project's root (make layout)
import pya                          # noqa: E402
from kitdraw import Drawing         # noqa: E402

# ---- sizes: the schematic's (xschem/bomvar_switch.sch); change them here -----------------------
# (name, kind, w, l, ng, source net, gate net, drain net); nets in one segment, [i] added below
# The two shifters' outputs, sig_shifted_n and dump_shifted_n, rise through a 0.3 um / 5 um
# pull-up of under 1 uA (the schematic's ratioed shifter): every fF of their wiring slows a
# code change, so their devices sit nearest the NMOS-PMOS boundary, where their tracks are
# shortest, and their tracks run low, just over the devices (LOW below). Drawn first with the
# NMOS in the schematic's order, those two nets carried about 20 fF of wiring each and the code
# change settled 47 ns later at slow_hot (design failures, 71).
NMOS = [
    ("MNGDB", "0.3", "1", 1, "gnd", "sig_level", "dump_off_mid"),     # weak gate pull-downs
    ("MNGSN", "0.3", "2", 1, "gnd", "sig_level", "sig_on_gate"),
    ("MNXB", "1", "0.45", 1, "gnd", "sig_level", "dump_mid"),         # NAND, series
    ("MNGDN", "0.3", "2", 1, "gnd", "dump_path", "dump_on_gate"),
    ("MN1", "0.5", "0.45", 1, "gnd", "sig_shifted_n", "sig_level"),   # sig_level pull-down
    ("MNGDA", "0.3", "1", 1, "dump_off_mid", "dump_shifted_n", "dump_off_gate"),
    ("MNXA", "1", "0.45", 1, "dump_mid", "dump_shifted_n", "dump_path"),
    ("MNGSF", "0.3", "2", 1, "gnd", "sig_shifted_n", "sig_off_gate"),
    ("MNS", "1", "0.45", 1, "gnd", "sig_en", "sig_shifted_n"),        # shifter pull-downs
    ("MND", "1", "0.45", 1, "gnd", "dump_en", "dump_shifted_n"),
]
PMOS = [
    ("MPS", "0.3", "5", 1, "vdd", "gnd", "sig_shifted_n"),            # weak shifter pull-ups
    ("MPD", "0.3", "5", 1, "vdd", "gnd", "dump_shifted_n"),
    ("MPGSF", "4", "0.4", 1, "vdd", "sig_shifted_n", "sig_off_gate"),  # strong gate pull-ups
    ("MP1", "1", "0.4", 1, "vdd", "sig_shifted_n", "sig_level"),
    ("MPXA", "1", "0.4", 1, "vdd", "dump_shifted_n", "dump_path"),    # NAND, parallel
    ("MPGDA", "4", "0.4", 1, "vdd", "dump_shifted_n", "dump_off_gate"),
    ("MPXB", "1", "0.4", 1, "vdd", "sig_level", "dump_path"),
    ("MPGDN", "4", "0.4", 1, "vdd", "dump_path", "dump_on_gate"),
    ("MPGSN", "4", "0.4", 1, "vdd", "sig_level", "sig_on_gate"),
    ("MPGDB", "4", "0.4", 1, "vdd", "sig_level", "dump_off_gate"),
    ("MSON", "60", "0.4", 6, "vb_on", "sig_on_gate", "sb"),           # selectors, 6 fingers
    ("MSOFF", "60", "0.4", 6, "vb_off", "sig_off_gate", "sb"),
    ("MDON", "60", "0.4", 6, "vb_on", "dump_on_gate", "db"),
    ("MDOFF", "60", "0.4", 6, "vb_off", "dump_off_gate", "db"),
]
NSEG = 5
SEG_PITCH = 44.0
TRACKS = ["sig_en", "dump_en", "sig_level", "dump_path",
          "dump_mid", "dump_off_mid", "sig_on_gate", "sig_off_gate", "dump_on_gate",
          "dump_off_gate", "gnd", "vdd", "vb_on", "vb_off", "sb", "db"]
Y_TRACK0, TRACK_PITCH = 12.5, 1.5
YG = -3.0           # the gnd track (Metal2)
YN = -2.5           # the n-well taps' rail (Metal1)
GAP = 2.3           # active to active between neighbours: the straps between them
XL = -6.0           # the inputs' pins
X_GND, X_VDD = -8.0, -10.0     # the Metal4 bars

cellname = "bomvar_switch"
out = globals().get("out") or "build/layout/%s.gds" % cellname

draw = Drawing(cellname)
ly, top = draw.ly, draw.top
pcell, place, box, via, label = draw.pcell, draw.place, draw.box, draw.via, draw.label
L_POLY, L_CONT = ly.layer(5, 0), ly.layer(6, 0)
L_NWELL, L_TGO = ly.layer(31, 0), ly.layer(44, 0)
PTAP, NTAP = pcell("ptap1"), pcell("ntap1")


# the shifters' outputs on low tracks, just over the small devices (4 um at most, under the
# selectors' 10 um), whose straps are then a third as long
LOW = {"sig_shifted_n": 5.6, "dump_shifted_n": 7.1}


def ytrack(y0, net):
    if net in LOW:
        return y0 + LOW[net]
    return y0 + Y_TRACK0 + TRACK_PITCH * TRACKS.index(net)


def mos(kind, w, l, ng, x, y0, nets, straps):
    """One HV MOS at x (its active's left edge), y0 (its active's lower edge). Its source strips
    join on a Metal1 bar under it, to a strap at its left; its drain strips on a Metal2 bar at
    mid-height, to a strap at its right; its gate fingers on a poly bar over it with a contact
    on each finger, to a strap over its middle. Returns the active's right edge."""
    wf, lf = float(w), float(l)
    name = "nmosHV" if kind == "n" else "pmosHV"
    model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
    place(pcell(name, model=model, w=w + "u", l=l + "u", ng=str(ng)), x, y0)
    s_net, g_net, d_net = nets
    p = lf + 0.38                       # strip pitch
    strips = [x + 0.07 + k * p for k in range(ng + 1)]
    x_act = strips[-1] + 0.23
    # source: even strips down to a Metal1 bar, out to the left
    xs = x - 0.75
    for k in range(0, ng + 1, 2):
        box("M1", strips[k], y0 - 1.2, strips[k] + 0.16, y0)
    box("M1", xs - 0.15, y0 - 1.2, strips[ng - ng % 2] + 0.16, y0 - 0.9)
    via("M1", "M2", xs, y0 - 1.05)
    straps.append((s_net, xs, y0 - 1.05))
    # drain: odd strips on a Metal2 bar at mid-height, out to the right
    xd = x_act + 0.75
    ym = y0 + wf / ng / 2
    for k in range(1, ng + 1, 2):
        via("M1", "M2", strips[k] + 0.08, ym)
        box("M1", strips[k], y0 - 0.5, strips[k] + 0.16, y0)    # Metal1's least area (M1.d)
    box("M2", strips[1] + 0.08 - 0.145, ym - 0.15, xd + 0.15, ym + 0.15)
    straps.append((d_net, xd, ym))
    # gate: a poly bar over the fingers' upper ends, a contact on each, Metal1 over them
    wfin = wf / ng
    g0, g1 = x + 0.34, x + 0.34 + (ng - 1) * p + lf
    xg = (g0 + g1) / 2
    if ng == 1:
        a = min(lf / 2, 0.3)
        top.shapes(L_POLY).insert(pya.DBox(xg - a, y0 + wfin + 0.1, xg + a, y0 + wfin + 0.58))
        xcs = [xg]
    else:
        top.shapes(L_POLY).insert(pya.DBox(g0, y0 + wfin + 0.1, g1, y0 + wfin + 0.58))
        xcs = [x + 0.34 + k * p + lf / 2 for k in range(ng)]
    for xc in xcs:
        top.shapes(L_CONT).insert(pya.DBox(xc - 0.08, y0 + wfin + 0.3, xc + 0.08, y0 + wfin + 0.46))
    box("M1", xcs[0] - 0.18, y0 + wfin + 0.23, xcs[-1] + 0.18, y0 + wfin + 0.53)
    via("M1", "M2", xg, y0 + wfin + 0.38)
    straps.append((g_net, xg, y0 + wfin + 0.38))
    return x_act


def segment(y0):
    straps = []
    x = 0.0
    hmax = 0.0
    for _, w, l, ng, s, g, d in NMOS:
        xr = mos("n", w, l, ng, x, y0, (s, g, d), straps)
        hmax = max(hmax, float(w) / ng)
        x_end_n = xr
        x = xr + GAP
    # the NMOS' substrate taps under the gnd track, and one thick-oxide region over them all
    xx = 0.0
    while xx < x_end_n:
        place(PTAP, xx - 0.39, y0 + YG - 0.39)
        via("M1", "M2", xx, y0 + YG)
        xx += 6.0
    top.shapes(L_TGO).insert(pya.DBox(-0.6, y0 - 0.6, x_end_n + 0.6, y0 + hmax + 0.9))
    box("M2", -2.15, y0 + YG - 0.3, x_end_n + 1.0, y0 + YG + 0.3)
    # the PMOS: one n-well; its taps on a Metal1 rail under the row, every 8 um (no P+ active
    # more than 20 um from a tap, LU.a), the rail up to vdd at its left end
    x = x_end_n + 7.5
    xw0 = x - 4.6       # 2 um of well round the taps, so that their buried layer lies inside the
                        # kit's generated one (NBL.a)
    straps.append(("vdd", x - 2.6, y0 + YN))
    x_p0 = x
    for _, w, l, ng, s, g, d in PMOS:
        xr = mos("p", w, l, ng, x, y0, (s, g, d), straps)
        hmax = max(hmax, float(w) / ng)
        x_end_p = xr
        x = xr + GAP
    xx = x_p0 - 2.6
    while xx < x_end_p + 1.0:
        place(NTAP, xx - 0.39, y0 + YN - 0.39)
        xx += 8.0
    box("M1", x_p0 - 2.99, y0 + YN - 0.3, xx - 8.0 + 0.39, y0 + YN + 0.3)
    via("M1", "M2", x_p0 - 2.6, y0 + YN)
    top.shapes(L_NWELL).insert(pya.DBox(xw0, y0 + YN - 2.0, x_end_p + 1.5, y0 + hmax + 1.2))
    top.shapes(L_TGO).insert(pya.DBox(x_p0 - 0.8, y0 - 0.8, x_end_p + 0.8, y0 + hmax + 1.0))

    # the straps: gnd sources down to the gnd track, everything else up to its track
    xs_of = {}
    for net, xs, ys in straps:
        if net == "gnd" and ys < y0:
            box("M2", xs - 0.15, y0 + YG, xs + 0.15, ys)
            continue
        yt = ytrack(y0, net)
        box("M2", xs - 0.15, ys, xs + 0.15, yt)
        via("M2", "M3", xs, yt)
        xs_of.setdefault(net, []).append(xs)
    # the gnd track up to the gnd Metal3 track at the row's left
    box("M2", -2.15, y0 + YG, -1.85, ytrack(y0, "gnd"))
    via("M2", "M3", -2.0, ytrack(y0, "gnd"))
    xs_of["gnd"].append(-2.0)
    return xs_of, x_end_p


X_RIGHT = None
for i in range(NSEG):
    y0 = i * SEG_PITCH
    xs_of, x_end = segment(y0)
    X_RIGHT = x_end + 2.0 if X_RIGHT is None else X_RIGHT
    x_on, x_off = X_RIGHT + 2.0, X_RIGHT + 4.0
    for net, xs in xs_of.items():
        yt = ytrack(y0, net)
        x1, x2 = min(xs) - 0.3, max(xs) + 0.3
        if net in ("sig_en", "dump_en"):
            x1 = XL
            label("M3", "%s[%d]" % (net, i), XL + 0.4, yt)
        elif net in ("sb", "db"):
            x2 = X_RIGHT
            label("M3", "%s[%d]" % (net, i), X_RIGHT - 0.4, yt)
        elif net == "gnd":
            x1 = X_GND - 0.5
            via("M3", "M4", X_GND, yt)
        elif net == "vdd":
            x1 = X_VDD - 0.5
            via("M3", "M4", X_VDD, yt)
        elif net == "vb_on":
            x2 = x_on + 0.5
            via("M3", "M4", x_on, yt)
        elif net == "vb_off":
            x2 = x_off + 0.5
            via("M3", "M4", x_off, yt)
        box("M3", x1, yt - 0.2, x2, yt + 0.2)    # 0.4 um: 1.1 um apart, little coupling

# the Metal4 bars joining the strips' supplies and rails, each a pin
y_lo = ytrack(0.0, "gnd") - 1.0
y_hi = ytrack((NSEG - 1) * SEG_PITCH, "vb_off") + 1.0
for net, xb in (("gnd", X_GND), ("vdd", X_VDD), ("vb_on", X_RIGHT + 2.0), ("vb_off", X_RIGHT + 4.0)):
    box("M4", xb - 0.5, y_lo, xb + 0.5, y_hi)
    label("M4", net, xb, y_lo + 0.5)
# vddd: the inputs' domain, a port of the cell that nothing in it draws from (the schematic's
# note); a Metal4 pin beside vdd's, for the top level's strap
box("M4", X_VDD - 2.5, y_lo, X_VDD - 1.5, y_hi)
label("M4", "vddd", X_VDD - 2.0, y_lo + 0.5)

ly.write(out)
print("wrote %s: %s, %.1f x %.1f um" % (out, cellname, top.dbbox().width(), top.dbbox().height()))
