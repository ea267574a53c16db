import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import lane
import spice
from lanemeas import MeasureError, crossings, scalar, series

PERIOD = lane.PERIOD
T_FIRST = 200e-12              # first nominal ck0 rising crossing
MID = 32
PHASES = ("p0", "p90", "p180", "p270")
SOURCES = {"p0": "ck0", "p90": "ck90", "p180": "ck180", "p270": "ck270"}
PAIR = {"p0": "i", "p180": "i", "p90": "q", "p270": "q"}
MIN_DELAY = 20e-12             # an output edge closer than this to its source edge belongs to an earlier one
SETTLE_TOL_PS = 0.03           # between the two periods of a window, so about 0.025 ps on their mean
COARSE_TOL_PS = 0.15           # the coarse pass only steers the fine pass
COARSE = (0, 32, 63)              # steers the fine pass within its reach (note on the trim passes, Coarse codes)
COARSE_QTRIM = (0, 63)            # qtrim is a plain delay, within 0.03 ps of a line through 0, 32 and 63
FINE_REACH = 2                    # dcc codes either side of the first-pass code
QTRIM_SPAN = 1                    # qtrim codes either side of the one measured that the table serves
START_PERIODS = 10             # from the operating point, with the detector averages held at first
AVERAGE_PERIODS = 2            # the window's periods are its halves
DWELL_BASE = 2                 # periods after any dcc code step
TAIL_PS = 0.006                # detector load tail a code moved, one period after the step
TAIL_RATIO = 0.75              # of that tail from one period to the next
FINE_ACCURACY_PS = 0.02
COARSE_ACCURACY_PS = 0.1
COARSE_START = 7
COARSE_BASE = 2
QTRIM_DWELL = 1                # qtrim moves no bias, so its delay follows at once
RAMP = 100e-12                 # supply ramp of a deck that starts from zero
CODE_EDGE = 10e-12             # code step, 10 to 90 % in 11 ps
HOLD_PERIODS = 4               # detector averages held at mid-supply, from T_FIRST
RAMP_EXTRA = 7                 # start and hold of a deck from zero, which passes no clock for 7 periods
HOLD_SIEMENS = 1e-3            # ten times the first resistor of an average
AVERAGES = ("xddi.ap", "xddi.an", "xddi.bp", "xddi.bn", "xddq.ap", "xddq.an", "xddq.bp", "xddq.bn",
            "xqd.xavg.ap", "xqd.xavg.an", "xqd.xavg.bp", "xqd.xavg.bn")
STEP = 2e-12                   # duties and UI widths within 0.04 ps of a 0.5 ps step, at 33 to 42 % of its CPU
SHUNTS = (1e9, 1e8)            # rshunt of the first and second start from the operating point
START_FAILURES = ("operating point", "initial timepoint", "Timestep too small")    # the last, a stall at a code step
DETECTORS = ("sa", "dutydet", "quaddet")


# BENCH CLOCKS

def source_edges(duty_i_ps=0.0, duty_q_ps=0.0, quad_ps=0.0):
    """First rising crossing and high time of each bench phase, in seconds.

    The P phase of a pair is high for T/2 + e, its rise moved by -e/2, and its complement takes
    the rest of the period. The Q pair's centre is late by q."""
    ps = 1e-12
    e_i, e_q, q = duty_i_ps * ps, duty_q_ps * ps, quad_ps * ps
    half = PERIOD / 2
    return {
        "ck0": (T_FIRST - e_i / 2, half + e_i),
        "ck180": (T_FIRST + half + e_i / 2, half - e_i),
        "ck90": (T_FIRST + PERIOD / 4 - e_q / 2 + q, half + e_q),
        "ck270": (T_FIRST + 3 * PERIOD / 4 + e_q / 2 + q, half - e_q),
    }


def clock_sources(vdd, errors):
    """Bench phases through 50 ohm, as sums of cosines of their trapezoids (the lane's sources).
    A PWL phase puts four breakpoints a period in the transient, and the solver restarts small at each."""
    text = ""
    for name, (rise, high) in source_edges(*errors).items():
        wave = lane.phase_period(rise % PERIOD, high, vdd)
        text += f"B{name} {name}_src 0 {spice.cosine_series(wave, PERIOD, lane.CLOCK_HARMONICS)}\n"
        text += f"R{name} {name}_src {name} 50\n"
    return text


def source_time(phase, rising, index, errors=(0.0, 0.0, 0.0)):
    """Crossing of the bench phase that feeds phase, in period index (0 is the first)."""
    rise, high = source_edges(*errors)[SOURCES[phase]]
    return rise + index * PERIOD + (0.0 if rising else high)


# CODE DRIVERS

def code_driver(prefix, codes, starts, vdd):
    """Each bit comes from a bench inverter fed by the inverted level. Its steps are tanh ramps, which
    put no breakpoints in the transient."""
    text = ""
    for bit in range(6):
        level = [0.0 if (code >> bit) & 1 else vdd for code in codes]
        terms = [f"{level[0]:.4g}"]
        for k in range(1, len(codes)):
            if level[k] != level[k - 1]:
                centre = starts[k] + CODE_EDGE
                terms.append(f"{(level[k] - level[k - 1]) / 2:+.4g}*(1+tanh((time-{centre:.6e})/{CODE_EDGE / 2:.3e}))")
        text += f"B{prefix}{bit} {prefix}{bit}_n 0 V={''.join(terms)}\n"
        text += f"X{prefix}{bit} {prefix}{bit}_n {prefix}{bit} vcode 0 bench_inv\n"
    return text


def bus(prefix):
    return " ".join(f"{prefix}{bit}" for bit in range(5, -1, -1))


# NETLIST PIECES

def slice_subckt(name):
    """A subckt that lives in the slice top (phdrv, ckdummy)."""
    top = spice.ROOT / "circuits" / "txslice.sp"
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", top.read_text())
    if not found:
        raise MeasureError(f"no {name} subckt in {top}")
    return found.group(0) + "\n"


def detectors_present():
    return all((spice.ROOT / "circuits" / f"{name}.sp").exists() for name in DETECTORS)


SNAPSHOT = {}                  # netlist files of the run, once taken


def snapshot(folder):
    """Take the cells, the detector levels and the slice's phase-driver parts once for a whole run,
    so every deck of one run simulates the same netlist while the circuits are edited."""
    folder = Path(folder)
    detectors = detectors_present()
    cells = ["dcc", "qtrim", "mux4", "monclk"] + (["sa"] if detectors else [])
    given = spice.cells(folder, cells)
    path = folder / "train_cells.spice"
    path.write_text(Path(given).read_text())
    levels = folder / "train_levels.spice"
    text = slice_subckt("phdrv") + slice_subckt("ckdummy")
    if detectors:
        text += "".join((spice.ROOT / "circuits" / f"{n}.sp").read_text() + "\n" for n in ("dutydet", "quaddet"))
    levels.write_text(text)
    SNAPSHOT.update(cells=path, levels=levels, detectors=detectors)
    return SNAPSHOT


def netlist(folder):
    """Include lines for the clock path with the slice's loads, and the detectors when built."""
    taken = SNAPSHOT or snapshot(folder)
    lines = [f".include {spice.header(folder)}", f".include {taken['cells']}", f".include {taken['levels']}",
             f".include {spice.ROOT / 'benches' / 'train_loads.sp'}"]
    return "\n".join(lines) + "\n"


BENCH_INV = """.subckt bench_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
.ends bench_inv
"""


def detector_loads(swap="0", clk="0"):
    """The three detectors on the phases. Their clocks are low here, so they only load."""
    return (f"Xddi p0 p180 {swap} {clk} ddi_out vdd 0 dutydet\n"
            f"Xddq p90 p270 {swap} {clk} ddq_out vdd 0 dutydet\n"
            f"Xqd p0 p90 p180 p270 {swap} {clk} qd_out vdd 0 quaddet\n")


def average_hold(vdd, levels_text, periods=HOLD_PERIODS):
    """Bench-side hold of the detector averages at mid-supply until the given periods after T_FIRST.

    The first resistor of each average loads its phase, and from the operating point the averages
    need about 1 ns a pole to reach the phases' mean, which the delays followed for 20 periods. The
    first periods out of the operating point carry duty errors of a few picoseconds, so the averages
    are held until they are over and then released on a 20 ps tanh."""
    nodes = set(re.findall(r"(?m)^R\w*\s+\S+\s+(\S+)\s", subckt_text(levels_text, "dutydet")))
    missing = sorted({name.rsplit(".", 1)[1] for name in AVERAGES} - nodes)
    if missing:
        raise MeasureError(f"the dutydet has no average node {', '.join(missing)} to hold")
    if not re.search(r"(?m)^Xavg\s.*\sdutydet\b", subckt_text(levels_text, "quaddet")):
        raise MeasureError("the quaddet has no Xavg dutydet, whose averages the deck holds")
    release = T_FIRST + periods * PERIOD
    text = ".ic " + " ".join(f"v({node})={vdd / 2:.4g}" for node in AVERAGES) + "\n"
    for node in AVERAGES:
        text += (f"Bhold_{node.replace('.', '_')} {node} 0 I=(V({node})-{vdd / 2:.4g})*{HOLD_SIEMENS:.3g}"
                 f"*0.5*(1-tanh((time-{release:.4e})/20e-12))\n")
    return text


def subckt_text(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b", text)
    if not found:
        raise MeasureError(f"no {name} subckt among the detector netlists")
    return found.group(0)


# SWEEP PLAN

def dwell(previous, segment, base=DWELL_BASE, start=START_PERIODS, accuracy_ps=FINE_ACCURACY_PS):
    """Periods to hold a segment before its window.

    The dcc's bias settles within two periods of any code step. A jump then leaves a tail of about
    TAIL_PS for every code moved, which shrinks by TAIL_RATIO a period, most likely the duty
    detectors' averages following the pair's new duty while they load the phase. A long jump holds
    until the tail on the window's mean is within the accuracy. A qtrim step alone moves no duty."""
    if previous is None:
        return start
    moved = max(abs(previous[k] - segment[k]) for k in (0, 1))
    if moved == 0:
        return QTRIM_DWELL
    tail = TAIL_PS * moved * (1 + TAIL_RATIO) / 2
    return max(base, 1 + math.ceil(math.log(tail / accuracy_ps) / math.log(1 / TAIL_RATIO)))


def plan(dcc_i, dcc_q, qtrim_q):
    """Segments (dcc_i, dcc_q, qtrim_q) that measure every requested code.

    The I pair runs its dcc codes while the Q pair first runs its dcc codes with qtrim at 32, then
    its qtrim codes with dcc at 32. A pair that runs out of codes holds its last one."""
    for name, codes in (("dcc_i", dcc_i), ("dcc_q", dcc_q), ("qtrim_q", qtrim_q)):
        if any(not isinstance(c, (int, np.integer)) or not 0 <= c <= 63 for c in codes):
            raise MeasureError(f"{name} codes must be integers from 0 to 63: {codes}")
    i_codes = sorted(set(dcc_i))
    q_codes = [(c, MID) for c in sorted(set(dcc_q))]
    q_codes += [(MID, c) for c in sorted(set(qtrim_q)) if (MID, c) not in q_codes]
    count = max(len(i_codes), len(q_codes))
    if count == 0:
        raise MeasureError("no codes to characterise")
    segments = []
    for k in range(count):
        i = i_codes[min(k, len(i_codes) - 1)] if i_codes else MID
        q = q_codes[min(k, len(q_codes) - 1)] if q_codes else (MID, MID)
        segments.append((int(i), int(q[0]), int(q[1])))
    return segments


def schedule(segments, base=DWELL_BASE, average=AVERAGE_PERIODS, start=START_PERIODS,
             accuracy_ps=FINE_ACCURACY_PS, long=None):
    """Code change times, the window (first and end period index) of every segment, and the stop time.
    A segment in long gets the window length given there instead of average.

    Output edges trail their bench edges by up to about 1.3 periods (the ck270 fall plus the path
    delay), so a code changes 50 ps into the second period after the window it ends."""
    changes = [0.0]
    periods = []
    at = 0
    previous = None
    for segment in segments:
        if previous is not None:
            changes.append(T_FIRST + at * PERIOD + 50e-12)
            at += 1
        first = at + dwell(previous, segment, base, start, accuracy_ps)
        window = (long or {}).get(tuple(segment), average)
        periods.append((first, first + window))
        at = first + window + 1
        previous = segment
    stop = T_FIRST + at * PERIOD + 100e-12
    return changes, periods, stop


# DECK

def deck(folder, segments, starts, stop, vdd, errors=(0.0, 0.0, 0.0), step=STEP, options="", ramp=False,
         shunt=SHUNTS[0]):
    detectors = (SNAPSHOT or snapshot(folder))["detectors"]
    i_codes = [s[0] for s in segments]
    dq_codes = [s[1] for s in segments]
    qq_codes = [s[2] for s in segments]
    text = "clock path with the slice loads, stepped codes\n"
    text += netlist(folder) + BENCH_INV
    supply = f"pwl(0 0 {RAMP:.3e} {vdd})" if ramp else f"{vdd}"
    text += f"\n* SUPPLIES\nVdd vdd 0 {supply}\nVcode vcode 0 {supply}\n"
    text += "\n* CLOCKS\n" + clock_sources(vdd, errors)
    text += "\n* CODES\n"
    text += code_driver("di", i_codes, starts, vdd)
    text += code_driver("dq", dq_codes, starts, vdd)
    text += code_driver("qq", qq_codes, starts, vdd)
    text += "\n* CLOCK PATH\n"
    text += f"Xpath ck0 ck90 ck180 ck270 {bus('di')} {bus('dq')} {bus('qq')} p0 p90 p180 p270 vdd 0 train_clockpath\n"
    if detectors:
        text += detector_loads()
        hold = HOLD_PERIODS + (RAMP_EXTRA if ramp else 0)
        text += average_hold(vdd, Path((SNAPSHOT or snapshot(folder))["levels"]).read_text(), hold)
    outs = " ".join(f"v({p})" for p in PHASES)
    # minbreak stopped runs near 15 ns with a 2.5e-24 s step while the clocks and codes were PWL
    # sources. It is kept for the supply ramp of a start from zero.
    # rshunt lets the operating point of the current-fed bias diodes converge, and KLU shortens it.
    text += options + f"""
.option minbreak=1e-14 rshunt={shunt:g}
.options klu
.tran {step:.3e} {lane.run_stop(stop, step):.6e}{f" 0 {step:.3e} uic" if ramp else ""}
.control
run
let tlast = time[length(time)-1]
echo "last_time = $&tlast"
wrdata wave.dat {outs}
.endc
.end
"""
    return text


# MEASUREMENT

def smooth_crossings(time, v, level, direction, points=64):
    """Crossings through a cubic on the four samples around each one.

    At a 2 ps step the solver samples a 10 ps edge at a few points, and a straight line between two
    of them misplaces the crossing by up to 0.07 ps, by where the time grid happens to fall. The cubic
    takes that to about 0.005 ps."""
    t, y = series(time, v=v)
    rough = crossings(t, y, level, direction)
    above = y >= level
    index = np.flatnonzero((~above[:-1] & above[1:]) if direction == 1 else (above[:-1] & ~above[1:]))
    keep = (index >= 1) & (index + 2 < t.size)
    out = rough.copy()
    if not np.any(keep):
        return out
    k = index[keep]
    tt = np.stack([t[k - 1], t[k], t[k + 1], t[k + 2]], axis=1)
    yy = np.stack([y[k - 1], y[k], y[k + 1], y[k + 2]], axis=1)
    frac = np.linspace(0.0, 1.0, points + 1)
    sub = tt[:, 1:2] + frac[None, :] * (tt[:, 2:3] - tt[:, 1:2])
    value = np.zeros_like(sub)
    for j in range(4):
        basis = np.ones_like(sub)
        for m in range(4):
            if m != j:
                basis *= (sub - tt[:, m:m + 1]) / (tt[:, j:j + 1] - tt[:, m:m + 1])
        value += basis * yy[:, j:j + 1]
    found = rough[keep]
    for row in range(k.size):
        d = value[row] - level
        hit = np.flatnonzero(d[:-1] * d[1:] <= 0)
        if hit.size:
            h = hit[0]
            a, b = d[h], d[h + 1]
            found[row] = sub[row, h] + (sub[row, h + 1] - sub[row, h]) * (a / (a - b) if a != b else 0.0)
    out[keep] = found
    return out


def period_delays(t, wave, phase, rising, first, last, vdd, errors=(0.0, 0.0, 0.0)):
    """Delay of each output edge from its bench edge, for periods first to last - 1."""
    edges = smooth_crossings(t, wave[phase], vdd / 2, 1 if rising else -1)
    out = []
    for index in range(first, last):
        source = source_time(phase, rising, index, errors)
        later = edges[edges > source + MIN_DELAY]
        if later.size == 0:
            raise MeasureError(f"no {phase} edge after the bench edge at {source * 1e12:.1f} ps")
        delay = later[0] - source
        if delay > PERIOD:
            raise MeasureError(f"{phase} edge {delay * 1e12:.1f} ps after its bench edge, more than a period")
        out.append(delay)
    return np.array(out)


def settled_mean(values, name, tol_ps=SETTLE_TOL_PS):
    """Mean of a window, after checking that its first and last halves agree.

    In a two-period window the halves are single periods. The two periods of a settled window
    differed by 0.015 ps at most, so the tolerance catches a bias still recovering from its step."""
    if values is None:
        raise MeasureError(f"{name}: no values")
    try:
        v = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: values that are not numbers") from None
    if v.ndim != 1 or v.size < 2:
        raise MeasureError(f"{name}: a window needs at least two values, got {v.size}")
    if not np.all(np.isfinite(v)):
        raise MeasureError(f"{name}: values that are not finite")
    half = v.size // 2
    drift = abs(v[-half:].mean() - v[:half].mean())
    if drift * 1e12 > tol_ps:
        raise MeasureError(f"{name} has not settled: first and last half differ by {drift * 1e12:.3f} ps")
    return float(v.mean())


def measure(wave, segments, periods, vdd, errors=(0.0, 0.0, 0.0), tol_ps=SETTLE_TOL_PS):
    """Settled delays of every segment, keyed (phase, edge, segment index), in ps."""
    t, *columns = series(wave.get("time"), **{p: wave.get(p) for p in PHASES})
    wave = dict(zip(PHASES, columns))
    vdd = scalar(vdd, "vdd", positive=True)
    if len(periods) != len(segments):
        raise MeasureError(f"{len(segments)} segments but {len(periods)} windows")
    out = {}
    for index, (first, last) in enumerate(periods):
        if source_time("p270", False, last - 1, errors) + MIN_DELAY > t[-1]:
            raise MeasureError(f"the window of segment {index} runs past the end of the run")
        for phase in PHASES:
            for edge in ("rise", "fall"):
                values = period_delays(t, wave, phase, edge == "rise", first, last, vdd, errors)
                name = f"{phase} {edge} delay at codes {segments[index]}"
                out[(phase, edge, index)] = settled_mean(values, name, tol_ps) * 1e12
    return out


def tables(delays, segments, reference=None):
    """Delay keys of the model's parameter file from the measured segments.

    The I phases give the dcc table at dcc_i. The Q phases give the dcc table at dcc_q when their
    qtrim is at 32, and the qtrim table at qtrim_q when their dcc is at 32. A segment with both Q
    codes off 32 gives the qtrim entry as the qtrim's step at that dcc code, measured against the
    segment at the same dcc code with qtrim at 32, on the reference's entry at qtrim 32. The model
    then reads exactly the measured delay at that pair of codes."""
    out = {}
    steps = []
    for index, (i, dq, qq) in enumerate(segments):
        for phase in PHASES:
            for edge in ("rise", "fall"):
                value = delays[(phase, edge, index)]
                if PAIR[phase] == "i":
                    out[f"delay.{phase}.{edge}.dcc.{i}"] = value
                    continue
                if qq == MID:
                    out[f"delay.{phase}.{edge}.dcc.{dq}"] = value
                if dq == MID:
                    out[f"delay.{phase}.{edge}.qtrim.{qq}"] = value
                if MID not in (dq, qq):
                    steps.append((phase, edge, dq, qq, value))
    for phase, edge, dq, qq, value in steps:
        base = out.get(f"delay.{phase}.{edge}.dcc.{dq}")
        anchor = (reference or {}).get(f"delay.{phase}.{edge}.qtrim.{MID}")
        if base is None or anchor is None:
            raise MeasureError(f"qtrim {qq} at dcc_q {dq} needs the segment at dcc_q {dq} with qtrim at 32 "
                               f"and a reference entry at qtrim 32 ({phase} {edge})")
        out[f"delay.{phase}.{edge}.qtrim.{qq}"] = anchor + value - base
    return out


def run_started(folder, name, build, timeout, failures=START_FAILURES):
    """Run a deck from its operating point, again at the second shunt when that fails, and at last
    from zero with the supplies ramped. build(shunt, ramp) gives the deck text, its stop time and what
    the caller keeps of its schedule, which is returned for the deck that ran. Each try keeps its log.

    At fast the qtrim varactors leave the solver a singular matrix at the operating point, and at
    rshunt 1e12 13 of 19 decks of a fast training found none. 1e9 leaves 2 of them and moves the delays
    by up to 0.002 ps. 1e8 found all 19 but moves the delays by about 0.008 ps, so it comes second.
    A deck that starts from zero passes no clock for 7 periods, so its start and hold are longer."""
    folder = Path(folder)
    stem = Path(name).stem
    tries = [(shunt, False, name if k == 0 else f"{stem}_shunt{k}.cir") for k, shunt in enumerate(SHUNTS)]
    tries.append((SHUNTS[0], True, f"{stem}_ramp.cir"))
    for index, (shunt, ramp, deck_name) in enumerate(tries):
        text, stop, kept = build(shunt, ramp)
        try:
            spice.run(folder, deck_name, text, tstop=stop, timeout=timeout)
        except spice.SimError as error:
            if index + 1 == len(tries) or not any(sign in str(error) for sign in failures):
                raise
            continue
        if deck_name != name:
            (folder / deck_name).replace(folder / name)
        return kept


def characterise(folder, segments, tol_ps=SETTLE_TOL_PS, base=DWELL_BASE, start=START_PERIODS, timeout=3600,
                 errors=(0.0, 0.0, 0.0), accuracy_ps=FINE_ACCURACY_PS, long=None):
    """One stepped transient over the segments; returns the settled delays of every segment.

    The bench phases carry the run's own duty and quadrature errors, because a phase driver's delay
    moves by about 1 ps with its input's high time, which an error-free table would leave out."""
    vdd = spice.vdd()

    def build(shunt, ramp):
        changes, periods, stop = schedule(segments, base=base, start=start + (RAMP_EXTRA if ramp else 0),
                                          accuracy_ps=accuracy_ps, long=long)
        return deck(folder, segments, changes, stop, vdd, errors=errors, ramp=ramp, shunt=shunt), stop, periods

    periods = run_started(folder, "clockchar.cir", build, timeout)
    wave = spice.read_wrdata(folder / "wave.dat", list(PHASES))
    return measure(wave, segments, periods, vdd, errors=errors, tol_ps=tol_ps), periods


def characterise_parts(folder, parts, tol_ps=SETTLE_TOL_PS, base=DWELL_BASE, start=START_PERIODS,
                       errors=(0.0, 0.0, 0.0), accuracy_ps=FINE_ACCURACY_PS, long=None):
    """Each part in its own stepped transient, side by side in subfolders of folder.

    The parts run at once so that a bench's wall time shrinks where the machine has idle cores;
    the CPU time grows only by each extra part's start-up periods. Returns, for every part, its
    folder, segments, windows and delays."""
    folder = Path(folder)
    runs = []
    for index, segments in enumerate(parts):
        if not segments:
            raise MeasureError(f"part {index} has no segments")
        sub = folder / f"part{index}"
        sub.mkdir(parents=True, exist_ok=True)
        if (folder / ".spiceinit").exists():
            shutil.copy(folder / ".spiceinit", sub / ".spiceinit")
        runs.append((sub, list(segments)))
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = [pool.submit(characterise, sub, segments, tol_ps, base, start, errors=errors,
                               accuracy_ps=accuracy_ps, long=long) for sub, segments in runs]
        results = [future.result() for future in futures]
    return [{"folder": sub, "segments": segments, "periods": periods, "delays": found}
            for (sub, segments), (found, periods) in zip(runs, results)]


def merged_tables(parts, reference=None):
    """One table from every part's segments, so a qtrim step may lean on a segment of another part."""
    delays, segments = {}, []
    for part in parts:
        for index, segment in enumerate(part["segments"]):
            for phase in PHASES:
                for edge in ("rise", "fall"):
                    delays[(phase, edge, len(segments))] = part["delays"][(phase, edge, index)]
            segments.append(segment)
    return tables(delays, segments, reference)


def coarse(folder, codes=COARSE, qtrim_codes=COARSE_QTRIM, errors=(0.0, 0.0, 0.0), split=False):
    """First pass: both dccs step through the coarse codes together with qtrim at 32, and the qtrim
    steps alone with both dccs at 32 right after the dccs' own segment at 32, so each qtrim step
    waits one period instead of a dcc jump. With split, the segments run in two parts side by side,
    which shortens the wall time for more CPU.

    Each pair is measured on itself, because under the bench's errors the two pairs sit at
    opposite ends of the dcc range, and one pair's trim stood for the other's by up to 1.5 ps."""
    if MID not in codes:
        raise MeasureError("the coarse codes must hold 32")
    segments = []
    for code in sorted(set(codes)):
        segments.append((code, code, MID))
        if code == MID:
            segments += [(MID, MID, q) for q in sorted(set(qtrim_codes)) if q != MID]
    parts = [segments]
    if split:
        half = (len(segments) + 1) // 2
        parts = [segments[:half], segments[half:]]
    return merged_tables(characterise_parts(folder, [p for p in parts if p], COARSE_TOL_PS, COARSE_BASE,
                                            COARSE_START, errors=errors, accuracy_ps=COARSE_ACCURACY_PS))


def fine_codes(code, reach=FINE_REACH):
    return [c for c in range(code - reach, code + reach + 1) if 0 <= c <= 63]


def fine_parts(dcc_i, dcc_q, qtrim_q, split=True, widths=False):
    """Segments of the fine pass: the dcc codes within reach of the first-pass codes, each pair
    measured on itself with qtrim at 32, and the first-pass codes with the first-pass qtrim code
    (with widths, the first-pass codes are measured even when that qtrim code is 32).

    The last of these follows the segment at the first-pass dcc_q, so it waits one period for a
    qtrim step where a return of the Q dcc to 32 waited seven or eight for the detector tail. qtrim
    is a plain delay with no bias to recover, within 0.09 ps of a line through 0, 32 and 63 at slow,
    so between its measured code and 32 or a coarse end the table is linear. Split, the second part
    starts at the segment at the first-pass codes."""
    if not isinstance(qtrim_q, (int, np.integer)) or not 0 <= qtrim_q <= 63:
        raise MeasureError(f"qtrim_q must be an integer from 0 to 63: {qtrim_q}")
    segments = plan(fine_codes(dcc_i), fine_codes(dcc_q), [])
    centre = next(k for k, s in enumerate(segments) if s[1] == dcc_q)
    first_pass = (dcc_i, dcc_q, qtrim_q)
    wanted = qtrim_q != MID or (widths and first_pass not in segments)
    extra = [first_pass] if wanted else []
    if not split:
        return [segments[:centre + 1] + extra + segments[centre + 1:]]
    return [part for part in (segments[:centre + 1], extra + segments[centre + 1:]) if part]


def fine(folder, dcc_i, dcc_q, qtrim_q, errors=(0.0, 0.0, 0.0), split=False, reference=None, widths=0):
    """Second pass: every code within reach of the first-pass codes, each pair measured on itself.
    The reference (the coarse table) gives the qtrim entry at 32 that the qtrim step stands on.
    With widths, the segment at the first-pass codes holds a window of that many periods, from
    which the UI widths can be taken when the logic keeps those codes.

    Returns the table and the runs (their folders, segments and windows, and the clock errors)
    for later replay."""
    first_pass = (dcc_i, dcc_q, qtrim_q)
    parts = characterise_parts(folder, fine_parts(dcc_i, dcc_q, qtrim_q, split, bool(widths)), errors=errors,
                               long={first_pass: widths} if widths else None)
    record = {"parts": [{key: part[key] for key in ("folder", "segments", "periods")} for part in parts],
              "errors": tuple(errors), "first_pass": first_pass}
    return merged_tables(parts, reference), record
