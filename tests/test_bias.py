# Tests of the bias bench figures

import pytest

from bitrfcells import bias
from test_passive import figure
from test_rf import write_raw

SIZES_TEXT = "[hv_mirror]\nratio = {ratio}\nfingers = 4\nfinger_width = 10.0\nlength = 3.0\n"


def write_bench(folder, output, reference=100e-6, held=0.4):
    """Write mirror_op.raw as the bench would: output sunk from VOUT, reference fed through VREF."""
    return write_raw(folder / "mirror_op.raw", "Operating Point",
                     {"v(out)": held, "v(ref)": 0.99, "i(vref)": reference, "i(vout)": -output})


def write_sizes(folder, ratio=4):
    path = folder / "sizes.toml"
    path.write_text(SIZES_TEXT.format(ratio=ratio))
    return path


def test_error_by_hand():
    # 390 uA against 4 x 100 uA is 10 uA short of 400 uA, 2.5 %
    assert bias.error_pct(100e-6, 390e-6, 4) == pytest.approx(2.5, rel=1e-9)


@pytest.mark.parametrize("output", [390e-6, 410e-6])
def test_error_is_the_same_either_side(tmp_path, capsys, output):
    bias.mirror(write_bench(tmp_path, output).parent, write_sizes(tmp_path))
    value = figure(capsys, "err_pct")
    print(f"mirror: {output * 1e6:.0f} uA gives err_pct {value}", flush=True)
    assert value == pytest.approx(2.5, rel=1e-6)


def test_error_just_past_the_limit(tmp_path, capsys):
    bias.mirror(write_bench(tmp_path, 379.6e-6).parent, write_sizes(tmp_path))
    assert figure(capsys, "err_pct") == pytest.approx(5.1, rel=1e-6)


@pytest.mark.parametrize("ratio, expected", [(4, 0.0), (2, 100.0)])
def test_error_takes_the_ratio_from_sizes(tmp_path, capsys, ratio, expected):
    bias.mirror(write_bench(tmp_path, 400e-6).parent, write_sizes(tmp_path, ratio))
    assert figure(capsys, "err_pct") == pytest.approx(expected, abs=1e-6)


def test_refuses_wrong_reference(tmp_path):
    write_bench(tmp_path, 400e-6, reference=50e-6)
    with pytest.raises(bias.RawError, match="reference"):
        bias.mirror(tmp_path, write_sizes(tmp_path))


@pytest.mark.parametrize("reference, ratio", [(0.0, 4), (-1e-6, 4), (1e-4, 0)])
def test_error_refuses_nonpositive(reference, ratio):
    with pytest.raises(ValueError):
        bias.error_pct(reference, 400e-6, ratio)


def test_main_fails_without_raw_file(tmp_path, capsys):
    assert bias.main(["mirror", "--dir", str(tmp_path), "--sizes", str(write_sizes(tmp_path))]) == 1
    assert "no such raw file" in capsys.readouterr().err


def test_main_fails_on_garbled_raw(tmp_path, capsys):
    (tmp_path / "mirror_op.raw").write_bytes(b"\x00\x17garbled\xff" * 20)
    assert bias.main(["mirror", "--dir", str(tmp_path), "--sizes", str(write_sizes(tmp_path))]) == 1
    assert "failed" in capsys.readouterr().err


def test_main_fails_without_output_vector(tmp_path, capsys):
    write_raw(tmp_path / "mirror_op.raw", "Operating Point", {"v(out)": 0.4, "v(ref)": 0.99, "i(vref)": 100e-6})
    assert bias.main(["mirror", "--dir", str(tmp_path), "--sizes", str(write_sizes(tmp_path))]) == 1
    assert "i(vout)" in capsys.readouterr().err


def test_main_fails_without_sizes(tmp_path, capsys):
    write_bench(tmp_path, 400e-6)
    assert bias.main(["mirror", "--dir", str(tmp_path), "--sizes", str(tmp_path / "none.toml")]) == 1
    assert "unreadable sizes" in capsys.readouterr().err
