import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import clockpath  # noqa: E402
from clockpath import EDGES, MID, PERIOD, PHASES, T_FIRST  # noqa: E402
from lanemeas import MeasureError, edge_list, first_after, supply_power  # noqa: E402

PS = 1e-12
VDD = 0.7

# Output delay at code 32 (ps) and its change per code step, for each phase and direction
BASE = {("ck0", True): 100.0, ("ck0", False): 91.0, ("ck90", True): 96.0, ("ck90", False): 86.0,
        ("ck180", True): 93.0, ("ck180", False): 104.0, ("ck270", True): 89.0, ("ck270", False): 99.0}
SLOPE = {("ck0", True): -0.35, ("ck0", False): 0.33, ("ck90", True): 0.11, ("ck90", False): 0.12,
         ("ck180", True): 0.31, ("ck180", False): -0.37, ("ck270", True): 0.10, ("ck270", False): 0.13}

# 0-100 % edge widths (ps), so 20-80 % is 0.6 of each
RISE_WIDTH = {"ck0": 12.0, "ck90": 14.0, "ck180": 11.0, "ck270": 10.0}
FALL_WIDTH = {"ck0": 13.0, "ck90": 10.0, "ck180": 16.0, "ck270": 12.0}

# Mean supply current (A) while each code is held
CURRENT = {"dcc": {32: 0.52e-3, "other": 0.61e-3}, "qtrim": {32: 0.21e-3, "other": 0.17e-3},
           "phdrv": {32: 0.28e-3, "other": 0.33e-3}}


# SIGNAL HELPERS

def delay_ps(code, key):
    return BASE[key] + SLOPE[key] * (code - MID)


def grid(stop, seed=5, knots=()):
    """Uneven steps of 0.2 to 1 ps from 0 to stop, through the given knots."""
    steps = np.random.default_rng(seed).uniform(0.2 * PS, 1.0 * PS, int(stop / (0.2 * PS)) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.union1d(t[t < stop], np.append(np.asarray(knots, dtype=float), stop))


def code_at(times, codes, starts):
    index = np.clip(np.searchsorted(starts, times, side="right") - 1, 0, len(codes) - 1)
    return np.asarray(codes)[index]


def sweep_waves(codes, dwell, recovery=None):
    """Phase driver outputs and supply currents of a sweep, with each output edge set by the code
    held at its source edge, plus recovery(segment, time since its code change, edge) in ps if given."""
    starts = clockpath.segment_starts(dwell)
    stop = starts[-1] + 2 * PERIOD
    time = grid(stop)
    wave = {"time": time}
    for k, p in enumerate(PHASES):
        rises = T_FIRST + k * PERIOD / 4 + PERIOD * np.arange(int(stop / PERIOD) + 1)
        knots_t, knots_v = [], []
        for rise in rises:
            for source, rising in ((rise, True), (rise + PERIOD / 2, False)):
                code = code_at(source, codes, starts)
                middle = source + delay_ps(code, (p, rising)) * PS
                if recovery is not None:
                    segment = np.searchsorted(starts, source, side="right") - 1
                    middle += recovery(segment, source - starts[segment], (p, rising)) * PS
                half = (RISE_WIDTH[p] if rising else FALL_WIDTH[p]) * PS / 2
                knots_t += [middle - half, middle + half]
                knots_v += [0.0, VDD] if rising else [VDD, 0.0]
        wave[f"{p}_out"] = np.interp(time, knots_t, knots_v)

    # a ripple at the clock period averages out over the 4 periods of the power window
    held = code_at(time, codes, starts)
    ripple = 0.5 * np.sin(2 * np.pi * time / PERIOD)
    for supply, level in CURRENT.items():
        mean = np.where(held == MID, level[32], level["other"])
        wave[f"i_{supply}"] = -mean * (1 + ripple)
    return wave, starts


@pytest.fixture(scope="module")
def sweep():
    codes, dwell = [7, 40, 32], [6, 8, 6]
    wave, starts = sweep_waves(codes, dwell)
    return wave, codes, starts


# SHARED EDGE LISTS AND SUPPLY POWER

def test_first_after_is_strictly_later():
    edges = np.array([10, 20, 30]) * PS
    assert first_after(edges, 5 * PS) == 10 * PS
    assert first_after(edges, 10 * PS) == 20 * PS
    assert first_after(edges, 29.9 * PS) == 30 * PS
    with pytest.raises(MeasureError):
        first_after(edges, 30 * PS)


@pytest.mark.parametrize("edges, time", [
    ([], 0.0),
    (None, 0.0),
    ([30e-12, 10e-12, 20e-12], 5e-12),       # out of order, so the first later edge is not the earliest
    ([10e-12, 10e-12, 20e-12], 5e-12),
    ([10e-12, np.nan, 20e-12], 5e-12),
    ([[10e-12, 20e-12]], 5e-12),
    (["a", "b"], 5e-12),
    ([10e-12, 20e-12], np.nan),
    ([10e-12, 20e-12], None),
])
def test_first_after_refuses_garbled_edges(edges, time):
    with pytest.raises(MeasureError):
        first_after(edges, time)


def test_edge_list_allows_no_edges():
    assert edge_list([]).size == 0


def test_supply_power_of_a_stepped_current():
    time = grid(400 * PS, knots=[99.5 * PS, 100.5 * PS])
    current = np.interp(time, [99.5 * PS, 100.5 * PS], [-1e-3, -3e-3])
    assert supply_power(time, current, VDD, 0.0, 200 * PS) == pytest.approx(VDD * 2e-3, rel=1e-9, abs=0)
    assert supply_power(time, current, VDD, 50 * PS, 250 * PS) == pytest.approx(VDD * 2.5e-3, rel=1e-9, abs=0)


def test_supply_power_refuses_a_sign_slip_and_garbled_input():
    time = grid(400 * PS)
    with pytest.raises(MeasureError):
        supply_power(time, np.full_like(time, 1e-3), VDD, 0.0, 200 * PS)
    with pytest.raises(MeasureError):
        supply_power(time, np.zeros_like(time), VDD, 0.0, 200 * PS)
    with pytest.raises(MeasureError):
        supply_power(time, np.full_like(time, -1e-3), np.nan, 0.0, 200 * PS)
    with pytest.raises(MeasureError):
        supply_power(time, np.full_like(time, -1e-3), VDD, 0.0, 500 * PS)
    with pytest.raises(MeasureError):
        supply_power(time, np.full_like(time, -1e-3)[:-1], VDD, 0.0, 200 * PS)


# SOURCE EDGES

def test_source_edge_of_each_phase_and_direction():
    assert clockpath.source_edge("ck0", True, T_FIRST) == pytest.approx(T_FIRST, abs=1e-6 * PS)
    assert clockpath.source_edge("ck0", True, T_FIRST + 1 * PS) == pytest.approx(T_FIRST + PERIOD, abs=1e-6 * PS)
    assert clockpath.source_edge("ck90", True, T_FIRST) == pytest.approx(T_FIRST + 40 * PS, abs=1e-6 * PS)
    assert clockpath.source_edge("ck90", False, T_FIRST) == pytest.approx(T_FIRST + 120 * PS, abs=1e-6 * PS)
    assert clockpath.source_edge("ck180", False, T_FIRST) == pytest.approx(T_FIRST + 160 * PS, abs=1e-6 * PS)
    assert clockpath.source_edge("ck270", False, T_FIRST + 1e-9) == pytest.approx(T_FIRST + 1e-9, abs=1e-6 * PS)
    assert clockpath.source_edge("ck270", False, T_FIRST + 1.01e-9) == pytest.approx(T_FIRST + 1.16e-9,
                                                                                     abs=1e-6 * PS)


def test_source_edge_before_the_clocks_start_is_the_first_edge():
    assert clockpath.source_edge("ck270", True, 0.0) == pytest.approx(T_FIRST + 120 * PS, abs=1e-6 * PS)
    assert clockpath.source_edge("ck0", False, 0.0) == pytest.approx(T_FIRST + 80 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("phase, after", [("ck45", T_FIRST), ("CK0", T_FIRST), ("ck0", np.nan),
                                          ("ck0", None), ("ck0", "late")])
def test_source_edge_refuses_an_unknown_phase_or_time(phase, after):
    with pytest.raises(MeasureError):
        clockpath.source_edge(phase, True, after)


# DELAYS, POWER AND SHAPE FROM THE WAVEFORMS

def test_delays_of_each_edge_at_each_code(sweep):
    wave, codes, starts = sweep
    delays, _ = clockpath.measure_waves(wave, codes, starts, VDD)
    assert sorted(delays) == sorted(codes)
    for code in codes:
        for key in EDGES:
            assert delays[code][key] / PS == pytest.approx(delay_ps(code, key), abs=1e-6), (code, key)


def test_power_and_shape_at_code_32(sweep):
    wave, codes, starts = sweep
    _, power = clockpath.measure_waves(wave, codes, starts, VDD)
    for supply in clockpath.SUPPLIES:
        assert power[supply] == pytest.approx(VDD * CURRENT[supply][32], rel=1e-4, abs=0)

    shape = power["shape"]
    duty = {"ck0": 44.375, "ck90": 43.75, "ck180": 56.875, "ck270": 56.25}
    for p in PHASES:
        assert shape[f"duty_{p}"] == pytest.approx(duty[p], abs=1e-6)
        assert shape[f"rise_{p}"] / PS == pytest.approx(0.6 * RISE_WIDTH[p], abs=1e-6)
        assert shape[f"fall_{p}"] / PS == pytest.approx(0.6 * FALL_WIDTH[p], abs=1e-6)
    # slot k from the rise of phase k to the fall of phase k-1
    for k, width in enumerate([39.0, 35.0, 33.0, 55.0]):
        assert shape[f"ui{k}"] / PS == pytest.approx(width, abs=1e-6)


def test_a_deck_without_code_32_gives_no_power():
    wave, starts = sweep_waves([7, 40], [6, 8])
    delays, power = clockpath.measure_waves(wave, [7, 40], starts, VDD)
    assert power is None
    assert delays[40][("ck90", False)] / PS == pytest.approx(delay_ps(40, ("ck90", False)), abs=1e-6)


def recovering(segment_errors, ratio):
    """Every edge of a segment off by its error (ps), shrinking by ratio each period."""
    def recovery(segment, since, key):
        return segment_errors.get(segment, 0.0) * ratio ** np.floor(since / PERIOD)
    return recovery


def test_measure_waves_reads_the_last_period_of_a_settling_code():
    # 2 ps shrinking fourfold leaves 0.0005 ps in the seventh period of code 40
    wave, starts = sweep_waves([7, 40, 32], [6, 8, 6], recovering({1: 2.0}, 0.25))
    delays, _ = clockpath.measure_waves(wave, [7, 40, 32], starts, VDD)
    for key in EDGES:
        assert delays[40][key] / PS == pytest.approx(delay_ps(40, key), abs=1e-3), key


@pytest.mark.parametrize("segment", [0, 1, 2])
def test_measure_waves_refuses_a_code_still_moving(segment):
    # 0.8 ** 5 - 0.8 ** 6 of 1 ps is 0.066 ps between the last two periods of code 40
    codes, dwell = [7, 40, 32], [8, 8, 8]
    wave, starts = sweep_waves(codes, dwell, recovering({segment: 1.0}, 0.8))
    with pytest.raises(MeasureError, match="not settled"):
        clockpath.measure_waves(wave, codes, starts, VDD)


def test_measure_waves_refuses_a_dwell_too_short_to_check():
    wave, starts = sweep_waves([7, 40, 32], [6, 2, 6])
    with pytest.raises(MeasureError, match="three periods"):
        clockpath.measure_waves(wave, [7, 40, 32], starts, VDD)


def test_power_window_needs_code_32_last():
    # The power window ends 50 ps after the last code change time, where the deck changes no code.
    wave, starts = sweep_waves([7, 32, 40], [6, 8, 6])
    with pytest.raises(MeasureError):
        clockpath.measure_waves(wave, [7, 32, 40], starts, VDD)


def garbled_waves(wave):
    time = wave["time"]
    swapped = time.copy()
    swapped[50], swapped[51] = swapped[51], swapped[50]
    nan = wave["ck90_out"].copy()
    nan[len(nan) // 2] = np.nan
    short = {name: values[:-1] if name == "ck180_out" else values for name, values in wave.items()}
    missing = {name: values for name, values in wave.items() if name != "i_qtrim"}
    stuck = dict(wave, ck270_out=np.zeros_like(time))
    return {
        "empty": {name: np.array([]) for name in wave},
        "nan": dict(wave, ck90_out=nan),
        "unequal": short,
        "non-monotonic": dict(wave, time=swapped),
        "repeated time": dict(wave, time=np.where(np.arange(time.size) == 60, time[59], time)),
        "missing column": missing,
        "stuck output": stuck,
    }


@pytest.mark.parametrize("fault", ["empty", "nan", "unequal", "non-monotonic", "repeated time",
                                   "missing column", "stuck output"])
def test_measure_waves_refuses_garbled_waves(sweep, fault):
    wave, codes, starts = sweep
    with pytest.raises(MeasureError):
        clockpath.measure_waves(garbled_waves(wave)[fault], codes, starts, VDD)


def test_measure_waves_refuses_garbled_codes(sweep):
    wave, codes, starts = sweep
    with pytest.raises(MeasureError):
        clockpath.measure_waves(wave, codes[:-1], starts, VDD)          # a code missing
    with pytest.raises(MeasureError):
        clockpath.measure_waves(wave, [7, 7, 32], starts, VDD)
    with pytest.raises(MeasureError):
        clockpath.measure_waves(wave, codes, starts[::-1], VDD)
    with pytest.raises(MeasureError):
        clockpath.measure_waves(wave, codes, np.append(starts[:-1], starts[-1] + 1e-9), VDD)
    with pytest.raises(MeasureError):
        clockpath.measure_waves(wave, codes, starts, np.nan)


# SETTLING AFTER A CARRY

def decaying_rows(a_error, b_error, ratio=0.25, count=15):
    n = np.arange(count)
    return np.column_stack([90e-12 + a_error * ratio ** n, 95e-12 + b_error * ratio ** n])


@pytest.mark.parametrize("a_error, b_error", [(3e-12, -0.5e-12), (-0.5e-12, 3e-12)])
def test_settle_periods_takes_the_slower_crossing(a_error, b_error):
    # 3 ps falls to 0.047 ps after 3 quarterings, so the fourth period is the first settled one
    assert clockpath.settle_periods(decaying_rows(a_error, b_error)) == 4


def test_settle_periods_known_answers():
    assert clockpath.settle_periods(decaying_rows(-12e-12, 1e-12)) == 5
    assert clockpath.settle_periods(decaying_rows(12e-12, 0.0, ratio=0.5)) == 9
    assert clockpath.settle_periods(decaying_rows(0.04e-12, 0.0)) == 1
    assert clockpath.settle_periods(decaying_rows(3e-12, 0.0), tolerance=0.2e-12) == 3


@pytest.mark.parametrize("rows", [
    decaying_rows(3e-12, 0.0, ratio=0.9),                         # still moving in the last quarter
    decaying_rows(3e-12, 0.0)[:3],
    decaying_rows(3e-12, 0.0)[:, 0],
    np.where(np.arange(30).reshape(15, 2) == 7, np.nan, decaying_rows(3e-12, 0.0)),
    None,
])
def test_settle_periods_refuses_unsettled_or_garbled_rows(rows):
    with pytest.raises(MeasureError):
        clockpath.settle_periods(rows)


def test_settle_periods_refuses_a_bad_tolerance():
    with pytest.raises(MeasureError):
        clockpath.settle_periods(decaying_rows(3e-12, 0.0), tolerance=-0.05e-12)


# Crossing a (ck0 rise, ck180 fall) and crossing b (ck0 fall, ck180 rise) of each segment are off
# by these errors (ps), shrinking fourfold each period. 5 ps is 0.078 ps after 3 quarterings, so it
# needs 5 periods; 20 ps needs 6, 1 ps 4, 0.3 ps 3, 0.1 ps 2, and 0.04 ps settles at once.
STEP_ERRORS = [(20.0, 0.0), (0.1, -1.0), (5.0, 0.3), (0.04, 0.0), (0.0, -0.3), (0.1, 0.04),
               (-5.0, 0.0), (0.3, 0.1), (0.0, 0.04)]
STEP_HELD = [6, 4, 5, 1, 3, 2, 5, 3, 1]


def step_waves(errors):
    def recovery(segment, since, key):
        a_error, b_error = errors[segment] if segment < len(errors) else (0.0, 0.0)
        if key in (("ck0", True), ("ck180", False)):
            return a_error * 0.25 ** np.floor(since / PERIOD)
        if key in (("ck0", False), ("ck180", True)):
            return b_error * 0.25 ** np.floor(since / PERIOD)
        return 0.0
    codes = list(clockpath.STEP_CODES)
    dwell = [clockpath.SETTLE_CYCLES] + [clockpath.STEP_PERIODS] * (len(codes) - 1)
    return sweep_waves(codes, dwell, recovery)


@pytest.fixture(scope="module")
def steps():
    return step_waves(STEP_ERRORS)


def test_measure_steps_counts_every_segment(steps):
    wave, starts = steps
    assert clockpath.measure_steps(wave, starts, VDD) == STEP_HELD


def test_measure_steps_sees_either_crossing():
    swapped = [(b, a) for a, b in STEP_ERRORS]
    wave, starts = step_waves(swapped)
    assert clockpath.measure_steps(wave, starts, VDD) == STEP_HELD


def test_measure_steps_refuses_a_segment_still_moving():
    errors = list(STEP_ERRORS)
    errors[4] = (0.0, 1e6)          # 1 us shrinking fourfold is still 0.24 ps after 11 periods
    wave, starts = step_waves(errors)
    with pytest.raises(MeasureError):
        clockpath.measure_steps(wave, starts, VDD)


def test_measure_steps_refuses_garbled_input(steps):
    wave, starts = steps
    with pytest.raises(MeasureError):
        clockpath.measure_steps(wave, starts[:1], VDD)
    with pytest.raises(MeasureError):
        clockpath.measure_steps(wave, np.append(starts[:-1], starts[-1] + 1e-9), VDD)
    with pytest.raises(MeasureError):
        clockpath.measure_steps(wave, starts[::-1], VDD)
    with pytest.raises(MeasureError):
        clockpath.measure_steps({k: v for k, v in wave.items() if k != "ck180_out"}, starts, VDD)
    with pytest.raises(MeasureError):
        clockpath.measure_steps(dict(wave, ck0_out=np.zeros_like(wave["time"])), starts, VDD)
    with pytest.raises(MeasureError):
        clockpath.measure_steps(wave, starts, np.nan)


def test_step_figures_name_each_step_and_take_the_worst():
    fig = clockpath.step_figures(clockpath.STEP_CODES, STEP_HELD)
    assert fig["dcc_settle_start_periods"] == 6
    assert fig["dcc_settle_31_32_periods"] == 4
    assert fig["dcc_settle_32_31_periods"] == 5
    assert fig["dcc_settle_15_16_periods"] == 3
    assert fig["dcc_settle_48_47_periods"] == 1
    # the start from the operating point is no code step, so its 6 periods are not the worst
    assert fig["dcc_settle_max_periods"] == 5
    assert fig["dcc_settle_max_ns"] == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("held, worst", [([3, 7, 2, 2, 2, 2, 2, 2, 1], 7), ([3, 1, 2, 2, 2, 2, 2, 2, 7], 7),
                                         ([9, 2, 2, 2, 2, 2, 2, 2, 2], 2)])
def test_step_figures_worst_in_either_order(held, worst):
    assert clockpath.step_figures(clockpath.STEP_CODES, held)["dcc_settle_max_periods"] == worst


@pytest.mark.parametrize("held", [None, [], [2] * 8, [2] * 10, [2, 2, np.nan, 2, 2, 2, 2, 2, 2],
                                  [2, 2, 2, 0, 2, 2, 2, 2, 2], [2, 2, 2, 2, "x", 2, 2, 2, 2]])
def test_step_figures_refuse_missing_or_garbled_counts(held):
    with pytest.raises(MeasureError):
        clockpath.step_figures(clockpath.STEP_CODES, held)


# FIGURES FROM THE DELAYS

def dcc_delays(a_steps, b_steps):
    """Delays of all 64 codes with crossing a (ck0 rise, ck180 fall) and crossing b (ck0 fall,
    ck180 rise) moving by the given steps (ps), and the Q pair at a fixed delay.

    The two edges of a crossing split apart with the code, so a measure that takes one edge
    alone, or the wrong partner, does not see the crossing's move."""
    a = np.concatenate([[0.0], np.cumsum(a_steps)])
    b = np.concatenate([[0.0], np.cumsum(b_steps)])
    delays = {}
    for k in range(64):
        split_a, split_b = 0.05 * (k - MID), -0.04 * (k - MID)
        row = {("ck0", True): 100 + a[k] + split_a, ("ck180", False): 104 + a[k] - split_a,
               ("ck0", False): 91 + b[k] + split_b, ("ck180", True): 93 + b[k] - split_b,
               ("ck90", True): 96.0, ("ck90", False): 86.0, ("ck270", True): 89.0, ("ck270", False): 99.0}
        delays[k] = {key: value * PS for key, value in row.items()}
    return delays


def dcc_case(worst_in):
    """Large step of 1.25 ps, a backward step of 0.2 ps and a step of 0.9 ps, placed on crossing a
    or on crossing b with the other crossing mirrored."""
    first, second = np.full(63, 0.35), np.full(63, 0.30)
    first[15], first[40], second[50] = 1.25, -0.2, 0.9
    if worst_in == "a":
        return dcc_delays(-first, second)
    return dcc_delays(-second, first)


@pytest.mark.parametrize("worst_in, centre", [("a", 1.25), ("b", -1.25)])
def test_dcc_figures_known_sweep(worst_in, centre):
    fig = clockpath.dcc_figures(dcc_case(worst_in))
    assert fig["dcc_range_plus_ps"] == pytest.approx(10.1, abs=1e-9)
    assert fig["dcc_range_minus_ps"] == pytest.approx(10.85, abs=1e-9)
    assert fig["dcc_step_max_ps"] == pytest.approx(1.25, abs=1e-9)
    assert fig["dcc_step_min_ps"] == pytest.approx(-0.2, abs=1e-9)
    assert fig["dcc_centre_drift_ps"] == pytest.approx(abs(centre), abs=1e-9)


@pytest.mark.parametrize("low_end, high_end", [(1.0, -1.7), (1.7, -1.0), (-1.7, 1.0)])
def test_dcc_centre_drift_takes_the_larger_end_of_either_sign(low_end, high_end):
    # equal and opposite trim, so only the centre moves, and in a straight line to each end
    trim = np.concatenate([np.full(32, 0.36), np.full(31, 0.34)])
    centre = np.concatenate([np.full(32, -low_end / 32), np.full(31, high_end / 31)])
    fig = clockpath.dcc_figures(dcc_delays(centre - trim, centre + trim))
    assert fig["dcc_centre_drift_ps"] == pytest.approx(1.7, abs=1e-9)
    assert fig["dcc_range_plus_ps"] == pytest.approx(0.34 * 31, abs=1e-9)
    assert fig["dcc_range_minus_ps"] == pytest.approx(0.36 * 32, abs=1e-9)
    assert fig["dcc_step_min_ps"] > 0


@pytest.mark.parametrize("lower, upper", [(0.25, 0.2), (0.2, 0.25)])
def test_dcc_codes_for_the_bench_errors(lower, upper):
    # trim of 0.25 or 0.2 ps a code on each side, and a centre that bends up by 0.02 ps a code either way
    trim = np.concatenate([np.full(32, lower), np.full(31, upper)])
    centre = np.concatenate([np.full(32, -0.02), np.full(31, 0.02)])
    fig = clockpath.dcc_figures(dcc_delays(centre - trim, centre + trim))

    # +8 ps of high time needs a trim of -4 ps, below code 32
    plus, minus = 32 - round(4 / lower), 32 + round(4 / upper)
    assert fig["dcc_code_plus8"] == plus
    assert fig["dcc_code_minus8"] == minus
    assert fig["dcc_drift_plus8_ps"] == pytest.approx(0.02 * (32 - plus), abs=1e-9)
    assert fig["dcc_drift_minus8_ps"] == pytest.approx(0.02 * (minus - 32), abs=1e-9)


def qtrim_delays(plus_gains, minus_gains, backward=None):
    """Q pair edges (ck90 rise, ck90 fall, ck270 rise, ck270 fall) moving by a gain (ps a code) above
    and below code 32, with an optional backward step (edge, code, ps)."""
    keys = [("ck90", True), ("ck90", False), ("ck270", True), ("ck270", False)]
    delays = dcc_delays(np.full(63, -0.35), np.full(63, 0.35))
    for j, key in enumerate(keys):
        steps = np.concatenate([np.full(32, minus_gains[j]), np.full(31, plus_gains[j])])
        if backward and backward[0] == key:
            steps[backward[1]] = backward[2]
        moved = np.concatenate([[0.0], np.cumsum(steps)])
        moved -= moved[MID]
        for k in range(64):
            delays[k][key] = (BASE[key] + moved[k]) * PS
    return delays


def test_qtrim_figures_worst_above_code_32():
    delays = qtrim_delays([0.11, 0.105, 0.12, 0.115], [0.112, 0.118, 0.108, 0.125])
    fig = clockpath.qtrim_figures(delays)
    assert fig["qtrim_range_plus_ps"] == pytest.approx(31 * 0.105, abs=1e-9)
    assert fig["qtrim_range_minus_ps"] == pytest.approx(32 * 0.108, abs=1e-9)
    assert fig["qtrim_range_ps"] == pytest.approx(31 * 0.105, abs=1e-9)
    assert fig["qtrim_step_max_ps"] == pytest.approx(0.125, abs=1e-9)
    assert fig["qtrim_step_min_ps"] == pytest.approx(0.105, abs=1e-9)


def test_qtrim_figures_worst_below_code_32_with_a_backward_step():
    delays = qtrim_delays([0.118, 0.125, 0.112, 0.13], [0.115, 0.12, 0.105, 0.11],
                          backward=(("ck90", True), 10, -0.15))
    fig = clockpath.qtrim_figures(delays)
    assert fig["qtrim_range_plus_ps"] == pytest.approx(31 * 0.112, abs=1e-9)
    assert fig["qtrim_range_minus_ps"] == pytest.approx(32 * 0.105, abs=1e-9)
    assert fig["qtrim_range_ps"] == pytest.approx(32 * 0.105, abs=1e-9)
    assert fig["qtrim_step_max_ps"] == pytest.approx(0.15, abs=1e-9)
    assert fig["qtrim_step_min_ps"] == pytest.approx(-0.15, abs=1e-9)


def test_qtrim_figures_ignore_the_i_pair():
    quiet = qtrim_delays([0.11] * 4, [0.11] * 4)
    noisy = qtrim_delays([0.11] * 4, [0.11] * 4)
    noisy[5][("ck0", True)] += 3 * PS
    assert clockpath.qtrim_figures(noisy) == clockpath.qtrim_figures(quiet)


def garbled_delays(fault):
    delays = dcc_case("a")
    if fault == "missing code":
        del delays[17]
    elif fault == "extra code":
        delays[64] = delays[63]
    elif fault == "missing edge":
        del delays[17][("ck270", False)]
    elif fault == "nan":
        delays[17][("ck180", True)] = np.nan
    elif fault == "negative":
        delays[17][("ck90", True)] = -5 * PS
    elif fault == "not a number":
        delays[17][("ck0", False)] = "late"
    elif fault == "not a row":
        delays[17] = None
    elif fault == "empty":
        delays = {}
    return delays


DELAY_FAULTS = ["missing code", "extra code", "missing edge", "nan", "negative", "not a number",
                "not a row", "empty"]


@pytest.mark.parametrize("fault", DELAY_FAULTS)
def test_delay_figures_refuse_garbled_delays(fault):
    with pytest.raises(MeasureError):
        clockpath.dcc_figures(garbled_delays(fault))
    with pytest.raises(MeasureError):
        clockpath.qtrim_figures(garbled_delays(fault))


# FIGURES AT CODE 32

SHAPE = {"duty_ck0": 49.4, "duty_ck90": 49.6, "duty_ck180": 50.3, "duty_ck270": 50.1,
         "rise_ck0": 8.1e-12, "rise_ck90": 8.9e-12, "rise_ck180": 8.4e-12, "rise_ck270": 8.2e-12,
         "fall_ck0": 7.7e-12, "fall_ck90": 8.0e-12, "fall_ck180": 7.9e-12, "fall_ck270": 8.6e-12,
         "ui0": 39.1e-12, "ui1": 40.6e-12, "ui2": 39.8e-12, "ui3": 40.5e-12}


def test_power_figures_split_the_pairs():
    fig = clockpath.power_figures({"dcc": 0.40e-3, "qtrim": 0.15e-3, "phdrv": 0.22e-3, "shape": SHAPE})
    assert fig == pytest.approx({"dcc_power_mw": 0.20, "qtrim_power_mw": 0.075, "phdrv_power_mw": 0.22,
                                 "clock_path_power_mw": 0.77}, abs=1e-12)


@pytest.mark.parametrize("power", [None, {}, {"dcc": 0.4e-3, "qtrim": 0.15e-3},
                                   {"dcc": 0.4e-3, "qtrim": np.nan, "phdrv": 0.2e-3},
                                   {"dcc": -0.4e-3, "qtrim": 0.15e-3, "phdrv": 0.2e-3},
                                   {"dcc": 0.4e-3, "qtrim": 0.0, "phdrv": 0.2e-3},
                                   {"dcc": "x", "qtrim": 0.15e-3, "phdrv": 0.2e-3}])
def test_power_figures_refuse_missing_or_garbled_power(power):
    with pytest.raises(MeasureError):
        clockpath.power_figures(power)


def test_shape_figures_known_values():
    fig = clockpath.shape_figures(SHAPE)
    for p in PHASES:
        assert fig[f"phdrv_duty_{p}_pct"] == SHAPE[f"duty_{p}"]
    assert fig["phdrv_rise_max_ps"] == pytest.approx(8.9, abs=1e-9)
    assert fig["phdrv_fall_max_ps"] == pytest.approx(8.6, abs=1e-9)
    assert fig["phdrv_edge_max_ps"] == pytest.approx(8.9, abs=1e-9)
    assert [fig[f"ui{k}_ps"] for k in range(4)] == pytest.approx([39.1, 40.6, 39.8, 40.5], abs=1e-9)
    assert fig["ui_spread_ps"] == pytest.approx(1.5, abs=1e-9)


def test_shape_figures_worst_in_the_other_order():
    shape = dict(SHAPE)
    shape.update(rise_ck90=7.5e-12, fall_ck0=9.3e-12, ui0=41.2e-12, ui1=39.6e-12, ui2=38.9e-12)
    fig = clockpath.shape_figures(shape)
    assert fig["phdrv_rise_max_ps"] == pytest.approx(8.4, abs=1e-9)
    assert fig["phdrv_fall_max_ps"] == pytest.approx(9.3, abs=1e-9)
    assert fig["phdrv_edge_max_ps"] == pytest.approx(9.3, abs=1e-9)
    assert fig["ui_spread_ps"] == pytest.approx(2.3, abs=1e-9)


@pytest.mark.parametrize("name, value", [("ui2", None), ("duty_ck270", np.nan), ("rise_ck0", -8e-12),
                                         ("fall_ck90", "x"), ("ui3", 0.0)])
def test_shape_figures_refuse_missing_or_garbled_values(name, value):
    shape = dict(SHAPE)
    if value is None:
        del shape[name]
    else:
        shape[name] = value
    with pytest.raises(MeasureError):
        clockpath.shape_figures(shape)
    with pytest.raises(MeasureError):
        clockpath.shape_figures(None)


# PRINTED FIGURES

def test_summarise_prints_every_figure_in_order():
    delays = dcc_case("a")
    fig = clockpath.summarise(delays, {"dcc": 0.4e-3, "qtrim": 0.15e-3, "phdrv": 0.22e-3, "shape": SHAPE},
                              STEP_HELD)
    names = list(fig)
    assert len(names) == 64 * 8 + 9 + 5 + 4 + 4 + 3 + 5 + 11
    assert names[:4] == ["dcc_c00_ck0_rise_ps", "dcc_c00_ck0_fall_ps", "dcc_c00_ck180_rise_ps",
                         "dcc_c00_ck180_fall_ps"]
    assert names[512:514] == ["dcc_range_plus_ps", "dcc_range_minus_ps"]
    assert names[-12] == "ui_spread_ps"
    assert names[-11] == "dcc_settle_start_periods"
    assert names[-2:] == ["dcc_settle_max_periods", "dcc_settle_max_ns"]
    assert fig["dcc_settle_max_ns"] == pytest.approx(0.8, abs=1e-9)
    assert fig["dcc_c05_ck180_fall_ps"] == pytest.approx(delays[5][("ck180", False)] / PS, abs=1e-9)
    assert fig["qtrim_c63_ck270_rise_ps"] == pytest.approx(89.0, abs=1e-9)
    assert fig["dcc_range_plus_ps"] == pytest.approx(10.1, abs=1e-9)
    assert fig["clock_path_power_mw"] == pytest.approx(0.77, abs=1e-12)
    assert fig["ui_spread_ps"] == pytest.approx(1.5, abs=1e-9)


@pytest.mark.parametrize("fault", DELAY_FAULTS + ["no power", "no shape", "no steps", "nan step", "zero step",
                                                   "short steps"])
def test_summarise_refuses_garbled_input(fault):
    power = {"dcc": 0.4e-3, "qtrim": 0.15e-3, "phdrv": 0.22e-3, "shape": SHAPE}
    delays = dcc_case("a")
    held = {"no steps": None, "nan step": STEP_HELD[:4] + [np.nan] + STEP_HELD[5:],
            "zero step": STEP_HELD[:4] + [0] + STEP_HELD[5:], "short steps": STEP_HELD[1:]}.get(fault, STEP_HELD)
    if fault == "no power":
        power = None
    elif fault == "no shape":
        del power["shape"]
    elif fault in DELAY_FAULTS:
        delays = garbled_delays(fault)
    with pytest.raises(MeasureError):
        clockpath.summarise(delays, power, held)
