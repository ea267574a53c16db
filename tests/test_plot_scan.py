import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import plot_scan  # noqa: E402
from lanemeas import MeasureError  # noqa: E402

LEVELS = 5.0 * (np.arange(128) - 64) + 1.0


def test_counts_of_a_known_pad():
    bits = np.array([1, 1, 1, 0, 0, 0])
    pad = np.array([100.0, 150.0, 200.0, -90.0, -140.0, -190.0])
    counts = plot_scan.scan_counts(bits, pad, LEVELS)
    # swap 0: code 84 flips at 101 mV, so one 1 reads low; code 94 at 151 mV, two
    assert counts[("upper", 0)][84] == 1 and counts[("upper", 0)][94] == 2
    # swap 1 flips at -L(c): code 44 at +99 mV, so no 1 reads low; code 34 at +149 mV, one
    assert counts[("upper", 1)][44] == 0 and counts[("upper", 1)][34] == 1
    # a 0 reads high above its threshold: code 46 flips at -89 mV in swap 0, so none; code 44 at -99, one
    assert counts[("lower", 0)][46] == 0 and counts[("lower", 0)][44] == 1
    assert counts[("lower", 1)][80] == 0 and counts[("lower", 1)][82] == 1
    # the edges are monotonic and walk the other way for the other edge
    assert np.all(np.diff(counts[("upper", 0)]) >= 0) and np.all(np.diff(counts[("lower", 0)]) <= 0)


def test_counts_refuse_garbled_input():
    with pytest.raises(MeasureError):
        plot_scan.scan_counts([1, 2], [1.0, 2.0], LEVELS)
    with pytest.raises(MeasureError):
        plot_scan.scan_counts([1, 0], [1.0], LEVELS)
    with pytest.raises(MeasureError):
        plot_scan.scan_counts([1, 0], [1.0, float("nan")], LEVELS)


def test_levels_from_the_parameter_file(tmp_path):
    path = tmp_path / "monitor.params"
    stored = LEVELS - LEVELS[64]
    path.write_text("step_ps 1\nlevels_mv 128 " + " ".join(f"{v:.3f}" for v in stored) + "\noffset_mv -1.0\n")
    assert plot_scan.read_levels(path) == pytest.approx(LEVELS)
    path.write_text("levels_mv 128 " + " ".join(f"{v:.3f}" for v in stored[:100]) + "\noffset_mv -1.0\n")
    with pytest.raises(MeasureError):
        plot_scan.read_levels(path)
    path.write_text("levels_mv 128 " + " ".join(f"{v:.3f}" for v in stored[::-1]) + "\noffset_mv -1.0\n")
    with pytest.raises(MeasureError):
        plot_scan.read_levels(path)
    with pytest.raises(MeasureError):
        plot_scan.read_levels(tmp_path / "missing.params")
