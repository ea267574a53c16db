import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from lanemeas import (MeasureError, crossings, energy_per_bit, lane, period_drift,  # noqa: E402
                      phase_widths, plot_eye, quarter_change, slot_widths,
                      prbs7_violations, sent_bits)
from spice import read_wrdata  # noqa: E402
import lane as lanebench  # noqa: E402

UI = 40e-12
PS = 1e-12
HIGH, LOW = 0.100, -0.060
RISE = 16 * PS


# SIGNAL HELPERS

def prbs7(count, seed=0x7F):
    bits = [(seed >> k) & 1 for k in range(7)]
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return np.array(bits[:count], dtype=np.int8)


def grid(stop, seed=7, extra=()):
    steps = np.random.default_rng(seed).uniform(0.2 * PS, 1.0 * PS, int(stop / (0.2 * PS)) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.union1d(t[t < stop], np.append(np.asarray(extra, dtype=float), stop))


def nrz(time, levels, delay, rise=RISE):
    """Bit i holds levels[i] from delay + i UI, with linear edges of width rise centred on the boundaries."""
    starts = delay + UI * np.arange(len(levels))
    knots_t = np.column_stack([starts + rise / 2, starts + UI - rise / 2]).ravel()
    knots_v = np.repeat(levels, 2)
    return np.interp(time, knots_t, knots_v)


def levels_for(bits, high=HIGH, low=LOW):
    return np.where(bits == 1, high, low).astype(float)


# A PRBS7 link: bit i leaves the channel at DELAY + i UI. The window opens at 20 UI, so
# window UI 0 carries bit 17 and sent = bits[22:] arrives five UIs into the window.
COUNT = 400
DELAY = 3.3 * UI
START, STOP = 20 * UI, 320 * UI
FIRST_BIT = 17
SHIFT = 5


@pytest.fixture(scope="module")
def link():
    bits = prbs7(COUNT)
    time = grid(DELAY + COUNT * UI)
    return bits, time


def sent_for(bits, shift=SHIFT):
    return bits[FIRST_BIT + shift:]


def phase_after_boundary(result, delay=DELAY):
    return np.mod(result["centre_time"] - delay, UI)


# CROSSINGS

def test_crossings_rising_and_falling_on_a_sawtooth():
    # Rises from -1 to 1 over 30 ps, falls back over 10 ps, period 40 ps.
    periods = 40 * PS * np.arange(11)
    knots_t = np.column_stack([periods, periods + 30 * PS]).ravel()[:-1]
    knots_v = np.tile([-1.0, 1.0], 11)[:-1]
    time = grid(400 * PS)
    v = np.interp(time, knots_t, knots_v)
    periods = periods[:10]

    assert np.allclose(crossings(time, v, 0.5, 1), periods + 22.5 * PS, rtol=0, atol=1e-16)
    assert np.allclose(crossings(time, v, 0.5, -1), periods + 32.5 * PS, rtol=0, atol=1e-16)
    assert np.allclose(crossings(time, v, -0.5, 1), periods + 7.5 * PS, rtol=0, atol=1e-16)
    assert np.allclose(crossings(time, v, -0.5, -1), periods + 37.5 * PS, rtol=0, atol=1e-16)


def test_crossings_reject_a_bad_direction():
    time = grid(10 * PS)
    with pytest.raises(MeasureError):
        crossings(time, np.sin(time / PS), 0.0, 0)


# SENT BITS

WORDS = [0x0001, 0x8000, 0x1234, 0xA5C3, 0xFFFE]


def pins_for(time, words, vdd=0.7):
    """Clock rises at 100 ps + n 640 ps and falls 320 ps later; data moves 120 ps after each rise."""
    period = 640 * PS
    rises = 100 * PS + period * np.arange(len(words) + 1)
    clock_t = np.column_stack([rises, rises + 15 * PS, rises + 320 * PS, rises + 335 * PS]).ravel()
    clock_v = np.tile([0.0, vdd, vdd, 0.0], len(rises))
    clock = np.interp(time, clock_t, clock_v)

    moves = rises[:len(words)] + 120 * PS
    pins = []
    for k in range(16):
        level = np.array([((w >> k) & 1) * vdd for w in words])
        data_t = np.column_stack([moves, moves + 20 * PS]).ravel()[1:]
        data_v = np.repeat(level, 2)[:-1]
        pins.append(np.interp(time, data_t, data_v))
    return clock, pins, rises[:len(words)] + 327.5 * PS


def test_sent_bits_takes_d0_first_at_falling_edges():
    time = grid(len(WORDS) * 640 * PS + 200 * PS)
    clock, pins, falls = pins_for(time, WORDS)
    bits, edges = sent_bits(time, clock, pins, 0.35)

    expected = [(w >> k) & 1 for w in WORDS for k in range(16)]
    assert bits.tolist() == expected
    assert np.allclose(edges, falls, rtol=0, atol=1e-16)


def test_sent_bits_needs_sixteen_pins_and_an_edge():
    time = grid(len(WORDS) * 640 * PS + 200 * PS)
    clock, pins, _ = pins_for(time, WORDS)
    with pytest.raises(MeasureError):
        sent_bits(time, clock, pins[:15], 0.35)
    with pytest.raises(MeasureError):
        sent_bits(time, np.zeros_like(time), pins, 0.35)
    pins[3] = pins[3].copy()
    pins[3][100] = np.nan
    with pytest.raises(MeasureError):
        sent_bits(time, clock, pins, 0.35)


# PRBS7

def test_prbs7_violations():
    bits = prbs7(300)
    assert prbs7_violations(bits) == 0

    # One wrong bit fails its own check and the two checks that use it as a tap.
    flipped = bits.copy()
    flipped[150] ^= 1
    assert prbs7_violations(flipped) == 3

    assert prbs7_violations(bits[::-1]) > 50
    assert prbs7_violations(1 - bits) == 293


@pytest.mark.parametrize("bits", [np.zeros(100), np.ones(100), prbs7(13), [0, 1, 2] * 10, []])
def test_prbs7_refuses_streams_it_cannot_judge(bits):
    with pytest.raises(MeasureError):
        prbs7_violations(bits)


# SAMPLER AND EYE

@pytest.mark.parametrize("fraction", [0.3, 0.98])
def test_lane_known_eye(fraction):
    bits = prbs7(COUNT)
    delay = (3 + fraction) * UI
    time = grid(delay + COUNT * UI)
    v = nrz(time, levels_for(bits), delay)
    result = lane(time, v, UI, START, STOP, sent_for(bits), 12)

    # Zero crossings sit RISE/8 either side of the boundaries, so the eye is UI - RISE/4 wide.
    assert result["shift"] == SHIFT
    assert result["errors"] == 0
    assert result["bits"] == result["uis"] - SHIFT
    assert result["eye_height"] == pytest.approx(HIGH - LOW, rel=0.01)
    assert result["eye_width_ui"] == pytest.approx(1 - RISE / 4 / UI, abs=0.02)
    assert phase_after_boundary(result, delay) == pytest.approx(UI / 2, abs=1 * PS)


def test_lane_finds_the_largest_shift_searched(link):
    bits, time = link
    v = nrz(time, levels_for(bits), DELAY)
    result = lane(time, v, UI, START, STOP, sent_for(bits, 9), 9)
    assert result["shift"] == 9
    assert result["errors"] == 0
    assert result["bits"] == 299 - 9


def window_index(bits, value, near):
    """Index of the first bit equal to value at or after window UI `near`."""
    k = FIRST_BIT + near
    while bits[k] != value:
        k += 1
    return k


def inner_index(bits, value, near):
    """Index of the first bit at or after window UI `near` that equals value, as do both neighbours."""
    k = FIRST_BIT + near
    while not (bits[k - 1] == bits[k] == bits[k + 1] == value):
        k += 1
    return k


def test_lane_counts_flipped_bits(link):
    # Wrong bits inside runs of their own value make the eye best near the crossings, where
    # sampling would turn every transition into an error.
    bits, time = link
    wrong = [inner_index(bits, 1, 10), inner_index(bits, 0, 60), window_index(bits, 1, 150),
             window_index(bits, 0, 200)]
    received = bits.copy()
    received[wrong] ^= 1
    v = nrz(time, levels_for(received), DELAY)
    result = lane(time, v, UI, START, STOP, sent_for(bits), 12)

    assert result["shift"] == SHIFT
    assert result["errors"] == len(wrong)
    assert result["eye_height"] < 0
    assert result["eye_width_ui"] == 0
    assert phase_after_boundary(result) == pytest.approx(UI / 2, abs=1 * PS)


def test_lane_inverted_link_is_not_error_free(link):
    bits, time = link
    v = -nrz(time, levels_for(bits), DELAY)
    result = lane(time, v, UI, START, STOP, sent_for(bits), 12)
    assert result["errors"] > 0.3 * result["bits"]
    assert result["eye_height"] < 0


# (base high, base low, [(bit value, window UI, level)...], expected height)
WORST = [
    (HIGH, LOW, [(1, 30, 0.040)], 0.100),
    (HIGH, LOW, [(1, 250, 0.040)], 0.100),
    (HIGH, LOW, [(0, 30, -0.020)], 0.120),
    (HIGH, LOW, [(0, 250, -0.020)], 0.120),
    (HIGH, LOW, [(1, 30, 0.040), (1, 250, 0.020)], 0.080),
    (HIGH, LOW, [(1, 30, 0.020), (1, 250, 0.040)], 0.080),
    (HIGH, LOW, [(0, 30, -0.030), (0, 250, -0.010)], 0.110),
    (HIGH, LOW, [(0, 30, -0.010), (0, 250, -0.030)], 0.110),
    (0.060, -0.100, [(1, 30, 0.020)], 0.120),
    (0.060, -0.100, [(1, 250, 0.020)], 0.120),
    (0.060, -0.100, [(0, 30, -0.040), (0, 250, -0.070)], 0.100),
    (0.060, -0.100, [(0, 30, -0.070), (0, 250, -0.040)], 0.100),
]


@pytest.mark.parametrize("high, low, outliers, height", WORST)
def test_lane_height_follows_the_worst_bit(link, high, low, outliers, height):
    bits, time = link
    levels = levels_for(bits, high, low)
    for value, near, level in outliers:
        levels[window_index(bits, value, near)] = level
    v = nrz(time, levels, DELAY)
    result = lane(time, v, UI, START, STOP, sent_for(bits), 12)

    assert result["errors"] == 0
    assert result["eye_height"] == pytest.approx(height, rel=0.01)


@pytest.mark.parametrize("spike, centre", [(12 * PS, 25.75 * PS), (28 * PS, 14.25 * PS)])
def test_lane_width_takes_the_longer_opening(link, spike, centre):
    # A 3 ps glitch above zero on one 0 splits the opening into 8.5 ps and 24.5 ps.
    bits, time = link
    v = nrz(time, levels_for(bits), DELAY)
    peak = DELAY + UI * window_index(bits, 0, 100) + spike
    v = v + np.clip(0.12 * (1 - np.abs(time - peak) / (3 * PS)), 0, None)
    result = lane(time, v, UI, START, STOP, sent_for(bits), 12)

    assert result["errors"] == 0
    assert result["eye_width_ui"] == pytest.approx(24.5 / 40, abs=0.02)
    assert phase_after_boundary(result) == pytest.approx(centre, abs=1 * PS)


def test_lane_refuses_a_bad_reference(link):
    bits, time = link
    v = nrz(time, levels_for(bits), DELAY)
    for sent in (np.zeros(300), np.ones(300), sent_for(bits)[::-1], sent_for(bits)[:10]):
        with pytest.raises(MeasureError):
            lane(time, v, UI, START, STOP, sent, 12)


def test_lane_refuses_a_dead_link(link):
    bits, time = link
    with pytest.raises(MeasureError):
        lane(time, np.zeros_like(time), UI, START, STOP, sent_for(bits), 12)


@pytest.mark.parametrize("start, stop", [(-UI, STOP), (START, 500 * UI), (START, START), (STOP, START),
                                         (START, START + 0.5 * UI)])
def test_lane_refuses_a_window_outside_the_data(link, start, stop):
    bits, time = link
    v = nrz(time, levels_for(bits), DELAY)
    with pytest.raises(MeasureError):
        lane(time, v, UI, start, stop, sent_for(bits), 12)


# ENERGY

def test_energy_of_a_constant_current():
    time = grid(120 * UI)
    current = np.full_like(time, 10e-3)
    energy = energy_per_bit(time, current, 0.7, 10 * UI, 110 * UI, UI)
    assert energy == pytest.approx(0.28e-12, rel=1e-9, abs=0)


def test_energy_window_bounds_on_a_step():
    # 10 mA, then a 1 ps ramp at 2 ns up to 30 mA.
    step = 2e-9
    time = grid(5e-9, extra=[step, step + PS])
    current = np.interp(time, [step, step + PS], [10e-3, 30e-3])

    start, stop = 1.5e-9 + 0.37 * PS, 3.5e-9 + 0.61 * PS
    charge = 10e-3 * (step - start) + 20e-3 * PS + 30e-3 * (stop - step - PS)
    expected = 0.7 * charge / ((stop - start) / UI)
    assert energy_per_bit(time, current, 0.7, start, stop, UI) == pytest.approx(expected, rel=1e-9, abs=0)

    assert energy_per_bit(time, current, 0.7, 0.2e-9, 1.9e-9, UI) == pytest.approx(0.28e-12, rel=1e-9, abs=0)
    assert energy_per_bit(time, current, 0.7, 2.5e-9, 4.9e-9, UI) == pytest.approx(0.84e-12, rel=1e-9, abs=0)


def test_energy_refuses_a_source_current_sign():
    time = grid(120 * UI)
    with pytest.raises(MeasureError):
        energy_per_bit(time, np.full_like(time, -10e-3), 0.7, 10 * UI, 110 * UI, UI)


# GARBLED INPUTS

def garbled(time, signal):
    bad_time = time.copy()
    bad_time[50], bad_time[51] = bad_time[51], bad_time[50]
    nan = signal.copy()
    nan[200] = np.nan
    return [
        ("empty", np.array([]), np.array([])),
        ("missing", time, None),
        ("nan", time, nan),
        ("inf time", np.where(np.arange(time.size) == 10, np.inf, time), signal),
        ("unequal", time, signal[:-1]),
        ("non-monotonic", bad_time, signal),
        ("repeated time", np.sort(np.append(time[:-1], time[30])), signal),
        ("2-D", np.vstack([time, time]), np.vstack([signal, signal])),
    ]


def test_every_measure_refuses_garbled_series(link, tmp_path):
    bits, time = link
    v = nrz(time, levels_for(bits), DELAY)
    clock, pins, _ = pins_for(time, WORDS)
    measures = [
        (v, lambda t, y: crossings(t, y, 0.0, 1)),
        (v, lambda t, y: lane(t, y, UI, START, STOP, sent_for(bits), 12)),
        (np.full_like(time, 10e-3), lambda t, y: energy_per_bit(t, y, 0.7, START, STOP, UI)),
        (clock, lambda t, y: sent_bits(t, y, pins, 0.35)),
        (v, lambda t, y: plot_eye(t, y, UI, START + UI / 2, START, STOP, tmp_path / "garbled.png", "x")),
    ]
    for signal, measure in measures:
        for name, t, y in garbled(time, signal):
            with pytest.raises(MeasureError):
                measure(t, y)


def test_energy_refuses_a_window_outside_the_data():
    time = grid(120 * UI)
    current = np.full_like(time, 10e-3)
    for start, stop in [(-UI, 50 * UI), (10 * UI, 130 * UI), (20 * UI, 10 * UI), (20 * UI, 20 * UI)]:
        with pytest.raises(MeasureError):
            energy_per_bit(time, current, 0.7, start, stop, UI)
    for vdd, ui in [(0.0, UI), (np.nan, UI), (0.7, 0.0), (0.7, -UI)]:
        with pytest.raises(MeasureError):
            energy_per_bit(time, current, vdd, 10 * UI, 110 * UI, ui)


# EYE PLOT

def test_plot_eye_writes_a_small_png(link, tmp_path):
    bits, time = link
    v = nrz(time, levels_for(bits), DELAY)
    result = lane(time, v, UI, START, STOP, sent_for(bits), 12)
    path = tmp_path / "eye.png"
    plot_eye(time, v, UI, result["centre_time"], START, STOP, path, "synthetic PRBS7")

    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 100_000
    with pytest.raises(MeasureError):
        plot_eye(time, v, UI, result["centre_time"], START, 500 * UI, tmp_path / "outside.png", "x")


# NGSPICE OUTPUT

def test_ngspice_wrdata_round_trip(tmp_path):
    # An RC-loaded differential PWL pair and a 10 mA resistive supply load, read back through
    # wrdata as the lane bench does. The supply branch current comes out negative.
    bits = prbs7(80)
    delay = 20 * PS
    starts = delay + UI * np.arange(bits.size)
    knots = np.column_stack([starts + 4 * PS, starts + UI - 4 * PS]).ravel()
    level = np.repeat(np.where(bits == 1, 0.1, -0.1), 2)
    pwl_p = " ".join(f"{t:.4e} {0.35 + x:.3f}" for t, x in zip(knots, level))
    pwl_n = " ".join(f"{t:.4e} {0.35 - x:.3f}" for t, x in zip(knots, level))
    stop = delay + UI * bits.size
    deck = f"""lanemeas wrdata round trip
Vp p 0 PWL({pwl_p})
Vn n 0 PWL({pwl_n})
Rp p rxp 50
Cp rxp 0 200f
Rn n rxn 50
Cn rxn 0 200f
Vdd vdd 0 0.7
Rl vdd 0 70
.tran 0.5p {stop:.4e} 0 1p
.control
run
let vdiff = v(rxp) - v(rxn)
wrdata wave.txt vdiff vdd#branch
.endc
.end
"""
    (tmp_path / "deck.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, check=True, capture_output=True)
    data = read_wrdata(tmp_path / "wave.txt", ["v", "idd"])

    # The RC delays the crossings about 7 ps, so the window holds 59 whole UIs from bit 10 on.
    result = lane(data["time"], data["v"], UI, 10 * UI, 70 * UI, bits[13:], 8)
    assert result["shift"] == 3
    assert result["errors"] == 0
    assert result["bits"] == 56
    assert 0.30 < result["eye_height"] < 0.40
    assert 0.9 < result["eye_width_ui"] <= 1.0

    energy = energy_per_bit(data["time"], -data["idd"], 0.7, 10 * UI, 70 * UI, UI)
    assert energy == pytest.approx(0.28e-12, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        energy_per_bit(data["time"], data["idd"], 0.7, 10 * UI, 70 * UI, UI)


# SETTLING

def test_quarter_change_of_a_ramp_in_both_directions():
    time = grid(400 * PS)
    rising = 1.0 + 0.04 * time / time[-1]
    assert quarter_change(time, rising, 0.0, time[-1]) == pytest.approx(100 * 0.03 / 1.035, rel=1e-3)
    falling = 1.04 - 0.04 * time / time[-1]
    assert quarter_change(time, falling, 0.0, time[-1]) == pytest.approx(-100 * 0.03 / 1.005, rel=1e-3)


def test_quarter_change_takes_only_the_window():
    time = grid(400 * PS)
    step = np.where(time < 100 * PS, 3.3e-3, 7.9e-3)
    assert quarter_change(time, step, 110 * PS, time[-1]) == pytest.approx(0.0, abs=1e-9)
    assert quarter_change(time, step, 0.0, 400 * PS) == pytest.approx(100 * 4.6 / 7.9, rel=1e-2)


def test_quarter_change_refuses_garbled_input():
    time = grid(400 * PS)
    for _, t, y in garbled(time, np.ones_like(time)):
        with pytest.raises(MeasureError):
            quarter_change(t, y, 0.0, 300 * PS)
    with pytest.raises(MeasureError):
        quarter_change(time, np.ones_like(time), 0.0, 500 * PS)
    with pytest.raises(MeasureError):
        quarter_change(time, np.zeros_like(time), 0.0, 300 * PS)


LEVEL_COUNT = 259
HISTORY = 400
FIRST_SLOT = 1
CENTRE = 30 * PS
SLOT_LEVELS = np.array([[0.0015, -0.0010, 0.0020, -0.0005],        # 1s
                        [-0.0010, 0.0005, 0.0015, 0.0]])           # 0s


def sampled(values):
    instants = CENTRE + UI * np.arange(values.size)
    time = np.union1d(grid((values.size + 2) * UI), instants)
    return time, np.interp(time, instants, values)


def link_levels(ramp_ones=0.0, ramp_zeros=0.0, count=LEVEL_COUNT):
    """PRBS7 bits of the window and their levels at the sampling instants.

    The levels carry a long-tailed pulse response (a tail of 300 UI, longer than two pattern
    periods), interference from the nearest bits that depends on the slot and is nonlinear,
    slot offsets for each bit value, and a linear ramp of each bit value, in percent of its
    level from the first sample to the last.
    """
    stream = prbs7(HISTORY + count + 1)
    symbols = 2.0 * stream - 1
    k = HISTORY + np.arange(count)
    value = stream[k]
    slots = (FIRST_SLOT + np.arange(count)) % 4
    before, after, second = symbols[k - 1], symbols[k + 1], symbols[k - 2]

    tail = 0.004 * np.exp(-np.arange(1, 301) / 60.0)
    levels = 0.030 * symbols[k] + 0.009 * before - 0.004 * after + 0.003 * second
    levels += np.array([symbols[k - 1 - np.arange(tail.size)] @ tail for k in k])
    levels += 0.002 * before * after + 0.0015 * symbols[k] * before * second
    levels += np.array([0.0, 0.001, -0.0015, 0.0005])[slots] * after
    levels += np.array([0.0005, -0.0015, 0.0, 0.001])[slots] * before
    levels += np.where(value == 1, SLOT_LEVELS[0][slots], SLOT_LEVELS[1][slots])

    ramp = np.arange(count) / (count - 1)
    mean_one, mean_zero = levels[value == 1].mean(), levels[value == 0].mean()
    levels += np.where(value == 1, ramp_ones / 100 * abs(mean_one), ramp_zeros / 100 * abs(mean_zero)) * ramp
    return value, levels


def expected_drift(ramp, count=LEVEL_COUNT):
    """A ramp end to end, read between the centres of the quarters (3/4 of the window)."""
    return ramp * 0.75 * count / (count - 1)


def test_period_drift_of_a_settled_link_is_zero_although_the_quarters_differ():
    bits, levels = link_levels()
    time, v = sampled(levels)
    ones, zeros = period_drift(time, v, UI, CENTRE, bits, FIRST_SLOT)
    assert abs(ones) < 0.05
    assert abs(zeros) < 0.05

    # plain quarter means of the 1s and of the 0s differ by more than the limit
    quarter = LEVEL_COUNT // 4
    for level in (1, 0):
        chosen = bits == level
        plain = levels[-quarter:][chosen[-quarter:]].mean() - levels[:quarter][chosen[:quarter]].mean()
        assert abs(plain) / abs(levels[chosen].mean()) > 0.01


def test_period_drift_cancels_the_slot_levels():
    bits, levels = link_levels()
    slots = (FIRST_SLOT + np.arange(LEVEL_COUNT)) % 4
    levels = levels + np.where(bits == 1, 4, 3) * SLOT_LEVELS[0][slots]
    time, v = sampled(levels)
    ones, zeros = period_drift(time, v, UI, CENTRE, bits, FIRST_SLOT)
    assert abs(ones) < 0.05 and abs(zeros) < 0.05


@pytest.mark.parametrize("ramp", [2.0, -2.0])
def test_period_drift_catches_a_ramp_with_its_sign(ramp):
    bits, levels = link_levels(ramp, ramp)
    time, v = sampled(levels)
    ones, zeros = period_drift(time, v, UI, CENTRE, bits, FIRST_SLOT)
    assert ones == pytest.approx(expected_drift(ramp), abs=0.1)
    assert zeros == pytest.approx(expected_drift(ramp), abs=0.1)


@pytest.mark.parametrize("ramp_ones, ramp_zeros", [(1.6, -0.4), (-0.4, 1.6)])
def test_period_drift_keeps_the_1s_and_0s_apart(ramp_ones, ramp_zeros):
    bits, levels = link_levels(ramp_ones, ramp_zeros)
    time, v = sampled(levels)
    ones, zeros = period_drift(time, v, UI, CENTRE, bits, FIRST_SLOT)
    assert ones == pytest.approx(expected_drift(ramp_ones), abs=0.1)
    assert zeros == pytest.approx(expected_drift(ramp_zeros), abs=0.1)


def test_period_drift_refuses_garbled_input():
    bits, levels = link_levels()
    time, v = sampled(levels)
    bad = [
        (time, v, CENTRE, None, FIRST_SLOT),
        (time, v, CENTRE, np.where(bits == 1, 2, 0), FIRST_SLOT),
        (time, v, CENTRE, bits[:2 * 127 - 1], FIRST_SLOT),
        (time, v, CENTRE, np.roll(bits, 5), FIRST_SLOT),
        (time, v, CENTRE, 1 - bits, FIRST_SLOT),
        (time, v, CENTRE, np.ones_like(bits), FIRST_SLOT),
        (time, v, CENTRE, np.append(bits, prbs7(HISTORY + 40)[-40:]), FIRST_SLOT),
        (time, v, CENTRE + 10 * UI, bits, FIRST_SLOT),
        (time, -v, CENTRE, bits, FIRST_SLOT),
        (time, v, CENTRE, bits, 4),
        (time, v, CENTRE, bits, True),
        (time, v, CENTRE, bits, 1.0),
        (time, v, np.nan, bits, FIRST_SLOT),
    ]
    for t, y, centre, stream, slot in bad:
        with pytest.raises(MeasureError):
            period_drift(t, y, UI, centre, stream, slot)
    for _, t, y in garbled(time, v):
        with pytest.raises(MeasureError):
            period_drift(t, y, UI, CENTRE, bits, FIRST_SLOT)


# TWINS SEVERAL PERIODS APART

WIDE_COUNT = 641
SLOT_WIDTHS = np.array([0.59, -0.74, 1.29, -1.14]) * PS     # long and short in turn, about 40 ps


def alternating_levels(count=WIDE_COUNT):
    """A settled PRBS7 link whose slots alternate long and short.

    Besides a long tail and nonlinear interference, the level of each bit follows the width of
    its slot and of the slot before, in proportion to the length of the run it ends and to bits
    three and four back, so no slot term in the three nearest bits describes it.
    """
    stream = prbs7(HISTORY + count + 1)
    symbols = 2.0 * stream - 1
    k = HISTORY + np.arange(count)
    slots = (FIRST_SLOT + np.arange(count)) % 4

    tail = 0.006 * np.exp(-np.arange(1, 301) / 60.0)
    levels = (0.030 * symbols[k] + 0.012 * symbols[k - 1] - 0.005 * symbols[k + 1]
              + 0.004 * symbols[k - 2] + 0.002 * symbols[k - 3])
    levels += np.array([symbols[k - 1 - np.arange(tail.size)] @ tail for k in k])
    levels += 0.002 * symbols[k - 1] * symbols[k + 1] + 0.0015 * symbols[k] * symbols[k - 1] * symbols[k - 2]

    runs = np.zeros(count)
    for index, bit in enumerate(k):
        while runs[index] < 6 and stream[bit - 1 - int(runs[index])] == stream[bit]:
            runs[index] += 1
    own, before = SLOT_WIDTHS[slots] / PS, SLOT_WIDTHS[(slots - 1) % 4] / PS
    levels += 0.0012 * own * symbols[k] * (1 + runs) * (1 + 0.5 * symbols[k - 3] * symbols[k - 4])
    levels += 0.0008 * before * symbols[k - 1] * symbols[k - 2] * symbols[k]
    return stream[k], levels


def with_ramps(bits, levels, slope_ones, slope_zeros):
    """The levels with a ramp of each bit value (V a UI) and the readings it must give."""
    slopes = np.where(bits == 1, slope_ones, slope_zeros)
    ramped = levels + slopes * np.arange(bits.size)
    readings = [100 * slope * 0.75 * bits.size / abs(ramped[bits == level].mean())
                for level, slope in ((1, slope_ones), (0, slope_zeros))]
    return ramped, readings


RAMP = 0.15e-3 / 260                  # about 0.5 % of the 0s' level across 260 bits


@pytest.mark.parametrize("periods, count, settled", [
    (1, LEVEL_COUNT, link_levels), (1, WIDE_COUNT, link_levels), (2, WIDE_COUNT, link_levels),
    (3, WIDE_COUNT, link_levels), (4, WIDE_COUNT, link_levels), (4, WIDE_COUNT, alternating_levels)])
@pytest.mark.parametrize("slope_ones, slope_zeros", [(3 * RAMP, -RAMP), (-RAMP, 3 * RAMP)])
def test_period_drift_reads_a_known_ramp_at_any_twin_spacing(periods, count, settled, slope_ones, slope_zeros):
    bits, levels = settled(count=count)
    levels, (ones_expected, zeros_expected) = with_ramps(bits, levels, slope_ones, slope_zeros)
    time, v = sampled(levels)
    ones, zeros = period_drift(time, v, UI, CENTRE, bits, FIRST_SLOT, periods=periods)
    assert ones == pytest.approx(ones_expected, rel=0.01)
    assert zeros == pytest.approx(zeros_expected, rel=0.01)
    assert np.sign(ones) == np.sign(slope_ones) and np.sign(zeros) == np.sign(slope_zeros)


def test_period_drift_of_opposite_ramps_reads_opposite_signs():
    bits, levels = alternating_levels()
    readings = []
    for slope in (2 * RAMP, -2 * RAMP):
        ramped, _ = with_ramps(bits, levels, slope, slope)
        time, v = sampled(ramped)
        readings.append(period_drift(time, v, UI, CENTRE, bits, FIRST_SLOT, periods=4))
    (ones_up, zeros_up), (ones_down, zeros_down) = readings
    assert ones_up > 0.3 and zeros_up > 0.3
    assert ones_down == pytest.approx(-ones_up, rel=0.05)
    assert zeros_down == pytest.approx(-zeros_up, rel=0.05)


def test_period_drift_over_four_periods_passes_alternating_slots_that_one_period_reads_as_drift():
    bits, levels = alternating_levels()
    slots = (FIRST_SLOT + np.arange(bits.size)) % 4
    ones_by_slot = [levels[(bits == 1) & (slots == slot)].mean() for slot in range(4)]
    assert ones_by_slot[0] > ones_by_slot[1] < ones_by_slot[2] > ones_by_slot[3] < ones_by_slot[0]

    time, v = sampled(levels)
    ones, zeros = period_drift(time, v, UI, CENTRE, bits, FIRST_SLOT, periods=4)
    assert abs(ones) < 0.01 and abs(zeros) < 0.01

    # The same settled link read over one period in the drawn lane's window
    short_bits, short_levels = alternating_levels(LEVEL_COUNT)
    time, v = sampled(short_levels)
    ones, zeros = period_drift(time, v, UI, CENTRE, short_bits, FIRST_SLOT)
    assert max(abs(ones), abs(zeros)) > 0.9


def test_period_drift_needs_a_whole_period_of_pairs():
    bits, levels = link_levels(count=WIDE_COUNT)
    time, v = sampled(levels)
    for periods in (1, 2, 4):
        needed = (periods + 1) * 127
        period_drift(time, v, UI, CENTRE, bits[:needed], FIRST_SLOT, periods=periods)
        with pytest.raises(MeasureError, match="too few"):
            period_drift(time, v, UI, CENTRE, bits[:needed - 1], FIRST_SLOT, periods=periods)


def test_period_drift_over_four_periods_refuses_garbled_input():
    bits, levels = alternating_levels()
    time, v = sampled(levels)
    scrambled = bits.copy()
    scrambled[300] ^= 1
    nan = v.copy()
    nan[v.size // 2] = np.nan
    bad = [
        (time, v, bits, 0), (time, v, bits, -4), (time, v, bits, 4.0), (time, v, bits, True),
        (time, v, bits, "4"), (time, v, bits, None),
        (time, v, scrambled, 4), (time, v, np.roll(bits, 5), 4), (time, v, np.where(bits == 1, 0.5, 0.0), 4),
        (time, v, "".join(map(str, bits)), 4), (time, v, [None] * bits.size, 4), (time, v, dict(enumerate(bits)), 4),
        (time, v, list(bits[:-1]) + ["x"], 4),
        (time, nan, bits, 4), (time, "levels", bits, 4), (time, None, bits, 4), (None, v, bits, 4),
        (time, -v, bits, 4),
    ]
    for t, y, stream, periods in bad:
        with pytest.raises(MeasureError):
            period_drift(t, y, UI, CENTRE, stream, FIRST_SLOT, periods=periods)
    for _, t, y in garbled(time, v):
        with pytest.raises(MeasureError):
            period_drift(t, y, UI, CENTRE, bits, FIRST_SLOT, periods=4)


# LANE SETTLING BY WIRE LOAD

def test_lane_picks_four_periods_at_doubled_wire_loads(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_WIRESCALE", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert lanebench.drift_periods() == 1
    assert lanebench.drift_periods(2) == 4 and lanebench.drift_periods("1") == 1
    monkeypatch.setenv("SIGNOFF_WIRESCALE", "2")
    assert lanebench.drift_periods() == 4
    assert lanebench.drift_periods(1) == 1
    monkeypatch.delenv("SIGNOFF_WIRESCALE")
    header = tmp_path / "corner.spice"
    header.write_text("* slow\n.param wirescale = 2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert lanebench.drift_periods() == 4
    for garbage in ("two", "0", "nan", "-2"):
        with pytest.raises(MeasureError):
            lanebench.drift_periods(garbage)


def test_lane_windows_hold_the_bits_each_check_needs():
    assert lanebench.min_compared_bits(1) == 254
    assert lanebench.min_compared_bits(4) == 635
    assert lanebench.lane_stop() == pytest.approx(20.36e-9, abs=1e-18)
    assert lanebench.lane_stop(4) == pytest.approx(20.36e-9 + 381 * UI, abs=1e-18)


@pytest.mark.parametrize("wirescale, periods", [("1", 1), ("2", 4)])
def test_lane_run_gives_its_check_the_stop_time_and_periods(monkeypatch, tmp_path, wirescale, periods):
    seen = {}

    def measure(folder, tstop, given):
        seen.update(tstop=tstop, periods=given)
        figures = {"settle_driver_pct": 0.1, "settle_high_pct": 0.2, "settle_low_pct": -0.2}
        return figures, {}, (0.0, tstop)

    monkeypatch.setenv("SIGNOFF_WIRESCALE", wirescale)
    monkeypatch.setattr(lanebench, "measure", measure)
    lanebench.run(tmp_path, measure_only=True)
    assert seen == {"tstop": pytest.approx(lanebench.lane_stop(periods)), "periods": periods}


@pytest.mark.parametrize("name", ["settle_driver_pct", "settle_high_pct", "settle_low_pct"])
@pytest.mark.parametrize("moved", [1.2, -1.2])
def test_lane_settling_fails_on_any_figure_in_either_direction(name, moved):
    figures = {"settle_driver_pct": 0.3, "settle_high_pct": -0.9, "settle_low_pct": 0.95}
    lanebench.check_settling(figures)
    figures[name] = moved
    with pytest.raises(lanebench.SettlingError) as caught:
        lanebench.check_settling(figures)
    assert name in str(caught.value)
    assert caught.value.figures[name] == moved


# UI WIDTHS

PHASE_WIDTHS = (36.0, 44.0, 38.0, 42.0)


def phase_wave(time, first_rise, periods=14, edge=10 * PS):
    rises = first_rise + 160 * PS * np.arange(periods)
    knots_t = np.column_stack([rises - edge / 2, rises + edge / 2,
                               rises + 80 * PS - edge / 2, rises + 80 * PS + edge / 2]).ravel()
    knots_v = np.tile([0.0, 0.7, 0.7, 0.0], periods)
    return np.interp(time, knots_t, knots_v)


def phases_for(time, widths=PHASE_WIDTHS):
    starts = 20 * PS + np.concatenate([[0.0], np.cumsum(widths[:3])]) * PS
    return [phase_wave(time, start) for start in starts]


def test_phase_widths_known_answer_in_both_orders():
    time = grid(14 * 160 * PS)
    found = phase_widths(time, phases_for(time), 0.35, 0.0, time[-1])
    assert found == pytest.approx([w * PS for w in PHASE_WIDTHS], abs=1e-15)
    rotated = (44.0, 38.0, 42.0, 36.0)
    found = phase_widths(time, phases_for(time, rotated), 0.35, 0.0, time[-1])
    assert found == pytest.approx([w * PS for w in rotated], abs=1e-15)


def test_phase_widths_refuse_swapped_phases_and_short_windows():
    time = grid(14 * 160 * PS)
    p0, p90, p180, p270 = phases_for(time)
    with pytest.raises(MeasureError):
        phase_widths(time, [p0, p270, p180, p90], 0.35, 0.0, time[-1])
    with pytest.raises(MeasureError):
        phase_widths(time, [p0, p90, p180, p270], 0.35, 0.0, 6 * 160 * PS)
    with pytest.raises(MeasureError):
        phase_widths(time, [p0, p90, p180], 0.35, 0.0, time[-1])
    with pytest.raises(MeasureError):
        phase_widths(time, None, 0.35, 0.0, time[-1])
    for _, t, y in garbled(time, p90):
        with pytest.raises(MeasureError):
            phase_widths(t, [p0, y, p180, p270], 0.35, 0.0, 1000 * PS)


SLOT_SHIFTS = np.array([0.0, 3.0, -2.0, 1.0]) * PS      # slot openings against the UI grid
SLOT_FIRST = 3                                         # slot of the reference's first bit


def slotted(time, bits, stream_slot, rise=RISE):
    """NRZ whose bit i starts at DELAY + i UI plus its slot's shift."""
    slots = (stream_slot + np.arange(bits.size)) % 4
    starts = DELAY + UI * np.arange(bits.size) + SLOT_SHIFTS[slots]
    ends = np.append(starts[1:], starts[-1] + UI)
    knots_t = np.column_stack([starts + rise / 2, ends - rise / 2]).ravel()
    return np.interp(time, knots_t, np.repeat(levels_for(bits, 0.08, -0.08), 2))


def test_slot_widths_known_answer_and_slot_order(link):
    bits, time = link
    # sent starts at stream bit FIRST_BIT + SHIFT, in slot SLOT_FIRST
    v = slotted(time, bits, (SLOT_FIRST - FIRST_BIT - SHIFT) % 4)
    widths = slot_widths(time, v, UI, START, STOP, sent_for(bits), SLOT_FIRST, 12)
    expected = [UI + SLOT_SHIFTS[(k + 1) % 4] - SLOT_SHIFTS[k] for k in range(4)]
    assert widths == pytest.approx(expected, abs=0.05 * PS)
    rotated = slot_widths(time, v, UI, START, STOP, sent_for(bits), (SLOT_FIRST + 1) % 4, 12)
    assert rotated == pytest.approx(expected[-1:] + expected[:-1], abs=0.05 * PS)


def test_slot_widths_refuse_garbled_input(link):
    bits, time = link
    v = slotted(time, bits, 0)
    for first_slot in (4, -1, 1.0, None, True):
        with pytest.raises(MeasureError):
            slot_widths(time, v, UI, START, STOP, sent_for(bits), first_slot, 12)
    with pytest.raises(MeasureError):
        slot_widths(time, v, UI, START, START + 30 * UI, sent_for(bits), 0, 12)
    for _, t, y in garbled(time, v):
        with pytest.raises(MeasureError):
            slot_widths(t, y, UI, START, STOP, sent_for(bits), 0, 12)


# LANE BENCH SOURCES


def source_wave(lines, name, time):
    """A bench phase's source voltage, from its B-source line (a mean and a sum of cosines)."""
    line = next(item for item in lines if item.startswith(f"B{name} "))
    expression = line.split(" V=", 1)[1]
    mean = float(expression.split("+", 1)[0])
    terms = re.findall(r"([-\d.e]+)\*cos\(([-+\d.e]+)\*time\+([-+\d.e]+)\)", expression)
    assert len(terms) == lanebench.CLOCK_HARMONICS
    wave = np.full_like(time, mean)
    for amplitude, omega, phase in terms:
        wave += float(amplitude) * np.cos(float(omega) * time + float(phase))
    return wave


def test_clock_sources_carry_the_duty_and_quadrature_errors():
    ps = 1e-12
    time = np.arange(0, 1600 * ps, 0.01 * ps)
    lines = lanebench.clock_sources(0.7, {"duty_i_ps": 8.0, "duty_q_ps": -6.0, "quad_ps": 0.5})
    edges = {}
    for name in ("ck0", "ck90", "ck180", "ck270"):
        wave = source_wave(lines, name, time)
        rises, falls = crossings(time, wave, 0.35, 1), crossings(time, wave, 0.35, -1)
        rise = rises[rises > 800 * ps][0]
        edges[name] = (rise, falls[falls > rise][0])
        assert np.diff(rises) == pytest.approx(160 * ps, abs=1e-3 * ps)

        # 20 to 80 % in 15 ps
        low = crossings(time, wave, 0.14, 1)
        high = crossings(time, wave, 0.56, 1)
        assert high[high > rise][0] - low[low < rise][-1] == pytest.approx(15 * ps, abs=0.05 * ps)
    high_time = {name: fall - rise for name, (rise, fall) in edges.items()}
    assert high_time["ck0"] == pytest.approx(88 * ps, abs=0.01 * ps)
    assert high_time["ck180"] == pytest.approx(72 * ps, abs=0.01 * ps)
    assert high_time["ck90"] == pytest.approx(74 * ps, abs=0.01 * ps)
    assert high_time["ck270"] == pytest.approx(86 * ps, abs=0.01 * ps)
    assert edges["ck180"][0] == pytest.approx(edges["ck0"][1], abs=0.01 * ps)
    assert edges["ck270"][0] == pytest.approx(edges["ck90"][1], abs=0.01 * ps)
    centre_i = sum(edges["ck0"]) / 2
    centre_q = sum(edges["ck90"]) / 2
    assert centre_q - centre_i == pytest.approx(40.5 * ps, abs=0.01 * ps)
    assert centre_i == pytest.approx(880 * ps, abs=0.01 * ps)


def test_segment_enables_one_leg_each_with_complements():
    bits = lanebench.segment_enables((15, 6, 3))
    assert len(bits) == 24 * 6
    assert bits[:6] == [1, 0, 0, 1, 0, 1]
    assert bits[15 * 6:16 * 6] == [0, 1, 1, 0, 0, 1]
    assert bits[23 * 6:] == [0, 1, 0, 1, 1, 0]
    assert lanebench.segment_enables("c" * 16 + "p" * 8) == lanebench.segment_enables((16, 8, 0))


@pytest.mark.parametrize("codes, errors", [({"dcc_i": 64}, None), ({"tail": -1}, None),
                                           ({"ffe": (16, 8, 1)}, None), ({"ffe": "c" * 23 + "x"}, None),
                                           ({"dcc": 3}, None), (None, {"duty_i_ps": "x"}),
                                           (None, {"skew_ps": 1.0}), (None, {"quad_ps": 80.0})])
def test_lane_inputs_refuse_bad_codes_and_errors(codes, errors):
    with pytest.raises((ValueError, MeasureError)):
        lanebench.check_inputs(codes, errors)


def test_run_stops_half_a_step_past_the_window():
    assert lanebench.run_stop(20.36e-9, 2e-12) == pytest.approx(20.361e-9, abs=1e-18)
    assert lanebench.run_stop(20.36e-9, 1e-12) == pytest.approx(20.3605e-9, abs=1e-18)
    steps = lanebench.run_stop(lanebench.lane_stop(), 2e-12) / 2e-12
    assert abs(steps - round(steps)) == pytest.approx(0.5, abs=1e-6)
