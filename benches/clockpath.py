#!/usr/bin/env python3
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import spice
from lanemeas import MeasureError, crossings, edge_list, first_after, scalar, series, supply_power

PERIOD = 160e-12
EDGE = 25e-12                  # 0-100 %, so 15 ps from 20 to 80 %
LOAD = 12e-15                  # stand-in for muxes, serialiser and divider on each phase
T_FIRST = 200e-12              # first ck0 rising crossing
SETTLE_CYCLES = 16
STEP_PERIODS = 12              # held after each step of the settling deck
DWELL_BASE = 4                 # periods a code is held in the sweep; its last two are compared
SETTLE_TOL = 0.05e-12          # a crossing within this of its final delay counts as settled
BENCH_ERRORS = (8.0, -8.0)     # high-time errors of the bench's P phase (ps)
STEP_CODES = (31, 32, 31, 15, 16, 15, 47, 48, 47)    # the loop's steps at the carries of bits 5, 4 and 3
PHASES = ["ck0", "ck90", "ck180", "ck270"]
MID = 32
MIN_DELAY = 20e-12             # output edges closer than this to a source edge belong to an earlier one
EDGES = [(p, rising) for p in PHASES for rising in (True, False)]
COLUMNS = [f"{p}_out" for p in PHASES] + ["i_dcc", "i_qtrim", "i_phdrv"]
SUPPLIES = ("dcc", "qtrim", "phdrv")


# NETLIST PIECES

def phase_driver_text():
    """The phdrv subckt, from the slice top once it holds it, else from the handoff file."""
    top = spice.ROOT / "circuits" / "txslice.sp"
    if top.exists():
        found = re.search(r"(?ims)^\.subckt\s+phdrv\b.*?^\.ends\b[^\n]*", top.read_text())
        if found:
            return found.group(0) + "\n"
    handoff = spice.ROOT / "build" / "handoff" / "phdrv.sp"
    if handoff.exists():
        return handoff.read_text()
    raise MeasureError("no phdrv subckt in circuits/txslice.sp or build/handoff/phdrv.sp")


def clock_source(name, t_rise, vdd):
    delay = t_rise - EDGE / 2
    width = PERIOD / 2 - EDGE
    return (f"V{name} {name}_src 0 pulse(0 {vdd} {delay:.4e} {EDGE:.4e} {EDGE:.4e} {width:.4e} {PERIOD:.4e})\n"
            f"R{name} {name}_src {name} 50\n")


def code_driver(prefix, codes, starts, vdd):
    """Each bit comes from a bench inverter fed by a PWL of the inverted level."""
    text = ""
    for bit in range(6):
        points = []
        for code, start in zip(codes, starts):
            level = 0.0 if (code >> bit) & 1 else vdd
            if points:
                points.append(f"{start:.4e} {points[-1].split()[1]}")
                points.append(f"{start + 15e-12:.4e} {level}")
            else:
                points.append(f"0 {level}")
        text += f"V{prefix}{bit} {prefix}{bit}_n 0 pwl({' '.join(points)})\n"
        text += f"X{prefix}{bit} {prefix}{bit}_n {prefix}{bit} vcode 0 bench_inv\n"
    return text


def gray_sweep(first, last):
    """Codes in Gray order, so one bit moves a step, with the dwell of each code in cycles."""
    codes = [i ^ (i >> 1) for i in range(first, last + 1)]
    dwell = [SETTLE_CYCLES] + [DWELL_BASE] * (last - first)
    return codes, dwell


def segment_starts(dwell):
    # codes change 50 ps before a ck0 rising edge
    starts = []
    cycles = 0
    for d in dwell:
        starts.append(T_FIRST + cycles * PERIOD - 50e-12)
        cycles += d
    starts.append(T_FIRST + cycles * PERIOD - 50e-12)
    return starts


def deck(folder, codes, starts, vdd):
    header = spice.header(folder)
    cells = spice.cells(folder, ["dcc", "qtrim"])
    (folder / "phdrv.spice").write_text(phase_driver_text())
    sweep = codes
    fixed = [MID] * len(codes)
    tstop = starts[-1] + 2 * PERIOD
    starts = [0.0] + starts[1:len(codes)]
    text = f"""clock path dcc qtrim phdrv
.include {header}
.include {cells}
.include phdrv.spice
.subckt bench_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
.ends bench_inv

* SUPPLIES
Vdcc vdd_dcc 0 {vdd}
Vqtrim vdd_qtrim 0 {vdd}
Vphdrv vdd_phdrv 0 {vdd}
Vcode vcode 0 {vdd}
Iref_dcc_i vdd_dcc iref_dcc_i 25u
Iref_dcc_q vdd_dcc iref_dcc_q 25u
Iref_qtrim_i vdd_qtrim iref_qtrim_i 25u
Iref_qtrim_q vdd_qtrim iref_qtrim_q 25u

* CLOCKS
"""
    for k, name in enumerate(PHASES):
        text += clock_source(name, T_FIRST + k * PERIOD / 4, vdd)
    text += "\n* CODES\n"
    text += code_driver("di", sweep, starts, vdd)
    text += code_driver("dq", fixed, starts, vdd)
    text += code_driver("qi", fixed, starts, vdd)
    text += code_driver("qq", sweep, starts, vdd)
    text += "\n* CLOCK PATH\n"
    for pair, p, n in (("i", "ck0", "ck180"), ("q", "ck90", "ck270")):
        bits_d = " ".join(f"d{pair}{b}" for b in range(5, -1, -1))
        bits_q = " ".join(f"q{pair}{b}" for b in range(5, -1, -1))
        text += (f"Xdcc_{pair} {p} {n} {bits_d} iref_dcc_{pair} dp_{pair} dn_{pair} vdd_dcc 0 dcc\n"
                 f"Xqtrim_{pair} dp_{pair} dn_{pair} {bits_q} iref_qtrim_{pair} qp_{pair} qn_{pair} vdd_qtrim 0 qtrim\n"
                 f"Xdrv_{p} qp_{pair} {p}_out vdd_phdrv 0 phdrv\n"
                 f"Xdrv_{n} qn_{pair} {n}_out vdd_phdrv 0 phdrv\n")
    for name in PHASES:
        text += f"Cload_{name} {name}_out 0 {LOAD}\n"
    outs = " ".join(f"v({name}_out)" for name in PHASES)
    text += f"""
.tran 0.5p {tstop:.4e}
.control
run
let tlast = time[length(time)-1]
echo "last_time = $&tlast"
wrdata wave.dat {outs} i(vdcc) i(vqtrim) i(vphdrv)
.endc
.end
"""
    return text, tstop


# MEASUREMENT

def source_edge(phase, rising, after):
    """First source crossing of this phase and direction at or after a given time."""
    if phase not in PHASES:
        raise MeasureError(f"unknown phase {phase!r}")
    after = scalar(after, "time")
    offset = T_FIRST + PHASES.index(phase) * PERIOD / 4 + (0 if rising else PERIOD / 2)
    n = max(np.ceil((after - offset) / PERIOD - 1e-9), 0)
    return offset + n * PERIOD


def phase_edges(t, wave, level):
    """Crossings of every phase driver output, keyed by phase and direction."""
    return {(p, rising): crossings(t, wave[f"{p}_out"], level, 1 if rising else -1) for p, rising in EDGES}


def edge_delays(edges, window):
    """Delay of every output edge from the first source edge of its kind at or after window."""
    row = {}
    for p, rising in EDGES:
        src = source_edge(p, rising, window)
        row[(p, rising)] = first_after(edges[(p, rising)], src + MIN_DELAY) - src
    return row


def measure_waves(wave, codes, starts, vdd):
    """Delays at every code of one deck, and power and shape at code 32 where the deck holds it."""
    t, *columns = series(wave.get("time"), **{name: wave.get(name) for name in COLUMNS})
    wave = dict(zip(COLUMNS, columns))
    vdd = scalar(vdd, "vdd", positive=True)
    codes = list(codes)
    starts = edge_list(starts, "code change times")
    if len(starts) != len(codes) + 1:
        raise MeasureError(f"{len(codes)} codes need {len(codes) + 1} change times, got {len(starts)}")
    if len(set(codes)) != len(codes):
        raise MeasureError("a code appears twice in the sweep")
    if starts[0] < t[0] or starts[-1] > t[-1]:
        raise MeasureError("the code changes lie outside the run")

    # The power window ends 50 ps after the next change time, which is quiet only at the end of a deck.
    if MID in codes and codes[-1] != MID:
        raise MeasureError("code 32 must be the last code of its deck")

    edges = phase_edges(t, wave, vdd / 2)
    delays = {}
    power = None
    for index, code in enumerate(codes):
        # the last full period before the next code change, checked against the one before
        window = starts[index + 1] - 2 * PERIOD + 40e-12
        if window - PERIOD < starts[index]:
            raise MeasureError(f"code {code} is held for less than three periods")
        delays[code] = edge_delays(edges, window)
        earlier = edge_delays(edges, window - PERIOD)
        moved = max(abs(delays[code][key] - earlier[key]) for key in EDGES)
        if moved > SETTLE_TOL:
            raise MeasureError(f"code {code} has not settled: an edge moved {moved * 1e12:.3f} ps "
                               "in its last period")
        if code == MID:
            lo, hi = starts[index + 1] - 4 * PERIOD + 50e-12, starts[index + 1] + 50e-12
            power = {k: supply_power(t, wave[f"i_{k}"], vdd, lo, hi) for k in SUPPLIES}
            power["shape"] = shape_at(t, wave, edges, window, vdd)
    return delays, power


def measure_run(folder, codes, starts, vdd):
    return measure_waves(spice.read_wrdata(folder / "wave.dat", COLUMNS), codes, starts, vdd)


def crossing_rows(edges, first, count):
    """Crossings a (ck0 rise with ck180 fall) and b (ck0 fall with ck180 rise) of the I pair in
    each of count periods from first."""
    first = scalar(first, "first period")
    rows = []
    for n in range(count):
        row = edge_delays(edges, first + n * PERIOD)
        rows.append(((row[("ck0", True)] + row[("ck180", False)]) / 2,
                     (row[("ck0", False)] + row[("ck180", True)]) / 2))
    return np.array(rows)


def settle_periods(rows, tolerance=SETTLE_TOL):
    """Periods a code must be held until both crossings stay within tolerance of their last value.

    The last quarter of the rows must already be settled, or the run was too short to tell."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] < 4 or not np.all(np.isfinite(rows)):
        raise MeasureError(f"crossing rows must be at least 4 finite pairs, got shape {rows.shape}")
    tolerance = scalar(tolerance, "tolerance", positive=True)
    off = np.abs(rows - rows[-1]).max(axis=1) > tolerance
    held = int(np.flatnonzero(off)[-1]) + 2 if off.any() else 1
    if held > rows.shape[0] - rows.shape[0] // 4:
        raise MeasureError(f"the crossings settle only after {held} of {rows.shape[0]} periods")
    return held


def measure_steps(wave, starts, vdd):
    """Periods to settle in every segment of a stepped deck, the first one (from the operating
    point) included."""
    t, *columns = series(wave.get("time"), **{name: wave.get(name) for name in COLUMNS})
    wave = dict(zip(COLUMNS, columns))
    vdd = scalar(vdd, "vdd", positive=True)
    starts = edge_list(starts, "code change times")
    if len(starts) < 2 or starts[0] < t[0] or starts[-1] > t[-1]:
        raise MeasureError("the stepped deck needs its code changes inside the run")
    edges = phase_edges(t, wave, vdd / 2)
    held = []
    for first, last in zip(starts[:-1], starts[1:]):
        count = int(round((last - first) / PERIOD)) - 1
        held.append(settle_periods(crossing_rows(edges, first, count)))
    return held


def step_figures(codes, held):
    """Periods to settle after each step of the deck and the worst of them."""
    codes = list(codes)
    if not isinstance(held, (list, tuple)) or len(held) != len(codes) or len(codes) < 2:
        raise MeasureError(f"{len(codes)} codes need as many settling counts, got {held!r}")
    counts = [scalar(h, "settling periods", positive=True) for h in held]
    fig = {"dcc_settle_start_periods": counts[0]}
    for before, after, count in zip(codes[:-1], codes[1:], counts[1:]):
        fig[f"dcc_settle_{before:02d}_{after:02d}_periods"] = count
    fig["dcc_settle_max_periods"] = max(counts[1:])
    fig["dcc_settle_max_ns"] = fig["dcc_settle_max_periods"] * PERIOD * 1e9
    return fig


def run_steps():
    codes = list(STEP_CODES)
    dwell = [SETTLE_CYCLES] + [STEP_PERIODS] * (len(codes) - 1)
    starts = segment_starts(dwell)
    folder = spice.run_dir("clockpath_steps")
    vdd = spice.vdd()
    text, tstop = deck(folder, codes, starts, vdd)
    spice.run(folder, "clockpath.cir", text, tstop)
    wave = spice.read_wrdata(folder / "wave.dat", COLUMNS)
    return measure_steps(wave, starts, vdd)


def shape_at(t, wave, edges, window, vdd):
    """Duty, 20-80 % edge and UI widths of the phase driver outputs in one period."""
    out = {}
    rise_at = {}
    for p in PHASES:
        src = source_edge(p, True, window)
        r = first_after(edges[(p, True)], src + MIN_DELAY)
        f = first_after(edges[(p, False)], r)
        r2 = first_after(edges[(p, True)], f)
        out[f"duty_{p}"] = (f - r) / (r2 - r) * 100
        rise_at[p] = r

        y = wave[f"{p}_out"]
        lo_r = first_after(crossings(t, y, 0.2 * vdd, 1), r - 60e-12)
        hi_r = first_after(crossings(t, y, 0.8 * vdd, 1), lo_r)
        hi_f = first_after(crossings(t, y, 0.8 * vdd, -1), r)
        lo_f = first_after(crossings(t, y, 0.2 * vdd, -1), hi_f)
        if not (lo_r < r < hi_r and hi_f < f < lo_f):
            raise MeasureError(f"the {p} edges do not pass 20, 50 and 80 % in order")
        out[f"rise_{p}"] = hi_r - lo_r
        out[f"fall_{p}"] = lo_f - hi_f

    # slot k opens on the rise of phase k and closes on the fall of phase k-1
    for k, p in enumerate(PHASES):
        before = PHASES[k - 1]
        close = first_after(edges[(before, False)], rise_at[p])
        out[f"ui{k}"] = close - rise_at[p]
    return out


def run_half(span):
    codes, dwell = gray_sweep(*span)
    starts = segment_starts(dwell)
    folder = spice.run_dir(f"clockpath_{span[0]:02d}_{span[1]:02d}")
    vdd = spice.vdd()
    text, tstop = deck(folder, codes, starts, vdd)
    spice.run(folder, "clockpath.cir", text, tstop)
    return measure_run(folder, codes, starts, vdd)


def cpu_seconds():
    return spice.cpu_seconds()


# FIGURES

def check_delays(delays):
    """Every code from 0 to 63 with a positive, finite delay for each edge."""
    if not isinstance(delays, dict) or set(delays) != set(range(64)):
        raise MeasureError("the sweep does not hold exactly the codes 0 to 63")
    for code in range(64):
        row = delays[code]
        for p, rising in EDGES:
            name = f"code {code} {p} {'rise' if rising else 'fall'} delay"
            if not isinstance(row, dict) or (p, rising) not in row:
                raise MeasureError(f"{name} is missing")
            scalar(row[(p, rising)], name, positive=True)


def dcc_figures(delays):
    """Range, steps and centre drift of the I pair, from crossing a (ck0 rise) and crossing b (ck0 fall)."""
    check_delays(delays)
    ps = 1e12
    codes = range(64)
    a = np.array([(delays[k][("ck0", True)] + delays[k][("ck180", False)]) / 2 for k in codes]) * ps
    b = np.array([(delays[k][("ck0", False)] + delays[k][("ck180", True)]) / 2 for k in codes]) * ps
    a -= a[MID]
    b -= b[MID]
    trim = (b - a) / 2
    centre = (a + b) / 2
    steps = np.concatenate([np.abs(np.diff(a)), np.abs(np.diff(b))])

    # A higher code moves a earlier and b later, so both signed steps are positive when monotonic.
    signed = np.concatenate([-np.diff(a), np.diff(b)])
    fig = {
        "dcc_range_plus_ps": trim[63],
        "dcc_range_minus_ps": -trim[0],
        "dcc_step_max_ps": steps.max(),
        "dcc_step_min_ps": signed.min(),
        "dcc_centre_drift_ps": np.abs(centre).max(),
    }

    # The trim is half the change of the high time, so an error e needs a trim of -e / 2.
    for error in BENCH_ERRORS:
        name = f"{'plus' if error > 0 else 'minus'}{abs(error):g}"
        code = int(np.argmin(np.abs(trim + error / 2)))
        fig[f"dcc_code_{name}"] = code
        fig[f"dcc_drift_{name}_ps"] = centre[code]
    return fig


def qtrim_figures(delays):
    """Range and steps of the Q pair, the worst of its four edges."""
    check_delays(delays)
    ps = 1e12
    q = np.array([[delays[k][(p, r)] for p in ("ck90", "ck270") for r in (True, False)] for k in range(64)]) * ps
    q -= q[MID]
    fig = {
        "qtrim_range_plus_ps": q[63].min(),
        "qtrim_range_minus_ps": -q[0].max(),
    }
    fig["qtrim_range_ps"] = min(fig["qtrim_range_plus_ps"], fig["qtrim_range_minus_ps"])
    fig["qtrim_step_max_ps"] = np.abs(np.diff(q, axis=0)).max()
    fig["qtrim_step_min_ps"] = np.diff(q, axis=0).min()
    return fig


def power_figures(power):
    """Supply power at code 32: each dcc and qtrim, the four phase drivers, and the whole path."""
    if not isinstance(power, dict):
        raise MeasureError("no power at code 32")
    watts = {k: scalar(power.get(k), f"{k} power", positive=True) for k in SUPPLIES}
    return {
        "dcc_power_mw": watts["dcc"] / 2 * 1e3,
        "qtrim_power_mw": watts["qtrim"] / 2 * 1e3,
        "phdrv_power_mw": watts["phdrv"] * 1e3,
        "clock_path_power_mw": (watts["dcc"] + watts["qtrim"] + watts["phdrv"]) * 1e3,
    }


def shape_figures(shape):
    """Duty, worst 20-80 % edge and UI widths of the phase driver outputs at code 32."""
    if not isinstance(shape, dict):
        raise MeasureError("no output shape at code 32")
    names = [f"{kind}_{p}" for kind in ("duty", "rise", "fall") for p in PHASES] + [f"ui{k}" for k in range(4)]
    value = {name: scalar(shape.get(name), name, positive=True) for name in names}
    ps = 1e12
    fig = {f"phdrv_duty_{p}_pct": value[f"duty_{p}"] for p in PHASES}
    fig["phdrv_rise_max_ps"] = max(value[f"rise_{p}"] for p in PHASES) * ps
    fig["phdrv_fall_max_ps"] = max(value[f"fall_{p}"] for p in PHASES) * ps
    fig["phdrv_edge_max_ps"] = max(fig["phdrv_rise_max_ps"], fig["phdrv_fall_max_ps"])
    widths = [value[f"ui{k}"] * ps for k in range(4)]
    for k, w in enumerate(widths):
        fig[f"ui{k}_ps"] = w
    fig["ui_spread_ps"] = max(widths) - min(widths)
    return fig


def summarise(delays, power, held):
    check_delays(delays)
    if not isinstance(power, dict):
        raise MeasureError("no power at code 32")
    ps = 1e12
    fig = {}

    # per-code delays
    for k in range(64):
        for p, pair in (("ck0", "dcc"), ("ck180", "dcc"), ("ck90", "qtrim"), ("ck270", "qtrim")):
            fig[f"{pair}_c{k:02d}_{p}_rise_ps"] = delays[k][(p, True)] * ps
            fig[f"{pair}_c{k:02d}_{p}_fall_ps"] = delays[k][(p, False)] * ps

    fig.update(dcc_figures(delays))
    fig.update(qtrim_figures(delays))
    fig.update(power_figures(power))
    fig.update(shape_figures(power.get("shape")))
    fig.update(step_figures(STEP_CODES, held))
    return fig


def main():
    # two decks of 32 codes each and the stepped deck, side by side
    halves = [(0, 31), (32, 63)]
    with ThreadPoolExecutor(max_workers=3) as pool:
        steps = pool.submit(run_steps)
        results = list(pool.map(run_half, halves))
        held = steps.result()
    delays = {}
    power = None
    for part, pw in results:
        delays.update(part)
        power = pw or power
    if power is None:
        raise MeasureError("code 32 was not simulated")
    fig = summarise(delays, power, held)
    for name, value in fig.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError, OSError, ValueError) as err:
        print(f"clockpath: {err}", file=sys.stderr)
        spice.print_cpu()
        sys.exit(1)
