#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clockchar  # noqa: E402
import spice  # noqa: E402
from lanemeas import MeasureError, scalar  # noqa: E402

ROOT = spice.ROOT
PERIOD_PS = 160.0
FINE_PASSES = 2
MID = 32
BENCH_ERRORS = (8.0, -8.0, 0.5)       # duty I, duty Q, quadrature skew (ps)
QUAD_PS = 0.5
BAD_DUTY_PS = 30.0                    # I duty error for the flag row, far outside the trim range
OFFSET_SIGMAS = 3.0
SIGMA_VT_MV = 30.0                    # per device, divided by sqrt(fins)
UI_PERIODS = 8                        # widths averaged over eight periods (a nine-period window)
DETECTOR_CLOCKS = 2                   # gain window, within 0.43 % of four clocks at every corner
MODEL_SOURCES = ROOT / "model" / "sources.f"
MODEL_TIMEOUT = 900
SIM_TIMEOUT = 3600


class ModelError(RuntimeError):
    pass


# PARAMETER FILE

DELAY_KEY = re.compile(r"delay\.(p0|p90|p180|p270)\.(rise|fall)\.(dcc|qtrim)\.(\d+)")
DETECTOR_KEYS = ("dutydet.i.gain_mv_per_ps", "dutydet.i.offset_mv", "dutydet.q.gain_mv_per_ps",
                 "dutydet.q.offset_mv", "quaddet.gain_mv_per_ps", "quaddet.offset_mv", "rc.tau1_ns", "rc.tau2_ns")
POSITIVE_KEYS = ("dutydet.i.gain_mv_per_ps", "dutydet.q.gain_mv_per_ps", "quaddet.gain_mv_per_ps",
                 "rc.tau1_ns", "rc.tau2_ns")


def check_delays(delays):
    """Delay keys as the model reads them, with a dcc table on every phase and a qtrim table on Q."""
    if not isinstance(delays, dict) or not delays:
        raise MeasureError("no delay table")
    tables = set()
    for key, value in delays.items():
        found = DELAY_KEY.fullmatch(str(key))
        if not found:
            raise MeasureError(f"bad delay key {key!r}")
        phase, edge, kind, code = found.groups()
        if not 0 <= int(code) <= 63 or code != str(int(code)):
            raise MeasureError(f"{key}: code outside 0..63")
        if kind == "qtrim" and phase in ("p0", "p180"):
            raise MeasureError(f"{key}: the I pair has no qtrim table")
        scalar(value, key, positive=True)
        tables.add((phase, edge, kind))
    for phase in clockchar.PHASES:
        for edge in ("rise", "fall"):
            kinds = ("dcc", "qtrim") if phase in ("p90", "p270") else ("dcc",)
            for kind in kinds:
                if (phase, edge, kind) not in tables:
                    raise MeasureError(f"no delay.{phase}.{edge}.{kind} points")
    for phase in ("p90", "p270"):
        for edge in ("rise", "fall"):
            if f"delay.{phase}.{edge}.qtrim.{MID}" not in delays:
                raise MeasureError(f"delay.{phase}.{edge}.qtrim.{MID} is missing")


def params_text(corner, vdd, delays, detector):
    if not re.fullmatch(r"[A-Za-z0-9_]+", str(corner)):
        raise MeasureError(f"bad corner name {corner!r}")
    check_delays(delays)
    if not isinstance(detector, dict):
        raise MeasureError("no detector parameters")
    lines = [f"corner {corner}", f"vdd_v {scalar(vdd, 'vdd', positive=True):.4f}", f"period_ps {PERIOD_PS:.1f}"]
    for key in DETECTOR_KEYS:
        if key not in detector:
            raise MeasureError(f"{key} is missing")
        lines.append(f"{key} {scalar(detector[key], key, positive=key in POSITIVE_KEYS):.4f}")

    def order(key):
        phase, edge, kind, code = DELAY_KEY.fullmatch(key).groups()
        return (kind, clockchar.PHASES.index(phase), edge, int(code))

    for key in sorted(delays, key=order):
        lines.append(f"{key} {delays[key]:.4f}")
    return "\n".join(lines) + "\n"


def write_params(path, corner, vdd, delays, detector):
    Path(path).write_text(params_text(corner, vdd, delays, detector))
    return Path(path)


# MODEL RUNS

BIT_FIGURES = ("ready", "locked_i", "locked_q", "locked_quad", "flag_i", "flag_q", "flag_quad")
CODE_FIGURES = ("dcc_i", "dcc_q", "qtrim_q")
COUNT_FIGURES = ("tail", "ffe_cursor", "ffe_post", "ffe_lift")
WIDTH_FIGURES = ("ui_w0_ps", "ui_w1_ps", "ui_w2_ps", "ui_w3_ps")
MODEL_FIGURES = ("bringup_word_clocks",) + BIT_FIGURES + CODE_FIGURES + COUNT_FIGURES + WIDTH_FIGURES + ("seg",)


def parse_model(text):
    """Figures of one model run. A missing, repeated or unreadable figure fails the run."""
    if not isinstance(text, str):
        raise ModelError("no model output")
    bad = [line for line in text.splitlines() if re.match(r"\s*(ERROR|FATAL|Error|Fatal)\b", line)]
    if bad:
        raise ModelError("the model reported: " + "; ".join(bad[:3]))
    raw = {}
    for line in text.splitlines():
        head = re.match(r"\s*(\w+)", line)
        if not head or head.group(1) not in MODEL_FIGURES:
            continue
        found = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not found:
            raise ModelError(f"garbled model line {line!r}")
        if found.group(1) in raw:
            raise ModelError(f"{found.group(1)} printed twice")
        raw[found.group(1)] = found.group(2)
    missing = [name for name in MODEL_FIGURES if name not in raw]
    if missing:
        raise ModelError("the model printed no " + ", ".join(missing))

    out = {}
    for name in BIT_FIGURES + CODE_FIGURES + COUNT_FIGURES:
        if not re.fullmatch(r"\d+", raw[name]):
            raise ModelError(f"{name} = {raw[name]} is not a count")
        out[name] = int(raw[name])
    for name in BIT_FIGURES:
        if out[name] not in (0, 1):
            raise ModelError(f"{name} = {out[name]} is not a bit")
    for name in CODE_FIGURES:
        if out[name] > 63:
            raise ModelError(f"{name} = {out[name]} is outside 0..63")
    for name in WIDTH_FIGURES + ("bringup_word_clocks",):
        try:
            out[name] = float(raw[name])
        except ValueError:
            raise ModelError(f"{name} = {raw[name]} is not a number") from None
    for name in WIDTH_FIGURES:
        if not math.isfinite(out[name]) or out[name] <= 0:
            raise ModelError(f"{name} = {out[name]} is not a width")
    if out["ready"] and not math.isfinite(out["bringup_word_clocks"]):
        raise ModelError("ready without a bring-up count")
    if not re.fullmatch(r"[cpl]{24}", raw["seg"]):
        raise ModelError(f"seg = {raw['seg']} is not 24 segment selects")
    out["seg"] = raw["seg"]
    return out


def build_model(folder):
    if not MODEL_SOURCES.exists():
        raise ModelError(f"{MODEL_SOURCES} is missing, so the model cannot be built")
    vvp = Path(folder) / "llavo_model.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-s", "llavo_model", "-o", str(vvp), "-f", str(MODEL_SOURCES)],
                          cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=MODEL_TIMEOUT)
    if proc.returncode != 0 or not vvp.exists():
        raise ModelError(f"iverilog failed on the model: {proc.stdout.strip()[-2000:]}")
    return vvp


def run_model(vvp, params, errors, offsets=None, log=None):
    duty_i, duty_q, quad = errors
    args = ["vvp", "-n", str(vvp), f"+params={params}", f"+duty_i_ps={duty_i:g}",
            f"+duty_q_ps={duty_q:g}", f"+quad_ps={quad:g}"]
    if offsets:
        args += [f"+offset_i_mv={offsets['i']:.4f}", f"+offset_q_mv={offsets['q']:.4f}",
                 f"+offset_quad_mv={offsets['quad']:.4f}"]
    try:
        proc = subprocess.run(args, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=MODEL_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"the model gave no result within {MODEL_TIMEOUT} s") from error
    if log is not None:
        Path(log).write_text(proc.stdout)
    if proc.returncode != 0:
        raise ModelError(f"vvp exit {proc.returncode}: {proc.stdout.strip()[-2000:]}")
    return parse_model(proc.stdout)


# DETECTORS

def detector_parameters():
    """Gain, offset and poles of the transistor detectors at the corner, one run of each block."""
    import detectors
    duty = detectors.dutydet_figures(spice.run_dir("train_dutydet"), DETECTOR_CLOCKS)
    searched = ([duty["offset_mv"]], duty["decide_ps"])
    quad = detectors.quaddet_figures(spice.run_dir("train_quaddet"), DETECTOR_CLOCKS, sar=searched)
    return {
        "dutydet.i.gain_mv_per_ps": duty["gain_mv_per_ps"],
        "dutydet.i.offset_mv": duty["offset_mv"],
        "dutydet.q.gain_mv_per_ps": duty["gain_mv_per_ps"],
        "dutydet.q.offset_mv": duty["offset_mv"],
        "quaddet.gain_mv_per_ps": quad["gain_mv_per_ps"],
        "quaddet.offset_mv": quad["offset_mv"],
        "rc.tau1_ns": duty["tau1_ns"],
        "rc.tau2_ns": duty["tau2_ns"],
    }, {"dutydet": duty, "quaddet": quad}


def sa_input_fins():
    """Fins of each input device of the sa (nfin times m), which must match."""
    text = (ROOT / "circuits" / "sa.sp").read_text()
    fins = {}
    for name in ("Ninp", "Ninn"):
        line = re.search(rf"(?im)^{name}\s.*$", text)
        if not line:
            raise MeasureError(f"no {name} in circuits/sa.sp")
        nfin = re.search(r"(?i)\bnfin=(\d+)", line.group(0))
        mult = re.search(r"(?i)\bm=(\d+)", line.group(0))
        if not nfin:
            raise MeasureError(f"no nfin on {name}")
        fins[name] = int(nfin.group(1)) * (int(mult.group(1)) if mult else 1)
    if fins["Ninp"] != fins["Ninn"]:
        raise MeasureError(f"the sa's input devices differ: {fins}")
    return fins["Ninp"]


def offset_sigma_mv(fins):
    """Sigma of the pair's input offset: two devices, each 30 mV / sqrt(fins)."""
    return math.sqrt(2.0) * SIGMA_VT_MV / math.sqrt(scalar(fins, "fins", positive=True))


def edges_at(delays, codes, errors):
    """Rise and fall time of each phase in one period (ps), as the model builds them from the table."""
    ci, cq, qq = codes
    bench = clockchar.source_edges(*errors)
    out = {}
    for phase in clockchar.PHASES:
        rise, high = bench[clockchar.SOURCES[phase]]
        for edge, source in (("rise", rise * 1e12), ("fall", (rise + high) * 1e12)):
            if phase in ("p0", "p180"):
                path = table_value(delays, phase, edge, "dcc", ci)
            else:
                path = (table_value(delays, phase, edge, "dcc", cq) + table_value(delays, phase, edge, "qtrim", qq)
                        - table_value(delays, phase, edge, "qtrim", MID))
            out[(phase, edge)] = source + path
    return out


def table_value(delays, phase, edge, kind, code):
    """Linear between characterised codes, the end values held outside, as the model reads the table."""
    points = sorted((int(DELAY_KEY.fullmatch(k).group(4)), v) for k, v in delays.items()
                    if k.startswith(f"delay.{phase}.{edge}.{kind}."))
    if not points:
        raise MeasureError(f"no delay.{phase}.{edge}.{kind} points")
    codes = [c for c, _ in points]
    return float(np.interp(code, codes, [v for _, v in points]))


def detector_inputs(delays, codes, errors, detector):
    """SA inputs (mV, swap 0, offset excluded) of the three detectors, steady state, as in the model."""
    e = edges_at(delays, codes, errors)
    high = {p: e[(p, "fall")] - e[(p, "rise")] for p in clockchar.PHASES}
    early = (e[("p90", "rise")] - e[("p0", "rise")]) + (e[("p90", "fall")] - e[("p0", "fall")])
    late = (e[("p180", "rise")] - e[("p90", "rise")]) + (e[("p180", "fall")] - e[("p90", "fall")])
    return {
        "i": 0.5 * detector["dutydet.i.gain_mv_per_ps"] * (high["p0"] - high["p180"]),
        "q": 0.5 * detector["dutydet.q.gain_mv_per_ps"] * (high["p90"] - high["p270"]),
        "quad": 0.25 * detector["quaddet.gain_mv_per_ps"] * (early - late),
    }


def opposing_offsets(delays, errors, detector, sigma_mv):
    """The stated offset of each detector, 3 sigma added against the sign of its uncorrected input,
    so the straight decision stops short of the balance code."""
    start = detector_inputs(delays, (MID, MID, MID), errors, detector)
    keys = {"i": "dutydet.i.offset_mv", "q": "dutydet.q.offset_mv", "quad": "quaddet.offset_mv"}
    added = {k: (-1.0 if start[k] >= 0 else 1.0) * OFFSET_SIGMAS * sigma_mv for k in keys}
    return {k: detector[keys[k]] + added[k] for k in keys}, added


def model_decision(sense_mv, swap, offset_mv):
    return int(((-sense_mv if swap else sense_mv) + offset_mv) > 0.0)


# UI WIDTHS

def ui_widths(rises):
    """The four UI widths of every period from the rising edges of p0, p90, p180 and p270 (ps).

    rises holds one array per phase, entry n the edge that follows bench period n."""
    try:
        r = [np.asarray(rises[p], dtype=float) for p in clockchar.PHASES]
    except (KeyError, TypeError, ValueError):
        raise MeasureError("rising edges of p0, p90, p180 and p270 are needed") from None
    count = min(len(x) for x in r)
    if any(x.ndim != 1 for x in r) or count < 2 or any(len(x) != count for x in r):
        raise MeasureError("every phase needs the same number of rising edges, at least two")
    if not all(np.all(np.isfinite(x)) for x in r):
        raise MeasureError("rising edges that are not finite")
    widths = np.array([r[1][:-1] - r[0][:-1], r[2][:-1] - r[1][:-1], r[3][:-1] - r[2][:-1], r[0][1:] - r[3][:-1]])
    if np.any(widths <= 0):
        raise MeasureError("the rising edges are out of slot order")
    return widths


def settled_widths(widths, tol_ps=0.05):
    """Mean of each width over the window, after its first and last halves agree."""
    w = np.asarray(widths, dtype=float)
    if w.ndim != 2 or w.shape[0] != 4 or w.shape[1] < 2:
        raise MeasureError("four widths over at least two periods are needed")
    half = w.shape[1] // 2
    drift = np.abs(w[:, -half:].mean(axis=1) - w[:, :half].mean(axis=1))
    if np.any(drift > tol_ps):
        raise MeasureError(f"the UI widths have not settled: halves differ by up to {drift.max():.3f} ps")
    return w.mean(axis=1)


def table_widths(delays, codes, errors):
    """The four UI widths (ps) from the characterised rising-edge delays at the given codes.

    At code 32 every delay was measured in the stepped run at the run's own clock errors, so this
    gives the widths before correction without a deck of their own."""
    e = edges_at(delays, codes, errors)
    rises = {p: np.array([e[(p, "rise")], e[(p, "rise")] + PERIOD_PS]) for p in clockchar.PHASES}
    return ui_widths(rises)[:, 0]


def spread(widths):
    w = [scalar(x, "UI width", positive=True) for x in widths]
    if len(w) != 4:
        raise MeasureError(f"four UI widths are needed, got {len(w)}")
    return max(w) - min(w)


# TRANSISTOR CLOCK PATH AT FIXED CODES

def final_deck(folder, codes, errors, vdd, ramp=False, shunt=clockchar.SHUNTS[0]):
    """The clock path at static codes with the bench errors, held for the start-up and the window."""
    segments = [tuple(codes)]
    start = clockchar.START_PERIODS + (clockchar.RAMP_EXTRA if ramp else 0)
    changes, periods, stop = clockchar.schedule(segments, average=UI_PERIODS + 1, start=start)
    text = clockchar.deck(folder, segments, changes, stop, vdd, errors=errors, ramp=ramp, shunt=shunt)
    return text, periods[0], stop


def run_widths(name, codes, errors):
    folder = spice.run_dir(name)
    vdd = spice.vdd()

    def build(shunt, ramp):
        text, window, stop = final_deck(folder, codes, errors, vdd, ramp, shunt)
        return text, stop, window

    # the starts of the stepped characterisation, a stalled run excepted
    first, last = clockchar.run_started(folder, "widths.cir", build, SIM_TIMEOUT,
                                        ("operating point", "initial timepoint"))
    wave = spice.read_wrdata(folder / "wave.dat", list(clockchar.PHASES))
    return wave_widths(wave, first, last, vdd, errors)


def wave_widths(wave, first, last, vdd, errors):
    """Settled UI widths (ps) over the periods first to last - 1 of a clock-path run."""
    t = wave["time"]
    rises = {}
    for phase in clockchar.PHASES:
        delays = clockchar.period_delays(t, wave, phase, True, first, last, vdd, errors)
        sources = np.array([clockchar.source_time(phase, True, n, errors) for n in range(first, last)])
        rises[phase] = (sources + delays) * 1e12
    return settled_widths(ui_widths(rises))


def fine_widths(record, codes, errors):
    """UI widths from the fine pass's window at the first-pass codes, or None when the logic chose
    other codes or the pass held no such window of the widths' length."""
    if tuple(codes) != tuple(record.get("first_pass", ())):
        return None
    for part in record["parts"]:
        for segment, (first, last) in zip(part["segments"], part["periods"]):
            if tuple(segment) == tuple(codes) and last - first == UI_PERIODS + 1:
                wave = spice.read_wrdata(Path(part["folder"]) / "wave.dat", list(clockchar.PHASES))
                return wave_widths(wave, first, last, spice.vdd(), errors)
    return None


# TRAINING

def timed(log, part, function, *args, **kwargs):
    """Run one part and add its CPU seconds, the bench's own and its children's, to the log."""
    before = spice.cpu_seconds()
    result = function(*args, **kwargs)
    log[f"cpu_s_{part}"] = log.get(f"cpu_s_{part}", 0.0) + spice.cpu_seconds() - before
    return result


def outside_fine(final, centre):
    """Codes the fine pass about centre does not cover well enough for final. The detector check
    replays the chosen dcc codes and one code either side from the fine pass's windows."""
    reach = {"dcc_i": clockchar.FINE_REACH - 1, "dcc_q": clockchar.FINE_REACH - 1, "qtrim_q": clockchar.QTRIM_SPAN}
    return [name for name in CODE_FIGURES if abs(final[name] - centre[name]) > reach[name]]


def train(folder, errors, log, split=False, widths=0):
    """Detectors, coarse trims, model, fine trims, model again. Returns the merged table, the
    detector parameters, the offsets, the model and its figures on the merged table, and the fine run.
    With split, each trim pass runs in parts side by side (see clockchar.coarse). With widths, the
    fine pass holds its segment at the first-pass codes for that many periods (clockchar.fine)."""
    detector, raw = timed(log, "detectors", detector_parameters)
    sigma = offset_sigma_mv(sa_input_fins())
    log["offset_sigma_mv"] = sigma
    for block in ("dutydet", "quaddet"):
        for name in ("gain_mv_per_ps", "offset_mv", "zero_error_mv", "tau1_ns", "tau2_ns"):
            if name in raw[block]:
                log[f"{block}_{name}"] = raw[block][name]

    coarse = timed(log, "coarse", clockchar.coarse, spice.run_dir("train_coarse"), errors=errors, split=split)
    offsets, added = opposing_offsets(coarse, errors, detector, sigma)
    for key, value in added.items():
        log[f"added_offset_{key}_mv"] = value

    vvp = timed(log, "model", build_model, folder)
    params = write_params(folder / "llavo_coarse.params", spice.corner(), spice.vdd(), coarse, detector)
    first = timed(log, "model", run_model, vvp, params, errors, offsets, folder / "model_coarse.log")
    for name in CODE_FIGURES:
        log[f"first_{name}"] = first[name]
    if not (first["locked_i"] and first["locked_q"] and first["locked_quad"]):
        raise MeasureError("the model did not lock its three loops on the coarse table")

    # The coarse table carries the I pair's dcc for both pairs, so the Q codes can move past the
    # fine pass's reach once their own delays are known. One more fine pass then centres on them.
    merged = dict(coarse)
    centre = first
    for attempt in range(FINE_PASSES):
        fine, record = timed(log, "fine", clockchar.fine, spice.run_dir(f"train_fine{attempt}"),
                             centre["dcc_i"], centre["dcc_q"], centre["qtrim_q"], errors=errors, split=split,
                             reference=merged, widths=widths)
        merged.update(fine)
        params = write_params(folder / "llavo.params", spice.corner(), spice.vdd(), merged, detector)
        final = timed(log, "model", run_model, vvp, params, errors, offsets, folder / f"model{attempt}.log")
        moved = outside_fine(final, centre)
        log["fine_passes"] = attempt + 1
        if not moved:
            return merged, detector, offsets, added, vvp, params, final, record
        centre = final
    raise MeasureError(f"{', '.join(moved)} moved outside the fine pass {FINE_PASSES} times")


# DETECTOR CHECK ON TRANSISTORS

# The quadrature detector's averages start from the XOR means that the edge times give, which lie
# up to about 9 mV from where the transistor XORs settle at fast, so the first decision waits 3.5 ns
# (about 3.5 poles) for the creep to fall well inside the check's drift limit.
CHECK_SETTLE = 3.5e-9          # from the preset averages to the first decision
CHECK_CLOCKS = 3               # decisions a case, the first discarded
CLK_PERIOD = 640e-12
CLK_HIGH = 320e-12
READ_AFTER_RISE = 280e-12
CHECK_PHASES = {"i": ("p0", "p180"), "q": ("p90", "p270"), "quad": ("p0", "p90", "p180", "p270")}
EDGE_HOLD_PS = 20.0            # each side of a 50 % crossing that moves as one piece
HARMONICS = 60                 # up to 375 GHz, for 10 ps edges


def crossing_ps(values, level, rising):
    """The one crossing of a periodic 1 ps waveform in the given direction, in ps from its start."""
    v = np.asarray(values, dtype=float)
    nxt = np.roll(v, -1)
    index = np.flatnonzero((v < level) & (nxt >= level)) if rising else np.flatnonzero((v >= level) & (nxt < level))
    if index.size != 1:
        raise MeasureError(f"a replayed period has {index.size} {'rising' if rising else 'falling'} crossings, not one")
    k = int(index[0])
    return k + (level - v[k]) / (nxt[k] - v[k])


def moved_period(values, vdd, rise_shift_ps, fall_shift_ps):
    """One period on a 1 ps grid with its rising edge moved by one shift and its falling edge by
    another. Each edge moves whole, and the flat parts between them stretch or shrink."""
    v = np.asarray(values, dtype=float)
    n = v.size
    rise = crossing_ps(v, vdd / 2, True)
    fall = crossing_ps(v, vdd / 2, False)
    if fall < rise:
        fall += n
    hold = EDGE_HOLD_PS
    room = 2 * hold + abs(fall_shift_ps - rise_shift_ps)
    if fall - rise < room or n - (fall - rise) < room:
        raise MeasureError("the edges are too close to move apart")
    knots_t = np.array([rise - hold, rise + hold, fall - hold, fall + hold])
    knots_u = knots_t + np.array([rise_shift_ps, rise_shift_ps, fall_shift_ps, fall_shift_ps])
    knots_t = np.concatenate([knots_t - n, knots_t, knots_t + n])
    knots_u = np.concatenate([knots_u - n, knots_u, knots_u + n])
    source = np.interp(np.arange(n, dtype=float), knots_u, knots_t)
    grid = np.arange(2 * n + 1, dtype=float) - n
    return np.interp(source, grid, np.concatenate([v, v, v[:1]]))


def recorded_period(wave, phase, period_index):
    """The last settled period of a phase on a 1 ps grid from its bench period start."""
    start = clockchar.T_FIRST + period_index * clockchar.PERIOD
    grid = start + np.arange(int(round(PERIOD_PS))) * 1e-12
    t = wave["time"]
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise MeasureError(f"period {period_index} lies outside the run")
    return np.interp(grid, t, wave[phase])


def bench_shifts(errors, recorded=(0.0, 0.0, 0.0)):
    """How far the bench errors move the rising and falling edge of each phase (ps) against the
    errors that a recorded run already carries."""
    ideal = clockchar.source_edges(*recorded)
    given = clockchar.source_edges(*errors)
    out = {}
    for phase in clockchar.PHASES:
        (r0, h0), (r1, h1) = ideal[clockchar.SOURCES[phase]], given[clockchar.SOURCES[phase]]
        out[phase] = ((r1 - r0) * 1e12, (r1 + h1 - r0 - h0) * 1e12)
    return out


def replay_phases(waves, record, table, codes, errors, vdd):
    """p0..p270 over one period at the given codes with the bench errors, from the fine pass's runs
    (waves holds one recorded run a part of the record).

    The I phases come from the window at dcc_i. The Q phases come from the window at both Q codes,
    else from the window at dcc_q with qtrim at 32, their edges moved by the qtrim's change to
    qtrim_q, or from the window at qtrim_q with dcc at 32, moved by the dcc's change to dcc_q,
    whichever the run holds. The bench errors then move
    the edges as they move the bench phases."""
    ci, cq, qq = codes

    def window_of(test):
        for wave_of_part, part in zip(waves, record["parts"]):
            for index, segment in enumerate(part["segments"]):
                if test(segment):
                    return wave_of_part, part["periods"][index][1] - 1
        return None, None

    shifts = bench_shifts(errors, record.get("errors", (0.0, 0.0, 0.0)))
    out = {}
    i_wave, i_window = window_of(lambda s: s[0] == ci)
    if i_window is None:
        raise MeasureError(f"the fine pass holds no window at dcc_i {ci}")
    for phase in ("p0", "p180"):
        out[phase] = moved_period(recorded_period(i_wave, phase, i_window), vdd, *shifts[phase])

    q_wave, q_window = window_of(lambda s: s[1] == cq and s[2] == qq)
    kind, code = "qtrim", MID
    if q_window is None:
        q_wave, q_window = window_of(lambda s: s[1] == cq and s[2] == MID)
        kind, code = "qtrim", qq
    if q_window is None:
        q_wave, q_window = window_of(lambda s: s[1] == MID and s[2] == qq)
        kind, code = "dcc", cq
    if q_window is None:
        raise MeasureError(f"the fine pass holds no window at dcc_q {cq} or qtrim_q {qq}")
    for phase in ("p90", "p270"):
        moved = [table_value(table, phase, edge, kind, code) - table_value(table, phase, edge, kind, MID)
                 for edge in ("rise", "fall")]
        out[phase] = moved_period(recorded_period(q_wave, phase, q_window), vdd,
                                  moved[0] + shifts[phase][0], moved[1] + shifts[phase][1])
    return out


def fourier(values, harmonics=HARMONICS):
    """A replayed phase, sampled at 1 ps, as a B-source expression of its first harmonics.

    PWL replay put a breakpoint every 2 ps on every source, and the solver restarted with small steps
    at each, which made the check cost 57 CPU s a ns. A sum of cosines has no breakpoints."""
    values = np.asarray(values, dtype=float)
    return spice.cosine_series(values, values.size * 1e-12, min(harmonics, values.size // 2 - 1))


def clk_pwl(vdd, tstop):
    """The detectors' clk, its edges in whole ps."""
    points = ["0p 0"]
    start = int(round(CHECK_SETTLE * 1e12))
    for n in range(CHECK_CLOCKS + 1):
        up = start + n * int(round(CLK_PERIOD * 1e12)) - 10
        down = up + int(round(CLK_HIGH * 1e12))
        points += [f"{up}p 0", f"{up + 20}p {vdd}", f"{down}p {vdd}", f"{down + 20}p 0"]
    return "pwl(" + " ".join(points) + ")"


def header_factor(folder, name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)", (Path(folder) / "corner.spice").read_text())
    if not found:
        raise MeasureError(f"the corner header has no {name}")
    return float(found[-1])


def rc_start(values, folder):
    """Both RC nodes of a duty detector at the start of a period, in the periodic steady state.

    The values are the dutydet's own (10k and 100 fF, then 100k and 8 fF with about 3 fF of SA gate),
    so the averages start within a fraction of a mV of where they end."""
    from scipy.linalg import expm
    r, c, wire = (header_factor(folder, n) for n in ("rfactor", "cfactor", "wirescale"))
    r1, r2 = 10e3 * r, 100e3 * r
    c1 = (100e-15 + 0.15e-15 * wire) * c
    c2 = (8e-15 + 0.15e-15 * wire) * c + 3e-15
    a = np.array([[-1 / (r1 * c1) - 1 / (r2 * c1), 1 / (r2 * c1)], [1 / (r2 * c2), -1 / (r2 * c2)]])
    b = np.array([1 / (r1 * c1), 0.0])
    dt = 1e-12
    phi = expm(a * dt)
    gamma = np.linalg.solve(a, (phi - np.eye(2)) @ b)
    x = np.zeros(2)
    for u in values:
        x = phi @ x + gamma * u
    whole = np.linalg.matrix_power(phi, len(values))
    return np.linalg.solve(np.eye(2) - whole, x)


def xor_means(phases, vdd):
    """Mean levels of ck0 xor ck90 and ck90 xor ck180 from the 50 % crossings of a replayed period."""
    n = len(phases["p0"])
    r = {p: crossing_ps(phases[p], vdd / 2, True) for p in ("p0", "p90", "p180")}
    f = {p: crossing_ps(phases[p], vdd / 2, False) for p in ("p0", "p90", "p180")}
    early = (r["p90"] - r["p0"]) % n + (f["p90"] - f["p0"]) % n
    late = (r["p180"] - r["p90"]) % n + (f["p180"] - f["p90"]) % n
    return vdd * early / n, vdd * late / n


def check_cases(codes):
    """(detector, code state) of each transistor check: the chosen code of the loop and one either side."""
    ci, cq, qq = codes
    cases = []
    for step in (-1, 0, 1):
        cases.append(("i", (ci + step, cq, qq)))
        cases.append(("q", (ci, cq + step, qq)))
        cases.append(("quad", (ci, cq, qq + step)))
    return [(d, c) for d, c in cases if all(0 <= x <= 63 for x in c)]


def load_free(text, name, new_name):
    """Subckt name as new_name without the instances that only load its ports: those whose own
    internal nets reach nothing but capacitors. The check drives every phase from an ideal
    source, so such a load changes no node that a decision reads."""
    lines = [line.split(";")[0].rstrip() for line in text.splitlines()]
    heads = [k for k, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{name}\s", line)]
    if len(heads) != 1:
        raise MeasureError(f"no single {name} subckt")
    end = next((k for k in range(heads[0], len(lines)) if re.match(r"(?i)^\.ends\b", lines[k])), None)
    if end is None:
        raise MeasureError(f"the {name} subckt has no .ends")
    body = [line for line in lines[heads[0] + 1:end] if line.strip() and not line.startswith("*")]
    if any(line.startswith("+") for line in body):
        raise MeasureError(f"the {name} subckt has continuation lines")
    ports = set(lines[heads[0]].split()[2:])

    def nets(line):
        words = [w for w in line.split()[1:] if "=" not in w]
        return set(words[:-1] if line[0] in "xX" else words[:2])

    dropped = set()
    for k, line in enumerate(body):
        if line[0] not in "xX":
            continue
        own = nets(line) - ports
        elsewhere = [other for j, other in enumerate(body) if j != k and own & nets(other)]
        if own and all(other[0] in "cC" for other in elsewhere):
            dropped |= {k} | {j for j, other in enumerate(body) if j != k and own & nets(other)}
    if not dropped:
        raise MeasureError(f"the {name} subckt has no load-only instance")
    kept = [line for k, line in enumerate(body) if k not in dropped]
    head = re.sub(rf"(?i)^\.subckt\s+{name}\b", f".subckt {new_name}", lines[heads[0]])
    return "\n".join([head] + kept + [f".ends {new_name}"]) + "\n"


def check_deck(folder, phases_by_case, cases, added, vdd):
    import detectors
    tstop = CHECK_SETTLE + CHECK_CLOCKS * CLK_PERIOD
    text = "transistor detectors on replayed clock-path phases\n"
    taken = clockchar.SNAPSHOT or clockchar.snapshot(folder)
    text += f".include {spice.header(folder)}\n.include {taken['cells']}\n.include {taken['levels']}\n"

    # The quadrature detector's dummy gates only load the phases, which ideal sources drive here.
    # Left out, they cut the check's devices by a fifth.
    text += load_free(Path(taken["levels"]).read_text(), "quaddet", "quaddet_check")
    text += f"Vdd vdd 0 {vdd}\nVhi hi 0 {vdd}\nVclk clk 0 {clk_pwl(vdd, tstop)}\n"
    ic = []
    probes = []
    for k, (block, _) in enumerate(cases):
        ph = phases_by_case[k]
        for p in CHECK_PHASES[block]:
            text += f"B{p}_{k} {p}_{k} 0 {fourier(ph[p])}\n"
        dvtp, dvtn = detectors.offset_params(added[block])
        for swap in (0, 1):
            name = f"x{block}_{k}_{swap}"
            pins = {"i": f"p0_{k} p180_{k}", "q": f"p90_{k} p270_{k}",
                    "quad": f"p0_{k} p90_{k} p180_{k} p270_{k}"}[block]
            sub = "quaddet_check" if block == "quad" else "dutydet"
            text += (f"{name} {pins} {'hi' if swap else '0'} clk out_{k}_{swap} vdd 0 {sub} "
                     f"dvtp={dvtp:.6e} dvtn={dvtn:.6e}\n")
            text += f"Cw_out_{k}_{swap} out_{k}_{swap} 0 0.15f\n"
            inside = f"{name}." + ("xavg." if block == "quad" else "")
            if block == "quad":
                early, late = xor_means(ph, vdd)
                start = {"ap": early, "bp": early, "an": late, "bn": late}
            else:
                pair = ("p0", "p180") if block == "i" else ("p90", "p270")
                (ap, bp), (an, bn) = rc_start(ph[pair[0]], folder), rc_start(ph[pair[1]], folder)
                start = {"ap": ap, "bp": bp, "an": an, "bn": bn}
            for node, value in start.items():
                ic.append(f"v({inside}{node})={value:.5f}")
            probes += [f"v({inside}sp)", f"v({inside}sn)", f"v(out_{k}_{swap})"]
    text += ".ic " + " ".join(ic) + "\n"
    text += f"""
.option minbreak=1e-14 rshunt=1e12
.options klu
.tran 2p {tstop:.4e}
.control
run
let tlast = time[length(time)-1]
echo "last_time = $&tlast"
wrdata check.dat v(clk) {' '.join(probes)}
.endc
.end
"""
    return text, tstop


def read_checks(wave, cases, offsets, vdd):
    """Settled decisions of every case and swap, and the smallest distance of an SA input from its
    decision threshold (mV).

    The SA kicks its inputs back through the swap switches, and the averages still creep from their
    presets, so an input may drift by a few mV over the window. A decision counts only while that
    drift stays under a quarter of its distance from the threshold."""
    t = wave["time"]
    start, stop = CHECK_SETTLE, CHECK_SETTLE + CHECK_CLOCKS * CLK_PERIOD
    half = (stop - start) / 2
    out = []
    margin = math.inf
    for k, (block, _) in enumerate(cases):
        row = []
        for swap in (0, 1):
            diff = (wave[f"sp_{k}_{swap}"] - wave[f"sn_{k}_{swap}"]) * 1e3
            first = diff[(t >= start) & (t < start + half)].mean()
            last = diff[(t >= stop - half) & (t <= stop)].mean()
            distance = abs((first + last) / 2 + offsets[block])
            if abs(first - last) > distance / 4:
                raise MeasureError(f"check case {k} swap {swap}: the SA input moved by {abs(first - last):.2f} mV, "
                                   f"{distance:.2f} mV from its threshold")
            levels = []
            for n in range(1, CHECK_CLOCKS):
                at = CHECK_SETTLE + n * CLK_PERIOD + READ_AFTER_RISE
                levels.append(float(np.interp(at, t, wave[f"out_{k}_{swap}"])))
            bits = [1 if x > vdd / 2 else 0 for x in levels]
            if any(abs(x - vdd / 2) < 0.3 * vdd for x in levels) or len(set(bits)) != 1:
                raise MeasureError(f"check case {k} swap {swap}: unsettled decisions {levels}")
            row.append(bits[0])
            margin = min(margin, distance)
        out.append(tuple(row))
    return out, margin


def detector_check(folder, record, table, codes, errors, detector, offsets, added):
    """Decisions of the transistor detectors against the model's at the chosen codes and either side."""
    vdd = spice.vdd()
    waves = [spice.read_wrdata(Path(part["folder"]) / "wave.dat", list(clockchar.PHASES))
             for part in record["parts"]]
    cases = check_cases(codes)
    phases = [replay_phases(waves, record, table, c, errors, vdd) for _, c in cases]
    text, tstop = check_deck(folder, phases, cases, added, vdd)
    spice.run(folder, "check.cir", text, tstop=tstop, timeout=SIM_TIMEOUT)
    names = ["clk"] + [f"{kind}_{k}_{s}" for k in range(len(cases)) for s in (0, 1) for kind in ("sp", "sn", "out")]
    transistor, margin = read_checks(spice.read_wrdata(folder / "check.dat", names), cases, offsets, vdd)
    disagree = 0
    for (block, state), got in zip(cases, transistor):
        sense = detector_inputs(table, state, errors, detector)[block]
        for swap in (0, 1):
            disagree += int(model_decision(sense, swap, offsets[block]) != got[swap])
    return disagree, len(cases) * 2, margin


# MODES

def bench_errors(mode):
    if mode != "clocks":
        return BENCH_ERRORS
    values = []
    for name in ("SIGNOFF_DUTY_I_PS", "SIGNOFF_DUTY_Q_PS"):
        if name not in os.environ:
            raise MeasureError(f"the clocks bench needs ${name}")
        values.append(scalar(os.environ[name], name))
    return (values[0], values[1], QUAD_PS)


def beyond_range(table, errors, detector):
    """True when the I duty detector reads the same sign at both ends of the dcc range."""
    low = detector_inputs(table, (0, MID, MID), errors, detector)["i"]
    high = detector_inputs(table, (63, MID, MID), errors, detector)["i"]
    return low * high > 0


def model_mode(folder, fig, log):
    errors = BENCH_ERRORS
    merged, detector, offsets, added, vvp, params, final, record = train(folder, errors, log)
    fig["bringup_word_clocks"] = final["bringup_word_clocks"]
    if not final["ready"]:
        raise MeasureError("the model did not reach ready with the bench's clock errors")
    for name in CODE_FIGURES:
        fig[name] = final[name]

    import scanmodel
    fig.update(timed(log, "scan", scanmodel.scan_agreement, folder, vvp, params, errors, offsets, final))

    bad = (BAD_DUTY_PS, errors[1], errors[2])
    if not beyond_range(merged, bad, detector):
        raise MeasureError(f"an I duty error of {BAD_DUTY_PS} ps lies inside the dcc's range")
    flagged = timed(log, "model", run_model, vvp, params, bad, offsets, folder / "model_bad.log")
    fig["bad_clock_flagged"] = int(flagged["flag_i"] == 1 and flagged["locked_i"] == 0 and flagged["ready"] == 0)

    codes = tuple(final[name] for name in CODE_FIGURES)
    disagree, count, margin = timed(log, "check", detector_check, spice.run_dir("train_check"), record, merged, codes,
                            errors, detector, offsets, added)
    fig["detector_disagreements"] = disagree
    fig["detector_decisions"] = count
    fig["detector_check_margin_mv"] = margin


def clocks_mode(folder, fig, log):
    errors = bench_errors("clocks")
    merged, detector, offsets, added, vvp, params, final, record = train(folder, errors, log, widths=UI_PERIODS + 1)
    codes = tuple(final[name] for name in CODE_FIGURES)
    for name in CODE_FIGURES:
        fig[name] = final[name]

    # The fine pass holds the first-pass codes long enough for the widths, so a deck of their own
    # runs only when the logic chose other codes.
    widths = timed(log, "widths", fine_widths, record, codes, errors)
    fig["widths_from_fine_pass"] = int(widths is not None)
    if widths is None:
        widths = timed(log, "widths", run_widths, "train_widths", codes, errors)
    widths_32 = table_widths(merged, (MID, MID, MID), errors)
    for k, w in enumerate(widths):
        fig[f"ui_w{k}_ps"] = w
    fig["ui_spread_ps"] = spread(widths)
    for k, w in enumerate(widths_32):
        fig[f"ui_w{k}_uncorrected_ps"] = w
    fig["ui_spread_uncorrected_ps"] = spread(widths_32)
    for k in range(4):
        fig[f"model_ui_w{k}_ps"] = final[f"ui_w{k}_ps"]
    fig["model_ui_spread_ps"] = spread([final[f"ui_w{k}_ps"] for k in range(4)])


def lane_mode(folder, fig, log):
    # The model eye and the monitor's sampling instant need no recording, so they run beside the
    # lane deck. The fast lane is the longest run of a sign-off and the doubled-wire lanes start
    # last, so these run their trim passes in parts side by side, for about 150 CPU s more.
    errors = BENCH_ERRORS
    trained = train(folder, errors, log, split=doubled_wires() or spice.corner() == "fast")
    merged, detector, offsets, added, vvp, params, final, record = trained
    for name in CODE_FIGURES:
        fig[name] = final[name]
    try:
        import eyemodel
        import lane
        import replay
    except ImportError as error:
        raise MeasureError(f"the lane needs benches/lane.py, eyemodel.py and replay.py: {error}") from None
    if not hasattr(lane, "run") or not hasattr(eyemodel, "model_eye"):
        raise MeasureError("benches/lane.py has no run() or benches/eyemodel.py no model_eye()")
    ffe = (final["ffe_cursor"], final["ffe_post"], final["ffe_lift"])
    codes = {"dcc_i": final["dcc_i"], "dcc_q": final["dcc_q"], "qtrim_q": final["qtrim_q"],
             "tail": final["tail"], "ffe": final["seg"]}
    names = dict(zip(("duty_i_ps", "duty_q_ps", "quad_ps"), errors))

    # With doubled wire loads only the eye, width and energy are reported, so the model's eye with
    # its driver path run and the scan replay with its monitor characterisation, whose rows hold
    # at the corners' own wire loads, are left out of those runs.
    doubled = doubled_wires()
    before = spice.cpu_seconds()
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {"lane": pool.submit(lane.run, spice.run_dir("train_lane"), codes, names)}
        if not doubled:
            jobs["eyemodel"] = pool.submit(eyemodel.model_eye, spice.run_dir("train_eyemodel"),
                                           [final[f"ui_w{k}_ps"] for k in range(4)], ffe, final["tail"])
            jobs["instant"] = pool.submit(replay.sample_instant, spice.run_dir("train_monitor"))
        done = {name: job.result() for name, job in jobs.items()}
    log["cpu_s_lane_model_instant"] = spice.cpu_seconds() - before
    for name, value in done["lane"].items():
        if name != "cpu_s":
            fig[name] = value
    if doubled:
        print("train: doubled wire loads, so the model eye and the scan replay are not run", file=sys.stderr)
        return

    fig["model_eye_height_mv"] = done["eyemodel"]["model_eye_height_mv"]
    transistor = scalar(done["lane"]["eye_height_mv"], "eye_height_mv", positive=True)
    fig["model_eye_error_pct"] = 100 * abs(done["eyemodel"]["model_eye_height_mv"] - transistor) / transistor

    # scan replay on the lane's recorded pads
    fig.update(timed(log, "replay", replay.run, spice.run_dir("train_lane"), spice.run_dir("train_replay"),
                     monitor_folder=spice.run_dir("train_monitor"), instant=done["instant"]))


def doubled_wires():
    """True in a run with a wirescale other than 1, from signoff's setting or the header it gives."""
    value = os.environ.get("SIGNOFF_WIRESCALE")
    if value is None and os.environ.get("SIGNOFF_HEADER"):
        found = re.findall(r"(?m)^\.param\s+wirescale\s*=\s*(\S+)", Path(os.environ["SIGNOFF_HEADER"]).read_text())
        value = found[-1] if found else None
    return value is not None and scalar(value, "wirescale") != 1


MODES = {"model": model_mode, "clocks": clocks_mode, "lane": lane_mode}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=sorted(MODES))
    args = parser.parse_args()
    folder = spice.run_dir(f"train_{args.mode}")
    if not clockchar.snapshot(folder)["detectors"]:
        raise MeasureError("the detectors (circuits/sa.sp, dutydet.sp, quaddet.sp) are not in the tree")
    fig, log = {}, {}
    MODES[args.mode](folder, fig, log)
    for name, value in list(log.items()) + list(fig.items()):
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, MeasureError, ModelError, OSError, ValueError, subprocess.SubprocessError) as err:
        print(f"train: {err}", file=sys.stderr)
        spice.print_cpu()
        sys.exit(1)
