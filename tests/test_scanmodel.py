import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import eyemodel  # noqa: E402
import lanemeas  # noqa: E402
import scanmodel  # noqa: E402
from lanemeas import MeasureError  # noqa: E402

PS = 1e-12

# Stand-in for the monitor's characterisation at every code, used by these tests alone. The levels bend a little, so a
# conversion through nominal 5 mV steps gives other edges, and they hold a 1.5 mV offset.
STAND_IN_MONITOR = {
    "levels_mv": [4.0 * (c - 64) + 0.01 * (c - 64) ** 2 + 1.5 for c in range(128)],
    "offset_mv": 1.5,
    "step_mv": 4.0,
    "sample_after_phase_ps": 50.0,
    "mux_to_pad_ps": 30.0,
}


# PAD EYE

def trace_rows(levels, bits, phase=0):
    n = len(levels)
    opening = 4 * np.arange(n) + phase
    return np.column_stack([opening, np.full(n, phase), bits, levels, 100.0 * np.arange(n)])


def periodic_trace(one_levels, zero_levels, periods=5):
    """PRBS7-long periods of alternating bits, the given levels cycled over each bit's positions."""
    bits = np.tile(np.arange(127) % 2 == 0, periods).astype(float)
    levels = np.empty(bits.size)
    ones, zeros = np.flatnonzero(bits == 1), np.flatnonzero(bits == 0)
    levels[ones] = np.resize(one_levels, ones.size)
    levels[zeros] = np.resize(zero_levels, zeros.size)
    return trace_rows(levels, bits)


def test_pad_eye_known_edges():
    eye = scanmodel.pad_eye(periodic_trace([120.0, 80.0, 95.0], [-60.0, -110.0]), 0)
    assert eye["upper_mv"] == pytest.approx(80.0)
    assert eye["lower_mv"] == pytest.approx(-60.0)
    assert eye["height_mv"] == pytest.approx(140.0)
    assert eye["decisions"] == 5 * 127


def test_pad_eye_worst_in_either_order():
    first = scanmodel.pad_eye(periodic_trace([80.0, 120.0], [-60.0, -110.0]), 0)
    second = scanmodel.pad_eye(periodic_trace([120.0, 80.0], [-110.0, -60.0]), 0)
    assert first["height_mv"] == pytest.approx(140.0)
    assert second["height_mv"] == pytest.approx(140.0)


def test_pad_eye_of_another_slot():
    rows = periodic_trace([100.0], [-90.0])
    rows[:, 0] += 2
    rows[:, 1] = 2
    assert scanmodel.pad_eye(rows, 2)["height_mv"] == pytest.approx(190.0)
    with pytest.raises(MeasureError):
        scanmodel.pad_eye(rows, 0)


def test_pad_eye_that_moves_fails():
    rows = periodic_trace([100.0], [-90.0])
    rows[-100:, 3] = np.where(rows[-100:, 2] == 1, 97.0, -90.0)
    with pytest.raises(MeasureError):
        scanmodel.pad_eye(rows, 0)


@pytest.mark.parametrize("damage", ["short", "skip", "nan", "bit", "columns"])
def test_pad_eye_garbled_trace_fails(damage):
    rows = periodic_trace([100.0], [-90.0])
    if damage == "short":
        rows = rows[:4 * 127 - 1]
    elif damage == "skip":
        rows = np.delete(rows, 300, axis=0)
    elif damage == "nan":
        rows[10, 3] = np.nan
    elif damage == "bit":
        rows[10, 2] = 2
    else:
        rows = rows[:, :4]
    with pytest.raises(MeasureError):
        scanmodel.pad_eye(rows, 0)


def test_pad_eye_needs_both_bits():
    rows = periodic_trace([100.0], [-90.0])
    rows[:, 2] = 1
    with pytest.raises(MeasureError):
        scanmodel.pad_eye(rows, 0)


def test_trace_file_round_trip(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("# opening ph bit pad_mv sample_ps\n4 0 1 101.5 250.0\n8 0 0 -99.0 410.0\n")
    rows = scanmodel.read_trace(path)
    assert rows.shape == (2, 5) and rows[0, 3] == 101.5
    path.write_text("4 0 1 101.5\n")
    with pytest.raises(MeasureError):
        scanmodel.read_trace(path)
    with pytest.raises(MeasureError):
        scanmodel.read_trace(tmp_path / "missing.txt")


# SCAN EDGES

def scan_result(**changes):
    scan = {"scan_upper_valid": 1, "scan_lower_valid": 1, "scan_upper_straight": 90, "scan_upper_swapped": 40,
            "scan_lower_straight": 38, "scan_lower_swapped": 92}
    scan.update(changes)
    return scan


def test_scan_edges_through_the_levels():
    edges = scanmodel.scan_edges(scan_result(), STAND_IN_MONITOR["levels_mv"])
    # each state's edge half a step inside its first-hit code (4.02 mV a step here)
    assert edges["upper_mv"] == pytest.approx(98.49)
    assert edges["lower_mv"] == pytest.approx(-106.53)
    assert edges["height_mv"] == pytest.approx(205.02)


def test_scan_edges_keep_the_offset_out():
    # An offset moves both swap states' codes the same way, so the edges stay.
    shifted = scan_result(scan_upper_straight=92, scan_upper_swapped=42, scan_lower_straight=40,
                          scan_lower_swapped=94)
    linear = [5.0 * (c - 64) for c in range(128)]
    assert scanmodel.scan_edges(shifted, linear)["upper_mv"] == pytest.approx(122.5)
    assert scanmodel.scan_edges(scan_result(), linear)["upper_mv"] == pytest.approx(122.5)
    assert scanmodel.scan_edges(shifted, linear)["lower_mv"] == pytest.approx(-132.5)


@pytest.mark.parametrize("changes", [{"scan_upper_valid": 0}, {"scan_lower_valid": 0}, {"scan_upper_straight": 0},
                                     {"scan_lower_swapped": 128}, {"scan_upper_swapped": None},
                                     {"scan_lower_straight": 40.5}])
def test_scan_edges_refuse_missing_edges(changes):
    with pytest.raises(MeasureError):
        scanmodel.scan_edges(scan_result(**changes), STAND_IN_MONITOR["levels_mv"])


@pytest.mark.parametrize("levels", [list(range(127)), [0.0] * 127 + [float("nan")], None])
def test_scan_edges_refuse_bad_levels(levels):
    with pytest.raises(MeasureError):
        scanmodel.scan_edges(scan_result(), levels)


def sparse(codes):
    return {code: STAND_IN_MONITOR["levels_mv"][code] for code in codes}


def test_edge_codes_with_the_code_before_each():
    assert scanmodel.edge_codes(scan_result()) == {("upper", "straight"): (90, 89), ("upper", "swapped"): (40, 41),
                                                   ("lower", "straight"): (38, 39), ("lower", "swapped"): (92, 91)}
    assert ("lower", "straight") not in scanmodel.edge_codes(scan_result(scan_lower_valid=0))


def test_scan_edges_on_the_codes_characterised():
    every = scanmodel.scan_edges(scan_result(), STAND_IN_MONITOR["levels_mv"])
    few = scanmodel.scan_edges(scan_result(), sparse((38, 39, 40, 41, 64, 89, 90, 91, 92)))
    assert few == pytest.approx(every)


@pytest.mark.parametrize("missing", [38, 39, 41, 89, 90, 91])
def test_scan_edges_need_the_edge_and_the_code_before_it(missing):
    codes = {38, 39, 40, 41, 64, 89, 90, 91, 92} - {missing}
    with pytest.raises(MeasureError):
        scanmodel.scan_edges(scan_result(), sparse(codes))


def test_model_levels_stand_in_off_the_characterised_codes():
    levels = sparse((40, 41, 64, 90, 91))
    out = scanmodel.model_levels(levels)
    assert out.shape == (128,) and np.all(np.diff(out) > 0)
    for code, value in levels.items():
        assert out[code] == pytest.approx(value)
    assert out[50] == pytest.approx(levels[41] + (levels[64] - levels[41]) * 9 / 23)
    # past the outermost codes every stand-in lies far outside any pad eye
    assert out[92] > levels[91] + 900 and out[39] < levels[40] - 900
    with pytest.raises(MeasureError):
        scanmodel.model_levels({64: 1.0, 70: float("nan")})


def test_eye_error_either_side():
    assert scanmodel.eye_error_pct(210.0, 200.0) == pytest.approx(5.0)
    assert scanmodel.eye_error_pct(190.0, 200.0) == pytest.approx(5.0)
    assert scanmodel.eye_error_pct(100.0, 50.0) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        scanmodel.eye_error_pct(100.0, -5.0)
    with pytest.raises(MeasureError):
        scanmodel.eye_error_pct(float("nan"), 100.0)


# MONITOR CHARACTERISATION

def test_monitor_figures_pass():
    checked = scanmodel.checked_monitor(STAND_IN_MONITOR)
    assert len(checked["levels_mv"]) == 128
    assert checked["sample_after_phase_ps"] == 50.0


@pytest.mark.parametrize("damage", ["short", "falling", "offset", "sign", "sample", "missing", "type", "no_mid"])
def test_monitor_figures_garbled_fail(damage):
    figures = dict(STAND_IN_MONITOR)
    if damage == "short":
        figures["levels_mv"] = figures["levels_mv"][:127]
    elif damage == "falling":
        figures["levels_mv"] = list(figures["levels_mv"])
        figures["levels_mv"][70] = figures["levels_mv"][68]
    elif damage == "offset":
        figures["offset_mv"] = float("nan")
    elif damage == "sign":
        figures["offset_mv"] = -1.5
    elif damage == "sample":
        figures["sample_after_phase_ps"] = -3.0
    elif damage == "missing":
        del figures["sample_after_phase_ps"]
    elif damage == "no_mid":
        figures["levels_mv"] = {code: figures["levels_mv"][code] for code in (40, 41, 90, 91)}
    else:
        figures = [figures]
    with pytest.raises(MeasureError):
        scanmodel.checked_monitor(figures)


def test_model_file_splits_the_offset():
    pad = {"levels": STATE_MV, "steps": {("cursor", 1): ramp(np.arange(161) * PS)}, "advance_ps": 2.0}
    text = scanmodel.monitor_params_text(pad, scanmodel.checked_monitor(STAND_IN_MONITOR), (16, 8), 25)
    lines = {line.split()[0]: line.split()[1:] for line in text.splitlines() if not line.startswith("#")}
    thresholds = [float(x) for x in lines["levels_mv"][1:]]
    offset = float(lines["offset_mv"][0])
    assert int(lines["levels_mv"][0]) == 128 and thresholds[64] == 0.0
    assert offset == pytest.approx(-1.5)
    # swap 0 flips where pad + offset = threshold, which is the characterised level
    assert thresholds[90] - offset == pytest.approx(STAND_IN_MONITOR["levels_mv"][90])


# MODEL OUTPUT

SCAN_TEXT = """ready = 1
scan_phase = 0
scan_cycles = 3493
scan_done = 1
scan_aligned = 1
scan_upper_valid = 1
scan_lower_valid = 1
scan_upper_mv = 107.50
scan_upper_straight = 86
scan_upper_swapped = 44
scan_lower_straight = 46
scan_lower_swapped = 85
"""


def test_parse_scan():
    scan = scanmodel.parse_scan(SCAN_TEXT)
    assert scan["scan_cycles"] == 3493
    assert (scan["scan_upper_straight"], scan["scan_upper_swapped"]) == (86, 44)
    assert (scan["scan_lower_straight"], scan["scan_lower_swapped"]) == (46, 85)


@pytest.mark.parametrize("text", [SCAN_TEXT.replace("scan_lower_swapped = 85\n", ""),
                                  SCAN_TEXT + "scan_cycles = 3\n",
                                  SCAN_TEXT.replace("= 86", "= x"),
                                  SCAN_TEXT.replace("scan_done = 1", "scan_done = 2"),
                                  "ERROR: model/monitor_m.sv:1: bad\n" + SCAN_TEXT,
                                  None])
def test_parse_scan_garbled_fails(text):
    with pytest.raises(MeasureError):
        scanmodel.parse_scan(text)


# PAD STEP RESPONSES

RAMP_START_PS, RAMP_END_PS = 25.0, 45.0
STATE_MV = {(c, p): 150.0 * (2 * c - 1) - 50.0 * (2 * p - 1) + 4.0 for c in (0, 1) for p in (0, 1)}


def ramp(t):
    return np.clip((t - RAMP_START_PS * PS) / ((RAMP_END_PS - RAMP_START_PS) * PS), 0.0, 1.0)


def synthetic_path():
    """A path run whose pad differential moves with a 25 to 45 ps ramp after each opening."""
    schedule, burst, stop = eyemodel.step_schedule()
    opens = (eyemodel.CLOCK_RISE_PS + eyemodel.PERIOD_PS * np.arange(burst + 3)) * PS
    time = np.arange(0, 2 * stop + 1) * 0.5 * PS
    diff = np.full(time.size, STATE_MV[(0, 0)])
    state = (0, 0)
    for period, stream, level in schedule:
        new = (level, state[1]) if stream == "cursor" else (state[0], level)
        diff += (STATE_MV[new] - STATE_MV[state]) * ramp(time - opens[period])
        state = new
    previous = 0
    for slot, bit in enumerate(eyemodel.BURST):
        if bit != previous:
            diff += (STATE_MV[(bit, 0)] - STATE_MV[(previous, 0)]) * ramp(time - opens[burst] - slot * 40 * PS)
        previous = bit
    diff /= 1e3
    data = {"time": time, "padp": 0.45 + diff / 2, "padn": 0.45 - diff / 2}
    return {"data": data, "grid": np.arange(0, stop) * PS, "opens": opens}


def test_pad_steps_known_levels():
    pad = scanmodel.pad_characterisation(synthetic_path())
    for state, value in STATE_MV.items():
        assert pad["levels"][state] == pytest.approx(value, abs=0.01)
    assert pad["delay_ps"] == pytest.approx(35.0, abs=0.01)
    assert pad["advance_ps"] == 0.0
    rise = eyemodel.normalised(pad["steps"][("cursor", 1)])
    assert rise[35] == pytest.approx(0.5, abs=0.01)


def test_pad_steps_need_both_pads():
    path = synthetic_path()
    del path["data"]["padn"]
    with pytest.raises(MeasureError):
        scanmodel.pad_characterisation(path)


def test_pad_steps_refuse_a_drifting_run():
    path = synthetic_path()
    path["data"]["padp"] = path["data"]["padp"] + np.linspace(0, 0.02, path["data"]["padp"].size)
    with pytest.raises(MeasureError):
        scanmodel.pad_characterisation(path)


def test_half_rise_of_a_falling_step():
    step = -300.0 * ramp(np.arange(161) * PS)
    assert scanmodel.half_rise_ps(step) == pytest.approx(35.0)
    with pytest.raises(MeasureError):
        scanmodel.half_rise_ps(np.zeros(161))


# MODEL

def reference_pad(sample_ps, opening_ps, bits, index, levels, advance_ps):
    """The pad at one instant by direct superposition, slots 40 ps apart."""
    shape = lambda x: float(ramp(np.array([x]) * PS)[0])  # noqa: E731
    bit = lambda n: int(bits[n % len(bits)])  # noqa: E731
    value = levels[(bit(index - 9), bit(index - 10))]
    for n in range(index - 8, index + 5):
        start = opening_ps + 40.0 * (n - index)
        c0, c1, c2, c3 = bit(n), bit(n - 1), bit(n - 2), bit(n - 3)
        if c0 != c1:
            value += (levels[(c0, c2)] - levels[(c1, c2)]) * shape(sample_ps - start + (advance_ps if c1 != c2 else 0))
        if c1 != c2:
            value += (levels[(c0, c1)] - levels[(c0, c2)]) * shape(sample_ps - start + (advance_ps if c2 != c3 else 0))
    return value


def test_model_pad_matches_superposition(tmp_path):
    """The real tscan on monitor_m with the stand-in monitor and ramp steps. The model's pad must
    follow direct superposition, and the scan must land within a step of its eye."""
    vvp = tmp_path / "model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "llavo_model", "-o", str(vvp), "-f", "model/sources.f"],
                           cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    steps = {("cursor", 1): 300.0 * ramp(np.arange(161) * PS), ("cursor", 0): -300.0 * ramp(np.arange(161) * PS),
             ("post", 1): -100.0 * ramp(np.arange(161) * PS), ("post", 0): 100.0 * ramp(np.arange(161) * PS)}
    pad = {"levels": STATE_MV, "steps": steps, "advance_ps": 2.0}
    monitor = scanmodel.checked_monitor(STAND_IN_MONITOR)
    params = tmp_path / "monitor.params"
    params.write_text(scanmodel.monitor_params_text(pad, monitor, (16, 8), 25))
    trace = tmp_path / "trace.txt"
    scan = scanmodel.run_scan_model(vvp, ROOT / "tests" / "cases" / "logic" / "typical.params", (8, -8, 0.5),
                                    {"i": -22.5, "q": 22.5, "quad": -22.5}, params, trace)
    rows = scanmodel.read_trace(trace)
    eye = scanmodel.pad_eye(rows, 0)
    edges = scanmodel.scan_edges(scan, monitor["levels_mv"])

    bits = lanemeas.prbs7(127)
    sampled = rows[:, 2].astype(int)
    shift = next(k for k in range(127) if all(bits[(4 * i + k) % 127] == sampled[i] for i in range(254)))
    for i in range(200, 260):
        expected = reference_pad(rows[i, 4], rows[i, 4] - 50.0, bits, 4 * i + shift, STATE_MV, 2.0)
        assert rows[i, 3] == pytest.approx(expected, abs=0.05)
    assert eye["upper_mv"] == pytest.approx(STATE_MV[(1, 1)], abs=0.05)
    for side in ("upper", "lower"):
        outward = edges[f"{side}_mv"] - eye[f"{side}_mv"]
        assert 0 <= (outward if side == "upper" else -outward) <= 5.0
