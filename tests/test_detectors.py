import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import detectors  # noqa: E402
from detectors import CLK_EDGE, CLK_FIRST, CLK_HIGH, CLK_PERIOD, PERIOD, PINS, SAR_STEPS  # noqa: E402
from lanemeas import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 0.7

SA_TEXT = """* other cells
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=3
.ends inv
.subckt sa inp inn clk outp outn vdd vss dvtp=0 dvtn=0
Ntail tail clk vss vss nmos_lvt l=20n nfin=16 m=2    ; tail
Ninp xp inp tail vss nmos_lvt l=20n nfin=16 m=4 delvtrand={dvtp}    ; pair
Ninn xn inn tail vss nmos_lvt l=20n nfin=16 m=4 delvtrand={dvtn}    ; pair
Nrst xp clk vdd vdd pmos_lvt l=20n nfin=1
Cw_tail tail vss {0.15f*cfactor*wirescale}
.ends sa
"""


# SIGNAL HELPERS

def grid(stop, step=0.5 * PS, knots=()):
    t = np.arange(0.0, stop, step)
    return np.union1d(t, np.append(np.asarray(knots, dtype=float), stop))


def clock_wave(time, first=CLK_FIRST, period=CLK_PERIOD, high=CLK_HIGH):
    """The bench's clk: 20 ps linear edges, rising at first + n period."""
    phase = np.mod(time - first + CLK_EDGE / 2, period)
    rise = np.clip(phase / CLK_EDGE, 0, 1)
    fall = np.clip((phase - high) / CLK_EDGE, 0, 1)
    return VDD * (rise - fall) * (time >= first - CLK_EDGE / 2)


def rises(count, first=CLK_FIRST):
    return first + CLK_PERIOD * np.arange(count)


# NETLIST PIECES

def test_offset_params_put_half_the_offset_on_each_input_device():
    # a positive delvtrand strengthens a device, so a positive offset raises the inp side
    assert detectors.offset_params(10.0) == pytest.approx((5e-3, -5e-3), abs=1e-15)
    assert detectors.offset_params(-3.0) == pytest.approx((-1.5e-3, 1.5e-3), abs=1e-15)
    assert detectors.offset_params(0) == (0.0, 0.0)


@pytest.mark.parametrize("value", [None, "ten", np.nan, np.inf])
def test_offset_params_refuse_garbled_offsets(value):
    with pytest.raises(MeasureError):
        detectors.offset_params(value)


def test_sa_devices_count_fins_times_m():
    assert detectors.sa_devices(SA_TEXT) == [("Ntail", 32), ("Ninp", 64), ("Ninn", 64), ("Nrst", 1)]


def test_sa_devices_refuse_missing_cell_and_missing_fins():
    with pytest.raises(MeasureError):
        detectors.sa_devices(SA_TEXT.replace(".subckt sa ", ".subckt sb "))
    with pytest.raises(MeasureError):
        detectors.sa_devices(SA_TEXT.replace("nfin=1\n", "\n"))
    with pytest.raises(MeasureError):
        detectors.sa_devices(".subckt sa a b\n.ends sa\n")


def test_sa_variant_renames_the_cell_and_sets_delvtrand():
    text = detectors.sa_variant(SA_TEXT, "sa_seed3", {"Ninp": 2.5e-3, "Nrst": -1e-3})
    lines = text.splitlines()
    assert lines[0].startswith(".subckt sa_seed3 inp inn clk")
    assert lines[-1] == ".ends sa_seed3"
    inp = next(line for line in lines if line.startswith("Ninp"))
    assert inp.endswith("delvtrand=2.500000e-03")
    assert inp.count("delvtrand") == 1
    assert next(line for line in lines if line.startswith("Nrst")).endswith("delvtrand=-1.000000e-03")
    assert "delvtrand={dvtn}" in next(line for line in lines if line.startswith("Ninn"))
    assert "inv" not in text


def test_sa_variant_refuses_an_unknown_device():
    with pytest.raises(MeasureError):
        detectors.sa_variant(SA_TEXT, "sa_x", {"Nbogus": 1e-3})


def test_mismatch_draw_is_fixed_by_the_seed_and_scales_with_fins():
    first = detectors.mismatch_draw(SA_TEXT, 7)
    assert first == detectors.mismatch_draw(SA_TEXT, 7)
    assert first != detectors.mismatch_draw(SA_TEXT, 8)
    draws = [detectors.mismatch_draw(SA_TEXT, seed) for seed in range(1, 801)]
    one_fin = np.std([d["Nrst"] for d in draws])
    pair = np.std([d["Ninp"] for d in draws])
    assert one_fin == pytest.approx(30e-3, rel=0.1)
    assert pair == pytest.approx(30e-3 / 8, rel=0.1)


# CLOCK SOURCES

def test_duty_error_moves_both_ckp_edges_about_its_centre():
    edges = detectors.phase_edges("dutydet", 4.0, 2 * NS)
    ckp, ckn = edges["ckp"], edges["ckn"]
    rise = [t for t, r in ckp if r and t > 0][0]
    fall = [t for t, r in ckp if not r and t > rise][0]
    assert (fall - rise) / PS == pytest.approx(84.0, abs=1e-9)
    assert ((fall + rise) / 2 - detectors.T_FIRST["dutydet"]) % PERIOD / PS == pytest.approx(40.0, abs=1e-9)
    # ckn is the complement: it rises as ckp falls and falls as ckp rises
    assert np.min(np.abs(np.array([t for t, r in ckn if r]) - fall)) < 1e-18
    assert np.min(np.abs(np.array([t for t, r in ckn if not r]) - rise - PERIOD)) < 1e-18


def test_skew_delays_the_q_pair_only():
    edges = detectors.phase_edges("quaddet", 1.5, 2 * NS)
    first = {pin: min(t for t, r in edges[pin] if r and t > 0.41 * NS) for pin in PINS["quaddet"]}
    widths = [first["ck90"] - first["ck0"], first["ck180"] - first["ck90"],
              first["ck270"] - first["ck180"], first["ck0"] + PERIOD - first["ck270"]]
    assert np.array(widths) / PS == pytest.approx([41.5, 38.5, 41.5, 38.5], abs=1e-9)


def test_phase_edges_refuse_a_garbled_error():
    with pytest.raises(MeasureError):
        detectors.phase_edges("dutydet", None, 2 * NS)
    with pytest.raises(MeasureError):
        detectors.phase_edges("quaddet", "late", 2 * NS)


def test_pwl_text_cuts_edges_at_both_ends():
    edges = [(-5 * PS, True), (100 * PS, False), (300 * PS, True)]
    text = detectors.pwl_text(edges, VDD, 200 * PS)
    values = np.array(text[4:-1].split(), dtype=float).reshape(-1, 2)
    # at time 0 the rising edge centred at -5 ps is 70 % done
    assert values[0] == pytest.approx([0.0, 0.7 * VDD])
    assert values[1:3, 0] / PS == pytest.approx([7.5, 87.5])
    assert values[3:, 0] / PS == pytest.approx([112.5, 200.0])
    assert values[-1, 1] == 0.0


def test_pwl_text_refuses_bad_edge_lists():
    with pytest.raises(MeasureError):
        detectors.pwl_text([(0.0, True), (100 * PS, True)], VDD, 50 * PS)
    with pytest.raises(MeasureError):
        detectors.pwl_text([(0.0, True), (10 * PS, False)], VDD, 5 * PS)
    with pytest.raises(MeasureError):
        detectors.pwl_text([(50 * PS, True), (100 * PS, False)], VDD, 80 * PS)
    with pytest.raises(MeasureError):
        detectors.pwl_text([], VDD, 80 * PS)


# AVERAGES, SETTLING AND DECISIONS

def test_window_mean_of_a_ramp():
    t = grid(1 * NS)
    assert detectors.window_mean(t, 2 * t / NS, 0.2 * NS, 0.6 * NS) == pytest.approx(0.8, rel=1e-9)
    with pytest.raises(MeasureError):
        detectors.window_mean(t, t, 0.2 * NS, 0.2001 * NS)


def kicked_difference(t, clk, level, drift=0.0):
    """Differential RC output that the sa's kick lowers by 7 % while clk is high."""
    return level * (1 - 0.07 * (clk > VDD / 2)) + drift * t / NS


def test_settled_difference_gives_the_mean_and_the_value_at_the_edge():
    t = grid(4 * NS)
    clk = clock_wave(t)
    d = kicked_difference(t, clk, 40e-3)
    mean, sampled = detectors.settled_difference(t, clk, d, np.zeros_like(t), VDD, 1.04 * NS, 3.6 * NS, "x")
    assert sampled == pytest.approx(40e-3, rel=1e-6)
    assert mean == pytest.approx(40e-3 * (1 - 0.07 * 0.5), rel=2e-3)
    # the sign follows vp - vn
    mean, sampled = detectors.settled_difference(t, clk, np.zeros_like(t), d, VDD, 1.04 * NS, 3.6 * NS, "x")
    assert sampled == pytest.approx(-40e-3, rel=1e-6)


def test_settled_difference_refuses_a_drift_in_either_direction():
    t = grid(4 * NS)
    clk = clock_wave(t)
    for drift in (0.4e-3, -0.4e-3):
        d = kicked_difference(t, clk, 40e-3, drift)
        with pytest.raises(MeasureError):
            detectors.settled_difference(t, clk, d, np.zeros_like(t), VDD, 1.04 * NS, 3.6 * NS, "x")
    d = kicked_difference(t, clk, 40e-3, 0.1e-3)
    detectors.settled_difference(t, clk, d, np.zeros_like(t), VDD, 1.04 * NS, 3.6 * NS, "x")


def test_settled_difference_refuses_garbled_input():
    t = grid(4 * NS)
    clk = clock_wave(t)
    d = np.full_like(t, 1e-3)
    with pytest.raises(MeasureError):
        detectors.settled_difference(t, clk, d[:-1], np.zeros_like(t), VDD, 1.04 * NS, 3.6 * NS, "x")
    bad = d.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        detectors.settled_difference(t, clk, bad, np.zeros_like(t), VDD, 1.04 * NS, 3.6 * NS, "x")
    with pytest.raises(MeasureError):
        detectors.settled_difference(t, clk, d, np.zeros_like(t), VDD, 1.04 * NS, 4.5 * NS, "x")
    with pytest.raises(MeasureError):
        detectors.settled_difference(t, np.zeros_like(t), d, np.zeros_like(t), VDD, 1.04 * NS, 3.6 * NS, "x")


def decision_wave(t, bits, delay=40 * PS):
    """out takes bit n 'delay' after clk rise n and holds it."""
    out = np.zeros_like(t)
    for n, bit in enumerate(bits):
        out = np.where(t >= CLK_FIRST + n * CLK_PERIOD + delay, VDD * bit, out)
    return out


def test_decisions_are_read_before_each_falling_clk_edge():
    stop = CLK_FIRST + 6 * CLK_PERIOD + CLK_HIGH + 50 * PS
    t = grid(stop)
    clk = clock_wave(t)
    bits = [1, 0, 0, 1, 1, 0, 1]
    out = decision_wave(t, bits)
    assert list(detectors.decisions(t, clk, out, VDD, 0.0, stop)) == bits
    assert list(detectors.decisions(t, clk, out, VDD, rises(7)[2] - PS, rises(7)[5] - PS)) == [0, 1, 1]


def test_decisions_refuse_an_output_between_levels():
    t = grid(3 * NS)
    clk = clock_wave(t)
    out = decision_wave(t, [1, 0, 1]) * 0.5 + 0.25 * VDD
    with pytest.raises(MeasureError):
        detectors.decisions(t, clk, out, VDD, 0.0, 3 * NS)
    with pytest.raises(MeasureError):
        detectors.decisions(t, np.zeros_like(t), decision_wave(t, [1]), VDD, 0.0, 3 * NS)


def detector_wave(t, count, levels, bits):
    clk = clock_wave(t)
    wave = {"time": t, "clk": clk}
    for k in range(count):
        wave[f"bp{k}"] = VDD / 2 + kicked_difference(t, clk, levels[k]) / 2
        wave[f"bn{k}"] = VDD / 2 - kicked_difference(t, clk, levels[k]) / 2
        wave[f"out{k}"] = decision_wave(t, bits[k])
    return wave


def test_read_decisions_before_and_after_the_swap():
    start, stop = detectors.measuring_window(detectors.DECIDE_CLOCKS)
    t = grid(stop + 50 * PS)
    skip = int(round((start - CLK_FIRST) / CLK_PERIOD))
    bits = [[1] * skip + [1, 1, 1, 0, 0, 0], [0] * skip + [0, 0, 0, 1, 1, 1], [0] * skip + [0, 0, 0, 1, 0, 0]]
    wave = detector_wave(t, 3, [30e-3, -2e-3, 0.0], bits)
    assert detectors.read_decisions(wave, 3, VDD, start, stop) == [(1, 0), (0, 1), (0, 0)]


def test_read_decisions_refuse_disagreeing_decisions():
    start, stop = detectors.measuring_window(detectors.DECIDE_CLOCKS)
    t = grid(stop + 50 * PS)
    skip = int(round((start - CLK_FIRST) / CLK_PERIOD))
    for late in ([1, 0, 1, 1, 1, 1], [1, 1, 1, 0, 1, 0]):
        wave = detector_wave(t, 1, [30e-3], [[1] * skip + late])
        with pytest.raises(MeasureError):
            detectors.read_decisions(wave, 1, VDD, start, stop)


def test_merge_waves_renames_cases_and_keeps_piecewise_linear_columns():
    first = {"time": np.array([0.0, 1.0, 3.0]), "clk": np.array([0.0, 0.7, 0.7]),
             "bp0": np.array([1.0, 3.0, 3.0]), "out0": np.array([0.0, 0.0, 0.7])}
    second = {"time": np.array([0.0, 2.0, 3.0]), "clk": np.array([0.0, 0.7, 0.7]),
              "bp0": np.array([5.0, 1.0, 2.0]), "out0": np.array([0.7, 0.7, 0.0])}
    merged = detectors.merge_waves([first, second])
    assert list(merged["time"]) == [0.0, 1.0, 2.0, 3.0]
    assert list(merged["bp0"]) == [1.0, 3.0, 3.0, 3.0]
    assert list(merged["bp1"]) == [5.0, 3.0, 1.0, 2.0]
    assert list(merged["out1"]) == [0.7, 0.7, 0.7, 0.0]
    assert list(merged["clk"]) == pytest.approx([0.0, 0.7, 0.7, 0.7])


def test_merge_waves_refuses_short_or_garbled_cases():
    first = {"time": np.array([0.0, 1.0, 3.0]), "clk": np.zeros(3), "bp0": np.zeros(3)}
    short = {"time": np.array([0.0, 2.0]), "clk": np.zeros(2), "bp0": np.zeros(2)}
    with pytest.raises(MeasureError):
        detectors.merge_waves([first, short])
    with pytest.raises(MeasureError):
        detectors.merge_waves([first, {"time": first["time"], "clk": np.zeros(3), "bp1": np.zeros(3)}])
    with pytest.raises(MeasureError):
        detectors.merge_waves([])


# FIGURES

def power_wave(wave, k, supply_a, pin_a, pins):
    """Supply and pin currents: the pins carry a square current of +pin_a and -pin_a / 2."""
    t = wave["time"]
    wave[f"i_vdd{k}"] = np.full_like(t, -supply_a)
    square = np.where(np.mod(t, PERIOD) < PERIOD / 2, pin_a, -pin_a / 2)
    wave[f"i_clk{k}"] = np.zeros_like(t)
    for pin in pins:
        wave[f"i_{pin}{k}"] = square


def test_block_power_counts_the_supply_and_what_the_pins_draw():
    t = grid(2 * NS, knots=np.arange(0, 2 * NS, PERIOD / 2))
    wave = {"time": t}
    power_wave(wave, 0, 4e-6, 30e-6, PINS["dutydet"])
    power = detectors.block_power(t, wave, 0, PINS["dutydet"], VDD, 0.0, 1.6 * NS)
    assert power == pytest.approx(VDD * (4e-6 + 2 * 15e-6), rel=2e-3)
    wave["i_vdd0"] = -wave["i_vdd0"] * 20
    with pytest.raises(MeasureError):
        detectors.block_power(t, wave, 0, PINS["dutydet"], VDD, 0.0, 1.6 * NS)


def test_summarise_takes_gain_at_the_edge_and_zero_error_from_the_means():
    start, stop = detectors.measuring_window()
    t = grid(stop + 50 * PS, knots=np.arange(0, stop, PERIOD / 2))
    skip = int(round((start - CLK_FIRST) / CLK_PERIOD))
    wave = detector_wave(t, 2, [41e-3, -35e-3], [[1] * (skip + 4), [0] * (skip + 4)])
    for k in range(2):
        power_wave(wave, k, 4e-6 * (k + 1), 30e-6, PINS["quaddet"])
    fig = detectors.summarise("quaddet", wave, VDD, 2.0, -0.8, 31.0, (0.7e-9, 1.4e-9))
    assert fig["gain_mv_per_ps"] == pytest.approx((41 + 35) / 4, rel=1e-6)
    assert fig["zero_error_mv"] == pytest.approx(3 * (1 - 0.035), rel=2e-3)
    assert fig["offset_mv"] == -0.8
    assert (fig["tau1_ns"], fig["tau2_ns"]) == pytest.approx((0.7, 1.4))
    assert fig["power_mw"] == pytest.approx(VDD * (6e-6 + 4 * 15e-6) * 1e3, rel=2e-3)


def test_summarise_refuses_a_swapped_sign():
    start, stop = detectors.measuring_window()
    t = grid(stop + 50 * PS)
    skip = int(round((start - CLK_FIRST) / CLK_PERIOD))
    wave = detector_wave(t, 2, [-35e-3, 35e-3], [[0] * (skip + 4), [1] * (skip + 4)])
    for k in range(2):
        power_wave(wave, k, 4e-6, 30e-6, PINS["dutydet"])
    with pytest.raises(MeasureError):
        detectors.summarise("dutydet", wave, VDD, 4.0, 0.0, 30.0, (0.7e-9, 1.4e-9))


def test_summarise_reads_only_the_window_of_its_clocks():
    start, _ = detectors.measuring_window(2)
    _, stop = detectors.measuring_window(4)
    t = grid(stop + 50 * PS, knots=np.arange(0, stop, PERIOD / 2))
    skip = int(round((start - CLK_FIRST) / CLK_PERIOD))
    wave = detector_wave(t, 2, [41e-3, -35e-3], [[1] * (skip + 4), [0] * (skip + 4)])
    later = t > start + 2 * CLK_PERIOD + CLK_PERIOD / 2
    for k, shift in ((0, 8e-3), (1, -2e-3)):
        wave[f"bp{k}"] = wave[f"bp{k}"] + np.where(later, shift / 2, 0.0)
        wave[f"bn{k}"] = wave[f"bn{k}"] - np.where(later, shift / 2, 0.0)
        power_wave(wave, k, 4e-6, 30e-6, PINS["quaddet"])
    fig = detectors.summarise("quaddet", wave, VDD, 2.0, 0.0, 31.0, (0.7e-9, 1.4e-9), clocks=2)
    assert fig["gain_mv_per_ps"] == pytest.approx((41 + 35) / 4, rel=1e-6)
    with pytest.raises(MeasureError):
        detectors.summarise("quaddet", wave, VDD, 2.0, 0.0, 31.0, (0.7e-9, 1.4e-9), clocks=4)


def test_detector_figures_take_a_given_sa_search(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("")
    start, stop = detectors.measuring_window(2)
    t = grid(stop + 50 * PS, knots=np.arange(0, stop, PERIOD / 2))
    skip = int(round((start - CLK_FIRST) / CLK_PERIOD))
    wave = detector_wave(t, 2, [30e-3, -34e-3], [[1] * (skip + 2), [0] * (skip + 2)])
    for k in range(2):
        power_wave(wave, k, 4e-6, 30e-6, PINS["dutydet"])
    windows = []

    def clocked(folder, block, cases, clocks=detectors.WINDOW_CLOCKS, toggle=None):
        windows.append(clocks)
        return wave, VDD

    def searched(folder, variants):
        return np.array([-0.7]), 25.0

    monkeypatch.setattr(detectors, "run_clocked", clocked)
    monkeypatch.setattr(detectors, "run_poles", lambda folder, block: (0.8e-9, 1.3e-9))
    monkeypatch.setattr(detectors, "run_sar", searched)
    fig = detectors.dutydet_figures(tmp_path, clocks=2)
    assert (fig["offset_mv"], fig["decide_ps"]) == (-0.7, 25.0)
    assert fig["gain_mv_per_ps"] == pytest.approx((30 + 34) / 8, rel=1e-6)

    monkeypatch.setattr(detectors, "run_sar", lambda folder, variants: pytest.fail("searched again"))
    fig = detectors.dutydet_figures(tmp_path, clocks=2, sar=([0.4], 19.0))
    assert (fig["offset_mv"], fig["decide_ps"]) == (0.4, 19.0)
    assert windows == [2, 2]


# RC POLES

def two_poles(freq, tau1, tau2, gain=1.0):
    s = 2j * np.pi * np.asarray(freq)
    return gain / ((1 + s * tau1) * (1 + s * tau2))


def test_fit_poles_recovers_two_real_poles_in_either_order():
    freq = np.logspace(6, np.log10(3e8), 26)
    for tau1, tau2 in ((0.75e-9, 1.32e-9), (1.32e-9, 0.75e-9)):
        fit = detectors.fit_poles(freq, two_poles(freq, tau1, tau2, gain=0.998))
        assert fit == pytest.approx((0.75e-9, 1.32e-9), rel=1e-6)
    assert detectors.fit_poles(freq, two_poles(freq, 1e-9, 2e-9))[1] == pytest.approx(2e-9, rel=1e-6)


def test_fit_poles_refuses_complex_poles_and_garbled_input():
    freq = np.logspace(6, np.log10(3e8), 26)
    s = 2j * np.pi * freq
    with pytest.raises(MeasureError):
        detectors.fit_poles(freq, 1 / (1 + s * 0.2e-9 + (s * 1e-9) ** 2))
    with pytest.raises(MeasureError):
        detectors.fit_poles(freq, two_poles(freq, 1e-9, 1e-9) * (1 + 0.1 * np.sin(freq / 1e7)))
    with pytest.raises(MeasureError):
        detectors.fit_poles(freq[:3], two_poles(freq[:3], 1e-9, 1e-9))
    with pytest.raises(MeasureError):
        detectors.fit_poles(freq[::-1], two_poles(freq[::-1], 1e-9, 1e-9))
    response = two_poles(freq, 1e-9, 1.5e-9)
    response[4] = np.nan
    with pytest.raises(MeasureError):
        detectors.fit_poles(freq, response)


# PRESETS

def preset_wave(charge_p=0.0, sag=0.0):
    """A short run: the p side has an extra 20 ps pulse at +0.3 V after 10 ps (6 mV ns of charge)
    and a mean that sags by the given fraction towards its first stage, which sits at 0.36 V."""
    t = grid(detectors.PRESET_STOP, knots=[10 * PS, 30 * PS])
    ripple = 0.1 * np.cos(2 * np.pi * t / PERIOD)
    extra = charge_p * np.where((t > 10 * PS) & (t < 30 * PS), 0.3, 0.0)
    kick = np.where(t > CLK_FIRST + 10 * PS, 1.0, 0.0)
    settled = 0.38
    return {"time": t, "clk": clock_wave(t),
            "src_p0": settled + sag * (0.36 - settled) + ripple + extra, "src_n0": 0.33 - ripple,
            "ap0": np.full_like(t, 0.36), "an0": np.full_like(t, 0.33),
            "bp0": 0.40 - 0.04 * kick, "bn0": 0.33 - 0.03 * kick}


def test_source_means_give_mean_first_stage_start_charge_and_kick():
    (sides,) = detectors.source_means(preset_wave(charge_p=1.0), 1, VDD)
    mean, first, charge, kick = sides["p"]
    assert (mean, first, kick) == pytest.approx((0.38, 0.36, -0.04), abs=1e-5)
    assert charge == pytest.approx(6e-12, rel=0.05)
    mean, first, charge, kick = sides["n"]
    assert (mean, first, charge, kick) == pytest.approx((0.33, 0.33, 0.0, -0.03), abs=1e-5)


def test_source_means_refuse_a_run_that_ends_before_the_first_kick():
    t = grid(CLK_FIRST + 20 * PS)
    flat = np.full_like(t, 0.35)
    wave = {"time": t, "clk": clock_wave(t), "src_p0": flat, "src_n0": flat, "ap0": flat, "an0": flat,
            "bp0": flat, "bn0": flat}
    with pytest.raises(MeasureError):
        detectors.source_means(wave, 1, VDD)
    wave["clk"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        detectors.source_means(wave, 1, VDD)


def test_settled_levels_undo_the_sag_and_the_start_charge():
    # the source sags by 0.2 towards the first stage: with the first stage at 0.30 and 0.35 V,
    # the mean reads 0.38 and 0.39, and the settled level is 0.40 V
    guess = [{"p": (0.38, 0.30, 0.0, 0.0), "n": (0.33, 0.33, 0.0, 0.0)}]
    second = [{"p": (0.39, 0.35, 6e-12, -0.04), "n": (0.33, 0.3305, 0.0, -0.03)}]
    (ap, an, bp, bn), = detectors.settled_levels(guess, second, 1e-9)
    assert ap == pytest.approx(0.40 - 6e-3, abs=1e-9)
    assert bp == pytest.approx(0.40 + 0.02, abs=1e-9)
    # a first stage that hardly moved gives no estimate of the sag, so the mean stands
    assert an == pytest.approx(0.33, abs=1e-9)
    assert bn == pytest.approx(0.33 + 0.015, abs=1e-9)
    # the sag is held between none and a half
    steep = [{"p": (0.42, 0.35, 0.0, 0.0), "n": second[0]["n"]}]
    (ap, _, _, _), = detectors.settled_levels(guess, steep, 1e-9)
    assert ap == pytest.approx((0.42 - 0.5 * 0.35) / 0.5, abs=1e-9)
    falling = [{"p": (0.37, 0.35, 0.0, 0.0), "n": second[0]["n"]}]
    (ap, _, _, _), = detectors.settled_levels(guess, falling, 1e-9)
    assert ap == pytest.approx(0.37, abs=1e-9)
    with pytest.raises(MeasureError):
        detectors.settled_levels(guess, second, 0.0)


def test_first_pole_follows_the_corner_factors(tmp_path, monkeypatch):
    header = tmp_path / "given.spice"
    header.write_text("* slow\n.param vdd=0.665\n.param rfactor=1.2\n.param cfactor=1.2\n.param wirescale=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert detectors.first_pole(tmp_path) == pytest.approx(1.44e-9, rel=1e-12)
    header.write_text("* broken\n.param vdd=0.665\n.param cfactor=1.2\n")
    with pytest.raises(MeasureError):
        detectors.first_pole(tmp_path)


# OFFSET SEARCH

def sar_wave(threshold, delays):
    """The search's clk, vd and outp: vd sits at the threshold from clk edge SAR_STEPS on, then the
    checks decide 1, 0, 1, the last two after the given delays."""
    cycles = SAR_STEPS + 4
    t = grid(CLK_FIRST + cycles * CLK_PERIOD)
    clk = clock_wave(t)
    edges = rises(cycles)
    vd = np.where(t < edges[SAR_STEPS] - 100 * PS, threshold + 3e-3, threshold)
    outp = np.zeros_like(t)
    for n, (bit, delay) in enumerate(zip([1, 1, 0, 1], [30 * PS, 30 * PS] + list(delays))):
        outp = np.where(t >= edges[SAR_STEPS + n] + delay, VDD * bit, outp)
    return {"time": t, "clk": clk, "vd0": vd, "outp0": outp}


def test_sar_results_give_the_threshold_and_the_slowest_decision():
    for delays in ((45 * PS, 30 * PS), (30 * PS, 45 * PS)):
        thresholds, slowest = detectors.sar_results(sar_wave(-2.5e-3, delays), 1, SAR_STEPS + 4, VDD)
        assert thresholds[0] == pytest.approx(-2.5e-3)
        assert slowest / PS == pytest.approx(45.0, abs=0.6)


def test_sar_results_refuse_a_failed_check_or_a_late_decision():
    wave = sar_wave(0.0, (30 * PS, 30 * PS))
    wave["outp0"] = np.where(wave["time"] > rises(SAR_STEPS + 4)[-1], 0.0, wave["outp0"])
    with pytest.raises(MeasureError):
        detectors.sar_results(wave, 1, SAR_STEPS + 4, VDD)
    with pytest.raises(MeasureError):
        detectors.sar_results(sar_wave(0.0, (30 * PS, CLK_HIGH - 10 * PS)), 1, SAR_STEPS + 4, VDD)


# CONDITIONS

@pytest.mark.parametrize("block, conditions", [
    ("monitor", [(1.0, 0, 0.0)]),
    ("dutydet", []),
    ("dutydet", [(1.0, 2, 0.0)]),
    ("dutydet", [(1.0, 0.5, 0.0)]),
    ("dutydet", [(1.0, 0)]),
    ("quaddet", [(None, 0, 0.0)]),
    ("quaddet", [(1.0, 1, "big")]),
])
def test_decide_all_refuses_garbled_conditions_before_running(block, conditions, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("a simulation was started")

    monkeypatch.setattr(detectors, "run_clocked", no_run)
    with pytest.raises(MeasureError):
        detectors.decide_all(None, block, conditions)
