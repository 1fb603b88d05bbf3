# ------------------------------------------------------------------------------
# bomvar: drawing with the kit's PCells, for the drawing scripts
# ------------------------------------------------------------------------------
# One cell in a new layout, the kit's SG13_dev PCells placed in it, and the metal, via stacks and
# port labels that the drawing scripts place themselves (bomvar_core.py, bomvar_buffer.py). Lengths in um.
import pya

LIB = "SG13_dev"
LAYERS = ("M1", "M2", "M3", "M4", "M5", "TM1")      # bottom to top
DRAWN = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0)}
PIN = {k: (v[0], 2) for k, v in DRAWN.items()}
TXT = {k: (v[0], 25) for k, v in DRAWN.items()}
VIA_NAME = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5",
            "TM1": "TopMetal1"}


class Drawing:
    def __init__(self, cellname):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(cellname)
        self.lib = pya.Library.library_by_name(LIB)
        if self.lib is None:
            raise SystemExit("the kit's PCell library %s is not loaded: set KLAYOUT_PATH" % LIB)
        self.layer = {k: self.ly.layer(*v) for k, v in DRAWN.items()}
        self.pinlayer = {k: self.ly.layer(*v) for k, v in PIN.items()}
        self.txtlayer = {k: self.ly.layer(*v) for k, v in TXT.items()}
        self._variants = {}

    def pcell(self, name, **params):
        """One variant per parameter set: IHP's PCells are made once each, one at a time."""
        key = (name, tuple(sorted(params.items())))
        if key not in self._variants:
            pid = self.lib.layout().pcell_id(name)
            self._variants[key] = self.ly.add_pcell_variant(self.lib, pid, params)
        return self._variants[key]

    def place(self, ci, x, y, mirror=False):
        t = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(ci, t))

    def box(self, lay, x1, y1, x2, y2):
        self.top.shapes(self.layer[lay]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def vstrap(self, lay, x, y1, y2, w):
        self.box(lay, x - w / 2, y1, x + w / 2, y2)

    def via(self, b, t, x, y, n=1, rows=None, pads=False):
        """A via stack from b to t, n columns and n rows unless rows is given; pads=True adds a
        0.42 um square on each layer between, which a 1x1 stack's own pads (under Metal2 to
        Metal5's 0.144 um2 least area) need where no strap continues on that layer."""
        self.place(self.pcell("via_stack", b_layer=VIA_NAME[b], t_layer=VIA_NAME[t], vn_columns=n,
                              vn_rows=n if rows is None else rows), x, y)
        if pads:
            for lay in LAYERS[LAYERS.index(b) + 1:LAYERS.index(t)]:
                self.box(lay, x - 0.21, y - 0.21, x + 0.21, y + 0.21)

    def label(self, lay, name, x, y):
        self.top.shapes(self.pinlayer[lay]).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.top.shapes(self.pinlayer[lay]).insert(pya.DText(name, x, y))
        self.top.shapes(self.txtlayer[lay]).insert(pya.DText(name, x, y))
