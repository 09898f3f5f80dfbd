# ==============================================================================
# test_centroid.py -- common centroid of each drawn pair
# ==============================================================================
# The two sides of a pair are told apart by the net that each unit's base
# reaches in the built GDS, traced through the metal, so a swapped unit is
# seen although DRC and LVS pass.
from pathlib import Path

import klayout.db as db
import pytest

from riolt import netlist

ROOT = Path(__file__).parent.parent
BLOCKS = {"riolt_pushpush": ("B1", "B2"), "riolt_inject": ("B1", "B2"),
          "riolt_osc": ("BP", "BN"), "riolt_buffer": ("BP", "BN")}

# ------------------------------------------------------------------------------
# Layers of the kit, and the base strip of the npn13G2 unit cell
# ------------------------------------------------------------------------------
METALS = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)]
M1, M5, TM1 = (8, 0), (67, 0), (126, 0)
TEXT = 25
BASE_POINT = (0.0, -1.14)


def trace(gds):
    """The top cell of a GDS with its nets traced through every metal and
    cut, named by the labels on each metal."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    flat = db.Layout()
    flat.read(str(gds))
    flat.top_cell().flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat.top_cell(), []))
    layers = {pair: l2n.make_layer(flat.layer(*pair), f"l{pair[0]}") for pair in METALS}
    stack = [layers[pair] for pair in METALS]
    for layer in stack:
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    for pair in METALS[::2]:
        labels = l2n.make_text_layer(flat.layer(pair[0], TEXT), f"t{pair[0]}")
        l2n.connect(layers[pair], labels)
    l2n.extract_netlist()
    return layout, top, l2n, layers


def net_at(l2n, layer, point):
    net = l2n.probe_net(layer, point)
    return net.name if net and net.name else None


def base_nets(gds):
    """(x, y, net) for every npn13G2 unit in the top cell of a GDS."""
    _, top, l2n, layers = trace(gds)
    units = []
    for instance in top.each_inst():
        if instance.cell.name != "npn13G2":
            continue
        origin = instance.dcplx_trans.disp
        net = net_at(l2n, layers[M1], db.DPoint(origin.x + BASE_POINT[0], origin.y + BASE_POINT[1]))
        units.append((origin.x, origin.y, net))
    return units


def passives(gds):
    """Centre, kind and terminal nets of every rppd and cmim in the top
    cell, as (x, y, kind, {net, net}). A resistor's terminals are its head pads on Metal1,
    a MIM's its TopMetal1 plate and the Metal5 rim of its bottom plate."""
    layout, top, l2n, layers = trace(gds)
    found = []
    for instance in top.each_inst():
        name = instance.cell.name.split("$")[0]
        if name not in ("rppd", "cmim"):
            continue
        move = instance.dcplx_trans
        if name == "rppd":
            pads = [shape.dbbox() for shape in instance.cell.shapes(layout.layer(*M1)).each()]
            points = [(M1, box.center()) for box in pads]
        else:
            plate = instance.cell.dbbox_per_layer(layout.layer(*M5))
            points = [(TM1, instance.cell.dbbox_per_layer(layout.layer(*TM1)).center()),
                      (M5, db.DPoint(plate.left + 0.3, plate.center().y))]
        nets = frozenset(net_at(l2n, layers[layer], move * point) for layer, point in points)
        centre = instance.dbbox().center()
        found.append((centre.x, centre.y, name, nets))
    return found


def centre(units):
    return (sum(unit[0] for unit in units) / len(units), sum(unit[1] for unit in units) / len(units))


@pytest.mark.parametrize("block", sorted(BLOCKS))
def test_pair_sides_share_one_centroid(block):
    gds = ROOT / "build/gds" / f"{block}.gds"
    assert gds.is_file(), f"{gds} is missing: run make layout"
    units = base_nets(gds)
    sides = {}
    for unit in units:
        sides.setdefault(unit[2], []).append(unit)
    assert sorted(sides, key=str) == sorted(BLOCKS[block] + ("VSS",)), f"{block}: bases reach {sorted(sides, key=str)}"

    first, second = (sides[net] for net in BLOCKS[block])
    assert len(first) == len(second) == 2
    (x1, y1), (x2, y2) = centre(first), centre(second)
    assert abs(x1 - x2) < 0.005 and abs(y1 - y2) < 0.005, f"{block}: centroids ({x1}, {y1}) and ({x2}, {y2})"

    xs = sorted(unit[0] for unit in units)
    assert sorted(unit[0] for unit in sides["VSS"]) == [xs[0], xs[-1]], f"{block}: dummies not at the row ends"


# ------------------------------------------------------------------------------
# Matched passives mirrored about the pair's axis
# ------------------------------------------------------------------------------
# Each entry sets one device, or the centroid of a group, against its mirror
# image; a device set against itself must sit on the axis.
MATCHED = {
    "riolt_osc": [("xrbp", "xrbn"), ("xccp", "xccn"), ("xctp", "xctn"), ("xre", "xre")],
    "riolt_pushpush": [("xrb1", "xrb2"), ("xcin1", "xcin2"), ("xre1a", "xre1b"), ("xre2a", "xre2b"),
                       (("xre1a", "xre1b"), ("xre2a", "xre2b"))],
    "riolt_inject": [("xrb1", "xrb2"), ("xcin1", "xcin2"), ("xrtp", "xrtn")],
    "riolt_buffer": [("xrbp", "xrbn"), ("xccp", "xccn"), ("xrepa", "xrena"), ("xrepb", "xrenb"),
                     ("xcepa", "xcena"), ("xcepb", "xcenb"), ("xckp", "xckn"), ("xcsp", "xcsn")],
}
MIRROR_TOLERANCE = 1.0


def schematic_passives(block):
    circuits = netlist.read_files([ROOT / "design" / f"{block}.spice"])
    ports = circuits[block].ports
    found = netlist.devices(circuits, block, "", ports, {"rppd", "cap_cmim"})
    kinds = {"rppd": "rppd", "cap_cmim": "cmim"}
    return {device.path: (kinds[device.model], frozenset(node.upper() for node in device.nodes[:2]))
            for device in found}


def members(group):
    return (group,) if isinstance(group, str) else group


def mirror_error(axis, first, second):
    """How far the second centre (x, y) lies from the mirror image of the
    first about x = axis, across and along."""
    return abs(first[0] + second[0] - 2 * axis), abs(first[1] - second[1])


@pytest.mark.parametrize("block", sorted(MATCHED))
def test_matched_passives_mirror_about_the_axis(block):
    gds = ROOT / "build/gds" / f"{block}.gds"
    assert gds.is_file(), f"{gds} is missing: run make layout"
    units = [unit for unit in base_nets(gds) if unit[2] != "VSS"]
    axis = centre(units)[0]
    drawn = passives(gds)
    wanted = {name for pair in MATCHED[block] for group in pair for name in members(group)}
    places = {}
    for name, (kind, nets) in schematic_passives(block).items():
        if name not in wanted:
            continue
        matches = [(x, y) for x, y, drawn_kind, found in drawn
                   if drawn_kind == kind and {net.upper() for net in found if net} == nets]
        assert len(matches) == 1, f"{block}: {name} between {sorted(nets)} is drawn {len(matches)} times"
        places[name] = matches[0]
    for first, second in MATCHED[block]:
        dx, dy = mirror_error(axis, centre([places[name] for name in members(first)]),
                              centre([places[name] for name in members(second)]))
        assert dx <= MIRROR_TOLERANCE and dy <= MIRROR_TOLERANCE, \
            f"{block}: {first} and {second} not mirrored about x = {axis:.2f}, off by {dx:.2f} um across and {dy:.2f} um along"


# ------------------------------------------------------------------------------
# The check itself, on drawings made here
# ------------------------------------------------------------------------------
def draw_row(path, order):
    """A row of unit cells whose bases reach labelled Metal2 tracks."""
    layout = db.Layout()
    layout.dbu = 0.001
    unit = layout.create_cell("npn13G2")
    unit.shapes(layout.layer(8, 0)).insert(db.DBox(-0.9, -1.26, 0.9, -1.02))
    top = layout.create_cell("row")
    m1, v1, m2 = (layout.layer(*pair) for pair in [(8, 0), (19, 0), (10, 0)])
    tracks = {"P": -5.0, "N": -6.0, "VSS": -7.0}
    for i, net in enumerate(order):
        x = 6.3 * i
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, 0)))
        top.shapes(m1).insert(db.DBox(x - 0.3, tracks[net] - 0.3, x + 0.3, -1.02))
        top.shapes(v1).insert(db.DBox(x - 0.1, tracks[net] - 0.1, x + 0.1, tracks[net] + 0.1))
    for net, y in tracks.items():
        top.shapes(m2).insert(db.DBox(-1, y - 0.3, 6.3 * len(order), y + 0.3))
        top.shapes(layout.layer(10, TEXT)).insert(db.DText(net, db.DTrans(-0.5, y)))
    layout.write(str(path))


def test_trace_finds_each_base(tmp_path):
    gds = tmp_path / "row.gds"
    draw_row(gds, ["VSS", "P", "N", "N", "P", "VSS"])
    assert [unit[2] for unit in sorted(base_nets(gds))] == ["VSS", "P", "N", "N", "P", "VSS"]


def test_swapped_unit_moves_the_centroid(tmp_path):
    gds = tmp_path / "row.gds"
    draw_row(gds, ["VSS", "N", "P", "N", "P", "VSS"])
    units = base_nets(gds)
    first = [unit for unit in units if unit[2] == "P"]
    second = [unit for unit in units if unit[2] == "N"]
    assert abs(centre(first)[0] - centre(second)[0]) == pytest.approx(6.3)


def test_mirror_error_in_both_orders():
    assert mirror_error(0.0, (-16.0, -9.0), (16.0, -9.0)) == (0.0, 0.0)
    assert mirror_error(0.0, (-14.5, -9.0), (16.0, -9.0)) == pytest.approx((1.5, 0.0))
    assert mirror_error(0.0, (16.0, -9.0), (-14.5, -9.0)) == pytest.approx((1.5, 0.0))
    assert mirror_error(2.0, (1.0, 3.0), (3.0, 5.0)) == (0.0, 2.0)
    assert mirror_error(2.0, (2.0, 0.0), (2.0, 0.0)) == (0.0, 0.0)
