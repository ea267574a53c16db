import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import driver  # noqa: E402
import muxpd  # noqa: E402
import serialiser  # noqa: E402
from lanemeas import MeasureError, all_crossings, prbs7, prbs7_violations, window_mean  # noqa: E402

PS = 1e-12
VDD = 0.7


# SIGNAL HELPERS

def grid(stop, seed=3, extra=()):
    """Uneven steps of 0.2 to 1 ps, with the given knots added."""
    steps = np.random.default_rng(seed).uniform(0.2 * PS, 1.0 * PS, int(stop / (0.2 * PS)) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.union1d(t[t < stop], np.append(np.asarray(extra, dtype=float), stop))


def pulses(time, rises, high_time, level=VDD, edge=10 * PS):
    """Pulses rising at each time in rises (50 % point), high for high_time, with linear edges."""
    knots_t, knots_v = [], []
    for rise in sorted(rises):
        fall = rise + high_time
        knots_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        knots_v += [0.0, level, level, 0.0]
    return np.interp(time, knots_t, knots_v, left=0.0, right=0.0)


def held(time, values, starts, edge=2 * PS):
    """values[i] from starts[i] until the next start, with linear edges centred on the starts."""
    starts = np.asarray(starts, dtype=float)
    knots_t = np.column_stack([starts + edge / 2, np.append(starts[1:], starts[-1] + 1.0) - edge / 2]).ravel()
    return np.interp(time, knots_t, np.repeat(values, 2))


def garbled(time, signal):
    bad_time = time.copy()
    bad_time[40], bad_time[41] = bad_time[41], bad_time[40]
    nan = signal.copy()
    nan[len(nan) // 2] = np.nan
    return [
        ("empty", np.array([]), np.array([])),
        ("missing", time, None),
        ("nan", time, nan),
        ("unequal", time, signal[:-1]),
        ("non-monotonic", bad_time, signal),
        ("repeated time", np.sort(np.append(time[:-1], time[30])), signal),
    ]


# SHARED PRBS7

def test_prbs7_starts_with_the_seed_and_repeats_every_127_bits():
    bits = prbs7(300, 0x40)
    assert list(bits[:7]) == [1, 0, 0, 0, 0, 0, 0]
    assert list(bits[7:14]) == [1, 0, 0, 0, 0, 0, 1]      # b[n] = b[n-6] xor b[n-7]
    assert np.array_equal(bits[127:254], bits[:127])
    assert not any(np.array_equal(bits[p:p + 127], bits[:127]) for p in range(1, 127))
    assert int(bits[:127].sum()) == 64
    assert prbs7_violations(bits) == 0


def test_prbs7_skip_drops_leading_bits():
    assert np.array_equal(prbs7(50, 0x7F, skip=7), prbs7(57, 0x7F)[7:])
    assert list(prbs7(9, 0x7F)) == [1, 1, 1, 1, 1, 1, 1, 0, 0]


@pytest.mark.parametrize("count, seed, skip", [(10, 0, 0), (10, 128, 0), (-1, 1, 0), (10, 1, -2),
                                               (10.0, 1, 0), (True, 1, 0), (10, None, 0)])
def test_prbs7_refuses_bad_arguments(count, seed, skip):
    with pytest.raises(MeasureError):
        prbs7(count, seed, skip)


# SHARED CROSSINGS AND WINDOW MEAN

def test_all_crossings_in_time_order():
    time = grid(400 * PS)
    v = pulses(time, [100 * PS, 250 * PS], 60 * PS)
    expected = np.array([100, 160, 250, 310]) * PS
    assert all_crossings(time, v, VDD / 2) == pytest.approx(expected, rel=0, abs=1e-3 * PS)


def test_window_mean_weights_by_time_on_an_uneven_grid():
    # 100 points in the first 10 ps and 10 in the last 90 ps: a plain sample mean gives about 10.
    time = np.concatenate([np.linspace(0, 10 * PS, 100, endpoint=False), np.linspace(10 * PS, 100 * PS, 10)])
    ramp = time / PS
    assert window_mean(time, ramp, 0.0, 100 * PS) == pytest.approx(50.0, rel=1e-12)
    assert window_mean(time, ramp, 2.5 * PS, 62.5 * PS) == pytest.approx(32.5, rel=1e-12)


def test_window_mean_across_a_step():
    time = grid(200 * PS, extra=[99.5 * PS, 100.5 * PS])
    step = np.interp(time, [99.5 * PS, 100.5 * PS], [1.0, 4.0])
    assert window_mean(time, step, 50 * PS, 150 * PS) == pytest.approx(2.5, rel=1e-9)
    assert window_mean(time, step, 75 * PS, 175 * PS) == pytest.approx(3.25, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(50 * PS, 50 * PS), (60 * PS, 40 * PS), (-1 * PS, 50 * PS),
                                         (10 * PS, 201 * PS), (np.nan, 50 * PS)])
def test_window_mean_refuses_a_bad_window(start, stop):
    time = grid(200 * PS)
    with pytest.raises(MeasureError):
        window_mean(time, np.ones_like(time), start, stop)


def test_window_mean_refuses_garbled_series():
    time = grid(200 * PS)
    for _, t, y in garbled(time, np.ones_like(time)):
        with pytest.raises(MeasureError):
            window_mean(t, y, 10 * PS, 100 * PS)


# SERIALISER: RETIME MARGINS

def test_margins_take_the_nearest_transition_either_side():
    clock = np.array([1000, 1160, 1320]) * PS
    # setups 50 and 12 ps, holds 7 and 20 ps; 1540 lies outside the 160 ps window
    data = np.array([950, 1007, 1148, 1340, 1540]) * PS
    setup, hold = serialiser.margins(data, clock, 160 * PS)
    assert setup == pytest.approx(12 * PS, abs=1e-6 * PS)
    assert hold == pytest.approx(7 * PS, abs=1e-6 * PS)


def test_margins_pick_the_worst_in_either_order():
    clock = np.array([1000, 1160]) * PS
    early = np.array([970, 1010, 1150, 1185]) * PS        # setup 30 then 10, hold 10 then 25
    late = np.array([990, 1030, 1130, 1165]) * PS         # setup 10 then 30, hold 30 then 5
    assert serialiser.margins(early, clock, 160 * PS) == pytest.approx((10 * PS, 10 * PS), abs=1e-6 * PS)
    assert serialiser.margins(late, clock, 160 * PS) == pytest.approx((10 * PS, 5 * PS), abs=1e-6 * PS)
    assert serialiser.margins(early[::-1], clock[::-1], 160 * PS) == pytest.approx((10 * PS, 10 * PS),
                                                                                   abs=1e-6 * PS)


def test_margins_count_a_transition_on_the_edge_as_zero_setup():
    clock = np.array([1000, 1160]) * PS
    data = np.array([1000, 1040, 1120]) * PS
    assert serialiser.margins(data, clock, 160 * PS) == pytest.approx((0.0, 40 * PS), abs=1e-6 * PS)


@pytest.mark.parametrize("data, clock, window", [
    ([], [1000e-12], 160e-12),
    (None, [1000e-12], 160e-12),
    ([990e-12, np.nan], [1000e-12], 160e-12),
    ([990e-12, 1010e-12], [], 160e-12),
    ([990e-12, 1010e-12], [np.nan], 160e-12),
    ([[990e-12, 1010e-12]], [1000e-12], 160e-12),
    (["a", "b"], [1000e-12], 160e-12),
    ([990e-12, 1010e-12], [1000e-12], 0.0),
    ([990e-12, 1010e-12], [1000e-12], -160e-12),
    ([990e-12, 1010e-12], [1000e-12], np.nan),
    ([500e-12, 1500e-12], [1000e-12], 160e-12),     # no transition within the window
])
def test_margins_refuse_missing_or_garbled_edges(data, clock, window):
    with pytest.raises(MeasureError):
        serialiser.margins(data, clock, window)


# SERIALISER: DIVIDER

FIRST_DIV2 = serialiser.RESET_RELEASE + 300 * PS
DIV_STOP = FIRST_DIV2 + 7 * 2 * serialiser.PERIOD


def divider_waves(div2_period=2 * serialiser.PERIOD, div4_delay=20 * PS, glitch=False):
    time = grid(DIV_STOP, extra=[0.5e-9])
    div2_rises = FIRST_DIV2 + div2_period * np.arange(7)
    div4_rises = FIRST_DIV2 + div4_delay + 4 * serialiser.PERIOD * np.arange(4)
    w = {"time": time,
         "ckdiv2": pulses(time, div2_rises, div2_period / 2),
         "ckdiv4": pulses(time, div4_rises, 2 * serialiser.PERIOD)}
    if glitch:
        w["ckdiv2"] = w["ckdiv2"] + pulses(time, [0.5e-9], 30 * PS)
    return w


def test_divider_in_step():
    assert serialiser.check_divider(divider_waves(), VDD) == 1


@pytest.mark.parametrize("waves", [
    dict(div2_period=330 * PS),                   # ckdiv2 10 ps slow
    dict(div4_delay=180 * PS),                    # ckdiv4 follows the falling ckdiv2 edge
    dict(glitch=True),                            # ckdiv2 pulses during reset
])
def test_divider_faults_give_zero(waves):
    assert serialiser.check_divider(divider_waves(**waves), VDD) == 0


def test_divider_stuck_output_gives_zero():
    w = divider_waves()
    w["ckdiv4"] = np.zeros_like(w["time"])
    assert serialiser.check_divider(w, VDD) == 0


def test_divider_refuses_garbled_waves():
    w = divider_waves()
    for name, t, y in garbled(w["time"], w["ckdiv4"]):
        with pytest.raises(MeasureError):
            serialiser.check_divider({"time": t, "ckdiv2": w["ckdiv2"] if t.shape == w["time"].shape
                                      else t, "ckdiv4": y}, VDD)
    with pytest.raises(MeasureError):
        serialiser.check_divider({"time": w["time"], "ckdiv2": w["ckdiv2"]}, VDD)
    with pytest.raises(MeasureError):
        serialiser.check_divider(w, np.nan)


# SERIALISER: SLOTS

SKEW = {"p0": 0.0, "p90": 3 * PS, "p180": -2 * PS, "p270": 5 * PS}
HIGH_TIME = 90 * PS         # not half a period, so the closing phase is told apart
FIRST_P0 = 200 * PS


def phase_waves(periods=8):
    time = grid(FIRST_P0 + (periods + 1) * serialiser.PERIOD)
    w = {"time": time}
    for k, name in enumerate(serialiser.PHASES):
        rises = FIRST_P0 + k * serialiser.UI + SKEW[name] + serialiser.PERIOD * np.arange(-1, periods)
        w[name] = pulses(time, rises, HIGH_TIME)
    return w


def test_slot_opens_on_its_phase_and_closes_on_the_phase_before():
    w = phase_waves()
    start = FIRST_P0 + 2 * serialiser.PERIOD
    periods, slots = serialiser.slot_times(w, VDD, start, 10)

    assert periods[0] == pytest.approx(start, abs=1e-3 * PS)
    names = serialiser.PHASES
    for n in range(10):
        cycle, k = divmod(n, 4)
        base = start + cycle * serialiser.PERIOD + k * serialiser.UI
        assert slots[n][0] == pytest.approx(base + SKEW[names[k]], abs=1e-3 * PS)
        closing = base - serialiser.UI + HIGH_TIME + SKEW[names[k - 1]]
        assert slots[n][1] == pytest.approx(closing, abs=1e-3 * PS)


def test_slots_past_the_run_raise():
    w = phase_waves(periods=4)
    with pytest.raises(MeasureError):
        serialiser.slot_times(w, VDD, FIRST_P0 + 2 * serialiser.PERIOD, 12)


def test_slots_refuse_garbled_phases():
    w = phase_waves()
    for _, t, y in garbled(w["time"], w["p90"]):
        bad = {name: (w[name] if t.shape == w["time"].shape else t) for name in serialiser.PHASES}
        bad.update(time=t, p90=y)
        with pytest.raises(MeasureError):
            serialiser.slot_times(bad, VDD, FIRST_P0, 4)
    del w["p180"]
    with pytest.raises(MeasureError):
        serialiser.slot_times(w, VDD, FIRST_P0, 4)


def test_pair_edges_are_mid_way_to_the_next_opposite_edge():
    time = grid(600 * PS)
    lead = VDD - pulses(time, [100 * PS, 300 * PS], 100 * PS)       # falls at 100 and 300
    follow = pulses(time, [110 * PS, 330 * PS, 520 * PS], 60 * PS)   # rises at 110, 330 and 520
    edges = serialiser.pair_edges(time, lead, follow, VDD / 2, -1)
    assert edges == pytest.approx(np.array([105, 315]) * PS, abs=1e-3 * PS)
    # only the rise at 110 ps has a later fall of lead (300 ps)
    rising = serialiser.pair_edges(time, follow, lead, VDD / 2, 1)
    assert rising == pytest.approx(np.array([205]) * PS, abs=1e-3 * PS)


# SERIALISER: BIT ORDER AND POST-CURSOR

def slot_streams(slots=100):
    sent = prbs7(slots + 20, 0x7F)
    expected = {n: int(sent[n]) for n in range(1, slots + 20)}   # slots past the run are dropped
    cursor = np.array([0] + [expected[n] for n in range(1, slots)])
    post = np.concatenate([[0], cursor[:-1]])
    return cursor, post, expected


def test_slot_errors_clean_streams():
    cursor, post, expected = slot_streams()
    compared, order, post_errors = serialiser.slot_errors(cursor, post, expected)
    assert compared == list(range(1, 100))
    assert (order, post_errors) == (0, 0)


def test_slot_errors_count_each_fault_where_it_lies():
    cursor, post, expected = slot_streams()
    cursor[[10, 20, 30]] ^= 1
    post = np.concatenate([[0], cursor[:-1]])
    post[[50, 70]] ^= 1
    _, order, post_errors = serialiser.slot_errors(cursor, post, expected)
    assert (order, post_errors) == (3, 2)


def test_slot_errors_catch_a_post_cursor_on_the_wrong_side():
    cursor, _, expected = slot_streams()
    early = np.append(cursor[1:], 0)             # post-cursor leads instead of lagging
    same = cursor.copy()
    transitions = int(np.count_nonzero(np.diff(cursor)))
    assert serialiser.slot_errors(cursor, early, expected)[2] >= transitions - 2
    assert serialiser.slot_errors(cursor, same, expected)[2] >= transitions - 2


@pytest.mark.parametrize("fault", ["short", "unequal", "not bits", "nan", "empty", "no expected",
                                   "negative slot", "bad expected"])
def test_slot_errors_refuse_garbled_streams(fault):
    cursor, post, expected = slot_streams()
    cursor = cursor.astype(float)
    if fault == "short":
        cursor, post = cursor[:60], post[:60]
    elif fault == "unequal":
        post = post[:-1]
    elif fault == "not bits":
        cursor[5] = 2
    elif fault == "nan":
        cursor[5] = np.nan
    elif fault == "empty":
        cursor, post = np.array([]), np.array([])
    elif fault == "no expected":
        expected = {}
    elif fault == "negative slot":
        expected[-1] = 1
    else:
        expected[7] = 0.5
    with pytest.raises(MeasureError):
        serialiser.slot_errors(cursor, post, expected)


# MUX AND PRE-DRIVER: EYE

FIRST, COUNT = 8, 64
HIGH, LOW = 0.100, -0.060
DELAY = 2 * muxpd.UI + 13 * PS       # bit n leaves START + n UI + DELAY


def mux_bits():
    return prbs7(FIRST + COUNT + 8, skip=7)


def mux_time():
    return grid(muxpd.START + (FIRST + COUNT + 5) * muxpd.UI, seed=11)


def mux_eye_wave(time, bits, edge=10 * PS):
    starts = muxpd.START + muxpd.UI * np.arange(len(bits)) + DELAY
    levels = np.where(np.asarray(bits) == 1, HIGH, LOW)
    return held(time, levels, starts, edge)


def test_eye_of_a_clean_stream():
    bits, time = mux_bits(), mux_time()
    height, centre, errors = muxpd.eye(time, mux_eye_wave(time, bits), bits, FIRST, COUNT)
    assert height == pytest.approx(HIGH - LOW, abs=1e-9)
    assert centre == pytest.approx(DELAY + muxpd.UI / 2, abs=1 * PS)
    assert errors == 0


def test_eye_of_an_inverted_stream_is_closed_with_errors():
    bits, time = mux_bits(), mux_time()
    height, _, errors = muxpd.eye(time, -mux_eye_wave(time, bits), bits, FIRST, COUNT)
    assert height < 0
    assert errors > COUNT // 8


def test_eye_counts_flipped_bits_exactly():
    bits, time = mux_bits(), mux_time()
    received = bits.copy()
    inside = [n for n in range(FIRST + 2, FIRST + COUNT - 2) if bits[n - 1] == bits[n] == bits[n + 1]]
    flipped = [inside[0], inside[len(inside) // 2], inside[-1]]
    received[flipped] ^= 1
    height, centre, errors = muxpd.eye(time, mux_eye_wave(time, received), bits, FIRST, COUNT)
    assert height < 0
    assert errors == 3
    assert centre == pytest.approx(DELAY + muxpd.UI / 2, abs=3 * PS)


@pytest.mark.parametrize("first, count", [(FIRST, 0), (FIRST, FIRST + COUNT + 1), (-1, COUNT),
                                          (FIRST, 60.0), (FIRST + 4, COUNT + 4)])
def test_eye_refuses_a_bad_bit_range(first, count):
    bits, time = mux_bits(), mux_time()
    with pytest.raises(MeasureError):
        muxpd.eye(time, mux_eye_wave(time, bits), bits, first, count)


def test_eye_refuses_a_constant_reference_and_garbled_waves():
    bits, time = mux_bits(), mux_time()
    wave = mux_eye_wave(time, bits)
    with pytest.raises(MeasureError):
        muxpd.eye(time, wave, np.ones_like(bits), FIRST, COUNT)
    with pytest.raises(MeasureError):
        muxpd.eye(time, wave, bits[:FIRST + 10], FIRST, COUNT)
    for _, t, y in garbled(time, wave):
        with pytest.raises(MeasureError):
            muxpd.eye(t, y, bits, FIRST, COUNT)


# MUX AND PRE-DRIVER: SETTLED LEVELS

CENTRE = 20 * PS


def side_wave(time, bits, settled_high, settled_low, droop):
    """Each bit flat across its UI, at the settled level after a run of three and droop short of it before."""
    bits = np.asarray(bits)
    levels = np.where(bits == 1, settled_high, settled_low).astype(float)
    for n in range(len(bits)):
        if n < 2 or not bits[n] == bits[n - 1] == bits[n - 2]:
            levels[n] += -droop if bits[n] == 1 else droop
    return held(time, levels, muxpd.START + muxpd.UI * np.arange(len(bits)))


@pytest.mark.parametrize("p_levels, n_levels, high, swing", [
    ((0.65, 0.35), (0.66, 0.30), 0.65, 0.30),
    ((0.67, 0.33), (0.64, 0.32), 0.64, 0.32),
])
def test_settled_levels_take_the_weaker_side(p_levels, n_levels, high, swing):
    bits, time = mux_bits(), mux_time()
    side_p = side_wave(time, bits, *p_levels, droop=0.05)
    side_n = side_wave(time, 1 - bits, *n_levels, droop=0.05)
    measured = muxpd.settled_levels(time, side_p, side_n, bits, FIRST, COUNT, CENTRE)
    assert measured == pytest.approx((high, swing), abs=1e-9)


def test_settled_levels_refuse_garbled_input():
    bits, time = mux_bits(), mux_time()
    side_p = side_wave(time, bits, 0.65, 0.35, droop=0.05)
    side_n = side_wave(time, 1 - bits, 0.66, 0.30, droop=0.05)
    for _, t, y in garbled(time, side_p):
        with pytest.raises(MeasureError):
            muxpd.settled_levels(t, y, side_n if t.shape == time.shape else t, bits, FIRST, COUNT, CENTRE)
    with pytest.raises(MeasureError):
        muxpd.settled_levels(time, side_p, side_n, bits, 1, COUNT, CENTRE)
    alternating = np.resize([0, 1], bits.size)
    with pytest.raises(MeasureError):
        muxpd.settled_levels(time, side_p, side_n, alternating, FIRST, COUNT, CENTRE)


# DRIVER: ENABLE PINS

def test_pin_levels_set_one_leg_a_segment_with_its_complement():
    levels = driver.pin_levels(25, (15, 6, 3))
    assert [levels[f"tc{k}"] for k in (4, 3, 2, 1, 0)] == [1, 1, 0, 0, 1]
    expected = {0: "c", 14: "c", 15: "p", 20: "p", 21: "l", 23: "l"}
    for segment, kind in expected.items():
        for leg in "cpl":
            assert levels[f"e{leg}{segment}"] == int(leg == kind)
            assert levels[f"e{leg}b{segment}"] == int(leg != kind)
    assert sum(levels[f"ep{k}"] for k in range(24)) == 6
    assert len(levels) == 5 + 24 * 6


@pytest.mark.parametrize("setting", [(16, 8, 1), (24, 1, -1), (12, 8, 0)])
def test_pin_levels_refuse_a_setting_that_does_not_fill_the_segments(setting):
    with pytest.raises(ValueError):
        driver.pin_levels(25, setting)


def test_pin_levels_refuse_a_code_out_of_range():
    with pytest.raises(ValueError):
        driver.pin_levels(32, (24, 0, 0))


# DRIVER: LEVEL MEASURES

def test_deemphasis_db_known_ratios():
    assert driver.deemphasis_db(0.4, 0.2) == pytest.approx(20 * math.log10(2), rel=1e-12)
    assert driver.deemphasis_db(0.2, 0.4) == pytest.approx(-20 * math.log10(2), rel=1e-12)
    assert driver.deemphasis_db(0.4, 0.4) == 0.0


@pytest.mark.parametrize("transition, steady", [(0.0, 0.2), (0.2, 0.0), (-0.4, -0.2), (0.4, -0.2),
                                                (np.nan, 0.2), (0.4, np.inf), (None, 0.2), ("x", 0.2)])
def test_deemphasis_db_refuses_levels_it_cannot_judge(transition, steady):
    with pytest.raises(MeasureError):
        driver.deemphasis_db(transition, steady)


def test_largest_step_in_either_order():
    assert driver.largest_step([0.0, 0.7, 2.2, 2.5]) == pytest.approx(1.5, abs=1e-12)
    assert driver.largest_step([0.0, 1.5, 2.2, 2.5]) == pytest.approx(1.5, abs=1e-12)
    assert driver.largest_step([2.5, 2.2, 0.7, 0.0]) == pytest.approx(1.5, abs=1e-12)
    assert driver.largest_step([3.0, 1.0, 1.2]) == pytest.approx(2.0, abs=1e-12)


@pytest.mark.parametrize("values", [[], [1.0], None, [1.0, np.nan, 2.0], [np.nan, 1.0, 2.0],
                                    [[1.0, 2.0]], ["a", "b"]])
def test_largest_step_refuses_garbled_values(values):
    with pytest.raises(MeasureError):
        driver.largest_step(values)


def driver_wave(time, one=0.2, zero=-0.19, tail_one=0.25, delay=15 * PS):
    """The transient pattern, 30 mV short of its level for the first three bits of a run.

    The last short run of ones sits at another level, so a measure that takes it in is caught.
    """
    pattern = driver.PATTERN
    levels = np.array([one if b else zero for b in pattern])
    for n in range(len(pattern)):
        if n < 3 or len(set(pattern[n - 3:n + 1])) > 1:
            levels[n] -= 0.03 if pattern[n] else -0.03
    levels[-4:] = tail_one
    return held(time, levels, driver.UI * np.arange(len(pattern)) + delay, edge=10 * PS)


def test_run_levels_of_the_long_runs():
    time = grid(len(driver.PATTERN) * driver.UI)
    levels = driver.run_levels(time, driver_wave(time))
    assert levels[1] == pytest.approx(0.2, abs=1e-9)
    assert levels[0] == pytest.approx(-0.19, abs=1e-9)


def test_run_levels_refuse_garbled_series():
    time = grid(len(driver.PATTERN) * driver.UI)
    for _, t, y in garbled(time, driver_wave(time)):
        with pytest.raises(MeasureError):
            driver.run_levels(t, y)


def test_transient_figures_weight_supply_bursts_by_time():
    stop = len(driver.PATTERN) * driver.UI
    # 12 mA bursts 10 ps wide with 1 ps ramps, stepped at 0.01 ps, on 8 mA elsewhere
    bursts = driver.UI * np.array([4, 12, 20])
    knots_t = np.concatenate([[b - 1 * PS, b, b + 10 * PS, b + 11 * PS] for b in bursts])
    dense = np.concatenate([np.arange(b - 1 * PS, b + 11 * PS, 0.01 * PS) for b in bursts])
    time = np.union1d(grid(stop), np.concatenate([dense, knots_t]))
    supply = 8e-3 + np.interp(time, knots_t, np.tile([0, 12e-3, 12e-3, 0], 3))

    figures = driver.transient_figures(time, driver_wave(time), supply, VDD, stop)
    # the first burst's leading ramp lies before the window
    charge = 8e-3 * (stop - 4 * driver.UI) + 12e-3 * (10.5 + 11 + 11) * PS
    assert figures["driver_power_mw"] == pytest.approx(VDD * charge / (stop - 4 * driver.UI) * 1e3,
                                                       rel=1e-9)
    assert figures["swing_mvppd"] == pytest.approx(390.0, abs=1e-6)


def test_transient_figures_refuse_garbled_supply():
    stop = len(driver.PATTERN) * driver.UI
    time = grid(stop)
    diff = driver_wave(time)
    for name, t, y in garbled(time, np.full_like(time, 8e-3)):
        with pytest.raises(MeasureError):
            driver.transient_figures(t, diff if t.shape == time.shape else t, y, VDD, stop)
    with pytest.raises(MeasureError):
        driver.transient_figures(time, diff, np.full_like(time, 8e-3), VDD, stop + 1 * PS)


# DRIVER: STATIC FIGURES

AMPLITUDE_PER_CODE = 8e-3       # V of differential level per tail code step
SUPPLY_PER_CODE = 0.3e-3        # A per tail code step
COMMON = 0.5


def driver_states(deemphasis, txp_offset=0.0):
    states = driver.static_states()
    for state in states:
        amplitude = AMPLITUDE_PER_CODE * state["code"]
        diff = amplitude if state["cursor"] else -amplitude
        if state["post"]:
            diff *= 10 ** (-deemphasis[driver.SETTINGS.index(state["setting"])] / 20)
        state["txp"] = COMMON + txp_offset + diff / 2
        state["txn"] = COMMON + txp_offset - diff / 2
        state["diff"] = state["txp"] - state["txn"]
        state["supply"] = SUPPLY_PER_CODE * state["code"]
    return states


DEEMPHASIS = [0.0, 0.75, 1.5, 2.5, 3.5, 9.7, 5.6, 6.4, 7.3, 8.1, 8.8, 9.5]


@pytest.mark.parametrize("deemphasis", [DEEMPHASIS, DEEMPHASIS[::-1]])
def test_static_figures_known_levels(deemphasis):
    figures = driver.static_figures(driver_states(deemphasis))
    half = AMPLITUDE_PER_CODE * driver.DEFAULT_CODE / 2
    assert figures["pad_common_mv"] == pytest.approx(COMMON * 1e3, abs=1e-9)
    assert figures["pad_low_mv"] == pytest.approx((COMMON - half) * 1e3, abs=1e-9)
    for code in driver.SWEEP_CODES:
        swing = 2 * AMPLITUDE_PER_CODE * code
        assert figures[f"swing_code{code}_mvppd"] == pytest.approx(swing * 1e3, abs=1e-9)
        assert figures[f"supply_code{code}_ma"] == pytest.approx(SUPPLY_PER_CODE * code * 1e3, abs=1e-9)
    for setting, value in zip(driver.SETTINGS, deemphasis):
        assert figures[f"deemphasis_{'_'.join(map(str, setting))}_db"] == pytest.approx(value, abs=1e-9)
    assert figures["deemphasis_max_db"] == pytest.approx(9.7, abs=1e-9)
    assert figures["deemphasis_step_db"] == pytest.approx(6.2, abs=1e-9)


def test_static_figures_refuse_missing_or_garbled_states():
    states = driver_states(DEEMPHASIS)
    with pytest.raises(MeasureError):
        driver.static_figures(states[1:])
    with pytest.raises(MeasureError):
        driver.static_figures(states + [dict(states[0])])
    bad = driver_states(DEEMPHASIS)
    bad[2]["supply"] = np.nan
    with pytest.raises(MeasureError):
        driver.static_figures(bad)
    inverted = driver_states(DEEMPHASIS)
    for state in inverted:
        state["diff"] = -state["diff"]
    with pytest.raises(MeasureError):
        driver.static_figures(inverted)


def test_echoed_takes_the_last_value():
    log = "state3_txp = 4.0e-01\nnoise\nstate3_txp = 4.5e-01\nstate3_txn = 3.1e-01\n"
    assert driver.echoed(log, "state3_txp") == 0.45
    assert driver.echoed(log, "state3_txn") == 0.31


@pytest.mark.parametrize("log", ["", "state3_txn = 1\n", "state3_txp = nan\n", "state3_txp = garbage\n",
                                 "state3_txp = inf\n"])
def test_echoed_refuses_a_missing_or_garbled_value(log):
    with pytest.raises(MeasureError):
        driver.echoed(log, "state3_txp")


def test_figure_lines_keep_their_decimals():
    assert driver.figure_line("swing_mvppd", 397.66) == "swing_mvppd = 397.7"
    assert driver.figure_line("pad_low_mv", 401.44) == "pad_low_mv = 401.4"
    assert driver.figure_line("supply_code16_ma", 5.3456) == "supply_code16_ma = 5.346"
    assert driver.figure_line("deemphasis_max_db", 9.5014) == "deemphasis_max_db = 9.501"
    assert driver.figure_line("driver_power_mw", 5.6226) == "driver_power_mw = 5.623"
    for name, value in [("swing_v", 1.0), ("swing_mvppd", np.nan), ("pad_low_mv", None)]:
        with pytest.raises(MeasureError):
            driver.figure_line(name, value)
