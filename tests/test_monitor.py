import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import monitor  # noqa: E402
from lanemeas import MeasureError  # noqa: E402


# FLIP LEVEL

def search(threshold, start=0.0, first=32.0, count=9):
    """Levels and decisions of a halving search against an ideal comparator."""
    levels, reads, level = [], [], start
    for j in range(count):
        read = int(level > threshold)
        levels.append(level)
        reads.append(read)
        level += -first / 2 ** j if read else first / 2 ** j
    return levels, reads


def test_flip_level_of_a_search():
    levels, reads = search(7.3)
    assert monitor.flip_level(levels, reads) == pytest.approx(7.3, abs=0.25)
    levels, reads = search(-21.9, start=-10.0)
    assert monitor.flip_level(levels, reads) == pytest.approx(-21.9, abs=0.25)


def test_flip_level_is_the_middle_of_the_gap():
    assert monitor.flip_level([1.0, 1.4, 0.0, 3.0], [0, 1, 0, 1]) == pytest.approx(1.2)


def test_flip_level_inverted_decisions_fail():
    # a swapped sign reads high below and low above, which cannot be a flip
    with pytest.raises(MeasureError):
        monitor.flip_level([0.0, 0.2, 0.4], [1, 1, 0])


def test_flip_level_needs_both_reads_and_resolution():
    with pytest.raises(MeasureError):
        monitor.flip_level([0.0, 1.0, 2.0], [1, 1, 1])
    with pytest.raises(MeasureError):
        monitor.flip_level([0.0, 2.0], [0, 1])


@pytest.mark.parametrize("levels, reads", [
    ([0.0, np.nan], [0, 1]),
    ([0.0, 0.1, 0.2], [0, 1]),
    ([0.0, 0.1], [0, 2]),
    ([], []),
])
def test_flip_level_garbled_input_fails(levels, reads):
    with pytest.raises(MeasureError):
        monitor.flip_level(levels, reads)


# RESIDUAL AND WORST

def ideal_levels(step=5.0, offset=0.0):
    return offset + step * (np.arange(128) - 64)


def test_residual_cancels_an_offset():
    levels = ideal_levels()
    offset = 9.0
    flips = {}
    for code in monitor.LEVEL_CODES:
        flips[(code, 0)] = levels[code] + offset
        flips[(128 - code, 1)] = -(levels[128 - code] + offset)
    assert monitor.residuals(levels, flips) == pytest.approx([0.0, 0.0, 0.0])


def test_residual_keeps_a_gain_error():
    # a DAC 2 % strong at the pad gives 3 mV at 150 mV in both swap states
    levels = ideal_levels()
    flips = {}
    for code in monitor.LEVEL_CODES:
        flips[(code, 0)] = 1.02 * levels[code] + 4.0
        flips[(128 - code, 1)] = -(1.02 * levels[128 - code] + 4.0)
    assert monitor.residuals(levels, flips) == pytest.approx([-3.0, 0.0, 3.0])


def test_residual_needs_every_flip_and_128_levels():
    levels = ideal_levels()
    with pytest.raises(MeasureError):
        monitor.residuals(levels, {(34, 0): 1.0})
    with pytest.raises(MeasureError):
        monitor.residuals(levels[:100], {})


def test_worst_abs_in_both_orders():
    assert monitor.worst_abs([1.0, -4.5, 3.0]) == 4.5
    assert monitor.worst_abs([3.0, -4.5, 1.0][::-1]) == 4.5
    assert monitor.worst_abs([-1.0, 2.0]) == 2.0
    assert monitor.worst_abs([2.0, -1.0]) == 2.0
    with pytest.raises(MeasureError):
        monitor.worst_abs([])
    with pytest.raises(MeasureError):
        monitor.worst_abs([1.0, np.inf])


# LEVELS AND NETLIST

# STATIC LEVELS

def test_zero_crossing_of_a_line():
    # sa differential 0.37 (x - 12) mV
    assert monitor.zero_crossing([10.0, 11.0], [-0.74, -0.37]) == pytest.approx(12.0)
    assert monitor.zero_crossing([-150.5, -149.5], [0.185, 0.555]) == pytest.approx(-151.0)


def test_zero_crossing_rejects_a_falling_or_flat_gain():
    with pytest.raises(MeasureError):
        monitor.zero_crossing([10.0, 11.0], [0.37, 0.0])
    with pytest.raises(MeasureError):
        monitor.zero_crossing([10.0, 11.0], [1.0, 1.0])


@pytest.mark.parametrize("levels, values", [
    ([11.0, 10.0], [0.0, 0.37]),
    ([10.0, 11.0], [0.0, np.nan]),
    ([10.0], [0.0]),
])
def test_zero_crossing_garbled_input_fails(levels, values):
    with pytest.raises(MeasureError):
        monitor.zero_crossing(levels, values)


def test_read_points_in_order():
    log = "point 1 2.5e-03\nnoise\npoint 0 -1.0e-03\n"
    assert monitor.read_points(log, 2) == [-1.0e-03, 2.5e-03]
    with pytest.raises(MeasureError):
        monitor.read_points(log, 3)
    with pytest.raises(MeasureError):
        monitor.read_points("point 0 nan\n", 1)
    with pytest.raises(MeasureError):
        monitor.read_points("point 0 garbage\n", 1)


def test_operating_deck_sets_code_and_pads():
    text = monitor.operating_deck([(94, 20.0)], 0.7, 0.5, ("ap", "an"))
    assert "alter vthr1 dc = 0.7" in text and "alter vthr0 dc = 0" in text
    assert "alter vpadp dc = 0.510000000" in text and "alter vpadn dc = 0.490000000" in text
    assert "v(xfront.ap) - v(xfront.an)" in text


def test_dynamic_gain_from_the_end_codes():
    static = ideal_levels()
    measured = {0: 0.85 * static[0], 64: 0.0, 127: 0.85 * static[127]}
    assert monitor.dynamic_gain(static, measured) == pytest.approx(0.85)
    with pytest.raises(MeasureError):
        monitor.dynamic_gain(static, {0: -300.0, 64: 0.0})
    with pytest.raises(MeasureError):
        monitor.dynamic_gain(static, {0: 300.0, 127: -300.0})


def test_worst_difference_in_both_orders():
    expected = ideal_levels()
    assert monitor.worst_difference({0: -322.0, 127: 316.0}, expected) == pytest.approx(2.0)
    assert monitor.worst_difference({0: -319.0, 127: 318.0}, expected) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        monitor.worst_difference({}, expected)
    with pytest.raises(MeasureError):
        monitor.worst_difference({0: np.nan}, expected)


def test_code_bits():
    assert monitor.code_bits(94) == [0, 1, 1, 1, 1, 0, 1]
    for bad in (128, -1, 3.0, True):
        with pytest.raises(MeasureError):
            monitor.code_bits(bad)


def test_front_end_keeps_swap_dac_and_sa():
    level = (monitor.spice.ROOT / "circuits" / "monitor.sp").read_text()
    text, inputs = monitor.front_end(level, {"monswap": "monswap", "mondac": "mondac_seed1", "sa": "sa"})
    assert "mondac_seed1" in text and "monclk" not in text and "mondes" not in text
    assert len(inputs) == 2
    with pytest.raises(MeasureError):
        monitor.front_end(level.replace("Xsa ", "Xother "), {c: c for c in monitor.FRONT_CELLS})


def test_mismatch_draw_is_fixed_and_scaled():
    cells = "".join((monitor.spice.ROOT / "circuits" / f"{c}.sp").read_text() for c in monitor.FRONT_CELLS)
    one, again = monitor.mismatch_draw(cells, 3), monitor.mismatch_draw(cells, 3)
    assert one == again
    assert one != monitor.mismatch_draw(cells, 4)
    sizes = dict(monitor.devices(cells, "mondac"))
    text = monitor.variant(cells, "mondac", "mondac_x", {"Nsrc6": 1e-3})
    assert "delvtrand=1.000000e-03" in text and ".ends mondac_x" in text
    assert sizes["Nsrc6"] == 2048                  # nfin=4 m=512
    with pytest.raises(MeasureError):
        monitor.variant(cells, "mondac", "mondac_x", {"Nmissing": 1e-3})


def test_interpolated_levels_follow_the_ratio():
    static = 5.0 * (np.arange(128) - 64) + 0.3
    ratio = 0.85 + 0.0002 * np.arange(128)
    decided = 1.0 + ratio * (static - static[64])
    grid = {c: decided[c] for c in (0, 32, 64, 96, 127)}
    levels = monitor.interpolated_levels(static, grid)
    assert levels[64] == pytest.approx(1.0)
    assert np.max(np.abs(levels - decided)) < 0.01
    # the static levels carry the code's own steps, which the interpolation keeps
    bumped = static.copy()
    bumped[65:] += 2.0
    levels = monitor.interpolated_levels(bumped, {c: 1.0 + 0.85 * (bumped[c] - bumped[64]) for c in grid})
    assert levels[70] - levels[64] == pytest.approx(0.85 * (bumped[70] - bumped[64]), abs=1e-9)


def test_interpolated_levels_refuse_bad_input():
    static = 5.0 * (np.arange(128) - 64)
    with pytest.raises(MeasureError):
        monitor.interpolated_levels(static, {0: -280.0, 127: 270.0})
    with pytest.raises(MeasureError):
        monitor.interpolated_levels(static[:100], {0: -280.0, 64: 0.0, 127: 270.0})
    with pytest.raises(MeasureError):
        monitor.interpolated_levels(static, {0: 280.0, 64: 0.0, 127: -270.0})
