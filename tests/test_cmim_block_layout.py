# DC-block arrays of large cap_cmim units, layout and sizes

import json
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from bitrfcells import build, schematic, sizes
from bitrfcells.devices import cmim
from bitrfcells.drawing import STACK, stack_nets
from bitrfcells.primitives import cmim_block
from bitrfcells.tech import LAYERS
from test_layout import flat_region, new_layout

ROOT = Path(__file__).resolve().parent.parent
PORTS = ["CB2P", "CB2M", "CBDP", "CBDM", "CB3P", "CB3M", "VSS"]
UNITS = {"cb2": 8, "cbd": 8, "cb3": 6}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = build.build("cmim_blocks", tmp_path_factory.mktemp("gds"))
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("cmim_blocks")


def write_tables(folder, capacitors, side=40.0, pair="cb2", mirror="cbd", single=("cb3",)):
    """Write a sizing of `capacitors` (name: units) and a sizes table that points at it; None writes a garbled one."""
    sizing = folder / "sizes.json"
    if capacitors is None:
        sizing.write_text("{garbled")
    else:
        entries = {name: {"units": units} for name, units in capacitors.items()}
        sizing.write_text(json.dumps({"capacitors": entries, "sizes": {"cmim_side": side}}))
    table = folder / "sizes.toml"
    table.write_text(f'[cmim_blocks]\npair = {json.dumps(pair)}\nmirror = {json.dumps(mirror)}\n'
                     f'single = {json.dumps(list(single))}\nsizing = "{sizing}"\n')
    return table


def test_blocks_follow_the_sizing():
    print("test: cb2, its mirror cbd and cb3 at the sizing's units and side")
    found = sizes.READERS["cmim_blocks"]("cmim_blocks")
    sizing = json.loads((ROOT / "build" / "qcirc" / "sizes.json").read_text())
    assert [block.name for block in found.arrays] == ["cb2", "cbd", "cb3"]
    assert found.pair.units == found.mirror.units == sizing["capacitors"]["cb2"]["units"]
    assert found.singles[0].units == sizing["capacitors"]["cb3"]["units"]
    assert {block.side for block in found.arrays} == {sizing["sizes"]["cmim_side"]}
    assert cmim_block.ports(found) == PORTS


def test_every_unit_is_an_instance_of_the_device_cell():
    found = sizes.READERS["cmim_blocks"]("cmim_blocks")
    for block in (found.pair, *found.singles):
        plan = cmim_block.Plan(block)
        print(f"test: {block.name} holds {block.units} units of {cmim.cell_name(block.side)} "
              f"in {plan.rows} rows of {plan.columns}")
        layout = new_layout()
        drawn = cmim_block.draw_block(layout, block, 10.0)
        names = [layout.cell(instance.cell_index).name for instance in drawn.cell.each_inst()]
        assert names == [cmim.cell_name(block.side)] * block.units
        assert flat_region(layout, drawn.cell, "MIM").count() == block.units


def test_cbd_is_cb2_mirrored_about_the_axis(built):
    layout, cell = built
    print("test: cbd is the cell of cb2 placed with a mirror about y = 0")
    placed = {}
    for instance in cell.each_inst():
        placed.setdefault(layout.cell(instance.cell_index).name, []).append(instance.dcplx_trans)
    pair = sorted(placed["cmim_block_cb2"], key=lambda trans: trans.is_mirror())
    assert [trans.is_mirror() for trans in pair] == [False, True]
    assert pair[1].disp.y == -pair[0].disp.y and pair[1].disp.x == pair[0].disp.x

    # Compare the flattened shapes of both halves on every drawn layer
    extent = layout.cell("cmim_block_cb2").dbbox()
    above = db.DBox(extent.left, 0, extent.right, cell.dbbox().top).to_itype(layout.dbu)
    below = db.DBox(extent.left, cell.dbbox().bottom, extent.right, 0).to_itype(layout.dbu)
    flip = db.Trans(db.Trans.M0)
    compared = 0
    for name in LAYERS:
        if name.endswith(".text"):
            continue
        region = flat_region(layout, cell, name)
        upper, lower = region & db.Region(above), region & db.Region(below)
        assert (upper.transformed(flip) ^ lower).is_empty(), f"{name} differs between cb2 and cbd"
        compared += not upper.is_empty()
    print(f"test: {compared} layers drawn in the pair's window, each equal to its mirror image")
    assert compared >= 6


def test_port_nets_and_no_dummy_units(built):
    layout, cell = built
    netlister, layers = stack_nets(layout, cell, STACK)
    circuit = netlister.netlist().circuit_by_name("cmim_blocks")
    names = sorted(net.name for net in circuit.each_net() if net.name)
    print(f"test: labelled nets {names}")
    assert names == sorted(PORTS)

    # Read each MIM's plates by the nets of TopMetal1 and Metal5 at its centre
    plates = Counter()
    for polygon in flat_region(layout, cell, "MIM").each():
        centre = polygon.bbox().center()
        top = netlister.probe_net(layers["TopMetal1"], centre)
        bottom = netlister.probe_net(layers["Metal5"], centre)
        plates[top.name if top else None, bottom.name if bottom else None] += 1
    print(f"test: MIM units by plates {dict(plates)}")
    assert dict(plates) == {(name.upper() + "P", name.upper() + "M"): units for name, units in UNITS.items()}


def test_substrate_tap_on_vss(built):
    layout, cell = built
    print("test: a p+ tap ring with contacts under the Metal1 labelled VSS")
    tap = flat_region(layout, cell, "Activ") & flat_region(layout, cell, "pSD")
    assert not tap.is_empty()
    assert (flat_region(layout, cell, "Cont") - tap).is_empty()

    # Probe the middle of the ring's left side
    netlister, layers = stack_nets(layout, cell, ["Metal1"])
    net = netlister.probe_net(layers["Metal1"], db.Point(tap.bbox().left + 250, tap.bbox().center().y))
    assert net is not None and net.name == "VSS"


@pytest.mark.parametrize("change", [{"units": 0}, {"units": -2}, {"units": True}, {"units": 8.0}, {"side": 6.0},
                                    {"side": 80.0}, {"side": "40"}, {"side": 40.005}, {"name": "CB2"},
                                    {"name": "2cb"}])
def test_check_refuses(change):
    block = cmim_block.Block(**{**{"name": "cb2", "units": 8, "side": 40.0}, **change})
    print(f"test: {block} must be refused")
    with pytest.raises(ValueError):
        cmim_block.check(block)
    with pytest.raises(ValueError):
        cmim_block.draw_block(new_layout(), block, 10.0)


@pytest.mark.parametrize("mirror, single", [(cmim_block.Block("cbd", 7, 40.0), ()),
                                            (cmim_block.Block("cbd", 8, 30.0), ()),
                                            (cmim_block.Block("cb2", 8, 40.0), ()),
                                            (cmim_block.Block("cbd", 8, 40.0), (cmim_block.Block("cbd", 6, 40.0),))])
def test_pair_check_refuses(mirror, single):
    blocks = cmim_block.Blocks(pair=cmim_block.Block("cb2", 8, 40.0), mirror=mirror, singles=single)
    print(f"test: {blocks} must be refused")
    with pytest.raises(ValueError):
        cmim_block.draw(new_layout(), blocks)


def test_reader_takes_units_from_the_sizing(tmp_path):
    print("test: the reader takes cb2 and cb3 from the sizing and gives cbd the units of cb2")
    table = write_tables(tmp_path, {"cb2": 3, "cb3": 1}, side=20.0)
    found = sizes.blocks("cmim_blocks", table)
    assert found == cmim_block.Blocks(pair=cmim_block.Block("cb2", 3, 20.0), mirror=cmim_block.Block("cbd", 3, 20.0),
                                      singles=(cmim_block.Block("cb3", 1, 20.0),))


@pytest.mark.parametrize("capacitors, options", [
    (None, {}), ({}, {}), ({"cb2": 8}, {}), ({"cb2": 0, "cb3": 6}, {}), ({"cb2": 8, "cb3": 6.5}, {}),
    ({"cb2": 8, "cb3": 6}, {"side": 6.0}), ({"cb2": 8, "cb3": 6}, {"side": 80.0}),
    ({"cb2": 8, "cb3": 6}, {"side": "40"}), ({"cb2": 8, "cbd": 7, "cb3": 6}, {}),
    ({"cb2": 8, "cb3": 6}, {"single": ("cb2",)}), ({"cb2": 8, "cb3": 6}, {"mirror": "cb2"}),
    ({"cb2": 8, "cb3": 6}, {"single": "cb3"}), ({"cb2": 8, "cb3": 6}, {"pair": 2}),
])
def test_reader_refuses_a_missing_or_garbled_sizing(tmp_path, capacitors, options):
    print(f"test: capacitors {capacitors} with {options} must be refused")
    with pytest.raises(sizes.SizeError) as error:
        sizes.blocks("cmim_blocks", write_tables(tmp_path, capacitors, **options))
    print(f"test: {error.value}")


def test_reader_refuses_a_missing_sizing_file(tmp_path):
    table = tmp_path / "sizes.toml"
    table.write_text(f'[cmim_blocks]\npair = "cb2"\nmirror = "cbd"\nsingle = []\nsizing = "{tmp_path / "none.json"}"\n')
    with pytest.raises(sizes.SizeError, match="make qcirc-sizes"):
        sizes.blocks("cmim_blocks", table)


def test_schematic_holds_every_unit(tmp_path):
    text = schematic.blocks_text("cmim_blocks", write_tables(tmp_path, {"cb2": 3, "cb3": 2}))
    ports = re.findall(r"^C \{iopin\.sym\} \S+ \S+ 0 0 \{name=p\d+ lab=(\S+)\}$", text, re.MULTILINE)
    units = re.findall(r"^C \{sg13g2_pr/cap_cmim\.sym\} \S+ \S+ 0 0 \{name=C_(\w+?)_\d+ model=cap_cmim "
                       r"w=40u l=40u spiceprefix=X\}$", text, re.MULTILINE)
    labels = re.findall(r"^C \{lab_pin\.sym\} \S+ \S+ 0 0 \{name=lC_(\w+?)_\d+_([PM]) lab=(\S+)\}$", text, re.MULTILINE)
    print(f"test: ports {ports}, units {dict(Counter(units))}")
    assert "Generated by python -m bitrfcells.schematic cmim_blocks from" in text.splitlines()[1]
    assert ports == PORTS
    assert Counter(units) == {"CB2": 3, "CBD": 3, "CB3": 2}
    assert all(net == name + plate for name, plate, net in labels) and len(labels) == 16
    assert " m=" not in text


def test_committed_schematic_follows_sizing():
    print("test: xschem/cmim_blocks.sch is the one written from build/qcirc/sizes.json")
    assert (ROOT / "xschem" / "cmim_blocks.sch").read_text() == schematic.blocks_text("cmim_blocks")
