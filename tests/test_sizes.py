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
