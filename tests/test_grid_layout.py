# Series-parallel resistor grid layout

import json
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from bitrfcells import build, passive, sizes
from bitrfcells.devices import resistor
from bitrfcells.drawing import stack_nets
from bitrfcells.primitives import resistor_grid

ROOT = Path(__file__).resolve().parent.parent
LIMIT_PCT = 1.0


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


@pytest.fixture(scope="module")
def grids():
    return sizes.READERS["resistor_grids"]("resistor_grids")


def primitive_corners():
    with open(ROOT / "signoff" / "primitives.limits.toml", "rb") as stream:
        return [corner["name"] for corner in tomllib.load(stream)["corner"]]


def test_grids_follow_the_sizing(grids):
    print("test: the test cell holds rup, rin and rd at the sizing's counts and units")
    found = json.loads((ROOT / "build" / "qcirc" / "sizes.json").read_text())
    assert [grid.name for grid in grids] == ["rup", "rin", "rd"]
    for grid in grids:
        entry = found["resistors"][grid.name]
        assert (grid.kind, grid.series, grid.parallel) == (entry["kind"], entry["series"], entry["parallel"])
        assert (grid.width, grid.length) == (found["sizes"][f"{grid.kind}_width"], found["sizes"][f"{grid.kind}_length"])


def test_every_unit_is_an_instance_of_one_device_cell(grids):
    for grid in grids:
        print(f"test: {grid.name} holds {grid.series} x ({grid.parallel} + 2) units of one device cell")
        layout = new_layout()
        drawn = resistor_grid.draw_grid(layout, grid)
        assert drawn.cell.name == resistor_grid.cell_name(grid)
        names = [layout.cell(instance.cell_index).name for instance in drawn.cell.each_inst()]
        assert names == [resistor.cell_name(grid.kind, grid.width, grid.length)] * (grid.series * (grid.parallel + 2))


def test_ports_are_separate_nets_and_rings_one(tmp_path):
    print("test: each end of each grid is a net of its own, and every ring is on VSS")
    path = build.build("resistor_grids", tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    netlister, _ = stack_nets(layout, layout.cell("resistor_grids"), ["Metal1", "Metal2"])
    circuit = netlister.netlist().circuit_by_name("resistor_grids")
    names = sorted(net.name for net in circuit.each_net() if net.name)
    assert names == sorted(["RUP1", "RUP2", "RIN1", "RIN2", "RD1", "RD2", "VSS"])


def test_hand_wiring_keeps_every_grid_within_the_limit(grids):
    print("test: the schematic's value plus both ends' wiring by hand stays within 1 % at every corner")
    for corner in primitive_corners():
        units = passive.unit_ohms(corner, {grid.kind for grid in grids})
        for grid in grids:
            drawn = resistor_grid.draw_grid(new_layout(), grid)
            nominal = grid.series / grid.parallel * units[grid.kind]
            wiring = sum(resistor_grid.end_resistance(end) for end in drawn.ends)
            error = 100 * wiring / nominal
            print(f"test: {corner} {grid.name} {nominal:.4f} ohm, wiring {wiring:.4f} ohm, {error:.3f} %")
            assert error < LIMIT_PCT


def test_end_resistance_by_hand():
    print("test: one end of round numbers against the sum worked by hand")
    end = resistor_grid.End(row=db.DBox(0, 9.9, 2, 10.1), field=db.DBox(-4, 3, 6, 9), vias=20,
                            lead=db.DBox(-4, -2, 6, 9), pin=db.DBox(-4, -2, 6, 0))

    # Metal1 1 um at 2 um and 2 um at 10 um, 20 cuts, Metal2 4 um and 2 um at 10 um
    expected = 0.110 * (1 / 2 + 2 / 10) + 9.0 / 20 + 0.088 * (4 / 10 + 2 / 10)
    assert resistor_grid.end_resistance(end) == pytest.approx(expected, rel=1e-12)


def test_end_resistance_refuses_an_end_without_vias():
    end = resistor_grid.End(row=db.DBox(0, 9.9, 2, 10.1), field=db.DBox(-4, 3, 6, 9), vias=0,
                            lead=db.DBox(-4, -2, 6, 9), pin=db.DBox(-4, -2, 6, 0))
    with pytest.raises(ValueError):
        resistor_grid.end_resistance(end)


@pytest.mark.parametrize("change", [{"series": 0}, {"parallel": True}, {"parallel": 2.0}, {"kind": "nokit"},
                                    {"name": "Rup"}, {"width": 0.1}])
def test_check_refuses(change):
    grid = resistor_grid.Grid(name="rup", kind="rppd", series=2, parallel=2, width=6.0, length=0.9)
    with pytest.raises(ValueError):
        resistor_grid.check(resistor_grid.Grid(**{**grid.__dict__, **change}))


def write_tables(folder, resistors, entries):
    sizing = folder / "sizes.json"
    sizing.write_text(json.dumps({"resistors": entries, "sizes": {"rppd_width": 6.0, "rppd_length": 0.9}})
                      if entries is not None else "{garbled")
    table = folder / "sizes.toml"
    table.write_text(f'[resistor_grids]\nresistors = {json.dumps(resistors)}\nsizing = "{sizing}"\n')
    return table


def test_reader_takes_counts_from_the_sizing(tmp_path):
    table = write_tables(tmp_path, ["rup"], {"rup": {"kind": "rppd", "series": 3, "parallel": 2}})
    assert sizes.grids("resistor_grids", table) == (resistor_grid.Grid("rup", "rppd", 3, 2, 6.0, 0.9),)


@pytest.mark.parametrize("resistors, entries", [(["rup"], None), (["rup"], {}), (["rup", "rup"], {"rup": {}}),
                                                ([], {}), (["rup"], {"rup": {"kind": "rppd", "series": 0,
                                                                             "parallel": 2}})])
def test_reader_refuses_missing_or_garbled_sizing(tmp_path, resistors, entries):
    print(f"test: resistors {resistors} with sizing {entries} must be refused")
    table = write_tables(tmp_path, resistors, entries)
    with pytest.raises(sizes.SizeError):
        sizes.grids("resistor_grids", table)


def test_reader_refuses_a_missing_sizing_file(tmp_path):
    table = tmp_path / "sizes.toml"
    table.write_text(f'[resistor_grids]\nresistors = ["rup"]\nsizing = "{tmp_path / "none.json"}"\n')
    with pytest.raises(sizes.SizeError, match="make qcirc-sizes"):
        sizes.grids("resistor_grids", table)
