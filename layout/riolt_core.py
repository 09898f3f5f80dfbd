# ==============================================================================
# riolt_core.py -- layout of the four HBT blocks of the tripler
# ==============================================================================
# Run with $PYTHON_EXE from the project's root: writes build/gds/CELL.gds for
# each block and doc/riolt_core.png. Device sizes are read from
# design/CELL.spice, so the drawing follows the schematic when it is retuned.
import os
from pathlib import Path
import re
import sys

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path[:0] = [str(KIT / "libs.tech/klayout/python"),
                str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]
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
CUT_RULE = {"V1": (0.19, 0.22, 0.05), "V2": (0.19, 0.22, 0.05), "V3": (0.19, 0.22, 0.05),
            "V4": (0.19, 0.22, 0.05), "TV1": (0.42, 0.42, 0.42)}

# npn13G2 cell of the kit, Nx = 1
UNIT_PITCH = 6.3               # rings abut
C_STRIP = (1.02, 1.26)         # collector Metal1, y
B_STRIP = (-1.26, -1.02)       # base Metal1, y
E_PAD = (-0.925, -0.77, 0.925, 0.785)   # emitter Metal2
UNIT_TOP, UNIT_BOTTOM = 3.78, -3.33

TRACK = 0.6                    # Metal2 track and Metal3 drop width
TRACK_PITCH = 1.4
GAP = 2.0                      # between devices in a row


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
        self.tracks = {}        # (channel, net) -> y
        self.taps = {}          # (channel, net) -> x list
        self.drops = []         # (layer, x1, x2, y1, y2, net)
        self.labels = {}

    # ---- primitives ----------------------------------------------------------
    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(LAYERS[layer], 0)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def vias(self, lower, x, y, width, height):
        """Cut array between metal lower and the next, filling a width x height pad at x, y."""
        cut = CUT[lower]
        size, space, enclosure = CUT_RULE[cut]
        columns = max(1, int((width - 2 * enclosure + space) // (size + space)))
        rows = max(1, int((height - 2 * enclosure + space) // (size + space)))
        if columns > 3 and rows > 3 and cut != "TV1":
            # wide arrays need the larger spacing of rule Vn.b1
            space = 0.29
            columns = max(1, int((width - 2 * enclosure + space) // (size + space)))
            rows = max(1, int((height - 2 * enclosure + space) // (size + space)))
        x0 = x - (columns * size + (columns - 1) * space) / 2
        y0 = y - (rows * size + (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                left, bottom = x0 + i * (size + space), y0 + j * (size + space)
                self.box(cut, left, bottom, left + size, bottom + size)
        upper = METALS[METALS.index(lower) + 1]
        self.box(lower, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.box(upper, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def stack(self, low, high, x, y, width, height):
        for metal in METALS[METALS.index(low):METALS.index(high)]:
            self.vias(metal, x, y, width, height)

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, x, y)))

    def pcell(self, model, params):
        return self.layout.create_cell(model, "SG13_dev", params)

    def device(self, name, model):
        nodes, found, params = self.devices[name]
        if found != model:
            raise SystemExit(f"{self.name}: {name} is {found}, not {model}")
        self.used.add(name)
        return nodes, params

    # ---- channels ------------------------------------------------------------
    def channel(self, side, base, nets, widths=None):
        """Metal2 tracks above (side +1) or below (-1) y = base, first net nearest."""
        widths = widths or {}
        y = base
        for net in nets:
            width = widths.get(net, TRACK)
            y += side * (width / 2)
            self.tracks[(side, net)] = (y, width)
            y += side * (width / 2 + TRACK_PITCH - TRACK)
        return y

    def drop(self, side, net, x, y, width=TRACK, layer="M3"):
        """Vertical wire from a terminal at x, y to its track, with the cut there."""
        track, track_width = self.tracks[(side, net)]
        self.box(layer, x - width / 2, y, x + width / 2, track)
        self.drops.append((layer, x - width / 2, x + width / 2, min(y, track), max(y, track), net))
        if layer == "M3":
            self.vias("M2", x, track, width, track_width)
        else:
            self.vias("M1", x, track, width, track_width)
        self.taps.setdefault((side, net), []).append(x)

    def feed(self, net, x, width=TRACK):
        """Metal3 from the net's upper track to its lower one, past the row."""
        top, top_width = self.tracks[(+1, net)]
        bottom, bottom_width = self.tracks[(-1, net)]
        self.box("M3", x - width / 2, bottom, x + width / 2, top)
        self.drops.append(("M3", x - width / 2, x + width / 2, bottom, top, net))
        self.vias("M2", x, top, width, top_width)
        self.vias("M2", x, bottom, width, bottom_width)
        self.taps.setdefault((+1, net), []).append(x)
        self.taps.setdefault((-1, net), []).append(x)

    def finish(self):
        for (side, net), (y, width) in self.tracks.items():
            xs = self.taps.get((side, net), [])
            if not xs:
                continue
            left, right = min(xs) - 0.6, max(xs) + 0.6
            self.box("M2", left, y - width / 2, right, y + width / 2)
            self.labels.setdefault(net, (left + 0.3, y))
        for first in range(len(self.drops)):
            for second in range(first + 1, len(self.drops)):
                a, b = self.drops[first], self.drops[second]
                if a[0] == b[0] and a[5] != b[5] and a[1] < b[2] + 0.25 and b[1] < a[2] + 0.25 \
                        and a[3] < b[4] + 0.25 and b[3] < a[4] + 0.25:
                    raise SystemExit(f"{self.name}: drops of {a[5]} and {b[5]} meet near x = {a[1]:.2f}")
        missing = {name for name in self.devices if self.devices[name][1] != "cparasitic"} - self.used
        if missing:
            raise SystemExit(f"{self.name}: not drawn: {', '.join(sorted(missing))}")
        for net, (x, y) in self.labels.items():
            self.cell.shapes(self.layout.layer(LAYERS["M2"], 25)).insert(db.DText(net, db.DTrans(x, y)))

    # ---- devices -------------------------------------------------------------
    def hbt_row(self, x0, units, emitters, stub=TRACK):
        """Units left to right, each (instance or None for a dummy). The
        collector drops up and the base down, on Metal1; emitters is a list of
        (net, instances, side) to join and take to a track."""
        centres = {}
        for i, unit in enumerate(units):
            x = x0 + i * UNIT_PITCH
            self.place(self.kit, x, 0)
            if unit is None:
                # dummy: emitter joined to both strips, all to ground
                self.box("M2", x - 0.3, -2.3, x + 0.3, 2.3)
                self.vias("M1", x, 2.0, 0.6, 0.5)
                self.vias("M1", x, -2.0, 0.6, 0.5)
                self.drop(+1, "VSS", x, C_STRIP[0], layer="M1")
                self.drop(-1, "VSS", x, B_STRIP[1], layer="M1")
                continue
            nodes, _ = self.device(unit, "npn13g2")
            collector, base = nodes[0], nodes[1]
            self.drop(+1, collector, x, C_STRIP[0], width=stub, layer="M1")
            self.drop(-1, base, x, B_STRIP[1], layer="M1")
            centres[unit] = x
        for net, members, side, at in emitters:
            xs = [centres[unit] for unit in members]
            for unit in members:
                if self.devices[unit][0][2] != net:
                    raise SystemExit(f"{self.name}: {unit} emitter is not {net}")
            if at is None:
                # a strip joins neighbours, then one drop between them
                self.box("M2", min(xs) + E_PAD[0], E_PAD[1], max(xs) + E_PAD[2], E_PAD[3])
                x = (min(xs) + max(xs)) / 2
                self.vias("M2", x, 0, stub, 1.2)
                self.drop(side, net, x, 0, width=stub)
            else:
                # units apart: a drop from each to the track
                for x in xs:
                    self.vias("M2", x + at, 0, stub, 1.2)
                    self.drop(side, net, x + at, 0, width=stub)

    def cmim(self, name, x, side, y):
        """MIM beyond the row line y on side, from x on. The bottom plate
        comes out on Metal5 towards the channel, the top plate on a
        TopMetal1 tab to the left."""
        nodes, params = self.device(name, "cap_cmim")
        x += 3.4
        w, l = si(params["w"]) * 1e6, si(params["l"]) * 1e6
        cell = self.pcell("cmim", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"})
        plate = cell.dbbox_per_layer(self.layout.layer(LAYERS["TM1"], 0))
        mim = y + side * 2.6                                     # facing edge
        self.place(cell, x, mim if side > 0 else mim - l)
        near = mim - side * (plate.top - l if side < 0 else -plate.bottom)
        far = near + side * 2.0
        self.box("TM1", x - 3.4, near, x + 1.0, far)
        self.box("M5", x - 3.4, near, x - 1.6, far)
        middle = (near + far) / 2
        self.vias("M5", x - 2.5, middle, 1.8, 2.0)
        self.stack("M3", "M5", x - 2.5, middle, 1.8, 2.0)
        self.drop(side, nodes[0], x - 2.5, middle, width=1.2)
        width = min(w, 2.0)
        self.box("M5", x + w / 2 - width / 2, y, x + w / 2 + width / 2, mim - side * 0.6)
        self.stack("M3", "M5", x + w / 2, y + side * 0.8, width, 1.6)
        self.drop(side, nodes[1], x + w / 2, y + side * 0.8, width=min(width, 1.2))
        return x + w + 0.6

    def rppd(self, name, x, side, y):
        """Resistor lying along x beyond the row line y, both ends dropped."""
        nodes, params = self.device(name, "rppd")
        w, l = si(params["w"]) * 1e6, si(params["l"]) * 1e6
        cell = self.pcell("rppd", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "b": "0", "ps": "0.18u"})
        left = x + 0.43 + 0.9
        middle = y + side * (w / 2 + 0.6)
        self.place(cell, left + l, middle - w / 2, rotation=1)
        height = max(0.6, w - 0.04)
        for end, sign, net in ((left, -1, nodes[0]), (left + l, +1, nodes[1])):
            inner, outer = end + sign * 0.13, end + sign * 1.33
            self.box("M1", inner, middle - height / 2, outer, middle + height / 2)
            pad = end + sign * 0.88
            self.stack("M1", "M3", pad, middle, 0.9, height)
            self.drop(side, net, pad, middle, width=min(0.9, height))
        return left + l + 1.33

    def row(self, x, side, y, names):
        """Devices placed one after another along x, each moved on until its
        drops clear those already drawn on the same side."""
        for name in names:
            while any(abs(x + offset - other) < 2.0 for offset in self.drop_offsets(name)
                      for other in self.drop_centres(side)):
                x += 0.5
            if name == "ptap":
                x = self.ptap(x, side, y) + GAP
            elif self.devices[name][1] == "cap_cmim":
                x = self.cmim(name, x, side, y) + GAP
            else:
                x = self.rppd(name, x, side, y) + GAP
        return x

    def drop_offsets(self, name):
        if name == "ptap":
            return [1.0]
        _, model, params = self.devices[name]
        w, l = si(params["w"]) * 1e6, si(params["l"]) * 1e6
        if model == "cap_cmim":
            return [0.9, 3.4 + w / 2]
        return [0.45, 1.33 + l + 0.88]

    def drop_centres(self, side):
        """Metal3 drops that reach the channel on side from the row."""
        return [(drop[1] + drop[2]) / 2 for drop in self.drops
                if drop[0] == "M3" and (drop[3] < 0 if side < 0 else drop[4] > 0)]

    def ptap(self, x, side, y):
        cell = self.pcell("ptap1", {"w": "2u", "l": "2u"})
        bottom = y + 0.6 if side > 0 else y - 2.6
        self.place(cell, x, bottom)
        self.stack("M1", "M3", x + 1.0, bottom + 1.0, 1.6, 1.6)
        self.drop(side, "VSS", x + 1.0, bottom + 1.0, width=1.2)
        return x + 2.0


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
UP_BASE, DOWN_BASE = UNIT_TOP + 0.8, UNIT_BOTTOM - 0.8


def riolt_inject(block):
    up = block.channel(+1, UP_BASE, ["TP", "TN", "B", "DB", "VSS"])
    down = block.channel(-1, DOWN_BASE, ["B1", "B2", "VSS", "INP", "INN", "CT", "VBINJ"])
    block.hbt_row(0, [None, "xq3a", "xq4a", "xq4b", "xq3b", None],
                  [("B", ["xq3a", "xq4a", "xq4b", "xq3b"], +1, None)])

    block.row(2, +1, up + 1, ["ptap", "xcb", "xcdb", "xrdb"])

    block.row(-6, -1, down - 1, ["xrtp", "xcin1", "xrb1", "xrb2", "xcin2", "xrtn", "xct", "ptap"])


def riolt_pushpush(block):
    up = block.channel(+1, UP_BASE, ["A", "DA", "VSS", "FA", "VDD"])
    down = block.channel(-1, DOWN_BASE, ["B1", "B2", "E1", "E2", "VSS", "INP", "INN", "VBPP"])
    block.hbt_row(0, [None, "xq1a", "xq2a", "xq2b", "xq1b", None],
                  [("E1", ["xq1a", "xq1b"], -1, 0.0), ("E2", ["xq2a", "xq2b"], -1, None)])
    block.row(-2, +1, up + 1, ["ptap", "xca", "xcda", "xrda", "xrfeed", "xcfeed"])
    block.row(-20, -1, down - 1, ["xcin1", "xrb1", "xre1", "ptap", "xre2", "xrb2", "xcin2"])


def riolt_osc(block):
    up = block.channel(+1, UP_BASE, ["TP", "TN", "VSS", "TF", "VDD"])
    down = block.channel(-1, DOWN_BASE, ["BP", "BN", "EO", "VSS", "TP", "TN", "VBOSC"])
    block.hbt_row(0, [None, "xq5a", "xq6a", "xq6b", "xq5b", None],
                  [("EO", ["xq5a", "xq6a", "xq6b", "xq5b"], -1, None)])
    block.feed("TP", -4.5)
    block.feed("TN", 36.0)
    block.row(-2, +1, up + 1, ["xctp", "ptap", "xctn", "xrtf", "xctf"])
    block.row(-14, -1, down - 1, ["xccp", "xrbp", "xre", "ptap", "xrbn", "xccn"])


def riolt_buffer(block):
    wide = {net: 1.5 for net in ("CP", "CN", "FB", "VDD", "VSS", "EMP", "EMN")}
    up = block.channel(+1, UP_BASE, ["CP", "CN", "OUTP", "OUTN", "VSS", "FB", "VDD"], wide)
    down = block.channel(-1, DOWN_BASE, ["BP", "BN", "EMP", "EMN", "VSS", "TP", "TN", "VBBUF"], wide)
    block.hbt_row(0, [None, "xq7a", "xq8a", "xq8b", "xq7b", None],
                  [("EMP", ["xq7a", "xq7b"], -1, 0.0), ("EMN", ["xq8a", "xq8b"], -1, None)], stub=1.2)
    block.row(-12, +1, up + 1, ["xckp", "xcsp", "xcsn", "xckn", "ptap", "xrfb", "xcfba", "xcfbb"])
    block.row(-60, -1, down - 1, ["xcep", "xccp", "xrbp", "xrep", "ptap", "xren", "xrbn", "xccn", "xcen"])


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
