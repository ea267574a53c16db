import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import clockchar  # noqa: E402
import train  # noqa: E402
from lanemeas import MeasureError, crossings  # noqa: E402

PS = 1e-12
VDD = 0.7
PHASES = clockchar.PHASES

DETECTOR = {"dutydet.i.gain_mv_per_ps": 8.3, "dutydet.i.offset_mv": -1.2, "dutydet.q.gain_mv_per_ps": 8.1,
            "dutydet.q.offset_mv": 0.7, "quaddet.gain_mv_per_ps": 16.6, "quaddet.offset_mv": 2.5,
            "rc.tau1_ns": 1.02, "rc.tau2_ns": 0.93}


# HELPERS

def table(trim_ps=0.25, qtrim_ps=0.12, codes=(24, 32, 40)):
    """Delays (ps) with the dcc moving rise and fall apart about the centre and the qtrim adding to both."""
    out = {}
    base = {"p0": 90.0, "p90": 92.0, "p180": 91.0, "p270": 93.0}
    for phase in PHASES:
        sign = 1 if phase in ("p0", "p90") else -1
        for code in codes:
            out[f"delay.{phase}.rise.dcc.{code}"] = base[phase] - sign * trim_ps * (code - 32)
            out[f"delay.{phase}.fall.dcc.{code}"] = base[phase] + 1.0 + sign * trim_ps * (code - 32)
        if phase in ("p90", "p270"):
            for code in codes:
                for edge in ("rise", "fall"):
                    out[f"delay.{phase}.{edge}.qtrim.{code}"] = 50.0 + qtrim_ps * (code - 32)
    return out


MODEL_TEXT = """corner = typical
bringup_word_clocks = 812
ready = 1
locked_i = 1
locked_q = 1
locked_quad = 1
flag_i = 0
flag_q = 0
flag_quad = 0
dcc_i = 17
dcc_q = 46
qtrim_q = 35
tail = 25
ffe_cursor = 16
ffe_post = 8
ffe_lift = 0
seg = ccccccccccccccccpppppppp
seg_complement_errors = 0
ui_w0_ps = 40.210
ui_w1_ps = 39.880
ui_w2_ps = 40.020
ui_w3_ps = 39.890
"""


def rises_for(widths, periods=9, start=300.0):
    """Rising edges of p0..p270 (ps) with the given four UI widths in every period."""
    w = list(widths)
    first = start + np.arange(periods) * sum(w)
    return {"p0": first, "p90": first + w[0], "p180": first + w[0] + w[1], "p270": first + w[0] + w[1] + w[2]}


def square_wave(segments, periods, delays, stop):
    """Phase outputs as fast ramps at bench edge plus delay, with each segment's own delays."""
    t = np.arange(0.0, stop, 0.25 * PS)
    wave = {"time": t}
    for phase in PHASES:
        v = np.zeros_like(t)
        for n in range(int(stop / clockchar.PERIOD) + 2):
            index = next((k for k, (a, b) in enumerate(periods) if n < b), len(periods) - 1)
            rise = clockchar.source_time(phase, True, n) + delays[index][(phase, "rise")] * PS
            fall = clockchar.source_time(phase, False, n) + delays[index][(phase, "fall")] * PS
            v += np.clip((t - rise) / (4 * PS) + 0.5, 0, 1) - np.clip((t - fall) / (4 * PS) + 0.5, 0, 1)
        wave[phase] = VDD * np.clip(v, 0, 1)
    return wave


# PARAMETER FILE

def test_params_text_known_lines():
    text = train.params_text("typical", 0.7, table(), DETECTOR)
    lines = dict(line.split() for line in text.splitlines())
    assert lines["corner"] == "typical"
    assert float(lines["period_ps"]) == 160.0
    assert float(lines["delay.p0.rise.dcc.40"]) == pytest.approx(88.0)
    assert float(lines["delay.p180.rise.dcc.40"]) == pytest.approx(93.0)
    assert float(lines["delay.p270.fall.qtrim.24"]) == pytest.approx(49.04)
    assert float(lines["quaddet.gain_mv_per_ps"]) == pytest.approx(16.6)
    assert float(lines["dutydet.i.offset_mv"]) == pytest.approx(-1.2)
    assert len(text.splitlines()) == 3 + 8 + 4 * 2 * 3 + 2 * 2 * 3


def test_write_params(tmp_path):
    path = train.write_params(tmp_path / "x.params", "slow", 0.665, table(), DETECTOR)
    assert path.read_text().startswith("corner slow\nvdd_v 0.6650\n")


@pytest.mark.parametrize("change", [
    lambda d, p: d.pop("delay.p90.rise.qtrim.32"),
    lambda d, p: d.update({"delay.p0.rise.qtrim.32": 80.0}),
    lambda d, p: d.update({"delay.p0.rise.dcc.64": 80.0}),
    lambda d, p: d.update({"delay.p45.rise.dcc.3": 80.0}),
    lambda d, p: d.update({"delay.p0.rise.dcc.12": float("nan")}),
    lambda d, p: d.update({"delay.p0.rise.dcc.12": -3.0}),
    lambda d, p: [d.pop(k) for k in list(d) if k.startswith("delay.p180.fall.dcc")],
    lambda d, p: p.pop("rc.tau2_ns"),
    lambda d, p: p.update({"quaddet.gain_mv_per_ps": -16.6}),
    lambda d, p: p.update({"dutydet.q.offset_mv": "low"}),
])
def test_params_text_refuses_bad_input(change):
    delays, detector = table(), dict(DETECTOR)
    change(delays, detector)
    with pytest.raises(MeasureError):
        train.params_text("typical", 0.7, delays, detector)


def test_params_text_refuses_bad_corner():
    with pytest.raises(MeasureError):
        train.params_text("typ ical", 0.7, table(), DETECTOR)


# MODEL OUTPUT

def test_parse_model_known_answer():
    out = train.parse_model(MODEL_TEXT)
    assert (out["dcc_i"], out["dcc_q"], out["qtrim_q"]) == (17, 46, 35)
    assert out["bringup_word_clocks"] == 812
    assert out["ready"] == 1 and out["flag_i"] == 0
    assert out["ui_w1_ps"] == pytest.approx(39.88)
    assert out["seg"] == "c" * 16 + "p" * 8


def test_parse_model_flagged_run_has_no_bringup():
    text = MODEL_TEXT.replace("bringup_word_clocks = 812", "bringup_word_clocks = nan").replace(
        "ready = 1", "ready = 0").replace("flag_i = 0", "flag_i = 1")
    out = train.parse_model(text)
    assert math.isnan(out["bringup_word_clocks"]) and out["flag_i"] == 1


@pytest.mark.parametrize("old, new", [
    ("dcc_i = 17\n", ""),
    ("seg = ccccccccccccccccpppppppp\n", ""),
    ("ui_w3_ps = 39.890\n", ""),
    ("dcc_i = 17", "dcc_i = x"),
    ("dcc_i = 17", "dcc_i 17"),
    ("dcc_i = 17", "dcc_i ="),
    ("dcc_i = 17", "dcc_i = 17.5"),
    ("dcc_q = 46", "dcc_q = 64"),
    ("flag_q = 0", "flag_q = 2"),
    ("ui_w2_ps = 40.020", "ui_w2_ps = nan"),
    ("ui_w2_ps = 40.020", "ui_w2_ps = -1.0"),
    ("bringup_word_clocks = 812", "bringup_word_clocks = nan"),
    ("seg = ccccccccccccccccpppppppp", "seg = ccccccccccccccccppppppp"),
    ("seg = ccccccccccccccccpppppppp", "seg = ccccccccccccccccpppppppx"),
    ("tail = 25\n", "tail = 25\ntail = 25\n"),
    ("corner = typical\n", "ERROR: llavo_model: bad key\n"),
])
def test_parse_model_refuses_missing_or_garbled(old, new):
    assert old in MODEL_TEXT
    with pytest.raises(train.ModelError):
        train.parse_model(MODEL_TEXT.replace(old, new))


def test_parse_model_refuses_no_text():
    with pytest.raises(train.ModelError):
        train.parse_model(None)
    with pytest.raises(train.ModelError):
        train.parse_model("")


# UI WIDTHS AND SPREAD

def test_ui_widths_known_answer():
    widths = train.settled_widths(train.ui_widths(rises_for((41.0, 39.0, 40.5, 39.5))))
    assert widths == pytest.approx([41.0, 39.0, 40.5, 39.5])
    assert train.spread(widths) == pytest.approx(2.0)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (1, 3, 0, 2)])
def test_spread_picks_the_worst_in_any_order(order):
    values = [41.0, 39.0, 40.5, 39.75]
    assert train.spread([values[k] for k in order]) == pytest.approx(2.0)
    widths = train.settled_widths(train.ui_widths(rises_for([values[k] for k in order])))
    assert train.spread(widths) == pytest.approx(2.0)


def test_ui_widths_refuses_swapped_phases():
    rises = rises_for((41.0, 39.0, 40.5, 39.5))
    rises["p90"], rises["p180"] = rises["p180"], rises["p90"]
    with pytest.raises(MeasureError):
        train.ui_widths(rises)


@pytest.mark.parametrize("change", [
    lambda r: r.pop("p270"),
    lambda r: r.update({"p90": r["p90"][:-1]}),
    lambda r: r.update({"p0": np.append(r["p0"][:-1], np.nan)}),
    lambda r: r.update({k: v[:1] for k, v in r.items()}),
])
def test_ui_widths_refuses_missing_edges(change):
    rises = rises_for((40.0, 40.0, 40.0, 40.0))
    change(rises)
    with pytest.raises(MeasureError):
        train.ui_widths(rises)


def test_settled_widths_refuses_drift():
    rises = rises_for((40.0, 40.0, 40.0, 40.0))
    rises["p90"] = rises["p90"] + np.linspace(0, 0.3, rises["p90"].size)
    with pytest.raises(MeasureError):
        train.settled_widths(train.ui_widths(rises))


def test_spread_refuses_three_widths():
    with pytest.raises(MeasureError):
        train.spread([40.0, 40.0, 40.0])


# SETTLING CHECK

def test_settled_mean_known_answer():
    assert clockchar.settled_mean([90.01e-12, 90.0e-12, 89.99e-12, 90.0e-12], "x") == pytest.approx(90.0e-12)


@pytest.mark.parametrize("values", [
    [90.0e-12, 90.1e-12, 90.2e-12],
    [90.2e-12, 90.1e-12, 90.0e-12],
])
def test_settled_mean_refuses_drift_either_way(values):
    with pytest.raises(MeasureError):
        clockchar.settled_mean(values, "x")


def test_settled_mean_of_two_periods():
    assert clockchar.settled_mean([90.0e-12, 90.02e-12], "x") == pytest.approx(90.01e-12)
    for values in ([90.0e-12, 90.04e-12], [90.04e-12, 90.0e-12]):
        with pytest.raises(MeasureError):
            clockchar.settled_mean(values, "x")


@pytest.mark.parametrize("values", [None, [90e-12], [90e-12, float("nan")], ["a", "b"]])
def test_settled_mean_refuses_bad_input(values):
    with pytest.raises(MeasureError):
        clockchar.settled_mean(values, "x")


# DELAY TABLE FROM A STEPPED RUN

def test_measure_and_tables_known_answer():
    segments = [(30, 32, 32), (34, 32, 32), (34, 32, 36)]
    changes, periods, stop = clockchar.schedule(segments)
    delays = []
    for i, dq, qq in segments:
        row = {}
        for phase in PHASES:
            sign = 1 if phase in ("p0", "p90") else -1
            code = i if phase in ("p0", "p180") else dq
            extra = 0.12 * (qq - 32) if phase in ("p90", "p270") else 0.0
            row[(phase, "rise")] = 90.0 - sign * 0.3 * (code - 32) + extra
            row[(phase, "fall")] = 92.0 + sign * 0.3 * (code - 32) + extra
        delays.append(row)
    wave = square_wave(segments, periods, delays, stop)
    measured = clockchar.measure(wave, segments, periods, VDD)
    out = clockchar.tables(measured, segments)
    assert out["delay.p0.rise.dcc.30"] == pytest.approx(90.6, abs=0.02)
    assert out["delay.p0.fall.dcc.34"] == pytest.approx(92.6, abs=0.02)
    assert out["delay.p180.rise.dcc.34"] == pytest.approx(90.6, abs=0.02)
    assert out["delay.p90.rise.dcc.32"] == pytest.approx(90.0, abs=0.02)
    assert out["delay.p270.fall.qtrim.36"] == pytest.approx(92.48, abs=0.02)
    assert out["delay.p90.rise.qtrim.32"] == out["delay.p90.rise.dcc.32"] == pytest.approx(90.0, abs=0.02)
    assert "delay.p90.rise.qtrim.30" not in out


def test_measure_refuses_an_unsettled_window():
    segments = [(30, 32, 32), (34, 32, 32)]
    changes, periods, stop = clockchar.schedule(segments)
    delays = [{(p, e): 90.0 for p in PHASES for e in ("rise", "fall")} for _ in segments]
    wave = square_wave(segments, periods, delays, stop)
    first, last = periods[1]
    drift = (wave["time"] > clockchar.T_FIRST + first * clockchar.PERIOD)
    wave["p0"] = np.where(drift, np.interp(wave["time"] - 0.2 * PS * (wave["time"] - wave["time"][0]) / (
        clockchar.PERIOD), wave["time"], wave["p0"]), wave["p0"])
    with pytest.raises(MeasureError):
        clockchar.measure(wave, segments, periods, VDD)


def test_plan_covers_every_code_once():
    segments = clockchar.plan([20, 21], [43, 44, 45], [31, 32, 33])
    i_codes = {s[0] for s in segments}
    dcc_q = {s[1] for s in segments if s[2] == 32}
    qtrim = {s[2] for s in segments if s[1] == 32}
    assert i_codes == {20, 21} and dcc_q == {32, 43, 44, 45} and qtrim == {31, 32, 33}
    assert len(segments) == 6
    with pytest.raises(MeasureError):
        clockchar.plan([64], [32], [32])


def test_source_edges_follow_the_error_signs():
    e = clockchar.source_edges(8.0, -8.0, 0.5)
    base = clockchar.T_FIRST
    assert e["ck0"][0] == pytest.approx(base - 4 * PS) and e["ck0"][1] == pytest.approx(88 * PS)
    assert e["ck180"][0] == pytest.approx(base + 84 * PS) and e["ck180"][1] == pytest.approx(72 * PS)
    assert e["ck90"][0] == pytest.approx(base + 44.5 * PS) and e["ck90"][1] == pytest.approx(72 * PS)
    assert e["ck270"][0] == pytest.approx(base + 116.5 * PS) and e["ck270"][1] == pytest.approx(88 * PS)


def source_wave(text, name, time):
    """A bench phase's source voltage from its B line: a mean and a sum of cosines."""
    line = next(item for item in text.splitlines() if item.startswith(f"B{name} "))
    expression = line.split(" V=", 1)[1]
    wave = np.full_like(time, float(expression.split("+", 1)[0]))
    for amplitude, omega, phase in re.findall(r"([-\d.e]+)\*cos\(([-+\d.e]+)\*time\+([-+\d.e]+)\)", expression):
        wave += float(amplitude) * np.cos(float(omega) * time + float(phase))
    return wave


@pytest.mark.parametrize("errors", [(8.0, -8.0, 0.5), (-8.0, 8.0, -0.5)])
def test_clock_sources_cross_at_the_bench_edges(errors):
    time = np.arange(0, 900 * PS, 0.01 * PS)
    text = clockchar.clock_sources(VDD, errors)
    assert "pwl" not in text.lower()
    for phase, name in clockchar.SOURCES.items():
        wave = source_wave(text, name, time)
        for rising in (True, False):
            found = crossings(time, wave, VDD / 2, 1 if rising else -1)
            assert np.diff(found) == pytest.approx(clockchar.PERIOD, abs=0.001 * PS)
            for n in range(4):
                want = clockchar.source_time(phase, rising, n, errors)
                assert np.min(np.abs(found - want)) < 0.01 * PS


def test_deck_stops_half_a_step_past_the_window(tmp_path, monkeypatch):
    monkeypatch.setattr(clockchar, "SNAPSHOT", {"cells": tmp_path / "cells", "levels": tmp_path / "levels",
                                                "detectors": False})
    segments = [(30, 32, 32), (34, 32, 32)]
    changes, periods, stop = clockchar.schedule(segments)
    text = clockchar.deck(tmp_path, segments, changes, stop, VDD, step=2 * PS)
    tran = next(line.split() for line in text.splitlines() if line.startswith(".tran"))
    assert float(tran[2]) == pytest.approx(stop + 1 * PS, abs=1e-18)
    assert stop > clockchar.source_time("p270", False, periods[-1][1] - 1)


def test_deck_shunts_every_node_and_starts_from_its_operating_point(tmp_path, monkeypatch):
    monkeypatch.setattr(clockchar, "SNAPSHOT", {"cells": tmp_path / "cells", "levels": tmp_path / "levels",
                                                "detectors": False})
    segments = [(0, 0, 32), (32, 32, 32)]
    changes, periods, stop = clockchar.schedule(segments)
    text = clockchar.deck(tmp_path, segments, changes, stop, VDD)
    assert re.findall(r"(?m)^\.options?\s.*\brshunt=(\S+)", text) == ["1e+09"]
    assert re.findall(r"rshunt=(\S+)", clockchar.deck(tmp_path, segments, changes, stop, VDD, shunt=1e8)) == ["1e+08"]
    assert "uic" not in text and "pwl(0 0" not in text
    ramped = clockchar.deck(tmp_path, segments, changes, stop, VDD, ramp=True)
    assert "uic" in ramped and "pwl(0 0" in ramped


def test_detector_parameters_search_the_sa_once(monkeypatch, tmp_path):
    import detectors
    calls = []

    def figures(name, gain, offset):
        def run(folder, clocks=detectors.WINDOW_CLOCKS, sar=None):
            calls.append((name, clocks, sar))
            return {"gain_mv_per_ps": gain, "offset_mv": offset if sar is None else sar[0][0],
                    "decide_ps": 27.0, "zero_error_mv": 0.1, "tau1_ns": 0.9, "tau2_ns": 1.6}
        return run

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(detectors, "dutydet_figures", figures("dutydet", 9.5, -0.3))
    monkeypatch.setattr(detectors, "quaddet_figures", figures("quaddet", 20.1, 5.0))
    found, raw = train.detector_parameters()
    assert [(name, clocks) for name, clocks, _ in calls] == [("dutydet", 2), ("quaddet", 2)]
    assert calls[0][2] is None and calls[1][2] == ([-0.3], 27.0)
    assert (found["dutydet.i.gain_mv_per_ps"], found["quaddet.gain_mv_per_ps"]) == (9.5, 20.1)
    assert found["quaddet.offset_mv"] == found["dutydet.q.offset_mv"] == -0.3


def test_code_driver_levels_follow_each_bit():
    text = clockchar.code_driver("di", [5, 6, 6, 32], [0.0, 1e-9, 2e-9, 3e-9], VDD)
    levels = {}
    for line in text.splitlines():
        if line.startswith("B"):
            name, expression = line.split()[0][1:], line.split(" V=", 1)[1]
            levels[name] = [eval(expression, {"tanh": np.tanh, "time": at}) for at in (0.9e-9, 1.9e-9, 2.9e-9, 3.9e-9)]
    assert len(levels) == 6
    for bit in range(6):
        want = [0.0 if (code >> bit) & 1 else VDD for code in (5, 6, 6, 32)]
        assert levels[f"di{bit}"] == pytest.approx(want, abs=1e-6)


@pytest.mark.parametrize("duty_i, sign", [(8.0, -1.0), (-8.0, 1.0)])
def test_added_offset_opposes_the_correction(duty_i, sign):
    offsets, added = train.opposing_offsets(table(), (duty_i, -duty_i, 0.5), DETECTOR, 5.3)
    assert added["i"] == pytest.approx(sign * 15.9)
    assert added["q"] == pytest.approx(-sign * 15.9)
    assert added["quad"] == pytest.approx(-15.9)
    assert offsets["i"] == pytest.approx(-1.2 + sign * 15.9)


def test_detector_inputs_known_answer():
    sense = train.detector_inputs(table(), (32, 32, 32), (8.0, 0.0, 0.5), DETECTOR)
    assert sense["i"] == pytest.approx(0.5 * 8.3 * 16.0)
    assert sense["q"] == pytest.approx(0.0, abs=1e-9)
    assert sense["quad"] == pytest.approx(0.25 * 16.6 * (4 * 2.5 - 2.0))


def test_model_decision_signs():
    assert train.model_decision(5.0, 0, 0.0) == 1
    assert train.model_decision(5.0, 1, 0.0) == 0
    assert train.model_decision(5.0, 1, 6.0) == 1
    assert train.model_decision(-5.0, 0, 4.0) == 0


def test_offset_sigma_for_64_fins():
    assert train.offset_sigma_mv(64) == pytest.approx(5.303, abs=1e-3)


# REPLAYED PERIODS

def test_moved_period_moves_each_edge():
    t = np.arange(160.0)
    v = VDD * (np.clip((t - 30) / 10 + 0.5, 0, 1) - np.clip((t - 110) / 10 + 0.5, 0, 1))
    moved = train.moved_period(v, VDD, -4.0, 3.5)
    assert train.crossing_ps(moved, VDD / 2, True) == pytest.approx(26.0, abs=0.05)
    assert train.crossing_ps(moved, VDD / 2, False) == pytest.approx(113.5, abs=0.05)
    assert np.mean(moved) / VDD == pytest.approx((80 + 7.5) / 160, abs=0.002)


def test_moved_period_refuses_two_pulses():
    t = np.arange(160.0)
    v = VDD * ((t % 80) < 40)
    with pytest.raises(MeasureError):
        train.moved_period(v.astype(float), VDD, 1.0, 1.0)


def test_dwell_follows_the_codes_moved():
    assert clockchar.dwell(None, (20, 44, 29)) == clockchar.START_PERIODS
    assert clockchar.dwell((20, 44, 29), (21, 44, 29)) == 2
    assert clockchar.dwell((20, 31, 29), (20, 32, 29)) == 2
    assert clockchar.dwell((20, 50, 32), (20, 32, 27)) == 7
    assert clockchar.dwell((20, 32, 27), (20, 50, 32)) == 7
    assert clockchar.dwell((20, 32, 29), (20, 32, 30)) == clockchar.QTRIM_DWELL
    # the tail of 18 codes after 7 periods, on a two-period mean
    tail = 0.006 * 18 * 0.75 ** 6 * (1 + 0.75) / 2
    assert tail < clockchar.FINE_ACCURACY_PS < tail / 0.75


def test_coarse_dwell_is_shorter():
    coarse = (clockchar.COARSE_BASE, clockchar.COARSE_START, clockchar.COARSE_ACCURACY_PS)
    assert clockchar.dwell((0, 0, 32), (16, 16, 32), *coarse) == 2
    assert clockchar.dwell((63, 63, 32), (32, 32, 0), *coarse) == 3
    assert clockchar.dwell((16, 16, 32), (0, 0, 32), *coarse) == 2


def flat_table(delay_ps=50.0, extra=None):
    table = {}
    for phase in ("p0", "p90", "p180", "p270"):
        for edge in ("rise", "fall"):
            table[f"delay.{phase}.{edge}.dcc.32"] = delay_ps
            if phase in ("p90", "p270"):
                table[f"delay.{phase}.{edge}.qtrim.32"] = delay_ps
    table.update(extra or {})
    return table


def test_table_widths_are_even_with_no_error():
    widths = train.table_widths(flat_table(), (32, 32, 32), (0.0, 0.0, 0.0))
    assert np.allclose(widths, [40.0, 40.0, 40.0, 40.0])


def test_table_widths_follow_a_late_p90_rise():
    widths = train.table_widths(flat_table(extra={"delay.p90.rise.dcc.32": 51.5}), (32, 32, 32),
                                (0.0, 0.0, 0.0))
    assert np.allclose(widths, [41.5, 38.5, 40.0, 40.0])


def test_table_widths_carry_the_bench_duty_error():
    # I pair +8 ps: p0 rises 4 ps early and p180 4 ps late, so w0 and w1 grow against w2 and w3
    widths = train.table_widths(flat_table(), (32, 32, 32), (8.0, 0.0, 0.0))
    assert np.allclose(widths, [44.0, 44.0, 36.0, 36.0])


def test_table_widths_refuse_a_missing_phase():
    table = flat_table()
    del table["delay.p270.rise.dcc.32"]
    with pytest.raises(MeasureError):
        train.table_widths(table, (32, 32, 32), (0.0, 0.0, 0.0))


def test_fine_codes_reach():
    assert clockchar.fine_codes(20) == [18, 19, 20, 21, 22]
    assert clockchar.fine_codes(20, reach=3) == [17, 18, 19, 20, 21, 22, 23]
    assert clockchar.fine_codes(62) == [60, 61, 62, 63]
    assert clockchar.fine_codes(0) == [0, 1, 2]


@pytest.mark.parametrize("codes", [(20, 45, 31), (0, 63, 1), (63, 2, 62)])
def test_fine_parts_cover_the_codes(codes):
    dcc_i, dcc_q, qtrim_q = codes
    single = clockchar.fine_parts(dcc_i, dcc_q, qtrim_q, split=False)
    parts = clockchar.fine_parts(dcc_i, dcc_q, qtrim_q)
    assert len(single) == 1 and len(parts) == 2 and all(parts)
    assert sorted(single[0]) == sorted(parts[0] + parts[1])
    segments = single[0]
    assert {s[0] for s in segments} == set(clockchar.fine_codes(dcc_i))
    assert {s[1] for s in segments if s[2] == 32} == set(clockchar.fine_codes(dcc_q))
    extra = [s for s in segments if s[2] != 32]
    assert extra == [(dcc_i, dcc_q, qtrim_q)]
    # the qtrim step follows the segment at its dcc_q, so the Q dcc stays put
    at = segments.index(extra[0])
    assert segments[at - 1][1] == dcc_q
    assert parts[1][0] == extra[0]


def test_fine_parts_split_at_the_end_of_the_range_leaves_no_empty_part():
    parts = clockchar.fine_parts(62, 63, 32)
    assert parts and all(parts)
    assert sorted(s for part in parts for s in part) == sorted(clockchar.fine_parts(62, 63, 32, split=False)[0])


def test_fine_parts_refuse_a_qtrim_code_out_of_range():
    for bad in (64, -1, 30.0):
        with pytest.raises(MeasureError):
            clockchar.fine_parts(20, 45, bad)


def test_fine_parts_without_a_qtrim_step_at_32():
    segments = clockchar.fine_parts(20, 45, 32, split=False)[0]
    assert all(s[2] == 32 for s in segments)


def qtrim_step_delays(segments, base, step):
    """Delays of every segment: 90 ps plus 0.3 ps a dcc code, plus a qtrim step on the Q phases."""
    out = {}
    for index, (i, dq, qq) in enumerate(segments):
        for phase in PHASES:
            code = i if phase in ("p0", "p180") else dq
            for edge in ("rise", "fall"):
                value = base + 0.3 * (code - 32)
                if phase in ("p90", "p270") and qq != 32:
                    value += step
                out[(phase, edge, index)] = value
    return out


def test_tables_qtrim_step_on_the_reference():
    segments = [(12, 50, 32), (12, 50, 28)]
    delays = qtrim_step_delays(segments, 90.0, -0.8)
    reference = {f"delay.{p}.{e}.qtrim.32": 91.5 for p in ("p90", "p270") for e in ("rise", "fall")}
    out = clockchar.tables(delays, segments, reference)
    assert out["delay.p90.rise.dcc.50"] == pytest.approx(95.4)
    assert out["delay.p270.fall.qtrim.28"] == pytest.approx(91.5 - 0.8)
    assert "delay.p90.rise.dcc.28" not in out and "delay.p90.rise.qtrim.50" not in out
    # the model's Q path at (50, 28): dcc + qtrim - qtrim(32) gives the measured delay
    model = out["delay.p90.rise.dcc.50"] + out["delay.p90.rise.qtrim.28"] - reference["delay.p90.rise.qtrim.32"]
    assert model == pytest.approx(delays[("p90", "rise", 1)])


def test_tables_qtrim_step_needs_its_dcc_segment_and_reference():
    segments = [(12, 50, 32), (12, 50, 28)]
    delays = qtrim_step_delays(segments, 90.0, -0.8)
    with pytest.raises(MeasureError):
        clockchar.tables(delays, segments)
    reference = {f"delay.{p}.{e}.qtrim.32": 91.5 for p in ("p90", "p270") for e in ("rise", "fall")}
    lone = [(12, 51, 28)]
    with pytest.raises(MeasureError):
        clockchar.tables(qtrim_step_delays(lone, 90.0, -0.8), lone, reference)


def test_merged_tables_lean_across_parts():
    first, second = [(12, 50, 32)], [(12, 50, 28), (13, 51, 32)]
    parts = [{"segments": first, "delays": qtrim_step_delays(first, 90.0, 0.0)},
             {"segments": second, "delays": qtrim_step_delays(second, 90.0, 0.6)}]
    reference = {f"delay.{p}.{e}.qtrim.32": 92.0 for p in ("p90", "p270") for e in ("rise", "fall")}
    out = clockchar.merged_tables(parts, reference)
    assert out["delay.p90.fall.qtrim.28"] == pytest.approx(92.6)
    assert out["delay.p0.rise.dcc.13"] == pytest.approx(84.3)


def test_characterise_parts_refuses_an_empty_part(tmp_path):
    with pytest.raises(MeasureError):
        clockchar.characterise_parts(tmp_path, [[(32, 32, 32)], []])


def test_replay_finds_windows_in_any_part():
    segments_a, segments_b = [(20, 44, 32), (21, 45, 32)], [(21, 32, 30), (21, 32, 32)]
    record = {"parts": [{"segments": segments_a, "periods": [(16, 20), (26, 30)]},
                        {"segments": segments_b, "periods": [(16, 20), (22, 26)]}],
              "errors": (0.0, 0.0, 0.0)}
    t = np.arange(0, 40 * clockchar.PERIOD, 1e-12)
    square = lambda shift: np.where(((t - shift) % clockchar.PERIOD) < clockchar.PERIOD / 2, VDD, 0.0)
    wave_a = {"time": t, **{p: square(k * 40e-12) for k, p in enumerate(PHASES)}}
    wave_b = {"time": t, **{p: square(k * 40e-12 + 10e-12) for k, p in enumerate(PHASES)}}
    table = {f"delay.{p}.{e}.{kind}.{c}": 0.0 for p in PHASES for e in ("rise", "fall")
             for kind in ("dcc", "qtrim") for c in range(64)}
    out = train.replay_phases([wave_a, wave_b], record, table, (21, 45, 32), (0.0, 0.0, 0.0), VDD)
    assert np.allclose(out["p0"], train.recorded_period(wave_a, "p0", 29), atol=0.05)
    assert not np.allclose(out["p0"], train.recorded_period(wave_b, "p0", 29), atol=0.05)
    # dcc_q 32 with qtrim 30 is held only in the first segment of part b
    out = train.replay_phases([wave_a, wave_b], record, table, (21, 32, 30), (0.0, 0.0, 0.0), VDD)
    assert np.allclose(out["p90"], train.recorded_period(wave_b, "p90", 19), atol=0.05)
    assert not np.allclose(out["p90"], train.recorded_period(wave_a, "p90", 19), atol=0.05)
    with pytest.raises(MeasureError):
        train.replay_phases([wave_a, wave_b], record, table, (22, 45, 32), (0.0, 0.0, 0.0), VDD)


def test_replay_takes_the_window_at_both_q_codes_unmoved():
    segments = [(20, 45, 32), (20, 45, 30)]
    record = {"parts": [{"segments": segments, "periods": [(16, 20), (26, 30)]}], "errors": (0.0, 0.0, 0.0)}
    t = np.arange(0, 40 * clockchar.PERIOD, 1e-12)
    square = lambda shift: np.where(((t - shift) % clockchar.PERIOD) < clockchar.PERIOD / 2, VDD, 0.0)
    late = (t > clockchar.T_FIRST + 22 * clockchar.PERIOD) * 7e-12
    wave = {"time": t, **{p: square(k * 40e-12 + (late if p in ("p90", "p270") else 0.0))
                          for k, p in enumerate(PHASES)}}
    table = {f"delay.{p}.{e}.{kind}.{c}": (1.5 * max(0, 32 - c) if kind == "qtrim" and c in (30, 31) else 0.0)
             for p in PHASES for e in ("rise", "fall") for kind in ("dcc", "qtrim") for c in range(64)}
    out = train.replay_phases([wave], record, table, (20, 45, 30), (0.0, 0.0, 0.0), VDD)
    assert np.allclose(out["p90"], train.recorded_period(wave, "p90", 29), atol=0.05)
    # at qtrim 31 the window at qtrim 32 is moved by the table instead
    out = train.replay_phases([wave], record, table, (20, 45, 31), (0.0, 0.0, 0.0), VDD)
    assert not np.allclose(out["p90"], train.recorded_period(wave, "p90", 19), atol=0.05)
    assert np.allclose(out["p90"], train.moved_period(train.recorded_period(wave, "p90", 19), VDD, 1.5, 1.5),
                       atol=0.05)


def write_wave(path, wave):
    columns = []
    for phase in PHASES:
        columns += [wave["time"], wave[phase]]
    np.savetxt(path, np.column_stack(columns))


def test_widths_from_the_fine_pass_window(tmp_path, monkeypatch):
    monkeypatch.setattr(train.spice, "vdd", lambda: VDD)
    segments = [(12, 50, 32), (13, 52, 29)]
    window = train.UI_PERIODS + 1
    changes, periods, stop = clockchar.schedule(segments, long={(13, 52, 29): window})
    assert periods[1][1] - periods[1][0] == window
    # Q phases 1.2 ps late in the second segment, so its UI widths are 41.2, 38.8, 41.2, 38.8 ps
    delays = [{(p, e): 90.0 + (1.2 if k == 1 and p in ("p90", "p270") else 0.0)
               for p in PHASES for e in ("rise", "fall")} for k in range(2)]
    write_wave(tmp_path / "wave.dat", square_wave(segments, periods, delays, stop))
    record = {"parts": [{"folder": tmp_path, "segments": segments, "periods": periods}],
              "first_pass": (13, 52, 29)}
    widths = train.fine_widths(record, (13, 52, 29), (0.0, 0.0, 0.0))
    assert widths == pytest.approx([41.2, 38.8, 41.2, 38.8], abs=0.02)
    # other codes, or a window shorter than the widths need, give no widths
    assert train.fine_widths(record, (13, 52, 30), (0.0, 0.0, 0.0)) is None
    short = dict(record, parts=[dict(record["parts"][0], periods=[periods[0], (periods[1][0], periods[1][0] + 2)])])
    assert train.fine_widths(short, (13, 52, 29), (0.0, 0.0, 0.0)) is None
    (tmp_path / "wave.dat").write_text("garbled\n")
    with pytest.raises(train.spice.SimError):
        train.fine_widths(record, (13, 52, 29), (0.0, 0.0, 0.0))


def test_fine_parts_measure_the_first_pass_codes_for_widths():
    assert (0, 30, 32) not in clockchar.fine_parts(0, 30, 32, split=False)[0]
    assert (0, 30, 32) in clockchar.fine_parts(0, 30, 32, split=False, widths=True)[0]
    assert clockchar.fine_parts(20, 45, 32, split=False, widths=True) == clockchar.fine_parts(20, 45, 32, split=False)


def test_doubled_wires_from_signoff_setting_or_header(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_WIRESCALE", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert not train.doubled_wires()
    monkeypatch.setenv("SIGNOFF_WIRESCALE", "2")
    assert train.doubled_wires()
    monkeypatch.setenv("SIGNOFF_WIRESCALE", "1")
    assert not train.doubled_wires()
    monkeypatch.delenv("SIGNOFF_WIRESCALE")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.param wirescale=2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert train.doubled_wires()
    monkeypatch.setenv("SIGNOFF_WIRESCALE", "two")
    with pytest.raises(MeasureError):
        train.doubled_wires()


def lane_run(monkeypatch, tmp_path, wirescale):
    """lane_mode on stand-ins for the training and every later part, returning the parts called."""
    import eyemodel
    import lane
    import replay
    import scanmodel
    called = []
    final = {"dcc_i": 12, "dcc_q": 52, "qtrim_q": 29, "tail": 25, "ffe_cursor": 16, "ffe_post": 8, "ffe_lift": 0,
             "seg": "c" * 16 + "p" * 8, "ui_w0_ps": 40.0, "ui_w1_ps": 40.0, "ui_w2_ps": 40.0, "ui_w3_ps": 40.0}

    def part(name, result):
        def work(*args, **kwargs):
            called.append(name)
            return result
        return work

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_WIRESCALE", str(wirescale))
    monkeypatch.setattr(train, "train", part("train", (None, None, None, None, None, None, final, None)))
    monkeypatch.setattr(lane, "run", part("lane", {"eye_height_mv": 50.0, "cpu_s": 1.0}))
    monkeypatch.setattr(eyemodel, "model_eye", part("eyemodel", {"model_eye_height_mv": 52.0}))
    monkeypatch.setattr(eyemodel, "characterise_path", part("path", {}))
    monkeypatch.setattr(replay, "run", part("replay", {"scan_bracket_misses": 0}))
    monkeypatch.setattr(scanmodel, "scan_agreement", part("scan", {}))
    import monitor
    for name in ("Characterisation", "sample_instant", "bench_levels"):
        monkeypatch.setattr(monitor, name, part("monitor", None))
    fig, log = {}, {}
    train.lane_mode(tmp_path, fig, log)
    return called, fig


def test_doubled_wire_lane_runs_only_the_training_and_the_lane(monkeypatch, tmp_path):
    called, fig = lane_run(monkeypatch, tmp_path, 2)
    assert called == ["train", "lane"]
    assert fig["eye_height_mv"] == 50.0 and "model_eye_error_pct" not in fig and "cpu_s" not in fig


def test_lane_at_drawn_wires_runs_the_model_eye_and_the_replay(monkeypatch, tmp_path):
    called, fig = lane_run(monkeypatch, tmp_path, 1)
    assert called[0] == "train" and called[-1] == "replay"
    assert sorted(called[1:-1]) == ["eyemodel", "lane", "monitor"]
    assert fig["model_eye_error_pct"] == pytest.approx(4.0)


def run_main_block(monkeypatch, tmp_path, lane_run):
    """train.py run as a script for the doubled-wire lane, on stand-ins for the training and the lane."""
    import lane
    final = {"dcc_i": 12, "dcc_q": 52, "qtrim_q": 29, "tail": 25, "ffe_cursor": 16, "ffe_post": 8, "ffe_lift": 0,
             "seg": "c" * 16 + "p" * 8}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_WIRESCALE", "2")
    monkeypatch.setattr(sys, "argv", ["train.py", "lane"])
    monkeypatch.setattr(clockchar, "snapshot", lambda folder: {"detectors": True})
    monkeypatch.setattr(train, "train", lambda *args, **kwargs: (None,) * 6 + (final, None))
    monkeypatch.setattr(lane, "run", lane_run)
    source = Path(train.__file__).read_text()
    block = source[source.index('if __name__ == "__main__":'):]
    with pytest.raises(SystemExit) as stop:
        exec(compile(block, train.__file__, "exec"), dict(vars(train), __name__="__main__"))
    return stop.value.code


def test_lane_stopped_by_its_settling_check_prints_its_cpu_once(monkeypatch, tmp_path, capsys):
    import lane

    def unsettled(*args, **kwargs):
        raise lane.SettlingError("the link is not settled: settle_high_pct = 1.59 (limit 1.0 %)",
                                 {"settle_high_pct": 1.59})

    assert run_main_block(monkeypatch, tmp_path, unsettled) == 1
    printed = capsys.readouterr()
    assert len(re.findall(r"(?m)^cpu_s = \d+\.\d$", printed.out)) == 1
    assert "settle_high_pct = 1.59" in printed.err


def test_settled_lane_prints_its_cpu_once(monkeypatch, tmp_path, capsys):
    figures = {"eye_height_mv": 34.0, "eye_width_ui": 0.7, "cpu_s": 1500.0, "cpu_s_per_ui": 2.9}
    assert run_main_block(monkeypatch, tmp_path, lambda *args, **kwargs: figures) == 0
    printed = capsys.readouterr().out
    assert len(re.findall(r"(?m)^cpu_s = \d+\.\d$", printed)) == 1
    assert "eye_height_mv = 34.0000" in printed


def test_timed_counts_the_bench_process_too():
    log = {}

    def spin():
        total = 0
        for n in range(2_000_000):
            total += n
        return total

    train.timed(log, "work", spin)
    assert log["cpu_s_work"] > 0.01


# DETECTOR AVERAGE HOLD

LEVELS = (Path(__file__).resolve().parent.parent / "circuits" / "dutydet.sp").read_text() + "\n" + \
    (Path(__file__).resolve().parent.parent / "circuits" / "quaddet.sp").read_text()


def hold_terms(text):
    return {line.split()[1]: line.split(" I=", 1)[1] for line in text.splitlines() if line.startswith("Bhold_")}


def test_average_hold_pulls_every_average_to_mid_supply_and_lets_go():
    terms = hold_terms(clockchar.average_hold(VDD, LEVELS, periods=4))
    assert set(terms) == set(clockchar.AVERAGES)
    release = clockchar.T_FIRST + 4 * clockchar.PERIOD
    for node, expression in terms.items():
        def current(volts, at):
            return eval(expression.replace(f"V({node})", repr(volts)), {"tanh": math.tanh, "time": at})
        assert current(VDD / 2 + 0.1, 0.0) == pytest.approx(0.1 * clockchar.HOLD_SIEMENS, rel=1e-6)
        assert current(VDD / 2 - 0.1, release - 100 * PS) == pytest.approx(-0.1 * clockchar.HOLD_SIEMENS, rel=1e-3)
        assert abs(current(VDD / 2 + 0.1, release + 150 * PS)) < 1e-6 * clockchar.HOLD_SIEMENS
        assert current(VDD / 2 + 0.1, release) == pytest.approx(0.05 * clockchar.HOLD_SIEMENS, rel=1e-6)


def test_average_hold_starts_the_averages_at_mid_supply():
    text = clockchar.average_hold(0.665, LEVELS)
    ic = next(line for line in text.splitlines() if line.startswith(".ic"))
    values = dict(re.findall(r"v\((\S+?)\)=(\S+)", ic))
    assert set(values) == set(clockchar.AVERAGES)
    assert all(float(v) == pytest.approx(0.3325, abs=1e-4) for v in values.values())


def test_a_later_release_for_a_start_from_zero():
    early = hold_terms(clockchar.average_hold(VDD, LEVELS, periods=4))
    late = hold_terms(clockchar.average_hold(VDD, LEVELS, periods=10))
    node = clockchar.AVERAGES[0]
    assert f"{clockchar.T_FIRST + 4 * clockchar.PERIOD:.4e}" in early[node]
    assert f"{clockchar.T_FIRST + 10 * clockchar.PERIOD:.4e}" in late[node]


def test_average_hold_refuses_a_detector_without_its_nodes():
    with pytest.raises(MeasureError):
        clockchar.average_hold(VDD, LEVELS.replace("R2p ap bp", "R2p ap bq"))
    with pytest.raises(MeasureError):
        clockchar.average_hold(VDD, LEVELS.replace("Xavg", "Xmean"))
    with pytest.raises(MeasureError):
        clockchar.average_hold(VDD, "")


def fake_starts(monkeypatch, failures):
    """characterise with a run that fails its first tries with the given messages."""
    calls = []

    def fake_run(folder, name, text, tstop=None, timeout=None):
        calls.append((name, text))
        if len(calls) <= len(failures):
            raise clockchar.spice.SimError(failures[len(calls) - 1])
        (Path(folder) / name).write_text(text)

    monkeypatch.setattr(clockchar.spice, "run", fake_run)
    monkeypatch.setattr(clockchar.spice, "vdd", lambda: VDD)
    monkeypatch.setattr(clockchar.spice, "read_wrdata", lambda path, names: {})
    monkeypatch.setattr(clockchar, "measure", lambda wave, segments, periods, vdd, errors, tol_ps: "measured")
    monkeypatch.setattr(clockchar, "deck", lambda folder, segments, changes, stop, vdd, errors, ramp=False, shunt=0:
                        f"ramp={ramp} shunt={shunt:g} stop={stop}")
    return calls


def test_a_start_from_zero_moves_the_windows_later(tmp_path, monkeypatch):
    no_op = "The operating point could not be simulated successfully"
    calls = fake_starts(monkeypatch, [no_op, "doAnalyses: TRAN: Timestep too small; initial timepoint"])
    segments = [(30, 32, 32), (31, 32, 32)]
    found, periods = clockchar.characterise(tmp_path, segments)
    assert found == "measured"
    assert periods[0][0] == clockchar.START_PERIODS + clockchar.RAMP_EXTRA
    assert [text.split(" stop")[0] for _, text in calls] == ["ramp=False shunt=1e+09", "ramp=False shunt=1e+08",
                                                              "ramp=True shunt=1e+09"]
    assert [name for name, _ in calls] == ["clockchar.cir", "clockchar_shunt1.cir", "clockchar_ramp.cir"]
    assert (tmp_path / "clockchar.cir").read_text() == calls[-1][1]
    assert periods == clockchar.schedule(segments, start=clockchar.START_PERIODS + clockchar.RAMP_EXTRA)[1]


def test_the_second_shunt_keeps_the_start_from_the_operating_point(tmp_path, monkeypatch):
    calls = fake_starts(monkeypatch, ["The operating point could not be simulated successfully"])
    segments = [(30, 32, 32), (31, 32, 32)]
    found, periods = clockchar.characterise(tmp_path, segments)
    assert periods == clockchar.schedule(segments)[1]
    assert [text.split(" stop")[0] for _, text in calls] == ["ramp=False shunt=1e+09", "ramp=False shunt=1e+08"]
    assert (tmp_path / "clockchar.cir").read_text() == calls[-1][1]
    assert not (tmp_path / "clockchar_shunt1.cir").exists()


def test_a_failure_after_the_start_or_of_every_start_is_raised(tmp_path, monkeypatch):
    fake_starts(monkeypatch, ["transient ended at 3e-09, not 5e-09"])
    with pytest.raises(clockchar.spice.SimError):
        clockchar.characterise(tmp_path, [(30, 32, 32)])
    fake_starts(monkeypatch, ["no operating point"] * 3)
    with pytest.raises(clockchar.spice.SimError):
        clockchar.characterise(tmp_path, [(30, 32, 32)])


def test_a_chosen_code_at_the_edge_of_the_fine_pass_takes_another_pass():
    centre = {"dcc_i": 20, "dcc_q": 44, "qtrim_q": 29}
    assert train.outside_fine(dict(centre), centre) == []
    assert train.outside_fine({"dcc_i": 21, "dcc_q": 43, "qtrim_q": 30}, centre) == []
    assert train.outside_fine({"dcc_i": 21, "dcc_q": 43, "qtrim_q": 28}, centre) == []
    assert train.outside_fine({"dcc_i": 22, "dcc_q": 44, "qtrim_q": 29}, centre) == ["dcc_i"]
    assert train.outside_fine({"dcc_i": 20, "dcc_q": 42, "qtrim_q": 29}, centre) == ["dcc_q"]
    assert train.outside_fine({"dcc_i": 20, "dcc_q": 44, "qtrim_q": 27}, centre) == ["qtrim_q"]
    assert train.outside_fine({"dcc_i": 20, "dcc_q": 44, "qtrim_q": 31}, centre) == ["qtrim_q"]
    for code in range(64):
        final = dict(centre, dcc_i=code)
        if not train.outside_fine(final, centre):
            assert {code - 1, code, code + 1} <= set(clockchar.fine_codes(centre["dcc_i"]))


# DETECTOR CHECK DECK

QUADDET = """.subckt qdxor a b y vdd vss
Ninv_an ab a vss vss nmos_lvt l=20n nfin=2
.ends qdxor

.subckt quaddet ck0 ck90 ck180 ck270 swap clk out vdd vss dvtp=0 dvtn=0
* GATES
Xw02 ck0 ck90 w02 vdd vss qdxor    ; high for w0 and w2
Xw13 ck90 ck180 w13 vdd vss qdxor
Xdummy1 ck180 ck270 y1 vdd vss qdxor    ; load only
Xdummy2 ck270 ck0 y2 vdd vss qdxor
Cw_w02 w02 vss {0.15f*cfactor*wirescale}
Cw_y1 y1 vss {0.15f*cfactor*wirescale}
Cw_y2 y2 vss {0.15f*cfactor*wirescale}
Xavg w02 w13 swap clk out vdd vss dutydet dvtp={dvtp} dvtn={dvtn}
.ends quaddet
"""


def test_load_free_drops_only_the_dummy_gates():
    text = train.load_free(QUADDET, "quaddet", "quaddet_check")
    lines = text.splitlines()
    assert lines[0] == ".subckt quaddet_check ck0 ck90 ck180 ck270 swap clk out vdd vss dvtp=0 dvtn=0"
    assert lines[-1] == ".ends quaddet_check"
    assert [line.split()[0] for line in lines[1:-1]] == ["Xw02", "Xw13", "Cw_w02", "Xavg"]


def test_load_free_keeps_a_gate_whose_output_is_used():
    used = QUADDET.replace("Xavg w02 w13", "Xavg w02 y1")
    names = [line.split()[0] for line in train.load_free(used, "quaddet", "q").splitlines()[1:-1]]
    assert names == ["Xw02", "Xdummy1", "Cw_w02", "Cw_y1", "Xavg"]


@pytest.mark.parametrize("text", [QUADDET.replace(".ends quaddet", ""), QUADDET.replace("quaddet ck0", "other ck0"),
                                  QUADDET + QUADDET.split("\n\n")[1],
                                  QUADDET.replace("Xdummy1 ck180 ck270 y1", "Xdummy1 ck180 ck270 w13")
                                  .replace("Xdummy2 ck270 ck0 y2", "Xdummy2 ck270 ck0 w02"),
                                  QUADDET.replace("Xw13 ck90", "Xw13\n+ ck90")])
def test_load_free_refuses_a_garbled_subckt(text):
    with pytest.raises(MeasureError):
        train.load_free(text, "quaddet", "quaddet_check")


def test_check_phases_are_the_ones_each_detector_reads():
    assert train.CHECK_PHASES["i"] == ("p0", "p180")
    assert train.CHECK_PHASES["q"] == ("p90", "p270")
    assert set(train.CHECK_PHASES["quad"]) == set(PHASES)


def test_check_deck_drives_only_the_phases_each_detector_reads(tmp_path, monkeypatch):
    (tmp_path / "levels").write_text(QUADDET)
    (tmp_path / "corner.spice").write_text(".param rfactor=1\n.param cfactor=1\n.param wirescale=1\n")
    monkeypatch.setattr(clockchar, "SNAPSHOT", {"cells": tmp_path / "cells", "levels": tmp_path / "levels",
                                                "detectors": False})
    monkeypatch.setattr(train.spice, "header", lambda folder: tmp_path / "corner.spice")
    monkeypatch.setattr(train, "HARMONICS", 3)
    period = np.where((np.arange(160) + 40) % 160 < 80, VDD, 0.0)
    phases = {p: np.roll(period, 40 * k) for k, p in enumerate(PHASES)}
    cases = [("i", (31, 32, 32)), ("q", (32, 33, 32)), ("quad", (32, 32, 31))]
    text, _ = train.check_deck(tmp_path, [phases] * 3, cases, {"i": 1.0, "q": -1.0, "quad": 2.0}, VDD)
    sources = sorted(line.split()[0] for line in text.splitlines() if line.startswith("B"))
    assert sources == ["Bp0_0", "Bp0_2", "Bp180_0", "Bp180_2", "Bp270_1", "Bp270_2", "Bp90_1", "Bp90_2"]
    assert ".subckt quaddet_check" in text and "Xdummy1" not in text
    detectors = [line.split()[-3] for line in text.splitlines() if line.startswith("x")]
    assert detectors == ["dutydet"] * 4 + ["quaddet_check"] * 2
