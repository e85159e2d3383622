# Sizes table

import pytest

from bitrfcells import build, sizes


def write(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def test_sizes_reach_tcl_and_spice(tmp_path):
    print("sizes: one table gives Tcl and SPICE values", flush=True)
    path = write(tmp_path, "[hbt_pair]\nnx = 7\n")
    assert "set hbt_pair_nx 7" in sizes.tcl(path)
    assert ".param hbt_pair_nx=7" in sizes.spice(path)


@pytest.mark.parametrize("value", ["0", "11", "4.0", "true", '"4"'])
def test_sizes_refuse_emitter_count(tmp_path, value):
    print(f"sizes: nx = {value} must be refused", flush=True)
    path = write(tmp_path, f"[hbt_pair]\nnx = {value}\n")
    with pytest.raises(sizes.SizeError):
        sizes.emitters("hbt_pair", path)


def test_sizes_accept_limits(tmp_path):
    print("sizes: nx of 1 and 10 are taken", flush=True)
    for value in (1, 10):
        assert sizes.emitters("hbt_pair", write(tmp_path, f"[hbt_pair]\nnx = {value}\n")) == value


@pytest.mark.parametrize("text", [None, "[hbt_pair\nnx = 4\n", "[guard_ring]\nnx = 1\n"])
def test_sizes_refuse_missing_or_garbled_table(tmp_path, text):
    print(f"sizes: table {text!r} must be refused", flush=True)
    path = tmp_path / "sizes.toml" if text is None else write(tmp_path, text)
    with pytest.raises(sizes.SizeError):
        sizes.emitters("hbt_pair", path)


def test_build_refuses_unknown_cell(tmp_path, capsys):
    print("build: an unknown cell fails", flush=True)
    assert build.main(["--output", str(tmp_path), "nocell"]) == 1
    assert "no cell nocell" in capsys.readouterr().err


def test_build_refuses_bad_sizes(tmp_path):
    print("build: a garbled sizes table fails", flush=True)
    path = write(tmp_path, "[hbt_pair]\nnx = 0\n")
    assert build.main(["--output", str(tmp_path), "--sizes", str(path), "hbt_pair"]) == 1
    assert not (tmp_path / "hbt_pair.gds").exists()


ARRAY = {"kind": '"rsil"', "pattern": '"A B C D"', "join": '"series"', "width": "2.0", "length": "10.0",
         "bends": "0"}


def array_table(**changes):
    keys = {**ARRAY, **changes}
    return "[rsil_array]\n" + "".join(f"{key} = {value}\n" for key, value in keys.items() if value is not None)


def test_sizes_read_resistor_array(tmp_path):
    print("sizes: the rsil array table is read, and its words reach Tcl but not SPICE", flush=True)
    path = write(tmp_path, array_table())
    found = sizes.resistors("rsil_array", path)
    assert (found.kind, found.pattern, found.join, found.width, found.length) == ("rsil", "A B C D", "series", 2.0, 10.0)
    assert found.bends == 0
    assert "set rsil_array_bends 0" in sizes.tcl(path)
    assert "set rsil_array_pattern {A B C D}" in sizes.tcl(path)
    assert ".param rsil_array_width=2.0" in sizes.spice(path)
    assert "pattern" not in sizes.spice(path)


@pytest.mark.parametrize("change", [{"length": None}, {"kind": '"nokit"'}, {"kind": "1"}, {"pattern": '""'},
                                    {"pattern": '"   "'}, {"pattern": '"A b"'}, {"pattern": '"AB C"'},
                                    {"join": '"star"'}, {"width": "0.4"}, {"width": '"2.0"'}, {"length": "0.3"},
                                    {"bends": "-1"}, {"bends": "1.0"}, {"bends": "1.5"},
                                    {"bends": "true"}, {"bends": '"1"'}, {"bends": "2"}, {"bends": None}])
def test_sizes_refuse_resistor_array(tmp_path, change):
    print(f"sizes: rsil array with {change} must be refused", flush=True)
    with pytest.raises(sizes.SizeError):
        sizes.resistors("rsil_array", write(tmp_path, array_table(**change)))


def test_sizes_read_bent_resistor_array(tmp_path):
    print("sizes: an rsil array of units with one bend is read", flush=True)
    assert sizes.resistors("rsil_array", write(tmp_path, array_table(bends="1"))).bends == 1
