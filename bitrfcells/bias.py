# Bias bench figures

import sys
from pathlib import Path

from bitrfcells import sizes
from bitrfcells.rf import RawError, bench_main, read_plot

REFERENCE_CURRENT = 100e-6

# The reference ammeter must read the bench's source within this fraction.
REFERENCE_TOLERANCE = 0.001


def error_pct(reference, output, ratio):
    """Output current error against `ratio` times the reference, in percent of the drawn value."""
    if reference <= 0 or ratio <= 0:
        raise ValueError(f"reference {reference:.4g} A and ratio {ratio} must both be positive")
    return 100 * abs(output / (ratio * reference) - 1)


def mirror(folder, sizes_path=sizes.SIZES):
    folder = Path(folder)
    ratio = sizes.mirror("hv_mirror", sizes_path).ratio
    print(f"mirror: ratio 1:{ratio} from {sizes_path}", flush=True)

    # Read both currents at the operating point
    operating = read_plot(folder / "mirror_op.raw", "Operating Point")
    reference = operating.vector("i(vref)")[0].real
    output = -operating.vector("i(vout)")[0].real
    held = operating.vector("v(out)")[0].real
    gate = operating.vector("v(ref)")[0].real
    if abs(reference / REFERENCE_CURRENT - 1) > REFERENCE_TOLERANCE:
        raise RawError(f"{folder}: the reference ammeter read {reference * 1e6:.4g} uA, "
                       f"not the {REFERENCE_CURRENT * 1e6:.4g} uA of the bench")
    print(f"mirror: reference {reference * 1e6:.6g} uA at {gate:.4g} V, output {output * 1e6:.6g} uA at {held:.4g} V",
          flush=True)

    print(f"err_pct = {error_pct(reference, output, ratio):.6g}")


def main(argv=None):
    return bench_main("python -m bitrfcells.bias", "Figures of the bias benches from their raw files.",
                      {"mirror": (mirror, "output current error of hv_mirror")}, argv)


if __name__ == "__main__":
    sys.exit(main())
