import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eyemodel  # noqa: E402
import lanemeas  # noqa: E402
import spice  # noqa: E402
from lanemeas import MeasureError, scalar  # noqa: E402

ROOT = spice.ROOT
CODES = 128
MID_CODE = 64
SCAN_PHASE = 0                 # the register's reset value, which the logic keeps
PRBS7_PERIOD = 127
HALF_UI_PS = 20.0
SETTLE_MV = 1.0                # pad eye edges, first against last quarter of the scan
OFFSET_MATCH_MV = 0.01
MODEL_TIMEOUT = 900
OUTSIDE_MV = 1000.0            # stand-in step a code beyond the characterised codes
SCAN_RUNS = 3                  # model runs on characterised levels

SCAN_BITS = ("ready", "scan_done", "scan_aligned", "scan_upper_valid", "scan_lower_valid")
SCAN_COUNTS = ("scan_phase", "scan_cycles", "scan_upper_straight", "scan_upper_swapped",
               "scan_lower_straight", "scan_lower_swapped")


# PAD STEP RESPONSES

def pad_characterisation(path_result):
    """Step responses of the pad differential (mV) from the path run of eyemodel.characterise_path.

    The run and its slot openings are the ones the Norton current is taken from, so the pad keeps
    the path's own timing against the phase edge at the mux."""
    try:
        data, grid, opens = path_result["data"], path_result["grid"], path_result["opens"]
        time, padp, padn = data["time"], data["padp"], data["padn"]
    except (KeyError, TypeError):
        raise MeasureError("the path run holds no pad voltages, grid or slot openings") from None
    t, vp, vn = lanemeas.series(time, padp=padp, padn=padn)
    g = np.asarray(grid, dtype=float)
    if g.ndim != 1 or g.size < 2 or g[0] < t[0] or g[-1] > t[-1]:
        raise MeasureError("the grid lies outside the path run")
    diff = np.interp(g, t, (vp - vn) * 1e3)

    schedule, burst, _ = eyemodel.step_schedule()
    hold = eyemodel.HOLD_PERIODS * eyemodel.PERIOD_PS
    levels, steps = eyemodel.step_responses(g, diff, opens, schedule, hold, burst + 1)
    settling = eyemodel.settling_error(levels)
    if settling > eyemodel.SETTLE_LIMIT:
        raise MeasureError(f"the pad's start level moved by {settling:.2%} of the swing over the run")
    advance = eyemodel.fit_advance(g, diff, opens[burst], levels, steps)
    return {"levels": levels, "steps": steps, "advance_ps": advance, "settling": settling,
            "delay_ps": half_rise_ps(steps[("cursor", 1)])}


def half_rise_ps(step):
    """Time from the slot opening to the first 50 % point of a step on the model grid (ps)."""
    shape = eyemodel.normalised(step)
    above = np.flatnonzero(shape >= 0.5)
    if above.size == 0 or above[0] == 0:
        raise MeasureError("the step has no 50 % crossing after its start")
    k = int(above[0])
    return (k - 1 + (0.5 - shape[k - 1]) / (shape[k] - shape[k - 1])) * eyemodel.GRID_PS


# MONITOR CHARACTERISATION

def checked_monitor(figures):
    """DAC levels, offset and sampling instant of the monitor, refused when garbled.

    The levels are the pad levels where the decision flips in swap 0 at the codes characterised,
    so they hold the sampler's offset, and offset_mv must be the level of code 64."""
    import monitor
    if not isinstance(figures, dict):
        raise MeasureError("the monitor characterisation is not a dict")
    for key in ("levels_mv", "offset_mv", "sample_after_phase_ps"):
        if key not in figures:
            raise MeasureError(f"the monitor characterisation has no {key}")
    levels = monitor.checked_levels(figures["levels_mv"])
    if MID_CODE not in levels:
        raise MeasureError(f"the monitor was not characterised at code {MID_CODE}")
    offset = scalar(figures["offset_mv"], "offset_mv")
    if abs(offset - levels[MID_CODE]) > OFFSET_MATCH_MV:
        raise MeasureError(f"offset_mv {offset:.3f} is not the level of code {MID_CODE} ({levels[MID_CODE]:.3f} mV)")
    return {"levels_mv": levels,
            "offset_mv": offset,
            "sample_after_phase_ps": scalar(figures["sample_after_phase_ps"], "sample_after_phase_ps",
                                            positive=True)}


def model_levels(levels):
    """All 128 thresholds of the model file from the codes characterised.

    The codes between characterised ones get a straight line, and the codes beyond the outermost
    rise by OUTSIDE_MV a code, so a walk that runs past the characterised codes hits at once. Both
    are stand-ins that only keep the DAC monotonic, and scan_edges reads none of them."""
    import monitor
    levels = monitor.checked_levels(levels)
    codes = np.array(sorted(levels))
    values = np.array([levels[code] for code in codes])
    every = np.arange(CODES)
    out = np.interp(every, codes, values)
    out = np.where(every < codes[0], values[0] - OUTSIDE_MV * (codes[0] - every), out)
    return np.where(every > codes[-1], values[-1] + OUTSIDE_MV * (every - codes[-1]), out)


def edge_codes(scan):
    """Each valid edge's first-hit code and the code before it on tscan's walk."""
    out = {}
    for side in ("upper", "lower"):
        if scan.get(f"scan_{side}_valid") != 1:
            continue
        for kind, swap in (("straight", 0), ("swapped", 1)):
            code = scan.get(f"scan_{side}_{kind}")
            if isinstance(code, (int, np.integer)) and not isinstance(code, bool):
                outward = (1 if side == "upper" else -1) * (-1 if swap else 1)
                out[(side, kind)] = (int(code), int(code) - outward)
    return out


# MODEL FILE

def monitor_params_text(pad, monitor, ffe, tail):
    """The model file. monitor_m adds its offset to the sampler's input, so the flip levels are
    split into the DAC's own thresholds, zero at code 64, and an offset of minus the level there.
    Either swap state then flips where the characterised level says."""
    flip = model_levels(monitor["levels_mv"])
    fit = eyemodel.bilinear(pad["levels"])
    lines = ["# pad and monitor model, characterised at this corner", f"step_ps {eyemodel.GRID_PS}",
             f"ffe.cursor {int(ffe[0])}", f"ffe.post {int(ffe[1])}", f"tail {int(tail)}",
             f"advance_ps {pad['advance_ps']:g}"]
    lines += [f"level.{name} {value:.9g}" for name, value in fit.items()]
    for (stream, level), step in pad["steps"].items():
        lines.append(eyemodel.array_line(f"shape.{stream}.{'rise' if level else 'fall'}",
                                         eyemodel.normalised(step)))
    lines.append(eyemodel.array_line("levels_mv", flip - flip[MID_CODE], 9))
    lines.append(f"offset_mv {-flip[MID_CODE]:.9g}")
    lines.append(f"sample_after_phase_ps {monitor['sample_after_phase_ps']:.6g}")
    return "\n".join(lines) + "\n"


# MODEL RUN

def parse_scan(text):
    """Scan figures of one model run. An error line, or a figure that is missing, repeated or
    unreadable, fails the run."""
    if not isinstance(text, str):
        raise MeasureError("no model output")
    bad = [line for line in text.splitlines() if re.match(r"\s*(ERROR|FATAL|Error|Fatal)\b", line)]
    if bad:
        raise MeasureError("the model reported: " + "; ".join(bad[:3]))
    raw = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not found or found.group(1) not in SCAN_BITS + SCAN_COUNTS:
            continue
        if found.group(1) in raw:
            raise MeasureError(f"{found.group(1)} printed twice")
        raw[found.group(1)] = found.group(2)
    out = {}
    for name in SCAN_BITS + SCAN_COUNTS:
        if name not in raw:
            raise MeasureError(f"the model printed no {name}")
        if not re.fullmatch(r"\d+", raw[name]):
            raise MeasureError(f"{name} = {raw[name]} is not a count")
        out[name] = int(raw[name])
    for name in SCAN_BITS:
        if out[name] not in (0, 1):
            raise MeasureError(f"{name} = {out[name]} is not a bit")
    return out


def run_scan_model(vvp, params, errors, offsets, monitor_file, trace_file, log=None):
    duty_i, duty_q, quad = errors
    args = ["vvp", "-n", str(vvp), f"+params={params}", f"+duty_i_ps={duty_i:g}", f"+duty_q_ps={duty_q:g}",
            f"+quad_ps={quad:g}", f"+offset_i_mv={offsets['i']:.4f}", f"+offset_q_mv={offsets['q']:.4f}",
            f"+offset_quad_mv={offsets['quad']:.4f}", f"+scan_phase={SCAN_PHASE}",
            f"+monitor_params={monitor_file}", f"+pad_trace={trace_file}"]
    Path(trace_file).unlink(missing_ok=True)
    try:
        proc = subprocess.run(args, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=MODEL_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"the scan model gave no result within {MODEL_TIMEOUT} s") from error
    if log is not None:
        Path(log).write_text(proc.stdout)
    if proc.returncode != 0:
        raise MeasureError(f"vvp exit {proc.returncode}: {proc.stdout.strip()[-2000:]}")
    return parse_scan(proc.stdout)


def read_trace(path):
    """Rows of the model's pad trace: opening, phase, bit, pad level (mV), sampling instant (ps)."""
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != 5:
        raise MeasureError(f"{path}: {data.shape} values, expected five columns")
    return data


# MEASUREMENTS

def pad_eye(trace, phase):
    """Inner edges of the pad eye at the monitor's sampling instant in slot phase (mV).

    The upper edge is the lowest level of a 1 and the lower edge the highest level of a 0, as in
    the transistor eye. Each quarter of the trace must hold a whole PRBS7 period, and the edges of
    its first and last quarters must agree within SETTLE_MV."""
    rows = np.asarray(trace, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 5 or not np.all(np.isfinite(rows)):
        raise MeasureError("the pad trace needs five finite columns")
    quarter = rows.shape[0] // 4
    if quarter < PRBS7_PERIOD:
        raise MeasureError(f"{rows.shape[0]} decisions, fewer than four PRBS7 periods")
    opening, slot, bits, level = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
    if np.any(slot != phase):
        raise MeasureError(f"the trace holds decisions outside slot {phase}")
    if np.any(np.diff(opening) != 4) or np.any(opening % 4 != phase):
        raise MeasureError("the trace skips or repeats a period")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("the trace holds bits other than 0 and 1")

    def edges(part):
        ones, zeros = level[part][bits[part] == 1], level[part][bits[part] == 0]
        if ones.size == 0 or zeros.size == 0:
            raise MeasureError("a part of the trace lacks ones or zeros")
        return float(ones.min()), float(zeros.max())

    upper, lower = edges(slice(None))
    first, last = edges(slice(0, quarter)), edges(slice(rows.shape[0] - quarter, None))
    drift = max(abs(first[0] - last[0]), abs(first[1] - last[1]))
    if drift > SETTLE_MV:
        raise MeasureError(f"the pad eye moved by {drift:.2f} mV over the scan")
    return {"upper_mv": upper, "lower_mv": lower, "height_mv": upper - lower, "drift_mv": drift,
            "decisions": rows.shape[0]}


def scan_edges(scan, levels_mv):
    """Upper and lower edge of the scan (mV) through the characterised levels.

    tscan applies 64 + s in swap 0 and mirrors the code to 64 - s in swap 1, and it returns the
    codes as applied. Each state's edge lies midway between its first-hit code and the last clean
    code before it, as tscan places it. The swapped state reads the inverted pad against the same
    DAC, so each edge is (E(straight) - E(swapped)) / 2, which drops the sampler's offset. The first-hit code and the
    code before it on the walk must both have been characterised: with a monotonic DAC every code
    nearer 64 then lies inside the eye too, whatever stand-in level it had."""
    import monitor
    levels = monitor.checked_levels(levels_mv)
    codes = edge_codes(scan)
    out = {}
    for side in ("upper", "lower"):
        if scan.get(f"scan_{side}_valid") != 1:
            raise MeasureError(f"the scan found no {side} edge inside the DAC's range")
        pair = [scan.get(f"scan_{side}_{kind}") for kind in ("straight", "swapped")]
        if not all(isinstance(c, (int, np.integer)) and 1 <= c < CODES for c in pair):
            raise MeasureError(f"{side} edge codes {pair} outside 1..{CODES - 1}")
        for kind in ("straight", "swapped"):
            for code in codes[(side, kind)]:
                if code not in levels:
                    raise MeasureError(f"the {side} {kind} edge needs code {code}, where the monitor "
                                       "was not characterised")
        state = [(levels[codes[(side, kind)][0]] + levels[codes[(side, kind)][1]]) / 2
                 for kind in ("straight", "swapped")]
        out[f"{side}_mv"] = (state[0] - state[1]) / 2
    out["height_mv"] = out["upper_mv"] - out["lower_mv"]
    return out


def eye_error_pct(scan_mv, pad_mv):
    pad = scalar(pad_mv, "model pad eye")
    if not pad > 0:
        raise MeasureError(f"the model's pad eye is closed ({pad:.2f} mV)")
    return 100 * abs(scalar(scan_mv, "scan eye") - pad) / pad


# BENCH FUNCTION

def scan_agreement(folder, vvp, params, errors, offsets, final):
    """Threshold scan of the real tscan on the model's characterised pad, against that pad's own eye.

    The pad comes from one path run at the FFE setting and tail code the logic chose, and the
    sampling instant and DAC levels from the monitor on nominal devices at the corner. The levels
    are decided only at the codes that the scan's edges need."""
    import monitor
    folder = Path(folder)
    spent = {}

    def timed(name, work, *args):
        before = spice.cpu_seconds()
        result = work(*args)
        spent[name] = spent.get(name, 0.0) + spice.cpu_seconds() - before
        return result

    ffe = (final["ffe_cursor"], final["ffe_post"], final["ffe_lift"])
    tail = final["tail"]
    path = timed("path", eyemodel.characterise_path, spice.run_dir("train_scanpath"), ffe, tail)
    pad = pad_characterisation(path)
    base = spice.run_dir("train_monitor")
    instant = timed("monitor", monitor.sample_instant, monitor.subfolder(base, "sample_instant"), (SCAN_PHASE,))
    characterisation = timed("monitor", monitor.Characterisation, base)

    def scan_run(name, levels):
        characterised = checked_monitor({"levels_mv": levels, "offset_mv": levels[MID_CODE],
                                         "sample_after_phase_ps": instant["sample_after_phase_ps"]})
        monitor_file = folder / f"monitor_{name}.params"
        monitor_file.write_text(monitor_params_text(pad, characterised, ffe, tail))
        trace_file = folder / f"pad_trace_{name}.txt"
        scan = timed("model", run_scan_model, vvp, params, errors, offsets, monitor_file, trace_file,
                     folder / f"model_scan_{name}.log")
        for flag in ("ready", "scan_done", "scan_aligned"):
            if scan[flag] != 1:
                raise MeasureError(f"the scan on the model ended with {flag} = 0")
        if scan["scan_phase"] != SCAN_PHASE:
            raise MeasureError(f"the model scanned phase {scan['scan_phase']}, not {SCAN_PHASE}")
        return scan, pad_eye(read_trace(trace_file), SCAN_PHASE)

    # The pad does not depend on the thresholds, so a first run on a nominal DAC gives the eye
    # whose edges set the codes to characterise.
    nominal = monitor.Levels({code: monitor.nominal_level(code) for code in range(CODES)})
    _, eye = scan_run("nominal", nominal)
    targets = [(eye["upper_mv"], 1), (-eye["upper_mv"], -1), (eye["lower_mv"], -1), (-eye["lower_mv"], 1)]
    timed("monitor", characterisation.bracket, targets)
    for attempt in range(SCAN_RUNS):
        scan, eye = scan_run(f"run{attempt}", characterisation.levels)
        wanted = {code for pair in edge_codes(scan).values() for code in pair if 0 <= code < CODES}
        missing = wanted - set(characterisation.levels)
        if not missing:
            break
        timed("monitor", characterisation.decide, missing)
    else:
        raise MeasureError(f"the scan's edges still needed uncharacterised codes after {SCAN_RUNS} runs")

    edges = scan_edges(scan, characterisation.levels)
    figures = {
        "model_pad_eye_mv": eye["height_mv"],
        "model_pad_upper_mv": eye["upper_mv"],
        "model_pad_lower_mv": eye["lower_mv"],
        "model_pad_drift_mv": eye["drift_mv"],
        "scan_eye_mv": edges["height_mv"],
        "scan_upper_mv": edges["upper_mv"],
        "scan_lower_mv": edges["lower_mv"],
        "scan_eye_error_pct": eye_error_pct(edges["height_mv"], eye["height_mv"]),
        "scan_phase": scan["scan_phase"],
        "scan_cycles": scan["scan_cycles"],
        "scan_decisions": eye["decisions"],
        "scan_monitor_codes": len(characterisation.levels),
        "pad_delay_ps": pad["delay_ps"],
        "pad_sample_from_ui_middle_ps": (instant["sample_after_phase_ps"] - pad["delay_ps"] - HALF_UI_PS),
        "pad_edge_advance_ps": pad["advance_ps"],
    }
    figures.update({f"cpu_s_scan_{name}": value for name, value in spent.items()})
    return figures
