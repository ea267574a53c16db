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


def test_residual_needs_every_flip_and_its_levels():
    levels = ideal_levels()
    with pytest.raises(MeasureError):
        monitor.residuals(levels, {(34, 0): 1.0})
    with pytest.raises(MeasureError):
        monitor.residuals(levels[:100], {})
    flips = {(code, swap): 0.0 for code in monitor.LEVEL_CODES for swap in (0, 1)}
    sparse = {code: levels[code] for code in (0, 34, 64, 94, 127)}
    assert len(monitor.residuals(sparse, flips)) == 3
    del sparse[94]
    with pytest.raises(MeasureError):
        monitor.residuals(sparse, flips)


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


# LEVELS BY CODE

def dac(code):
    """A DAC of 5.3 mV a code with a step of 2 mV where bit 5 turns over, offset 1.2 mV."""
    code = np.asarray(code)
    return 1.2 + 5.3 * (code - 64) + 2.0 * (code >= 64) - 2.0 * (code >= 96) + 2.0 * (code < 32)


def test_levels_read_only_where_characterised():
    levels = monitor.checked_levels({64: 1.0, 94: 150.0})
    assert levels[94] == 150.0
    with pytest.raises(MeasureError):
        levels[93]
    with pytest.raises(MeasureError):
        levels[-1]


def test_checked_levels_from_a_dict_or_all_codes():
    assert len(monitor.checked_levels(list(dac(np.arange(128))))) == 128
    assert monitor.checked_levels({np.int64(3): -300.0, 64: 1.0})[3] == -300.0


@pytest.mark.parametrize("levels", [
    {64: 1.0, 94: 1.0},
    {64: 1.0, 34: 5.0},
    {64: 1.0, 128: 400.0},
    {64: 1.0, True: -300.0},
    {64: 1.0, 94.0: 150.0},
    {64: float("nan")},
    {},
    list(range(127)),
    None,
])
def test_checked_levels_garbled_fail(levels):
    with pytest.raises(MeasureError):
        monitor.checked_levels(levels)


def test_first_beyond_on_every_code():
    levels = monitor.checked_levels(list(dac(np.arange(128))))
    # 1.2 + 5.3 (c - 64) + 2 >= 82 from code 79 on, and <= -61 at code 52 and below
    assert monitor.first_beyond(levels, 82.0, 1) == (79, True)
    assert monitor.first_beyond(levels, -61.0, -1) == (52, True)
    # twice the level lies twice as far out
    assert monitor.first_beyond(levels, 164.0, 1) == (95, True)


def test_first_beyond_on_a_few_codes():
    truth = {c: float(dac(c)) for c in range(128)}
    some = {c: truth[c] for c in (64, 78, 79)}
    assert monitor.first_beyond(some, 82.0, 1) == (79, True)
    # a gap between the decided codes gives an estimate that is not settled
    wide = {c: truth[c] for c in (64, 70, 90)}
    code, settled = monitor.first_beyond(wide, 82.0, 1)
    assert not settled and 70 < code <= 90
    assert monitor.first_beyond({c: truth[c] for c in (64, 70)}, 82.0, 1) == (None, False)
    with pytest.raises(MeasureError):
        monitor.first_beyond({c: truth[c] for c in (70, 90)}, 82.0, 1)
    with pytest.raises(MeasureError):
        monitor.first_beyond(some, -82.0, 1)


class FakeCharacterisation(monitor.Characterisation):
    """The bracket search on a known DAC, with no simulation, counting the codes decided."""

    def __init__(self):
        self.levels = monitor.Levels()
        self.static = {}
        self.decided = []

    def statics(self, codes):
        self.static.update({c: float(dac(c)) - 6.0 * (c - 64) / 64 for c in codes})
        return {c: self.static[c] for c in codes}

    def decide(self, codes):
        new = sorted(set(codes) - set(self.levels))
        self.decided.append(new)
        self.levels.update({c: float(dac(c)) for c in new})
        return self.levels


def test_bracket_decides_only_near_the_targets():
    fake = FakeCharacterisation()
    targets = [(150.0, 1), (-150.0, -1), (-140.0, -1), (140.0, 1)]
    found = fake.bracket(targets)
    every = monitor.checked_levels(list(dac(np.arange(128))))
    assert found == [monitor.first_beyond(every, *target)[0] for target in targets]
    assert found[0] != found[3] and found[1] != found[2]
    for (_, direction), code in zip(targets, found):
        assert code in fake.levels and code - direction in fake.levels
    assert len(fake.levels) <= 13
    assert all(abs(code - 64) < 25 or 86 <= code <= 100 or 28 <= code <= 42 for code in fake.levels)


def test_dac_reach_is_the_nearer_end():
    assert monitor.dac_reach({0: -345.2, 64: 0.9, 127: 339.6}) == pytest.approx(339.6)
    assert monitor.dac_reach({0: -279.7, 64: 0.4, 127: 283.7}) == pytest.approx(279.7)
    with pytest.raises(MeasureError):
        monitor.dac_reach({0: 10.0, 64: 20.0, 127: 339.6})
    with pytest.raises(MeasureError):
        monitor.dac_reach({0: -345.2, 64: 0.9})


def test_bracket_beyond_the_dac_fails():
    with pytest.raises(MeasureError):
        FakeCharacterisation().bracket([(400.0, 1)])


# SEED SEARCH

def test_segment_plan_counts_the_settle_clocks():
    segments = [(34, 0, -150.0, 64.0, 10), (34, 1, 150.0, 16.0, 8)]
    starts, stop = monitor.segment_plan(segments, settle=2)
    assert starts == [0, 12]
    assert stop == pytest.approx(monitor.rise_time(22) + monitor.PERIOD / 2)
    assert monitor.segment_plan(segments)[0] == [0, 13]
    for bad in (0, 1.5, True):
        with pytest.raises(MeasureError):
            monitor.segment_plan(segments, settle=bad)


def test_grid_shift_takes_the_point_below():
    assert monitor.grid_shift(30.875, 0.25) == pytest.approx(30.75)
    assert monitor.grid_shift(-30.875, 0.25) == pytest.approx(-31.0)
    assert monitor.grid_shift(0.125, 0.25) == pytest.approx(0.0)
    for offset, step in ((float("nan"), 0.25), (1.0, 0.0), (1.0, -0.25)):
        with pytest.raises(MeasureError):
            monitor.grid_shift(offset, step)


LEVELS = {34: -159.458, 64: 0.86, 94: 160.924}


def ideal_seed(monkeypatch, tmp_path, thresholds):
    """seed_flips on an ideal comparator that reads high above thresholds[(code, swap)]."""
    def run_segments(folder, segments, text, front, settle):
        assert settle == monitor.SEED_SETTLE_CLOCKS and "mondac_seed5" in text
        return None, None, None

    def segment_flips(wave, segments, starts, vdd, settle):
        out = []
        for code, swap, start, first, count in segments:
            levels, reads = search(thresholds[(code, swap)], start, first, count)
            out.append(monitor.flip_level(levels, reads))
        return out

    monkeypatch.setattr(monitor, "run_segments", run_segments)
    monkeypatch.setattr(monitor, "segment_flips", segment_flips)
    monkeypatch.setattr(monitor, "subfolder", lambda base, name: tmp_path / name)
    cells = "".join((monitor.spice.ROOT / "circuits" / f"{c}.sp").read_text() for c in monitor.FRONT_CELLS)
    level = (monitor.spice.ROOT / "circuits" / "monitor.sp").read_text()
    return monitor.seed_flips(tmp_path, 5, cells, level, LEVELS)


def test_seed_search_ends_in_the_full_search_bracket(monkeypatch, tmp_path):
    offset = {34: 30.93, 64: 30.41, 94: 23.02}
    thresholds = {}
    for code, level in LEVELS.items():
        thresholds[(code, 0)] = level + offset[code]
        thresholds[(code, 1)] = -(level + offset[code] - 1.7)
    flips = ideal_seed(monkeypatch, tmp_path, thresholds)
    assert sorted(flips) == sorted(thresholds)
    for (code, swap), threshold in thresholds.items():
        start = LEVELS[code] if swap == 0 else -LEVELS[code]
        levels, reads = search(threshold, start, monitor.SCAN_FIRST_MV, monitor.SCAN_DECISIONS)
        assert flips[(code, swap)] == pytest.approx(monitor.flip_level(levels, reads), abs=1e-9)
        assert flips[(code, swap)] == pytest.approx(threshold, abs=0.125)


def test_seed_search_fails_beyond_its_near_range(monkeypatch, tmp_path):
    thresholds = {(code, 0): level + 30.0 for code, level in LEVELS.items()}
    thresholds |= {(code, 1): -(level + 30.0) for code, level in LEVELS.items()}
    thresholds[(94, 1)] -= 20.0
    with pytest.raises(MeasureError):
        ideal_seed(monkeypatch, tmp_path, thresholds)


# MISMATCH OF THE CLOCK AND DESERIALISER

def timing_cells():
    return "".join((monitor.spice.ROOT / "circuits" / f"{c}.sp").read_text() + "\n" for c in monitor.TIMING_CELLS)


TREE = """.subckt leaf a y vdd vss n=2
NP y a vdd vdd pmos_rvt l=20n nfin=1
NN y a vss vss nmos_rvt l=20n nfin={n}
.ends leaf
.subckt top a y vdd vss
Xone a b vdd vss leaf n=3    ; first
Xtwo b y vdd vss leaf
Nbig y a vss vss nmos_lvt l=20n nfin=4 m=2
.ends top
"""


def test_tree_devices_resolve_parameters_per_instance():
    assert monitor.tree_devices(TREE, "top") == [("Xone.NP", 1), ("Xone.NN", 3), ("Xtwo.NP", 1),
                                                 ("Xtwo.NN", 2), ("Nbig", 8)]
    with pytest.raises(MeasureError):
        monitor.tree_devices(TREE.replace("nfin={n}", "nfin={width}"), "top")
    with pytest.raises(MeasureError):
        monitor.tree_devices(TREE.replace("nfin=4 m=2", "m=2"), "top")


def test_tree_variant_gives_each_instance_its_own_copy():
    text = monitor.tree_variant(TREE, "top", "top_s1", {"Xone.NN": 0.02, "Xtwo.NN": -0.01, "Nbig": 0.005})
    assert ".subckt top_s1_xone a y vdd vss n=2" in text and ".subckt top_s1_xtwo" in text
    assert "Xone a b vdd vss top_s1_xone n=3" in text and "Xtwo b y vdd vss top_s1_xtwo" in text
    one = monitor.subckt_text(text, "top_s1_xone")
    two = monitor.subckt_text(text, "top_s1_xtwo")
    assert "delvtrand=2.000000e-02" in one and "delvtrand=-1.000000e-02" in two
    assert "delvtrand" not in one.split("NN")[0]
    assert "Nbig y a vss vss nmos_lvt l=20n nfin=4 m=2 delvtrand=5.000000e-03" in text
    with pytest.raises(MeasureError):
        monitor.tree_variant(TREE, "top", "top_s1", {"Xthree.NN": 0.01})


def test_clock_draws_leave_the_front_end_draw_alone():
    cells = timing_cells()
    front = monitor.mismatch_draw(cells, 7)
    whole = monitor.mismatch_draw(cells, 7, monitor.FRONT_CELLS + monitor.CLOCK_CELLS)
    assert all(whole[cell] == front[cell] for cell in monitor.FRONT_CELLS)
    clock = whole["monclk"]
    assert len(clock) == 66 and len(whole["mondes"]) == 464
    assert clock["Xa0.NPd"] != clock["Xa1.NPd"]
    assert whole["mondes"]["Xs0.Xm.NNi"] != whole["mondes"]["Xs1.Xm.NNi"]
    draws = np.array([monitor.mismatch_draw(cells, seed, monitor.CLOCK_CELLS)["mondes"]["Xm0.NP"]
                      for seed in range(1, 201)])
    assert 0.022 < np.std(draws) < 0.038        # one fin, sigma 30 mV


def test_seed_cells_copy_every_cell_with_the_seed_in_its_name():
    names, copies, draw = monitor.seed_cells(timing_cells(), 3)
    assert names == {cell: f"{cell}_seed3" for cell in monitor.FRONT_CELLS + monitor.CLOCK_CELLS}
    assert ".subckt monclk_seed3_xa0 " in copies and ".subckt mondes_seed3_xs0_xm " in copies
    assert copies.count("delvtrand=") == sum(len(values) for values in draw.values())


# WORST OVER SEEDS

NOMINAL = {"sample_from_ui_middle_ps": -2.75, "capture_margin_ps": 230.0}


def test_worst_timing_in_both_orders():
    seeds = {1: {"sample_from_ui_middle_ps": -3.25, "capture_margin_ps": 226.0},
             2: {"sample_from_ui_middle_ps": 3.75, "capture_margin_ps": 231.0},
             3: {"sample_from_ui_middle_ps": -1.0, "capture_margin_ps": 224.5}}
    for order in (seeds, dict(reversed(list(seeds.items())))):
        out = monitor.worst_timing(NOMINAL, order)
        assert out["sample_from_ui_middle_ps"] == 3.75 and out["sample_worst_seed"] == 2
        assert out["capture_margin_ps"] == 224.5 and out["capture_worst_seed"] == 3
        assert out["sample_seed_spread_ps"] == pytest.approx(7.0)
        assert out["capture_seed_spread_ps"] == pytest.approx(6.5)


def test_worst_timing_keeps_a_nominal_worst():
    seeds = {4: {"sample_from_ui_middle_ps": 1.0, "capture_margin_ps": 240.0},
             5: {"sample_from_ui_middle_ps": -2.0, "capture_margin_ps": 235.0}}
    out = monitor.worst_timing(NOMINAL, seeds)
    assert out["sample_from_ui_middle_ps"] == -2.75 and out["sample_worst_seed"] == 0
    assert out["capture_margin_ps"] == 230.0 and out["capture_worst_seed"] == 0


def test_worst_timing_takes_the_instant_of_a_seed_without_a_margin():
    seeds = {1: {"sample_from_ui_middle_ps": 7.25, "capture_order_ok": 0.0},
             2: {"sample_from_ui_middle_ps": 6.75, "capture_margin_ps": 210.8, "capture_order_ok": 1.0}}
    out = monitor.worst_timing(NOMINAL, seeds)
    assert out["sample_from_ui_middle_ps"] == 7.25 and out["sample_worst_seed"] == 1
    assert out["capture_margin_ps"] == 210.8 and out["capture_worst_seed"] == 2
    assert out["sample_seed_spread_ps"] == pytest.approx(0.5)


@pytest.mark.parametrize("seeds", [
    {},
    {1: {"sample_from_ui_middle_ps": float("nan"), "capture_margin_ps": 230.0}},
    {1: {"sample_from_ui_middle_ps": 1.0, "capture_order_ok": 1.0}},
    {1: {"capture_margin_ps": 230.0}},
    {0: {"sample_from_ui_middle_ps": 1.0, "capture_margin_ps": 230.0}},
])
def test_worst_timing_garbled_fails(seeds):
    with pytest.raises((MeasureError, KeyError)):
        monitor.worst_timing(NOMINAL, seeds)


def test_worst_seed_in_both_orders():
    assert monitor.worst_seed({3: 1.5, 8: 2.5, 11: 0.5}, largest=True) == 8
    assert monitor.worst_seed({11: 0.5, 8: 2.5, 3: 1.5}, largest=False) == 11
    with pytest.raises(MeasureError):
        monitor.worst_seed({}, largest=True)
