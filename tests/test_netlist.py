# ==============================================================================
# test_netlist.py -- hierarchical node names and device rules
# ==============================================================================
from pathlib import Path
import re
import tomllib

import pytest

from riolt import netlist

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def test_node_names_follow_ngspice():
    circuits = netlist.read_files([CASES / "hierarchy.spice"])
    found = {device.path: device.nodes for device in netlist.devices(circuits, "core", "xdut",
                                                                      ["vdd", "0", "outp", "outn"], {"npn13g2"})}
    assert found == {
        "xdut.xleft.xq1": ["outp", "xdut.inner_b1", "xdut.tail", "0"],
        "xdut.xleft.xq2": ["outn", "xdut.inner_b2", "xdut.xleft.mid", "0"],
        "xdut.xq3": ["outp", "xdut.inner_b1", "0", "0"],
    }


def test_port_count_mismatch_fails():
    circuits = netlist.parse([".subckt a x y\nxb x b\n.ends\n.subckt b p q\n.ends\n"])
    with pytest.raises(netlist.NetlistError, match="1 nodes for 2 ports"):
        netlist.devices(circuits, "a", "xdut", ["n1", "n2"], {"npn13g2"})


def test_unknown_top_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.devices({}, "riolt", "xdut", [], {"npn13g2"})


# ------------------------------------------------------------------------------
# Rules of the design files
# ------------------------------------------------------------------------------
DESIGN = sorted((ROOT / "design").glob("riolt_*.spice"))


def instances(model):
    for path in DESIGN:
        for circuit in netlist.read_files([path]).values():
            for words in circuit.instances:
                name, nodes, used, params = netlist.split_instance(words)
                if used == model:
                    yield path.name, name, params


def test_design_files_exist():
    names = {path.name for path in DESIGN}
    for block in ("bias", "pushpush", "inject", "osc", "trim", "buffer"):
        assert f"riolt_{block}.spice" in names


def test_every_hbt_is_a_unit_instance():
    found = list(instances("npn13g2"))
    assert found
    for file, name, params in found:
        assert params.get("nx", "1") == "1", f"{file}: {name} is not a unit"
        assert "m" not in params, f"{file}: {name} uses m"


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_mos_devices_carry_junction_areas(model):
    for file, name, params in instances(model):
        for key in ("as", "ad", "ps", "pd"):
            assert key in params, f"{file}: {name} has no {key}"


def drawn_blocks():
    config = tomllib.loads((ROOT / "signoff/riolt.toml").read_text())
    return {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}


def test_drawn_blocks_are_known():
    assert drawn_blocks() == {"riolt_pushpush", "riolt_inject", "riolt_osc", "riolt_buffer"}


def test_wire_loads_only_where_not_drawn():
    # a drawn block takes its wiring from extraction, so an estimate would count it twice
    drawn = drawn_blocks()
    for path in DESIGN:
        loaded = re.search(r"cparasitic", path.read_text(), re.I) is not None
        assert loaded != (path.stem in drawn), f"{path.name}: wire loads {'kept' if loaded else 'missing'}"


def test_drawn_blocks_have_wire_loads_for_schematic_runs():
    # the schematic runs take a drawn block's wiring from design/wires instead
    assert {path.stem for path in (ROOT / "design/wires").glob("*.spice")} == drawn_blocks()


def test_every_cmim_fits_one_device():
    # rule MIM.g of the kit allows at most 5625 um2, 75 um a side, for one cmim
    found = list(instances("cap_cmim"))
    assert found
    for file, name, params in found:
        width = float(params["w"].rstrip("u"))
        length = float(params["l"].rstrip("u"))
        assert width * length <= 5625 and max(width, length) <= 75, f"{file}: {name} is {width} x {length} um"
