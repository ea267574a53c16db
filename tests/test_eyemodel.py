import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import eyemodel  # noqa: E402
from lanemeas import MeasureError  # noqa: E402

PS = 1e-12
LOOKAHEAD = 20 * PS            # txpath_m's lag behind the slot openings


# DRIVER PINS

def test_enables_follow_the_setting():
    ports = ["cp", "ec0", "ecb0", "ep0", "epb0", "el0", "elb0", "ec23", "ep23", "el23", "tc4", "tc0"]
    levels = eyemodel.driver_pin_levels(ports, (16, 7, 1), 25)
    assert (levels["ec0"], levels["ecb0"], levels["ep0"], levels["epb0"]) == (1, 0, 0, 1)
    assert (levels["ec23"], levels["ep23"], levels["el23"]) == (0, 0, 1)
    assert (levels["tc4"], levels["tc0"]) == (1, 1)


def test_unknown_driver_pin_is_refused():
    with pytest.raises(eyemodel.EyeModelError):
        eyemodel.driver_instance(["cp", "cn", "pp", "pn", "mystery"], (16, 8, 0), 25)


def test_setting_must_fill_the_segments():
    with pytest.raises(eyemodel.EyeModelError):
        eyemodel.segment_roles((16, 8, 1))


# NORTON CURRENT

def test_norton_current_of_a_resistive_load():
    t = np.arange(0, 200) * PS
    diff = 0.2 * np.ones_like(t)
    current = eyemodel.norton_current(t, 0.5 + diff / 2, 0.5 - diff / 2, 0 * t, 0 * t, 50.0, 200e-15)
    assert current == pytest.approx(0.2 / 50.0 * np.ones_like(t))


def test_norton_current_counts_pad_and_line_with_sign():
    t = np.arange(0, 200) * PS
    diff = 1e9 * t                       # 1 mV/ps ramp on txp - txn
    line = 1e-3 * np.ones_like(t)
    current = eyemodel.norton_current(t, diff, 0 * t, line, -line, 1e12, 100e-15)
    assert current[50:150] == pytest.approx(100e-15 * 1e9 + 2e-3, rel=1e-6)


def test_norton_current_refuses_garbled_input():
    t = np.arange(0, 10) * PS
    with pytest.raises(MeasureError):
        eyemodel.norton_current(t, t[:5], t, t, t, 50.0, 1e-13)
    with pytest.raises(MeasureError):
        eyemodel.norton_current(t, None, t, t, t, 50.0, 1e-13)


# STEP RESPONSES AND LEVELS

def synthetic_steps():
    grid = np.arange(0, 1200) * PS
    opens = np.array([100, 300, 500, 700, 900]) * PS
    levels = {(0, 0): 1.0, (1, 0): 5.0, (1, 1): 3.0, (0, 1): -1.0}
    current = np.full(grid.size, levels[(0, 0)])
    for start, after in zip(opens[:4], [levels[(1, 0)], levels[(1, 1)], levels[(0, 1)], levels[(0, 0)]]):
        ramp = np.clip((grid - start) / (20 * PS), 0, 1)
        current = np.where(grid >= start, current + (after - current) * ramp, current)
    schedule = [(0, "cursor", 1), (1, "post", 1), (2, "cursor", 0), (3, "post", 0)]
    return grid, current, opens, schedule, levels


def test_step_responses_recover_levels_and_steps():
    grid, current, opens, schedule, levels = synthetic_steps()
    found, steps = eyemodel.step_responses(grid, current, opens, schedule, 200)
    for state, value in levels.items():
        assert found[state] == pytest.approx(value, abs=1e-9)
    assert steps[("cursor", 1)][-1] == pytest.approx(4.0)
    assert steps[("post", 1)][-1] == pytest.approx(-2.0)
    assert steps[("cursor", 1)][10] == pytest.approx(2.0)   # half-way up the 20 ps ramp
    assert eyemodel.settling_error(found) == pytest.approx(0.0, abs=1e-9)


def test_settling_error_sees_a_drift():
    grid, current, opens, schedule, _ = synthetic_steps()
    drifted = current + np.where(grid > 850 * PS, 0.3, 0.0)
    found, _ = eyemodel.step_responses(grid, drifted, opens, schedule, 200)
    assert eyemodel.settling_error(found) == pytest.approx(0.3 / 6.0, rel=1e-6)


def test_step_responses_refuse_a_short_run():
    grid, current, opens, schedule, _ = synthetic_steps()
    with pytest.raises(MeasureError):
        eyemodel.step_responses(grid[:800], current[:800], opens, schedule, 200)


def test_bilinear_fit_is_exact_and_ordered():
    fit = eyemodel.bilinear({(0, 0): 1.0, (1, 0): 5.0, (0, 1): -1.0, (1, 1): 3.0})
    assert fit == pytest.approx({"mean": 2.0, "cursor": 2.0, "post": -1.0, "cross": 0.0})
    swapped = eyemodel.bilinear({(0, 0): 1.0, (1, 0): -1.0, (0, 1): 5.0, (1, 1): 3.0})
    assert (swapped["cursor"], swapped["post"]) == pytest.approx((-1.0, 2.0))
    with pytest.raises(MeasureError):
        eyemodel.bilinear({(0, 0): 1.0})


# CHANNEL TAPS

def test_channel_taps_of_a_delayed_gaussian():
    step = 50e6
    f = np.arange(0, 2001) * step
    delay, gain = 300 * PS, 25.0
    z = gain * np.exp(-(f / 20e9) ** 2) * np.exp(-2j * np.pi * f * delay)
    first, taps = eyemodel.channel_taps(f, z)
    assert taps.sum() == pytest.approx(gain, rel=1e-6)
    assert first + int(np.argmax(taps)) == 300
    assert 240 <= first <= 290
    late, _ = eyemodel.channel_taps(f, z * np.exp(-2j * np.pi * f * delay))
    assert late - first == 300


def test_channel_taps_refuse_a_bad_grid():
    f = np.array([1.0, 2.0, 3.0]) * 1e9
    with pytest.raises(MeasureError):
        eyemodel.channel_taps(f, np.ones(3))
    with pytest.raises(MeasureError):
        eyemodel.channel_taps(np.arange(0, 10) * 50e6, np.ones(9))


def test_tail_spans_cover_the_tail():
    spans = eyemodel.tail_spans(7800)
    assert sum(spans) == 7800
    assert spans[0] == 10 and spans[-1] >= spans[0]


# MODEL OUTPUT FILES

def test_model_files_are_read(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text("0.000 1e-3\n1.000 2e-3\n2.000 -1e-3\n")
    time, far = eyemodel.read_model_wave(wave)
    assert time[1] == pytest.approx(1 * PS) and far[2] == pytest.approx(-1e-3)
    bits = tmp_path / "bits.txt"
    bits.write_text("".join(f"{k % 2} {40.0 * k:.4f}\n" for k in range(20)))
    sent, edges = eyemodel.read_model_bits(bits)
    assert sent[:3].tolist() == [0, 1, 0] and edges[3] == pytest.approx(120 * PS)


def test_garbled_model_files_are_refused(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text("0.000 1e-3\n1.000 nope\n")
    with pytest.raises(MeasureError):
        eyemodel.read_model_wave(wave)
    bits = tmp_path / "bits.txt"
    bits.write_text("".join(f"{2} {40.0 * k:.4f}\n" for k in range(20)))
    with pytest.raises(MeasureError):
        eyemodel.read_model_bits(bits)
    with pytest.raises(MeasureError):
        eyemodel.read_model_wave(tmp_path / "missing.txt")


# NOISE AND JITTER

def test_eye_with_noise_and_jitter():
    figures = {"model_eye_height_mv": 60.0, "model_eye_width_ui": 0.8, "noise_mv_rms": 1.0,
               "jitter_ps_rms": 0.5}
    result = eyemodel.with_noise(figures)
    assert result["model_eye_height_noise_mv"] == pytest.approx(60.0 - 14.068)
    assert result["model_eye_width_jitter_ui"] == pytest.approx(0.8 - 14.068 * 0.5 / 40)


def test_eye_with_noise_refuses_missing_sigma():
    with pytest.raises(MeasureError):
        eyemodel.with_noise({"model_eye_height_mv": 60.0, "model_eye_width_ui": 0.8,
                             "noise_mv_rms": None, "jitter_ps_rms": 0.5})


def test_printed_value():
    assert eyemodel.printed("x\nonoise_total = 6.4e-04\n", "onoise_total") == pytest.approx(6.4e-4)
    with pytest.raises(MeasureError):
        eyemodel.printed("onoise_total = nan\n", "onoise_total")
    with pytest.raises(MeasureError):
        eyemodel.printed("nothing here\n", "onoise_total")


# SYSTEMVERILOG MODEL

def model_files(tmp_path, cursor_first=True, advance=0):
    driver = tmp_path / "driver.txt"
    shapes = [f"shape.{stream}.{edge} 2 0 1" for stream in ("cursor", "post") for edge in ("rise", "fall")]
    levels = ["level.mean 0", "level.cursor 3", "level.post -1", "level.cross 0"]
    head = ["# test driver", "step_ps 1", "ffe.cursor 16", "ffe.post 8", f"advance_ps {advance}"]
    driver.write_text("\n".join(head + (levels if cursor_first else levels[::-1]) + shapes) + "\n")
    channel = tmp_path / "channel.txt"
    channel.write_text("step_ps 1\nfirst 0\nspan 1 1\nfine 1 1.0\ncoarse 1 0.0\n")
    return driver, channel


def run_eye_top(tmp_path, driver, channel, widths):
    import subprocess
    binary = tmp_path / "eye.vvp"
    sources = [str(p) for p in eyemodel.model_sources()]
    subprocess.run(["iverilog", "-g2012", "-s", "eye_top", "-o", str(binary)] + sources,
                   check=True, timeout=120)
    args = [f"+driver_params={driver}", f"+channel_params={channel}", "+words=4", "+write_from_ps=0",
            f"+wave={tmp_path / 'wave.txt'}", f"+bits={tmp_path / 'bits.txt'}"]
    args += [f"+ui_w{k}_ps={w}" for k, w in enumerate(widths)]
    return subprocess.run(["vvp", "-n", str(binary)] + args, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("cursor_first", [True, False])
def test_model_levels_slots_and_post_cursor(tmp_path, cursor_first):
    widths = [35.0, 45.0, 38.0, 42.0]
    driver, channel = model_files(tmp_path, cursor_first)
    run = run_eye_top(tmp_path, driver, channel, widths)
    assert run.returncode == 0, run.stdout + run.stderr
    time, far = eyemodel.read_model_wave(tmp_path / "wave.txt")
    bits, edges = eyemodel.read_model_bits(tmp_path / "bits.txt")
    assert bits.size == 64

    # each nibble starts in slot 1, so the UI after bit 0 is w1
    assert np.diff(edges[:4]) / PS == pytest.approx([widths[1], widths[2], widths[3]], abs=1e-3)

    previous = np.concatenate([[0], bits[:-1]])
    expected = 3 * (2 * bits - 1) - (2 * previous - 1)
    middle = edges[:-1] + LOOKAHEAD + np.diff(edges) / 2
    assert np.interp(middle, time, far) == pytest.approx(expected[:-1], abs=1e-9)


def test_model_refuses_a_missing_key(tmp_path):
    driver, channel = model_files(tmp_path)
    driver.write_text(driver.read_text().replace("level.cross 0\n", ""))
    run = run_eye_top(tmp_path, driver, channel, [40, 40, 40, 40])
    assert run.returncode != 0 and "level.cross missing" in run.stdout + run.stderr


def test_model_refuses_a_short_array(tmp_path):
    driver, channel = model_files(tmp_path)
    channel.write_text("step_ps 1\nfirst 0\nspan 1 1\nfine 3 1.0\ncoarse 1 0.0\n")
    run = run_eye_top(tmp_path, driver, channel, [40, 40, 40, 40])
    assert run.returncode != 0 and "cut short" in run.stdout + run.stderr


def test_model_moves_only_edges_one_slot_after_the_last(tmp_path):
    advance = 5.0
    driver, channel = model_files(tmp_path, advance=advance)
    run = run_eye_top(tmp_path, driver, channel, [40, 40, 40, 40])
    assert run.returncode == 0, run.stdout + run.stderr
    time, far = eyemodel.read_model_wave(tmp_path / "wave.txt")
    bits, edges = eyemodel.read_model_bits(tmp_path / "bits.txt")

    def stream_at(stream, when):
        level, previous, last = 0, 0, -2
        for n, edge in enumerate(edges):
            if stream[n] != previous:
                start = edge - (advance * PS if n - last == 1 else 0.0)
                if start < when:
                    level = stream[n]
                last = n
            previous = stream[n]
        return level

    post = np.concatenate([[0], bits[:-1]])
    # Samples are 2 ps apart, so each is checked where it was written, 1 to 3 ps before the edge's
    # own slot opening and 2 to 4 ps after the opening moved by the advance.
    for n in range(8, 60):
        index = int(np.argmin(np.abs(time - (edges[n] + LOOKAHEAD - 2.5 * PS))))
        when = time[index] - LOOKAHEAD
        expected = 3 * (2 * stream_at(bits, when) - 1) - (2 * stream_at(post, when) - 1)
        assert far[index] == pytest.approx(expected, abs=1e-9), n


# EDGE ADVANCE

def burst_inputs():
    grid = np.arange(0, 600) * PS
    ramp = np.clip((np.arange(161) - 10) / 20.0, 0, 1)
    levels = {(0, 0): -3.0, (1, 0): 5.0}
    steps = {("cursor", 1): 8.0 * ramp, ("cursor", 0): -8.0 * ramp}
    return grid, levels, steps


@pytest.mark.parametrize("advance", [2.0, 6.5])
def test_fit_advance_recovers_the_burst(advance):
    grid, levels, steps = burst_inputs()
    current = eyemodel.burst_current(grid, 100 * PS, levels, steps, advance)
    assert eyemodel.fit_advance(grid, current, 100 * PS, levels, steps) == pytest.approx(advance)


def test_burst_current_moves_the_later_edges_only():
    grid, levels, steps = burst_inputs()
    plain = eyemodel.burst_current(grid, 100 * PS, levels, steps, 0.0)
    early = eyemodel.burst_current(grid, 100 * PS, levels, steps, 5.0)
    assert early[:145] == pytest.approx(plain[:145])           # first edge and its ramp unchanged
    assert early[152] < plain[152]                             # the falling edge at 140 ps comes early


def test_fit_advance_refuses_a_short_run():
    grid, levels, steps = burst_inputs()
    current = eyemodel.burst_current(grid, 100 * PS, levels, steps, 3.0)
    with pytest.raises(MeasureError):
        eyemodel.fit_advance(grid[:90], current[:90], 100 * PS, levels, steps)
