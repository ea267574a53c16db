import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import montiming  # noqa: E402
from lanemeas import MeasureError, prbs7  # noqa: E402

PS = 1e-12
UI = 40 * PS


# FLIP OFFSET

def test_flip_offset_is_the_midpoint_of_the_flip():
    offsets = np.arange(-6.0, 6.1, 2.0)
    assert montiming.flip_offset(offsets, [1, 1, 1, 1, 0, 0, 0]) == pytest.approx(1.0)
    assert montiming.flip_offset(offsets, [1, 0, 0, 0, 0, 0, 0]) == pytest.approx(-5.0)


@pytest.mark.parametrize("decisions", [
    [0, 0, 0, 1, 1],            # swapped edge
    [1, 1, 1, 1, 1],            # no flip inside the sweep
    [1, 0, 1, 0, 0],            # flips more than once
    [1, 1, 2, 0, 0],            # not bits
    [1, 1, 0, 0],               # one short
])
def test_flip_offset_refuses_garbled_decisions(decisions):
    with pytest.raises(MeasureError):
        montiming.flip_offset([-2.0, -1.0, 0.0, 1.0, 2.0], decisions)


def test_flip_offset_refuses_offsets_out_of_order():
    with pytest.raises(MeasureError):
        montiming.flip_offset([0.0, 2.0, 1.0, 3.0], [1, 1, 0, 0])


# WORST OF

def test_worst_signed_keeps_the_sign_in_both_orders():
    assert montiming.worst_signed([1.5, -4.0, 3.0]) == -4.0
    assert montiming.worst_signed([-4.0, 1.5, 4.5]) == 4.5
    assert montiming.worst_signed([4.5, -4.0]) == 4.5


def test_worst_signed_refuses_missing_values():
    with pytest.raises(MeasureError):
        montiming.worst_signed([])
    with pytest.raises(MeasureError):
        montiming.worst_signed([1.0, float("nan")])


# SLOT DELAYS

def pad_wave(delays, bits, first_open=100 * PS):
    """Pad with a 10 ps linear crossing, slot k of bit n opening at first_open + n UI."""
    t = np.arange(0, first_open + (len(bits) + 2) * UI, 0.5 * PS)
    v = np.full(t.size, -0.1 if bits[0] == 0 else 0.1)
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            centre = first_open + n * UI + delays[n % 4]
            ramp = np.clip((t - centre) / (10 * PS) + 0.5, 0, 1)
            v = np.where(t >= centre - 5 * PS, (0.2 * ramp - 0.1) * (1 if bits[n] else -1), v)
    opens = [first_open + np.arange(k, len(bits), 4) * UI for k in range(4)]
    return t, v, opens


def test_slot_delays_give_each_slot_its_own_delay():
    bits = list(prbs7(64))
    delays = [24 * PS, 25 * PS, 26 * PS, 27 * PS]
    t, v, opens = pad_wave(delays, bits)
    found, pooled = montiming.slot_delays(t, v, opens, 150 * PS, t[-1] - 10 * PS)
    assert found == pytest.approx(delays, abs=0.1 * PS)
    slots = [n % 4 for n in range(2, len(bits)) if bits[n] != bits[n - 1]]
    assert pooled == pytest.approx(np.mean([delays[k] for k in slots]), abs=0.1 * PS)
    assert pooled != pytest.approx(np.mean(delays), abs=0.1 * PS)


def test_slot_delays_refuse_a_pad_that_does_not_cross():
    bits = [0] * 40
    t, v, opens = pad_wave([24 * PS] * 4, bits)
    with pytest.raises(MeasureError):
        montiming.slot_delays(t, v, opens, 150 * PS, t[-1] - 10 * PS)


def test_slot_delays_refuse_missing_phases():
    bits = list(prbs7(64))
    t, v, opens = pad_wave([24 * PS] * 4, bits)
    with pytest.raises(MeasureError):
        montiming.slot_delays(t, v, opens[:3], 150 * PS, t[-1] - 10 * PS)
    with pytest.raises(MeasureError):
        montiming.slot_delays(t, v[:-1], opens, 150 * PS, t[-1] - 10 * PS)


# CAPTURE MARGIN

def test_capture_margin_takes_the_nearest_rise_each_side():
    rises = np.arange(5) * 640 * PS
    changes = np.array([300, 950, 1650]) * PS
    before, after = montiming.capture_margin(changes, rises)
    assert before == pytest.approx(270 * PS)      # 1650 to 1920
    assert after == pytest.approx(300 * PS)       # 0 to 300
    before, after = montiming.capture_margin(changes[::-1], rises)
    assert (before, after) == pytest.approx((270 * PS, 300 * PS))


def test_capture_margin_refuses_changes_outside_the_clock():
    rises = np.arange(3) * 640 * PS
    with pytest.raises(MeasureError):
        montiming.capture_margin([1500 * PS], rises)
    with pytest.raises(MeasureError):
        montiming.capture_margin([], rises)
    with pytest.raises(MeasureError):
        montiming.capture_margin([300 * PS], [0.0])


# WORD ORDER

def test_word_alignment_finds_the_first_decision():
    made = prbs7(40)
    words = made[9:9 + 16].reshape(-1, 4)
    assert montiming.word_alignment(words, made) == 9


def test_word_alignment_refuses_swapped_order_and_a_slip():
    made = prbs7(40)
    words = made[9:9 + 16].reshape(-1, 4)
    with pytest.raises(MeasureError):
        montiming.word_alignment(words[:, ::-1], made)
    slipped = words.copy()
    slipped[2:] = made[18:18 + 8].reshape(-1, 4)
    with pytest.raises(MeasureError):
        montiming.word_alignment(slipped, made)


def test_word_alignment_refuses_garbled_words():
    made = prbs7(40)
    with pytest.raises(MeasureError):
        montiming.word_alignment([[0, 1, 2, 0], [1, 1, 0, 0]], made)
    with pytest.raises(MeasureError):
        montiming.word_alignment([[0, 1, 1]], made)


# DIN STAND-IN

def test_din_points_change_after_each_phase_rise():
    bits = [0, 1, 1, 0]
    points = montiming.din_points(2, bits, 0.7, 80 * PS, 70 * PS)
    middles = [(points[k][0] + points[k + 1][0]) / 2 for k in range(1, len(points), 2)]
    phase = montiming.FIRST_RISE + 2 * UI
    assert middles == pytest.approx([phase + 160 * PS + 80 * PS, phase + 3 * 160 * PS + 70 * PS])
    assert [v for _, v in points[2::2]] == pytest.approx([0.7, 0.0])


def test_din_points_refuse_a_change_outside_its_period():
    for rise, fall in ((-5 * PS, 70 * PS), (80 * PS, 160 * PS), (float("nan"), 70 * PS), (None, 70 * PS)):
        with pytest.raises((MeasureError, montiming.MonTimingError)):
            montiming.din_points(0, [0, 1, 0], 0.7, rise, fall)


def test_din_after_adds_the_sa_delay_to_the_clk_delay():
    instant = {}
    for ph in range(4):
        instant |= {f"clk_after_phase_ph{ph}_ps": 50.0 + ph, f"sa_rise_ph{ph}_ps": 35.0, f"sa_fall_ph{ph}_ps": 28.0}
    placed = montiming.din_after(instant)
    assert placed[3] == pytest.approx((88e-12, 81e-12))
    assert placed[0] == pytest.approx((85e-12, 78e-12))
    del instant["sa_fall_ph2_ps"]
    with pytest.raises(MeasureError):
        montiming.din_after(instant)
    instant["sa_fall_ph2_ps"] = -3.0
    with pytest.raises(MeasureError):
        montiming.din_after(instant)


def test_capture_needs_din_placed_at_every_ph(tmp_path):
    with pytest.raises(montiming.MonTimingError):
        montiming.capture_margins(tmp_path, {0: (80e-12, 75e-12)})


# SA DELAY

def sa_waves(rise_ps, fall_ps):
    """clk rising at 100 ps and every 160 ps after, high for 80 ps; outp rising rise_ps after the
    rise at 260 ps and falling fall_ps after the one at 420 ps."""
    t = np.arange(0, 800, 0.25) * PS
    clk = np.interp((t - 100 * PS) % (160 * PS), [0, 5 * PS, 75 * PS, 80 * PS, 160 * PS], [0.35, 0.7, 0.7, 0.0, 0.0])
    clk[t < 97.5 * PS] = 0.0
    up, down = 260 * PS + rise_ps * PS, 420 * PS + fall_ps * PS
    outp = np.interp(t, [0, up - 2 * PS, up + 2 * PS, down - 2 * PS, down + 2 * PS, 800 * PS], [0, 0, 0.7, 0.7, 0, 0])
    return t, clk, outp


def test_output_delay_of_each_edge():
    t, clk, outp = sa_waves(36.0, 24.0)
    assert montiming.output_delay(t, clk, outp, 0.7, 200 * PS, 1) == pytest.approx(36 * PS, abs=0.3 * PS)
    assert montiming.output_delay(t, clk, outp, 0.7, 380 * PS, -1) == pytest.approx(24 * PS, abs=0.3 * PS)
    t, clk, outp = sa_waves(18.0, 48.0)
    assert montiming.output_delay(t, clk, outp, 0.7, 200 * PS, 1) == pytest.approx(18 * PS, abs=0.3 * PS)
    assert montiming.output_delay(t, clk, outp, 0.7, 380 * PS, -1) == pytest.approx(48 * PS, abs=0.3 * PS)


def test_output_delay_refuses_a_missing_or_swapped_edge():
    t, clk, outp = sa_waves(36.0, 24.0)
    with pytest.raises(MeasureError):
        montiming.output_delay(t, clk, outp, 0.7, 200 * PS, -1)
    with pytest.raises(MeasureError):
        montiming.output_delay(t, clk, outp, 0.7, 380 * PS, 1)
    with pytest.raises(MeasureError):
        montiming.output_delay(t, clk, np.zeros(t.size), 0.7, 200 * PS, 1)
    with pytest.raises(MeasureError):
        montiming.output_delay(t, clk, outp, 0.7, 700 * PS, 1)


def test_output_delay_refuses_garbled_input():
    t, clk, outp = sa_waves(36.0, 24.0)
    bad = outp.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        montiming.output_delay(t, clk, bad, 0.7, 200 * PS, 1)
    with pytest.raises(MeasureError):
        montiming.output_delay(t, clk, outp[:-1], 0.7, 200 * PS, 1)
    with pytest.raises(MeasureError):
        montiming.output_delay(t, clk, outp, 0.7, 200 * PS, 0)


# SA PRECHARGE

def precharge_waves(low_dn, low_dp):
    """clk rising through 10 % at 100 ps and 260 ps, dn and dp at the given levels there."""
    t = np.arange(0, 400, 0.5) * PS
    clk = np.where((t % (160 * PS)) < 100 * PS, 0.0, 0.7)
    clk = np.convolve(clk, np.ones(5) / 5, mode="same")
    dn = np.interp(t, [0, 90 * PS, 110 * PS, 400 * PS], [0.7, low_dn, low_dn, 0.7])
    dp = np.interp(t, [0, 90 * PS, 110 * PS, 400 * PS], [0.7, low_dp, low_dp, 0.7])
    return t, clk, dn, dp


def test_precharge_left_reads_both_nodes_at_the_clk_rise():
    t, clk, dn, dp = precharge_waves(0.65, 0.69)
    shortfall, imbalance = montiming.precharge_left(t, clk, [dn, dp], 0.7, [10 * PS])
    assert shortfall == pytest.approx(0.05, abs=2e-3)
    assert imbalance == pytest.approx(0.04, abs=2e-3)
    shortfall, imbalance = montiming.precharge_left(t, clk, [dp, dn], 0.7, [10 * PS])
    assert (shortfall, imbalance) == pytest.approx((0.05, 0.04), abs=2e-3)


def test_precharge_left_refuses_a_clock_that_never_rises():
    t, clk, dn, dp = precharge_waves(0.65, 0.69)
    with pytest.raises(MeasureError):
        montiming.precharge_left(t, np.zeros(t.size), [dn, dp], 0.7, [10 * PS])
    with pytest.raises(MeasureError):
        montiming.precharge_left(t, clk, [dn], 0.7, [10 * PS])
    with pytest.raises(MeasureError):
        montiming.precharge_left(t, clk, [dn, dp[:-1]], 0.7, [10 * PS])


# CAPTURE FIGURES

def capture_waves(offsets_ps, first=6, swap=False):
    """Per ph: ckdiv4 rising every 640 ps, clk, and mon words that change offsets_ps after each rise."""
    t = np.arange(0, 4000, 1.0) * PS
    rises = montiming.RESET_RELEASE + 200 * PS + np.arange(6) * 640 * PS
    ckdiv4 = np.where(((t - rises[0]) % (640 * PS) < 320 * PS) & (t >= rises[0] - 1 * PS), 0.7, 0.0)
    ckdiv4 = np.convolve(ckdiv4, np.ones(11) / 11, mode="same")
    waves, streams = {}, {}
    for ph, offset in enumerate(offsets_ps):
        streams[ph] = prbs7(80, skip=11 * ph)
        word = np.searchsorted(rises + offset * PS, t)
        w = {"time": t, "ckdiv4": ckdiv4,
             "clk": 0.35 + 0.35 * np.sin(2 * np.pi * (t - ph * UI) / (160 * PS))}
        for b in range(4):
            index = first + 4 * (word - 1) + (3 - b if swap else b)
            level = np.where(word > 0, streams[ph][np.clip(index, 0, 79)], 0)
            w[f"mon{b}"] = 0.7 * level.astype(float)
        waves[ph] = w
    return waves, streams


def test_capture_figures_give_the_margin_each_side():
    waves, streams = capture_waves([320, 250, 300, 400])
    figures = montiming.capture_figures(waves, streams, 0.7)
    assert figures["capture_margin_ph1_ps"] == pytest.approx(250, abs=1.5)
    assert figures["capture_margin_ph3_ps"] == pytest.approx(240, abs=1.5)
    assert figures["capture_margin_ps"] == pytest.approx(240, abs=1.5)
    assert figures["capture_after_ps"] == pytest.approx(250, abs=1.5)
    assert figures["capture_before_ps"] == pytest.approx(240, abs=1.5)
    waves, streams = capture_waves([400, 300, 250, 320])
    assert montiming.capture_figures(waves, streams, 0.7)["capture_margin_ph0_ps"] == pytest.approx(240, abs=1.5)


def test_capture_figures_refuse_a_swapped_bit_order():
    waves, streams = capture_waves([320, 320, 320, 320], swap=True)
    with pytest.raises(MeasureError):
        montiming.capture_figures(waves, streams, 0.7)


def test_capture_figures_refuse_a_missing_clock():
    waves, streams = capture_waves([320, 320, 320, 320])
    waves[2]["ckdiv4"] = np.zeros(waves[2]["time"].size)
    with pytest.raises(montiming.MonTimingError):
        montiming.capture_figures(waves, streams, 0.7)


# MARKER SAMPLE

def test_nearest_gap_looks_both_ways():
    edges = np.array([100, 420, 740]) * PS
    assert montiming.nearest_gap(np.array([150, 390]) * PS, edges) == pytest.approx(30 * PS)
    assert montiming.nearest_gap(np.array([390, 150]) * PS, edges) == pytest.approx(30 * PS)
    assert montiming.nearest_gap(np.array([140, 700]) * PS, edges) == pytest.approx(40 * PS)


def test_nearest_gap_refuses_missing_edges():
    with pytest.raises(MeasureError):
        montiming.nearest_gap([100 * PS], [])
    with pytest.raises(MeasureError):
        montiming.nearest_gap([], [100 * PS])
    with pytest.raises(MeasureError):
        montiming.nearest_gap([float("nan")], [100 * PS])


def test_phase_drift_follows_the_place_in_the_period():
    edges = montiming.FIRST_RISE + np.array([40.0, 200.0, 362.5]) * PS
    assert montiming.phase_drift(edges) == pytest.approx(2.5 * PS)
    assert montiming.phase_drift(edges[::-1][:2][::-1]) == pytest.approx(2.5 * PS)
    wrapped = montiming.FIRST_RISE + np.array([159.0, 321.0]) * PS
    assert montiming.phase_drift(wrapped) == pytest.approx(2.0 * PS)


def test_phase_drift_refuses_a_single_edge():
    with pytest.raises(MeasureError):
        montiming.phase_drift([100 * PS])


def test_sweep_and_instant_refuse_ph_settings_out_of_range(tmp_path, monkeypatch):
    called = []
    monkeypatch.setattr(montiming, "mux_to_pad", lambda folder: called.append(folder))
    with pytest.raises(montiming.MonTimingError):
        montiming.sample_instant(tmp_path, (4,))
    with pytest.raises(montiming.MonTimingError):
        montiming.sample_instant(tmp_path, ())
    assert not called
    with pytest.raises(montiming.MonTimingError):
        montiming.sweep(tmp_path, "coarse", {0: [1e-9]}, {1: [0.0]})


def test_instant_at_one_ph_runs_that_ph_alone(tmp_path, monkeypatch):
    seen = []

    def fake_sweep(folder, name, targets, offsets, step=montiming.MAX_STEP, front=None, centre_mv=0.0):
        seen.append(sorted(offsets))
        # decisions flip 1.5 ps after the centre of the offsets given
        return {ph: {"decisions": [int(o < np.mean(offsets[ph]) + 1.5) for o in offsets[ph]], "clk_ps": 30.0,
                     "high_ps": 80.0, "shortfall_mv": 1.0, "imbalance_mv": 0.5, "sa_rise_ps": 30.0,
                     "sa_fall_ps": 25.0} for ph in offsets}

    monkeypatch.setattr(montiming, "mux_to_pad", lambda folder: ([40e-12, 41e-12, 42e-12, 43e-12], 41e-12))
    monkeypatch.setattr(montiming, "sweep", fake_sweep)
    monkeypatch.setattr(montiming, "spice_folder", lambda base, name: tmp_path / name)
    out = montiming.sample_instant(tmp_path, (2,))
    assert seen == [[2], [2]]
    assert "sample_after_phase_ph2_ps" in out and "sample_after_phase_ph0_ps" not in out
    assert out["sample_after_phase_ps"] == pytest.approx(out["sample_after_phase_ph2_ps"])
    assert out["mux_to_pad_slot2_ps"] == pytest.approx(42.0)


# SWEEP THROUGH THE FRONT END

def test_step_points_step_the_pads_about_the_centre():
    points = montiming.step_points([1000 * PS], [2.0], centre_mv=12.0)
    low, high = 0.012 - montiming.PAD_STEP_MV * 1e-3, 0.012 + montiming.PAD_STEP_MV * 1e-3
    assert points[0] == (0.0, pytest.approx(low))
    times = [t for t, _ in points]
    values = [v for _, v in points]
    assert np.interp(1002 * PS - 0.1 * PS, times, values) == pytest.approx(0.012, abs=0.02)
    assert np.interp(1001 * PS, times, values) < 0.012 < np.interp(1003 * PS, times, values)
    assert np.interp(1040 * PS, times, values) == pytest.approx(high)
    assert np.interp(1000 * PS + montiming.STEP_BACK + 3 * PS, times, values) == pytest.approx(low)
    with pytest.raises(MeasureError):
        montiming.step_points([1000 * PS], [0.0], centre_mv=float("nan"))


def test_step_points_put_the_probe_ahead_of_its_target():
    points = montiming.step_points([1000 * PS], [2.0], probe=680 * PS)
    times = [t for t, _ in points]
    values = [v for _, v in points]
    assert times == sorted(times)
    assert np.interp(680 * PS + montiming.PROBE_OFFSET_PS * PS - 3 * PS, times, values) < 0
    assert np.interp(680 * PS + montiming.PROBE_OFFSET_PS * PS + 3 * PS, times, values) > 0
    assert np.interp(680 * PS, times, values) > 0
    assert np.interp(680 * PS + montiming.STEP_BACK + 3 * PS, times, values) < 0
    assert np.interp(1001 * PS, times, values) < 0 < np.interp(1003 * PS, times, values)


def test_front_drives_code_64_in_swap_zero_and_takes_copies():
    cells = "".join((montiming.ROOT / "circuits" / f"{c}.sp").read_text() + "\n"
                    for c in montiming.FRONT_CELLS)
    front = montiming.Front(cells)
    pins = dict(zip(front.ports, front.pins(2, 5).split()))
    assert pins["thr6"] == "vdd" and all(pins[f"thr{b}"] == "0" for b in range(6))
    assert pins["swap"] == "0" and pins["padp"] == "padp5" and pins["iref"] == "iref5"
    assert (pins["ph1"], pins["ph0"]) == ("vdd", "0")
    assert (front.clk, front.outp, front.sa) == ("clk", "dec", "xsa")
    assert "Nld_Pcb" in front.text and "mondes" not in front.text.replace("Nld_", "")
    copy = montiming.Front(cells, {"sa": "sa_seed4", "mondes": "mondes_seed4"}, "* copies\n", {"NPcb": 0.01})
    assert " sa_seed4" in copy.text and copy.cells.endswith("* copies\n")
    assert "delvtrand=1.000000e-02" in copy.text


def fake_sweeps(monkeypatch, tmp_path, flip_ps):
    """sweep on an ideal monitor whose decisions flip flip_ps after the target, for every ph."""
    calls = []

    def sweep(folder, name, targets, offsets, step=montiming.MAX_STEP, front=None, centre_mv=0.0):
        calls.append((name, centre_mv))
        return {ph: {"decisions": [int(o < flip_ps) for o in offsets[ph]], "clk_ps": 40.0, "high_ps": 80.0,
                     "shortfall_mv": 1.0, "imbalance_mv": 0.5, "sa_rise_ps": 30.0, "sa_fall_ps": 25.0}
                for ph in offsets}

    monkeypatch.setattr(montiming, "sweep", sweep)
    monkeypatch.setattr(montiming, "spice_folder", lambda base, name: tmp_path / name)
    return calls


PATH = ([24 * PS, 25 * PS, 26 * PS, 27 * PS], 25 * PS)


def test_near_pass_alone_when_every_flip_lies_inside(tmp_path, monkeypatch):
    calls = fake_sweeps(monkeypatch, tmp_path, 1.3)
    out = montiming.sample_instant(tmp_path, (0, 1, 2, 3), front=object(), centre_mv=-7.5, path=PATH,
                                   near={0: 0.5, 1: 0.5, 2: 1.0, 3: 2.0})
    assert calls == [("near", -7.5)]
    assert out["sample_from_ui_middle_ps"] == pytest.approx(1.25)
    assert out["sample_after_phase_ps"] == pytest.approx(25 + 20 + 1.25)


def test_near_pass_falls_back_to_coarse_and_fine(tmp_path, monkeypatch):
    calls = fake_sweeps(monkeypatch, tmp_path, -6.2)
    out = montiming.sample_instant(tmp_path, (1, 3), front=object(), path=PATH, near={1: 0.5, 3: 0.5})
    assert [name for name, _ in calls] == ["near", "coarse", "fine"]
    assert out["sample_from_ui_middle_ps"] == pytest.approx(-6.25)


def test_near_pass_needs_every_ph(tmp_path, monkeypatch):
    fake_sweeps(monkeypatch, tmp_path, 1.3)
    with pytest.raises(montiming.MonTimingError):
        montiming.sample_instant(tmp_path, (0, 1), front=object(), path=PATH, near={0: 0.5})


def test_flip_inside():
    assert montiming.flip_inside([1, 1, 0, 0])
    assert not montiming.flip_inside([0, 0, 0, 0])
    assert not montiming.flip_inside([1, 1, 1, 1])
    with pytest.raises(MeasureError):
        montiming.flip_inside([1, 2, 0])


def test_a_deck_without_an_operating_point_runs_again_on_the_sparse_solver(monkeypatch):
    solvers = []

    def deck(folder, name, cells, body, stop, step, probes, from_zero=False, options="", solver=" klu"):
        solvers.append(solver)
        if solver:
            raise montiming.spice.SimError("Error: The operating point could not be simulated successfully.")
        return {"time": [0.0]}

    monkeypatch.setattr(montiming, "deck", deck)
    assert montiming.deck_either_solver("f", "near", "", [], 1e-9, 1e-12, []) == {"time": [0.0]}
    assert solvers == [" klu", ""]


def test_the_last_solvers_shunt_every_node_and_then_the_sweep_stops(monkeypatch):
    solvers = []

    def deck(folder, name, cells, body, stop, step, probes, from_zero=False, options="", solver=" klu"):
        solvers.append(solver)
        raise montiming.spice.SimError("Error: The operating point could not be simulated successfully.")

    monkeypatch.setattr(montiming, "deck", deck)
    with pytest.raises(montiming.spice.SimError):
        montiming.deck_either_solver("f", "near", "", [], 1e-9, 1e-12, [])
    assert solvers == [" klu", "", " klu rshunt=1e9", " rshunt=1e9"]


def test_any_other_deck_failure_stops_the_sweep(monkeypatch):
    def deck(*args, **kwargs):
        raise montiming.spice.SimError("no such vector")

    monkeypatch.setattr(montiming, "deck", deck)
    with pytest.raises(montiming.spice.SimError):
        montiming.deck_either_solver("f", "near", "", [], 1e-9, 1e-12, [])
