# ==============================================================================
# riolt_core.py -- layout of the four HBT blocks of the tripler
# ==============================================================================
# Run with $PYTHON_EXE from the project's root: writes build/gds/CELL.gds for
# each block and doc/riolt_core.png. Device sizes are read from
# design/CELL.spice, so the drawing follows the schematic when it is retuned.
import atexit
import math
import os
from pathlib import Path
import re
import shutil
import sys
import tempfile

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path[:0] = [str(KIT / "libs.tech/klayout/python"),
                str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

# The kit's PCell library writes and deletes fixed-name files in the temp
# folder while it loads, so runs side by side (the planted faults' builds)
# each get a folder of their own.
tempfile.tempdir = tempfile.mkdtemp(prefix="riolt_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db                                     # noqa: E402
sys.modules["pya"] = db
import sg13g2_pycell_lib                                    # noqa: E402,F401

OUT = Path("build/gds")
PICTURE = Path("doc/riolt_core.png")

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
LAYERS = {"M1": 8, "V1": 19, "M2": 10, "V2": 29, "M3": 30, "V3": 49, "M4": 50,
          "V4": 66, "M5": 67, "TV1": 125, "TM1": 126}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUT = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1"}
# size, space in arrays over 3 x 3 (used for every array), enclosure by the
# lower and upper metal
CUT_RULE = {"V1": (0.19, 0.29, 0.05, 0.05), "V2": (0.19, 0.29, 0.05, 0.05),
            "V3": (0.19, 0.29, 0.05, 0.05), "V4": (0.19, 0.29, 0.05, 0.05),
            "TV1": (0.42, 0.42, 0.10, 0.42)}
TEXT = 25
PLANE_GAP = 0.8                 # ground plane to any other Metal4

# npn13G2 cell of the kit, Nx = 1
PITCH = 6.3                     # rings abut
C_STRIP = (-0.975, 1.02, 0.975, 1.26)
B_STRIP = (-0.925, -1.25, 0.925, -1.01)
UNIT_TOP, UNIT_BOTTOM = 3.78, -3.33
EMITTER = 2.3                   # half size of the emitter pad on Metal2 and Metal3


def snap(value):
    """To the 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


# ------------------------------------------------------------------------------
# Schematic sizes
# ------------------------------------------------------------------------------
def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not match:
        raise ValueError(f"cannot read size '{text}'")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_schematic(cell):
    """Instances of one block: name -> (nodes, model, params)."""
    text = Path(f"design/{cell}.spice").read_text()
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, inside = {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            found[words[0].lower()] = (positional[:-1], positional[-1].lower(), params)
    if not found:
        raise SystemExit(f"design/{cell}.spice: no subcircuit {cell}")
    return found


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Block:
    def __init__(self, layout, kit, name):
        self.layout = layout
        self.name = name
        self.cell = layout.create_cell(name)
        self.devices = read_schematic(name)
        self.used = set()
        self.kit = kit
        self.signal_m4 = db.Region()        # Metal4 that the ground plane avoids
        self.keepout = db.Region()
        self.cut_set = set()
        self.labels = []

    # ---- primitives ----------------------------------------------------------
    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(LAYERS[layer], 0)
        self.cell.shapes(index).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                               snap(max(x1, x2)), snap(max(y1, y2))))

    def cuts(self, lower, x1, y1, x2, y2):
        """Cut array from metal lower to the next, filling the box. Cuts sit
        on one grid for the whole block, so overlapping arrays share cuts."""
        cut = CUT[lower]
        size, space, low, high = CUT_RULE[cut]
        enclosure = max(low, high)
        pitch = size + space
        x1, x2, y1, y2 = min(x1, x2) + enclosure, max(x1, x2) - enclosure, min(y1, y2) + enclosure, max(y1, y2) - enclosure

        def starts(a, b):
            first, last = math.ceil(a / pitch - 1e-9), math.floor((b - size) / pitch + 1e-9)
            return [k * pitch for k in range(first, last + 1)] or [snap((a + b - size) / 2)]
        for left in starts(x1, x2):
            for bottom in starts(y1, y2):
                self.cut_set.add((cut, round(left * 1000), round(bottom * 1000), round(size * 1000)))

    def stack(self, low, high, x1, y1, x2, y2, net):
        """Metal on every layer from low to high over the box, joined by cut arrays."""
        metals = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in metals:
            self.box(metal, x1, y1, x2, y2)
            if metal == "M4" and net != "VSS":
                self.signal_m4.insert(self.ibox(x1, y1, x2, y2))
            if metal in ("M3", "M5") and net != "VSS":
                self.keepout.insert(self.ibox(x1, y1, x2, y2))
        for metal in metals[:-1]:
            self.cuts(metal, x1, y1, x2, y2)

    def ibox(self, x1, y1, x2, y2):
        return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).to_itype(self.layout.dbu)

    def ground(self, low, x1, y1, x2, y2):
        """Stack from low up to the Metal4 ground plane."""
        self.stack(low, "M4", x1, y1, x2, y2, "VSS")

    def label(self, net, layer, x, y):
        self.labels.append((net, layer, x, y))

    def place(self, cell, x, y, rotation=0):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, x, y)))

    def device(self, name, model):
        nodes, found, params = self.devices[name]
        if found != model:
            raise SystemExit(f"{self.name}: {name} is {found}, not {model}")
        if name in self.used:
            raise SystemExit(f"{self.name}: {name} drawn twice")
        self.used.add(name)
        return nodes, params

    def size(self, name):
        params = self.devices[name][2]
        return si(params["w"]) * 1e6, si(params["l"]) * 1e6

    # ---- devices -------------------------------------------------------------
    def unit(self, name, x):
        """One npn13G2 at x on the row. Its emitter pad is widened on Metal2
        and Metal3 and joined by cut arrays. A dummy has every terminal on
        ground."""
        self.place(self.kit, x, 0)
        if name is None:
            self.box("M1", x - 0.975, -1.25, x + 0.975, 1.26)
            self.ground("M2", x - 0.925, -0.77, x + 0.925, 0.785)
            return None
        nodes, _ = self.device(name, "npn13g2")
        self.stack("M2", "M3", x - EMITTER, -EMITTER, x + EMITTER, EMITTER, nodes[2])
        return nodes

    def track(self, y, x1, x2, width):
        """Metal2 track along x, centred on y."""
        self.box("M2", x1, y - width / 2, x2, y + width / 2)

    def drop(self, x, y, track, width=1.2):
        """Metal1 from y to a Metal2 track (y, width) at x, with Via1 there."""
        near, far = track[0] - track[1] / 2, track[0] + track[1] / 2
        if track[0] < y:
            near, far = far, near
        self.box("M1", x - width / 2, y, x + width / 2, far)
        self.cuts("M1", x - width / 2, near, x + width / 2, far)

    def ptap(self, x, y):
        """2 um substrate tie with its lower left corner at x, y, tied up to the plane."""
        self.place(self.layout.create_cell("ptap1", "SG13_dev", {"w": "2u", "l": "2u"}), x, y)
        self.ground("M1", x + 0.2, y + 0.2, x + 1.8, y + 1.8)

    def rppd(self, name, centre, start, along="y", pad=1.6, wide=0.0):
        """Resistor whose body starts at start along x or y, centred on
        centre across it. Each head gets a Metal1 pad reaching pad um out,
        and wide um more on each side across. Returns the low and the high
        pad as boxes (x1, y1, x2, y2)."""
        self.device(name, "rppd")
        w, l = self.size(name)
        cell = self.layout.create_cell("rppd", "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "b": "0", "ps": "0.18u"})
        across = (centre - w / 2 - wide, centre + w / 2 + wide)
        low = (start - 0.43 - pad, start - 0.13)
        high = (start + l + 0.13, start + l + 0.43 + pad)
        if along == "y":
            self.place(cell, centre - w / 2, start)
            pads = [(across[0], y1, across[1], y2) for y1, y2 in (low, high)]
        else:
            self.place(cell, start, centre + w / 2, rotation=3)
            pads = [(x1, across[0], x2, across[1]) for x1, x2 in (low, high)]
        for box in pads:
            self.box("M1", *box)
        return pads

    def cmim(self, name, x, y):
        """MIM with its lower left corner at x, y. Returns the MIM box."""
        nodes, _ = self.device(name, "cap_cmim")
        w, l = self.size(name)
        cell = self.layout.create_cell("cmim", "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"})
        self.place(cell, x, y)
        return (x, y, x + w, y + l)

    def plate_to_ground(self, mim, sides="lrbt", band=1.6):
        """Bottom plate widened by a band on the given sides, with Via4
        arrays there to the ground plane."""
        x1, y1, x2, y2 = mim
        edge = 0.6
        for side in sides:
            box = {"l": (x1 - edge - band, y1 - edge, x1 - edge, y2 + edge),
                   "r": (x2 + edge, y1 - edge, x2 + edge + band, y2 + edge),
                   "b": (x1 - edge, y1 - edge - band, x2 + edge, y1 - edge),
                   "t": (x1 - edge, y2 + edge, x2 + edge, y2 + edge + band)}[side]
            self.stack("M4", "M5", *box, "VSS")

    def signal(self, layer, x1, y1, x2, y2):
        """Metal3 or Metal5 of a signal net, which the ground plane leaves clear."""
        self.box(layer, x1, y1, x2, y2)
        self.keepout.insert(self.ibox(x1, y1, x2, y2))

    def reach(self, layer, mim, box, inside):
        """A strip of layer from box into the cap's plate, inside um deep."""
        mx1, my1, mx2, my2 = mim
        x1, y1, x2, y2 = box
        if x2 < mx1 or x1 > mx2:
            x1, x2 = (min(x1, mx1 + inside), max(x2, mx1 + inside)) if x2 < mx1 else (min(x1, mx2 - inside), max(x2, mx2 - inside))
        else:
            y1, y2 = (min(y1, my1 + inside), max(y2, my1 + inside)) if y2 < my1 else (min(y1, my2 - inside), max(y2, my2 - inside))
        self.box(layer, x1, y1, x2, y2)
        if layer == "M5":
            self.keepout.insert(self.ibox(x1, y1, x2, y2))

    def top_plate(self, mim, box, low, net):
        """TopMetal1 from the top plate to a stack at box, down to low."""
        self.reach("TM1", mim, box, 1.0)
        self.stack(low, "TM1", *box, net)

    def bottom_plate(self, mim, box, low, net):
        """Metal5 from the bottom plate to a stack at box, down to low. The
        ground plane leaves the plate clear."""
        self.reach("M5", mim, box, 0.0)
        self.stack(low, "M5", *box, net)
        self.keepout.insert(self.ibox(mim[0] - 0.6, mim[1] - 0.6, mim[2] + 0.6, mim[3] + 0.6))

    def finish(self):
        missing = {name for name in self.devices if self.devices[name][1] != "cparasitic"} - self.used
        if missing:
            raise SystemExit(f"{self.name}: not drawn: {', '.join(sorted(missing))}")
        for cut, left, bottom, size in self.cut_set:
            self.cell.shapes(self.layout.layer(LAYERS[cut], 0)).insert(db.Box(left, bottom, left + size, bottom + size))

        # Ground plane on Metal4 over the whole block, clear of other nets,
        # with 2 um holes every 20 um because rule Slt.c allows no wider metal.
        outline = self.cell.bbox()
        gap = round(PLANE_GAP * 1000)
        plane = db.Region(outline) - self.signal_m4.sized(gap) - self.keepout.sized(gap)
        metal4 = db.Region(self.cell.begin_shapes_rec(self.layout.layer(LAYERS["M4"], 0)))
        cuts = db.Region(self.cell.begin_shapes_rec(self.layout.layer(LAYERS["V3"], 0)))
        cuts += db.Region(self.cell.begin_shapes_rec(self.layout.layer(LAYERS["V4"], 0)))
        holes = db.Region()
        for x in range(outline.left + 10000, outline.right, 20000):
            for y in range(outline.bottom + 10000, outline.top, 20000):
                holes.insert(db.Box(x - 1000, y - 1000, x + 1000, y + 1000))
        holes = holes.not_interacting(metal4.sized(300) + cuts.sized(500))
        plane = (plane - holes).sized(-300).sized(300)
        self.cell.shapes(self.layout.layer(LAYERS["M4"], 0)).insert(plane)
        for net, layer, x, y in self.labels:
            self.cell.shapes(self.layout.layer(LAYERS[layer], TEXT)).insert(db.DText(net, db.DTrans(x, y)))


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
# Each block is drawn about its pair's axis, x = 0, with the row of units at
# y = 0 ordered dummy A B B A dummy. Mirror-image devices of the two sides
# sit at -x and +x, and the two sides' tracks are of equal length.
ROW = [(i - 2.5) * PITCH for i in range(6)]
OUTER, INNER = (ROW[1], ROW[4]), (ROW[2], ROW[3])
C_FROM, B_FROM = C_STRIP[1], B_STRIP[3]


def units(block, names):
    for name, x in zip(names, ROW):
        block.unit(name, x)
    for x in (ROW[0] - 3.35 - 0.6 - 2.0, ROW[5] + 3.35 + 0.6):
        block.ptap(x, -1.0)


def base_bias(block, sides, top, bias, net):
    """Each side's base resistor hung from y = top, its upper head dropped to
    that side's base line and its lower head to the bias track (y, width)."""
    _, l = block.size(sides[0][0])
    for name, x, line in sides:
        low, high = block.rppd(name, x, top - l - 1.43, pad=1.0, wide=0.3)
        block.drop(x, high[1], line, 1.6)
        block.drop(x, low[3], bias, 1.6)
    block.track(bias[0], -16.8, 16.8, bias[1])
    block.label(net, "M2", 0.0, bias[0])


def riolt_osc(block):
    units(block, [None, "xq5a", "xq6a", "xq6b", "xq5b", None])
    block.stack("M2", "M3", OUTER[0] - EMITTER, -EMITTER, OUTER[1] + EMITTER, EMITTER, "EO")
    block.label("EO", "M3", 0.0, 0.0)

    # Tank strips on TopMetal1 at the row ends, TP left and TN right, each
    # carrying its tank cap and the cross-coupling cap that it drives
    strip = (23.0, 27.0)
    for x1, x2, net in ((-strip[1], -strip[0], "TP"), (strip[0], strip[1], "TN")):
        block.box("TM1", x1, -13.0, x2, 18.0)
        block.label(net, "TM1", (x1 + x2) / 2, 0.0)

    # collector lines, each between ground rails, taken up to the strips
    tp, tn = (7.4, 2.4), (10.2, 2.4)
    for y in (5.0, 12.6):
        block.track(y, -strip[1], strip[1], 1.2)
        for x in (-21.0, -16.0, 16.0, 21.0):
            block.ground("M2", x - 1.5, y - 0.6, x + 1.5, y + 0.6)
    block.track(tp[0], -strip[1], OUTER[1] + 0.8, tp[1])
    block.track(tn[0], OUTER[0] - 0.8, strip[1], tn[1])
    for x in OUTER:
        block.drop(x, C_FROM, tp, 1.6)
    for x in INNER:
        block.drop(x, C_FROM, tn, 1.6)
    for x, line, net in ((-25.0, tp, "TP"), (25.0, tn, "TN")):
        block.stack("M2", "M3", x - 2.0, line[0] - line[1] / 2, x + 2.0, line[0] + line[1] / 2, net)
        block.stack("M3", "TM1", x - 2.0, line[0] - 2.0, x + 2.0, line[0] + 2.0, net)

    # base lines below the row, each reaching the coupling cap it is driven by
    bp, bn = (-5.0, 1.6), (-7.2, 1.6)
    block.track(bp[0], OUTER[0] - 0.8, strip[1], bp[1])
    block.track(bn[0], -strip[1], OUTER[1] + 0.8, bn[1])
    for x in OUTER:
        block.drop(x, B_FROM, bp)
    for x in INNER:
        block.drop(x, B_FROM, bn)
    block.label("BP", "M2", 20.0, bp[0])
    block.label("BN", "M2", -20.0, bn[0])

    # coupling caps under the strips, bottom plates straight down to the lines
    w, _ = block.size("xccp")
    for name, x, line in (("xccn", -25.0, bn), ("xccp", 25.0, bp)):
        mim = block.cmim(name, x - w / 2, (bp[0] + bn[0]) / 2 - w / 2)
        block.stack("M2", "M5", x - 2.5, line[0] - line[1] / 2, x + 2.5, line[0] + line[1] / 2, "B")
        block.keepout.insert(block.ibox(mim[0] - 0.6, mim[1] - 0.6, mim[2] + 0.6, mim[3] + 0.6))

    # tank caps at the top of the strips, bottom plates into the plane
    w, _ = block.size("xctp")
    for name, x in (("xctp", -25.0), ("xctn", 25.0)):
        mim = block.cmim(name, x - w / 2, 13.6)
        block.stack("M4", "M5", *mim, "VSS")

    # emitter resistor on the axis, its ground end at the port
    _, l = block.size("xre")
    low, high = block.rppd("xre", 0.0, -8.6 - l - 3.43, pad=3.0, wide=1.0)
    block.stack("M1", "M3", *high, "EO")
    block.signal("M3", high[0], high[1], high[2], -EMITTER)
    block.ground("M1", *low)
    block.label("VSS", "M4", 0.0, (low[1] + low[3]) / 2)

    # base bias
    base_bias(block, (("xrbp", 16.0, bp), ("xrbn", -16.0, bn)), -8.6, (-18.6, 1.0), "VBOSC")

    # feed resistor and its bypass above
    _, l = block.size("xrtf")
    low, high = block.rppd("xrtf", 0.0, 16.6, pad=1.6, wide=0.5)
    block.stack("M1", "M2", *low, "VDD")
    block.label("VDD", "M2", 0.0, (low[1] + low[3]) / 2)
    w, _ = block.size("xctf")
    mim = block.cmim("xctf", -w / 2, 22.4)
    block.plate_to_ground(mim, "lrt")
    block.top_plate(mim, high, "M1", "TF")
    block.label("TF", "TM1", 0.0, (high[1] + high[3]) / 2)


def riolt_pushpush(block):
    units(block, [None, "xq1a", "xq2a", "xq2b", "xq1b", None])

    # node A above the row, all four collectors on one track
    line = (4.8, 1.6)
    block.stack("M2", "M3", -10.25, line[0] - line[1] / 2, 10.25, line[0] + line[1] / 2, "A")
    for x in OUTER + INNER:
        block.drop(x, C_FROM, line, 1.6)
    block.label("A", "M2", 0.0, line[0])

    # base lines below the row
    b1, b2 = (-3.3, 1.2), (-5.5, 1.2)
    cap_x, joint = 26.4, 26.4 - block.size("xcin1")[0] / 2
    block.track(b1[0], -joint - 4.0, 10.05, b1[1])
    block.track(b2[0], -10.05, joint + 4.0, b2[1])
    for x in OUTER:
        block.drop(x, B_FROM, b1)
    for x in INNER:
        block.drop(x, B_FROM, b2)
    block.label("B1", "M2", -20.0, b1[0])
    block.label("B2", "M2", 20.0, b2[0])

    # emitter resistors, one under each unit, emitter head outward and
    # common head toward the axis, all common heads on one bar below
    top, bar = -6.5, (-19.8, -16.8)
    _, l = block.size("xre1a")
    for name, x in (("xre1a", OUTER[0]), ("xre2a", INNER[0]), ("xre2b", INNER[1]), ("xre1b", OUTER[1])):
        nodes = block.devices[name][0]
        w, _ = block.size(name)
        low, high = block.rppd(name, top - w / 2, x - l / 2, along="x", pad=2.0)
        emitter, common = (low, high) if x < 0 else (high, low)
        block.signal("M3", emitter[0], 0.0, emitter[2], top)
        block.stack("M1", "M3", *emitter, nodes[0])
        block.label(nodes[0], "M3", (emitter[0] + emitter[2]) / 2, top / 2)
        block.stack("M1", "M3", common[0], bar[1], common[2], common[3], "EP")
    reach = OUTER[1] - l / 2 - 0.13
    block.stack("M1", "M3", -reach, bar[0], reach, bar[1], "EP")
    block.label("EP", "M3", 0.0, sum(bar) / 2)

    # emitter resistor on the axis below the base bias track, its ground head
    # down, and its bypass below it with the top plate reaching up to EP
    _, l = block.size("xrsense")
    ground, sense = block.rppd("xrsense", 0.0, -25.0 - l, pad=1.6, wide=1.0)
    block.signal("M3", -2.5, sense[1], 2.5, bar[1])
    block.ground("M1", *ground)
    block.label("VSS", "M2", 0.0, (ground[1] + ground[3]) / 2)
    w, _ = block.size("xcsense")
    mim = block.cmim("xcsense", -w / 2, ground[1] - 4.3 - w)
    block.plate_to_ground(mim, "lrb")
    block.top_plate(mim, sense, "M1", "EP")

    # input coupling at the row ends, below the substrate ties so that the
    # plane still reaches them, each joined at its inner edge
    w, _ = block.size("xcin1")
    for name, side, track in (("xcin1", -1, b1), ("xcin2", 1, b2)):
        nodes = block.devices[name][0]
        mim = block.cmim(name, side * cap_x - w / 2, -3.2 - w)
        ends = sorted((side * joint, side * (joint + 4.0)))
        block.bottom_plate(mim, (ends[0], track[0] - 2.4, ends[1], track[0] + track[1] / 2), "M2", nodes[1])
        block.label(nodes[0], "TM1", side * cap_x, -3.2 - w / 2)

    # base bias from VBPP below the bar
    base_bias(block, (("xrb1", -16.0, b1), ("xrb2", 16.0, b2)), -6.2, (-21.2, 1.0), "VBPP")

    # C_A and the damping branch on the A track
    w, _ = block.size("xca")
    mim = block.cmim("xca", -7.0 - w / 2, 7.6)
    block.plate_to_ground(mim, "lt")
    landing(block, mim, -7.0, line, "A")
    w, _ = block.size("xcda")
    mim = block.cmim("xcda", 7.0 - w / 2, 7.6)
    landing(block, mim, 7.0, line, "A")
    low, high = block.rppd("xrda", 14.5, 8.7, pad=1.6, wide=0.5)
    block.bottom_plate(mim, high, "M1", "DA")
    block.ground("M1", *low)

    # collector feed on the axis, bypassed by the large cap above
    low, high = block.rppd("xrfeed", 0.0, 8.0, pad=1.6, wide=0.5)
    block.stack("M1", "M2", *low, "VDD")
    block.label("VDD", "M2", 0.0, (low[1] + low[3]) / 2)
    w, _ = block.size("xcfeed")
    mim = block.cmim("xcfeed", -w / 2, 14.8)
    block.plate_to_ground(mim, "lrt")
    block.top_plate(mim, high, "M1", "FA")
    block.label("FA", "TM1", 0.0, (high[1] + high[3]) / 2)


def riolt_inject(block):
    def line(y, x1, x2, width):
        block.signal("M3", x1, y - width / 2, x2, y + width / 2)

    def tap(net, x, y, track, width):
        """Metal1 drop from y to a Metal3 line, through Metal2 there."""
        block.drop(x, y, track, width)
        block.stack("M2", "M3", x - width / 2, track[0] - track[1] / 2, x + width / 2, track[0] + track[1] / 2, net)

    units(block, [None, "xq3a", "xq4a", "xq4b", "xq3b", None])
    block.stack("M2", "M3", OUTER[0] - EMITTER, -EMITTER, OUTER[1] + EMITTER, EMITTER, "B")
    block.label("B", "M3", 0.0, 0.0)

    # tank lines above the row, each between a ground rail and the other line
    tp, tn = (5.9, 0.6), (7.5, 0.6)
    for y in (4.0, 9.4):
        block.ground("M3", -12.0, y - 0.5, 12.0, y + 0.5)
    line(tp[0], -10.55, 10.55, tp[1])
    line(tn[0], -10.55, 10.55, tn[1])
    for x in OUTER:
        tap("TP", x, C_FROM, tp, 0.8)
    for x in INNER:
        tap("TN", x, C_FROM, tn, 0.8)
    block.label("TP", "M3", 0.0, tp[0])
    block.label("TN", "M3", 0.0, tn[0])

    # node B: stacks up from the emitter bar between each outer and inner
    # unit, so that both sides reach the caps alike. The centres sit on a
    # multiple of both cut pitches, so the two stacks get equal cut counts.
    strap = 6.72
    for x in (-strap, strap):
        block.stack("M3", "TM1", x - 2.3, -EMITTER, x + 2.3, EMITTER, "B")

    # C_B over the left stack, the damping branch over the right one
    bottom = 11.0
    w, _ = block.size("xcb")
    mim = block.cmim("xcb", -strap - w / 2, bottom)
    block.plate_to_ground(mim, "lrt")
    block.reach("TM1", mim, (-strap - 1.2, 0.0, -strap + 1.2, EMITTER), 1.0)
    w, _ = block.size("xcdb")
    mim = block.cmim("xcdb", strap - w / 2, bottom)
    block.reach("TM1", mim, (strap - 1.2, 0.0, strap + 1.2, EMITTER), 1.0)
    low, high = block.rppd("xrdb", strap, mim[3] + 1.0 + 0.43 + 2.0, pad=2.0, wide=1.0)
    block.bottom_plate(mim, low, "M1", "DB")
    block.ground("M1", *high)

    # base lines below the row
    b1, b2 = (-4.9, 1.2), (-6.5, 1.2)
    reach = 15.7
    line(b1[0], -reach, OUTER[1] + 0.5, b1[1])
    line(b2[0], -OUTER[1] - 0.5, reach, b2[1])
    for x in OUTER:
        tap("B1", x, B_FROM, b1, 0.8)
    for x in INNER:
        tap("B2", x, B_FROM, b2, 0.8)
    # internal base nets labelled on Metal2 for the centroid test
    block.label("B1", "M2", OUTER[0], b1[0])
    block.label("B2", "M2", INNER[1], b2[0])

    # base bias
    vbinj = (-20.8, 0.8)
    _, l = block.size("xrb1")
    for name, x, base, track in (("xrb1", -15.3, "B1", b1), ("xrb2", 15.3, "B2", b2)):
        low, high = block.rppd(name, x, -7.2 - 1.43 - l, pad=1.0, wide=0.35)
        tap(base, x, high[1], track, 0.8)
        block.drop(x, low[3], vbinj, 0.8)
    block.track(vbinj[0], -reach, reach, vbinj[1])
    block.label("VBINJ", "M2", 0.0, vbinj[0])

    # The emitter bar and the tank lines cut the plane in two, so the VSS
    # port's stack is bridged on TopMetal1 to the plane above the rails. The
    # label is on Metal2, where the centroid test reads labels.
    block.ground("M2", -2.4, -18.2, 2.4, -9.6)
    block.stack("M4", "TM1", -2.4, -18.2, 2.4, -9.6, "VSS")
    block.label("VSS", "M2", 0.0, -13.9)
    block.box("TM1", -2.4, -9.6, 2.4, 9.2)
    block.box("TM1", -1.2, 9.2, 1.2, 10.2)
    block.stack("M4", "TM1", -1.2, 10.2, 1.2, 16.6, "VSS")

    # termination, centre-tap heads joined on the axis
    _, l = block.size("xrtp")
    centre, inner = -24.7, 3.0
    inp, tap_p = block.rppd("xrtp", centre, -inner - l, along="x", pad=3.0, wide=1.0)
    tap_n, inn = block.rppd("xrtn", centre, inner, along="x", pad=3.0, wide=1.0)
    w, _ = block.size("xct")
    mim = block.cmim("xct", -w / 2, centre - 3.0 - 1.2 - w)
    block.plate_to_ground(mim, "lrb")
    block.top_plate(mim, (tap_p[0], tap_p[1], tap_n[2], tap_n[3]), "M1", "CT")
    block.label("CT", "M2", 0.0, centre)

    # input lines to the coupling caps, bottom plates on the base lines
    w, _ = block.size("xcin1")
    for name, sign, head, net, base, track in (("xcin1", -1, inp, "INP", "B1", b1),
                                               ("xcin2", 1, inn, "INN", "B2", b2)):
        x = sign * 12.0
        mim = block.cmim(name, x - w / 2, b2[0] - 1.0 - w)
        block.bottom_plate(mim, (x - 1.5, track[0] - track[1] / 2, x + 1.5, track[0] + track[1] / 2), "M3", base)
        block.stack("M1", "M2", *head, net)
        block.label(net, "M2", (head[0] + head[2]) / 2, centre)
        near = head[0] if sign < 0 else head[2]
        block.box("M2", near, centre - 1.0, x + sign, centre + 1.0)
        block.stack("M2", "M3", x - 1.0, centre - 1.0, x + 1.0, centre + 1.0, net)
        block.signal("M3", x - 1.0, centre - 1.0, x + 1.0, mim[1] - 2.6)
        block.top_plate(mim, (x - 1.5, mim[1] - 4.6, x + 1.5, mim[1] - 2.6), "M3", net)

    # current sense of L_S's cold end below the centre tap, its ground head up
    _, l = block.size("xrsense")
    start = -60.5
    sense, ground = block.rppd("xrsense", 0.0, start, pad=1.6, wide=0.5)
    block.ground("M1", *ground)
    w, _ = block.size("xcsense")
    mim = block.cmim("xcsense", -w / 2, sense[1] - 4.3 - w)
    block.plate_to_ground(mim, "lrb")
    block.top_plate(mim, sense, "M1", "FS")
    block.label("FS", "TM1", 0.0, (sense[1] + sense[3]) / 2)


def riolt_buffer(block):
    # The emitter networks sit in a checkerboard about the origin. Each unit
    # runs straight up or down into its own bypass cap, P's outer units to the
    # top left and bottom right, N's inner units to the other two corners, so
    # each half holds one unit of each side and the fundamental ground current
    # closes between neighbouring caps rather than through the port.
    units(block, [None, "xq7a", "xq8b", "xq8a", "xq7b", None])
    straps = [("xq7a", OUTER[0], +1, "xcepa", "xrepa"), ("xq8b", INNER[0], -1, "xcenb", "xrenb"),
              ("xq8a", INNER[1], +1, "xcena", "xrena"), ("xq7b", OUTER[1], -1, "xcepb", "xrepb")]
    edge, gap = 16.8, 2.8            # emitter caps' inner corner
    end = edge - 1.2                 # straps stop short of the caps' bottom plates
    near = 15.5                      # landings on the signal lines
    spine = 33.6                     # ground spines beyond the row ends
    side, _ = block.size("xcepa")
    outside = gap + side + 2.2

    # ---- emitters -------------------------------------------------------------
    w, l = block.size("xrepa")
    for unit, x, up, cap, resistor in straps:
        net = block.devices[unit][0][2]
        block.stack("M3", "TM1", x - EMITTER, -up * EMITTER, x + EMITTER, up * end, net)
        block.label(net.upper(), "M3", x, 0.0)

        mim = block.cmim(cap, -gap - side if x < 0 else gap, edge if up > 0 else -edge - side)
        block.reach("TM1", mim, (x - EMITTER, up * (end - 1.0), x + EMITTER, up * end), 1.0)
        block.plate_to_ground(mim, "l" if x < 0 else "r")

        # resistor beside the strap, its ground head taken up into the plate
        low, high = block.rppd(resistor, up * (end - w / 2), x + up * 3.15 - l / 2, along="x", pad=4.0, wide=0.5)
        head, ground = (low, high) if up > 0 else (high, low)
        block.stack("M1", "M3", *head, net)
        block.stack("M1", "M5", ground[0], min(ground[1], up * edge), ground[2], max(ground[3], up * edge), "VSS")
        # Metal4 runs 0.3 um on under the plate, or the plane leaves a notch there
        block.box("M4", ground[0], up * edge, ground[2], up * (edge + 0.3))

    # ---- ground ---------------------------------------------------------------
    for up in (1, -1):
        block.stack("M4", "M5", -gap + 0.6, up * (edge - 0.6), gap - 0.6, up * (edge + side + 0.6), "VSS")
    for s in (1, -1):
        block.stack("M4", "M5", s * spine, -edge, s * outside, edge, "VSS")
        block.stack("M5", "TM1", s * (spine + 0.8), -edge + 1.7, s * (outside - 1.0), edge - 1.7, "VSS")
    block.ground("M2", -outside, -8.0, -spine, 8.0)
    block.label("VSS", "M2", -(spine + outside) / 2, 0.0)

    # ---- collectors above the row, bases below ---------------------------------
    cp, cn = (5.2, 1.6), (8.56, 1.6)
    bp, bn = (-5.4, 1.2), (-8.28, 1.2)
    vbbuf = (-30.0, 0.6)             # under the bottom caps, away from the bases
    for net, track, x1, x2 in (("CP", cp, -near - 2.0, 12.4), ("CN", cn, -12.4, near + 2.0),
                               ("BP", bp, -near - 5.0, 12.4), ("BN", bn, -12.4, near + 5.0)):
        block.track(track[0], x1, x2, track[1])
        block.label(net, "M2", 0.0, track[0])
    block.track(vbbuf[0], -near - 10.0, near + 10.0, vbbuf[1])
    block.label("VBBUF", "M2", 0.0, vbbuf[0])
    for x in OUTER:
        block.drop(x, C_FROM, cp, 1.6)
        block.drop(x, B_FROM, bp)
    for x in INNER:
        block.drop(x, C_FROM, cn, 1.6)
        block.drop(x, B_FROM, bn)

    # ---- collector shunt, output and base caps at the row ends ------------------
    wk, _ = block.size("xckp")
    ws, _ = block.size("xcsp")
    wc, _ = block.size("xccp")
    _, lb = block.size("xrbp")
    for s, collector, base, shunt, series, coupling, bias in (
            (-1, cp, bp, "xckp", "xcsp", "xccp", "xrbp"), (+1, cn, bn, "xckn", "xcsn", "xccn", "xrbn")):
        suffix = "P" if s < 0 else "N"
        x = s * near

        # shunt and series caps side by side, their top plates on one TopMetal1 sheet
        mim_k = block.cmim(shunt, s * 18.5 - (wk if s < 0 else 0), cp[0] - wk / 2)
        mim_s = block.cmim(series, s * 25.09 - (ws if s < 0 else 0), cp[0] - ws / 2)
        block.plate_to_ground(mim_k, "bt")
        block.stack("M2", "TM1", x - 2.0, 4.2, x + 2.0, 10.0, "C" + suffix)
        block.box("TM1", x - s * 2.0, mim_k[1] - 0.04, s * 26.1, 10.0)
        middle = (mim_s[0] + mim_s[2]) / 2
        block.bottom_plate(mim_s, (middle - 1.0, mim_s[3] + 0.6, middle + 1.0, mim_s[3] + 2.6), "M5", "OUT" + suffix)
        block.label("OUT" + suffix, "M5", middle, mim_s[3] + 1.6)

        # base coupling cap and bias resistor
        mim_c = block.cmim(coupling, s * 18.0 - (wc if s < 0 else 0), bp[0] - 0.6 - wc / 2)
        block.bottom_plate(mim_c, (x - 2.0, base[0] - 1.2, x + 2.0, base[0] + 1.2), "M2", "B" + suffix)
        block.label("T" + suffix, "TM1", (mim_c[0] + mim_c[2]) / 2, (mim_c[1] + mim_c[3]) / 2)
        low, high = block.rppd(bias, -12.6, s * 22.2 - lb / 2, along="x", pad=1.0, wide=0.3)
        feed, tap = (low, high) if s < 0 else (high, low)
        block.stack("M1", "M2", *feed, "VBBUF")
        block.box("M2", (feed[0] + feed[2]) / 2 - 0.3, vbbuf[0], (feed[0] + feed[2]) / 2 + 0.3, feed[3])
        block.drop((tap[0] + tap[2]) / 2, tap[3], base)

    # ---- feed resistor and its bypass above the top caps -----------------------
    wf, _ = block.size("xcfba")
    floor = edge + side + 4.4
    mims = [block.cmim("xcfba", -1.0 - wf, floor), block.cmim("xcfbb", 1.0, floor)]
    block.plate_to_ground(mims[0], "lt")
    block.plate_to_ground(mims[1], "rt")
    # 0.6 um from the caps' ground bands, which rules M4.f and M5.f ask of the wide pads
    low, high = block.rppd("xrfb", 0.0, floor + wf + 4.88, pad=1.6, wide=0.5)
    block.stack("M1", "TM1", *low, "FB")
    for mim in mims:
        block.reach("TM1", mim, low, 1.0)
    block.label("FB", "TM1", 0.0, (low[1] + low[3]) / 2)
    block.stack("M1", "M2", *high, "VDD")
    block.label("VDD", "M2", 0.0, (high[1] + high[3]) / 2)


def landing(block, mim, x, line, net):
    """Top plate of a cap taken to a Metal2 line (y, width) at x, with a
    wide TopVia1 array above the line and Via2 over its width."""
    block.top_plate(mim, (x - 2.0, line[0] - 1.6, x + 2.0, line[0] + 1.6), "M3", net)
    block.stack("M2", "M3", x - 2.0, line[0] - line[1] / 2, x + 2.0, line[0] + line[1] / 2, net)


BLOCKS = [riolt_inject, riolt_pushpush, riolt_osc, riolt_buffer]


def picture(paths):
    """The blocks side by side, captioned, for the datasheet."""
    import klayout.lay as lay
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("riolt_core")
    for path in paths:
        layout.read(str(path))
    captions, x = [], 0.0
    for path in paths:
        cell = layout.cell(path.stem)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        captions.append((path.stem, x + box.width() / 2, -6))
        x += box.width() + 20
    height = top.dbbox().top
    captions.append(("generated by layout/riolt_core.py", x / 2, height + 8))
    layout.write(str(OUT / "riolt_core.gds"))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(OUT / "riolt_core.gds"), True)
    view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    for text, cx, cy in captions:
        note = lay.Annotation()
        note.p1 = note.p2 = db.DPoint(cx, cy)
        note.fmt = text
        note.style = lay.Annotation.StyleLine
        note.outline = lay.Annotation.OutlineDiag
        note.main_xalign = lay.Annotation.AlignCenter
        view.insert_annotation(note)
    view.zoom_box(db.DBox(-10, -14, x - 10, height + 14))
    view.save_image(str(PICTURE), 1200, 480)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    kit = db.Layout()
    kit.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    only = sys.argv[1:]
    written = []
    for draw in BLOCKS:
        if only and draw.__name__ not in only:
            continue
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        unit = layout.create_cell("npn13G2")
        unit.copy_tree(kit.cell("npn13G2"))
        block = Block(layout, unit, draw.__name__)
        draw(block)
        block.finish()
        layout.write(str(OUT / f"{draw.__name__}.gds"))
        written.append(OUT / f"{draw.__name__}.gds")
        print(f"{draw.__name__}: {block.cell.dbbox().width():.1f} x {block.cell.dbbox().height():.1f} um")
    if not only:
        picture(written)


if __name__ == "__main__":
    main()
