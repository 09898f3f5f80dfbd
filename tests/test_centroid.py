# ==============================================================================
# test_centroid.py -- common centroid of each drawn pair
# ==============================================================================
# The two sides of a pair are told apart by the net that each unit's base
# reaches in the built GDS, traced through the metal, so a swapped unit is
# seen although DRC and LVS pass.
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
BLOCKS = {"riolt_pushpush": ("B1", "B2"), "riolt_inject": ("B1", "B2"),
          "riolt_osc": ("BP", "BN"), "riolt_buffer": ("BP", "BN")}

# ------------------------------------------------------------------------------
# Layers of the kit, and the base strip of the npn13G2 unit cell
# ------------------------------------------------------------------------------
METALS = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)]
LABELS = (10, 25)
BASE_POINT = (0.0, -1.14)


def base_nets(gds):
    """(x, y, net) for every npn13G2 unit in the top cell of a GDS."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = [l2n.make_layer(layout.layer(*pair), f"l{pair[0]}") for pair in METALS]
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    labels = l2n.make_text_layer(layout.layer(*LABELS), "labels")
    l2n.connect(layers[2], labels)
    l2n.extract_netlist()

    units = []
    for instance in top.each_inst():
        if instance.cell.name != "npn13G2":
            continue
        origin = instance.dcplx_trans.disp
        net = l2n.probe_net(layers[0], db.DPoint(origin.x + BASE_POINT[0], origin.y + BASE_POINT[1]))
        units.append((origin.x, origin.y, net.name if net else None))
    return units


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
        top.shapes(layout.layer(*LABELS)).insert(db.DText(net, db.DTrans(-0.5, y)))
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
