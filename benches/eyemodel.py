#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lanemeas  # noqa: E402
import spice  # noqa: E402
from lanemeas import MeasureError  # noqa: E402

ROOT = spice.ROOT
HERE = Path(__file__).resolve().parent
UI_PS = 40
PERIOD_PS = 4 * UI_PS
SEGMENTS = 24
PATH_CELLS = ["mux4", "predrv", "drvseg", "taildac", "pad"]

# CHARACTERISATION PATTERN
# Both streams start low, then each stream steps up and back down once, every step in
# slot 0 and held for HOLD_PERIODS. A 1010 burst on the cursor stream and one quiet period
# follow, so the run ends in the state it started from.
CLOCK_RISE_PS = 140            # first rising 50 % crossing of ck0
EDGE_PS = 25                   # 0-100 %, so 15 ps from 20 to 80 %
DATA_EDGE_PS = 20
LEAD_PERIODS = 1
HOLD_PERIODS = 1
STEPS = [("cursor", 1), ("post", 1), ("cursor", 0), ("post", 0)]
BURST = [1, 0, 1, 0]           # cursor bits in slots 0 to 3 of the period after the steps
ADVANCES_PS = np.arange(0.0, 15.01, 0.25)
SETTLE_LIMIT = 0.01            # start and end levels of the same state, against the swing
STEP_COLUMNS = ["padp", "padn", "linep", "linen", "phase0", "far"]

# MODEL RUN
GRID_PS = 1
COMPARED_BITS = 260
FINE_SPAN_PS = 200             # fine channel taps after the first arrival
TAIL_BLOCKS = [(800, 10), (3000, 40), (10000, 100)]   # (reach, block width) past the fine taps
CHANNEL_SPAN_PS = 8000         # channel taps kept after the first arrival
BER_Q = 7.034                  # Q at a 1e-12 error rate

# TRANSISTOR CHECK
CHECK_BITS = 180               # bits sent, of which the first CHECK_SETTLE_BITS are not compared
CHECK_SETTLE_BITS = 40


class EyeModelError(RuntimeError):
    pass


# CORNER VALUES

def header_param(header_text, name):
    """A .param value from the corner header, e.g. rfactor."""
    found = re.findall(rf"(?mi)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", header_text)
    if not found:
        raise EyeModelError(f"the corner header sets no {name}")
    return float(found[-1])


def code_bits(value, width):
    if not 0 <= value < 2 ** width:
        raise EyeModelError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


# DRIVER PINS

def subckt_ports(text, name):
    """Port names of .subckt NAME, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?mi)^\.subckt\s+{name}\s+(.*)$", joined)
    if not found:
        raise EyeModelError(f"no .subckt {name}")
    return [p for p in found.group(1).split() if "=" not in p]


def segment_roles(ffe):
    cursor, post, lift = ffe
    if min(ffe) < 0 or cursor + post + lift != SEGMENTS:
        raise EyeModelError(f"FFE setting {cursor}/{post}/{lift} does not fill {SEGMENTS} segments")
    return ["c"] * cursor + ["p"] * post + ["l"] * lift


def driver_pin_levels(ports, ffe, tail):
    """Static level (0 or 1) of every leg enable, its complement and the tail code pins."""
    roles = segment_roles(ffe)
    tail_bits = dict(zip(["tc4", "tc3", "tc2", "tc1", "tc0"], code_bits(tail, 5)))
    levels = {}
    for port in ports:
        enable = re.fullmatch(r"e([cpl])(b?)(\d+)", port)
        if port in tail_bits:
            levels[port] = tail_bits[port]
        elif enable:
            on = int(roles[int(enable.group(3))] == enable.group(1))
            levels[port] = 1 - on if enable.group(2) else on
    return levels


def driver_instance(ports, ffe, tail):
    nets = {"cp": "pc", "cn": "pcn", "pp": "pp", "pn": "ppn", "iref": "iref_tail",
            "txp": "txp", "txn": "txn", "vdd": "vdds", "vss": "0"}
    levels = driver_pin_levels(ports, ffe, tail)
    pins = []
    for port in ports:
        if port in nets:
            pins.append(nets[port])
        elif port in levels:
            pins.append("vdds" if levels[port] else "0")
        else:
            raise EyeModelError(f"driver pin {port} has no known role")
    return "Xdrv " + " ".join(pins) + " driver"


# CHARACTERISATION STIMULUS

def clock_source(name, rise_ps, vdd):
    """Bench phase through 50 ohm, rising at rise_ps + n * period, at its own level at time 0."""
    edges = sorted([(rise_ps % PERIOD_PS, 1), ((rise_ps + PERIOD_PS // 2) % PERIOD_PS, 0)])
    first = next(((t, up) for t, up in edges if t > EDGE_PS / 2), (edges[0][0] + PERIOD_PS, edges[0][1]))
    start, end = (0, vdd) if first[1] else (vdd, 0)
    return [f"V{name} {name}_src 0 pulse({start} {end} {first[0] - EDGE_PS / 2:g}p {EDGE_PS}p {EDGE_PS}p "
            f"{PERIOD_PS // 2 - EDGE_PS}p {PERIOD_PS}p)",
            f"R{name} {name}_src {name} 50",
            f"Cw_{name} {name} 0 {{0.15f*cfactor*wirescale}}"]


def step_schedule():
    """(period, stream, level) of every step, the burst's period and the stop time in ps."""
    schedule = [(LEAD_PERIODS + k * HOLD_PERIODS, stream, level) for k, (stream, level) in enumerate(STEPS)]
    burst = LEAD_PERIODS + len(STEPS) * HOLD_PERIODS
    stop = CLOCK_RISE_PS + (burst + 2) * PERIOD_PS + UI_PS
    return schedule, burst, stop


def data_pwl(changes, vdd):
    """Inverter input for a mux data pin: changes is a list of (time_ps, level at the pin)."""
    level = changes[0][1]
    points = [(0.0, vdd * (1 - level))]
    for time, new in changes[1:]:
        if new != level:
            points.append((time - DATA_EDGE_PS / 2, vdd * (1 - level)))
            points.append((time + DATA_EDGE_PS / 2, vdd * (1 - new)))
            level = new
    return "pwl(" + " ".join(f"{t:g}p {v:.4g}" for t, v in points) + ")"


def stimulus_text(ports, ffe, tail, vdd, changes, stop):
    """Supplies, bench clocks, mux data and driver for a transient to stop (ps).

    changes maps (stream prefix 'c' or 'p', slot) to a list of (time_ps, level) for its pins.
    """
    lines = ["* SUPPLY AND REFERENCES", "Vdds vdds 0 {vdd}"]
    lines += [f"I{name} vdds {name} 25u" for name in ("iref_pdc", "iref_pdp", "iref_tail")]
    lines += ["", "* BENCH CLOCKS"]
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        lines += clock_source(name, CLOCK_RISE_PS + k * UI_PS, vdd)
    lines += ["", "* MUX DATA"]
    for (prefix, slot), pin_changes in sorted(changes.items()):
        inverted = [(t, 1 - level) for t, level in pin_changes]
        lines.append(f"Vi{prefix}{slot} i{prefix}{slot} 0 {data_pwl(pin_changes, vdd)}")
        lines.append(f"Vi{prefix}n{slot} i{prefix}n{slot} 0 {data_pwl(inverted, vdd)}")
    lines += ["", "* DRIVER", driver_instance(ports, ffe, tail), "", f".tran 0.5p {stop}p 0 1p"]
    return "\n".join(lines) + "\n"


def pin_change_time(period, slot):
    """Slot k's pins change 60 ps before the slot opens, half-way through the time it is shut."""
    return CLOCK_RISE_PS + period * PERIOD_PS + slot * UI_PS - 60


def path_stimulus(ports, ffe, tail, vdd):
    schedule, burst, stop = step_schedule()
    changes = {}
    for stream, prefix in (("cursor", "c"), ("post", "p")):
        for slot in range(4):
            changes[(prefix, slot)] = [(0.0, 0)] + [(pin_change_time(period, slot), level)
                                                   for period, name, level in schedule if name == stream]
    for slot, bit in enumerate(BURST):
        changes[("c", slot)] += [(pin_change_time(burst, slot), bit), (pin_change_time(burst + 1, slot), 0)]
    return stimulus_text(ports, ffe, tail, vdd, changes, stop), schedule, burst, stop


def prbs_stimulus(ports, ffe, tail, vdd, bits, tail_ps):
    """Bits in the slice's slot order (each nibble from slot 1), the post-cursor one UI late."""
    changes = {(prefix, slot): [(0.0, 0)] for prefix in ("c", "p") for slot in range(4)}
    previous = 0
    for index, bit in enumerate(bits):
        period, slot = divmod(index + 1, 4)
        when = pin_change_time(period + LEAD_PERIODS, slot)
        changes[("c", slot)].append((when, int(bit)))
        changes[("p", slot)].append((when, previous))
        previous = int(bit)
    stop = CLOCK_RISE_PS + ((len(bits) + 1) // 4 + LEAD_PERIODS + 1) * PERIOD_PS + tail_ps
    return stimulus_text(ports, ffe, tail, vdd, changes, stop), stop


def levels_file(folder):
    names = [ROOT / "circuits" / "driver.sp", ROOT / "circuits" / "txslice.sp", ROOT / "channel" / "channel.sp"]
    for path in names:
        if not path.is_file():
            raise EyeModelError(f"{path} is missing")
    text = (ROOT / "circuits" / "txslice.sp").read_text()
    if not re.search(r"(?m)^\.subckt phdrv ", text) or not re.search(r"(?m)^\.subckt ckdummy ", text):
        raise EyeModelError("circuits/txslice.sp holds no phdrv or ckdummy")
    (Path(folder) / "levels.spice").write_text("".join(f".include {p}\n" for p in names))
    (Path(folder) / "path.spice").write_text(f".include {HERE / 'eyepath.sp'}\n")


def prepare(folder, cell_names):
    """corner.spice, cells.spice and levels.spice in the run folder; the header text."""
    header = spice.header(folder)
    cells = spice.cells(folder, cell_names)
    if Path(cells).name != "cells.spice" or Path(cells).parent != Path(folder):
        (Path(folder) / "cells.spice").write_text(f".include {cells}\n")
    levels_file(folder)
    return Path(header).read_text()


# STEP RESPONSES

def norton_current(time, pad_p, pad_n, line_p, line_n, load_ohm, pad_farad):
    """Differential current that the driver sends into the pad network (load, pad and line).

    Each side's current is what its load, pad and line take beyond the current from vdd, which
    drops out of the difference, so a positive current raises txp against txn.
    """
    t, vp, vn, ip, inn = lanemeas.series(time, pad_p=pad_p, pad_n=pad_n, line_p=line_p, line_n=line_n)
    load_ohm = lanemeas.scalar(load_ohm, "load_ohm", positive=True)
    pad_farad = lanemeas.scalar(pad_farad, "pad_farad", positive=True)
    diff = vp - vn
    return diff / load_ohm + pad_farad * np.gradient(diff, t) + (ip - inn)


def rising_crossings(time, v, level):
    return lanemeas.crossings(time, v, level, 1)


def step_responses(grid, current, slot_opens, schedule, hold_ps, end_period=None):
    """Each step's change of current from the level before it, from its slot opening on.

    Returns (levels, steps): levels maps the state (cursor, post) to its settled current, from the
    last quarter of the hold that ends in it. The run starts and ends in (0, 0), so its first level
    is kept under 'start' and its last, at the end of end_period (the last step's period unless
    given), under (0, 0). steps maps (stream, level) to the change on grid offsets 0 .. hold_ps.
    """
    g, i = lanemeas.series(grid, current=current)
    opens = lanemeas.edge_list(slot_opens, "slot openings")
    if len(schedule) == 0:
        raise MeasureError("no steps")
    samples = int(hold_ps / GRID_PS)
    state = (0, 0)
    levels, steps = {}, {}

    def settled(end):
        window = (g > end - hold_ps / 4 * 1e-12) & (g <= end)
        if np.count_nonzero(window) < 4:
            raise MeasureError("too few points to take a settled level")
        return float(np.mean(i[window]))

    for number, (period, stream, level) in enumerate(schedule):
        if period >= len(opens):
            raise MeasureError(f"no slot opening for period {period}")
        start = opens[period]
        before = settled(start)
        if number == 0:
            levels["start"] = before
        levels[state] = before
        offsets = start + np.arange(samples + 1) * GRID_PS * 1e-12
        if offsets[-1] > g[-1]:
            raise MeasureError("the run ends inside a hold")
        steps[(stream, level)] = np.interp(offsets, g, i) - before
        state = (level, state[1]) if stream == "cursor" else (state[0], level)
    last = schedule[-1][0] if end_period is None else end_period
    if last >= len(opens):
        raise MeasureError(f"no slot opening for period {last}")
    levels[state] = settled(opens[last] + hold_ps * 1e-12)
    return levels, steps


def burst_current(grid, start, levels, steps, advance_ps):
    """Cursor current over the burst from the step shapes, each edge after the first moved
    advance_ps earlier. start is the slot 0 opening of the burst's period."""
    g = np.asarray(grid, dtype=float)
    current = np.full(g.size, levels[(0, 0)])
    size = levels[(1, 0)] - levels[(0, 0)]
    previous = 0
    for slot, bit in enumerate(BURST):
        if bit == previous:
            continue
        shape = normalised(steps[("cursor", bit)])
        when = start + (slot * UI_PS - (advance_ps if slot > 0 else 0.0)) * 1e-12
        offset = (g - when) / (GRID_PS * 1e-12)
        current += (size if bit else -size) * np.where(offset <= 0, 0.0,
                                                       np.interp(offset, np.arange(shape.size), shape, right=1.0))
        previous = bit
    return current


def fit_advance(grid, current, start, levels, steps):
    """How much earlier an edge comes when the stream's previous edge was one UI before it, in ps.

    The step shapes are measured after a long run. An edge one UI after the last finds the mux
    short of its full swing and crosses early, so the burst is matched by moving every edge but
    its first earlier by one common amount, the one with the least RMS error.
    """
    g, i = lanemeas.series(grid, current=current)
    start = lanemeas.scalar(start, "burst start")
    window = (g >= start) & (g <= start + (len(BURST) + 4) * UI_PS * 1e-12)
    if np.count_nonzero(window) < 10:
        raise MeasureError("the run does not cover the burst")
    errors = [np.sqrt(np.mean((burst_current(g[window], start, levels, steps, a) - i[window]) ** 2))
              for a in ADVANCES_PS]
    best = int(np.argmin(errors))
    if best == len(ADVANCES_PS) - 1:
        raise MeasureError(f"the burst asks for an advance at the end of the search ({ADVANCES_PS[best]} ps)")
    return float(ADVANCES_PS[best])


def settling_error(levels):
    """Change of the start state's level over the run, against the largest level difference."""
    values = [v for k, v in levels.items() if k != "start"]
    swing = max(values) - min(values)
    if not swing > 0:
        raise MeasureError("the levels do not differ")
    return abs(levels[(0, 0)] - levels["start"]) / swing


def characterise_path(folder, ffe, tail):
    header = prepare(folder, PATH_CELLS)
    ports = subckt_ports((ROOT / "circuits" / "driver.sp").read_text(), "driver")
    vdd = spice.vdd()
    stimulus, schedule, burst, stop = path_stimulus(ports, ffe, tail, vdd)
    (Path(folder) / "stimulus.spice").write_text(stimulus)
    spice.run(folder, "eyestep.sp", (HERE / "eyestep.sp").read_text(), tstop=stop * 1e-12)
    data = spice.read_wrdata(Path(folder) / "eyestep.dat", STEP_COLUMNS)

    rfactor, cfactor = header_param(header, "rfactor"), header_param(header, "cfactor")
    wirescale = header_param(header, "wirescale")
    load = 50 * rfactor
    pad = (200e-15 + 0.15e-15 * wirescale) * cfactor
    grid = np.arange(0, stop * 1e-12, GRID_PS * 1e-12)
    current = np.interp(grid, data["time"],
                        norton_current(data["time"], data["padp"], data["padn"], data["linep"],
                                       data["linen"], load, pad))
    opens = rising_crossings(data["time"], data["phase0"], vdd / 2)
    levels, steps = step_responses(grid, current, opens, schedule, HOLD_PERIODS * PERIOD_PS, burst + 1)
    advance = fit_advance(grid, current, opens[burst], levels, steps)
    return {"levels": levels, "steps": steps, "advance_ps": advance, "settling": settling_error(levels),
            "load_ohm": load, "pad_farad": pad, "opens": opens, "grid": grid, "current": current,
            "data": data}


# CHANNEL

def channel_taps(frequency, transfer, delay_guard_ps=20):
    """Far-end volts per ampere of driver current on a GRID_PS grid, from an AC sweep from 0 Hz.

    Returns (first, taps): taps[m] is the response to a one-sample current at lag first + m ps,
    cut CHANNEL_SPAN_PS after the first arrival. The part cut off is spread evenly over the
    second half of the taps, where the response is a slow skin-effect tail, so the sum keeps the
    DC transfer without a lone step at the cut.
    """
    f = np.asarray(frequency, dtype=float)
    z = np.asarray(transfer, dtype=complex)
    if f.ndim != 1 or f.size < 3 or z.shape != f.shape:
        raise MeasureError("the AC sweep is missing or has the wrong shape")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))):
        raise MeasureError("the AC sweep holds values that are not finite")
    step = f[1] - f[0]
    if f[0] != 0 or step <= 0 or not np.allclose(np.diff(f), step, rtol=1e-6):
        raise MeasureError("the AC sweep must be on a linear grid from 0 Hz")
    samples = int(round(1 / (step * GRID_PS * 1e-12)))
    if samples < 2 * f.size:
        raise MeasureError("the AC sweep reaches past the grid's Nyquist frequency")

    # A one-sample current of 1 A lasts GRID_PS, so the taps are the inverse transform itself.
    taps = np.fft.irfft(z.real + 1j * np.where(np.arange(f.size) == 0, 0, z.imag), n=samples)
    peak = int(np.argmax(np.abs(taps)))
    arrival = np.flatnonzero(np.abs(taps[:peak + 1]) > 0.01 * abs(taps[peak]))[0]
    first = max(int(arrival) - delay_guard_ps // GRID_PS, 0)
    kept = taps[first:first + CHANNEL_SPAN_PS // GRID_PS].copy()
    kept[kept.size // 2:] += (z[0].real - kept.sum()) / (kept.size - kept.size // 2)
    return first, kept


def characterise_channel(folder):
    prepare(folder, ["pad"])
    spice.run(folder, "eyechannel.sp", (HERE / "eyechannel.sp").read_text())
    path = Path(folder) / "eyechannel.dat"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise EyeModelError(f"{path}: {error}") from error
    if data.shape[1] != 6:
        raise EyeModelError(f"{path}: {data.shape[1]} columns, expected 6")
    first, taps = channel_taps(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return {"first_ps": first * GRID_PS, "taps": taps, "dc_ohm": float(data[0, 1])}


# NOISE AND JITTER

def noise_stimulus(ports, ffe, tail, vdd):
    """Static sources with slot 0 open and both streams high, the eye's upper inner level."""
    lines = ["Vdds vdds 0 {vdd}"] + [f"I{name} vdds {name} 25u" for name in ("iref_pdc", "iref_pdp", "iref_tail")]
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        level = vdd if name in ("ck0", "ck270") else 0
        lines += [f"V{name} {name}_src 0 dc {level}", f"R{name} {name}_src {name} 50",
                  f"Cw_{name} {name} 0 {{0.15f*cfactor*wirescale}}"]
    for prefix, bit in (("c", 1), ("p", 1)):
        for slot in range(4):
            lines.append(f"Vi{prefix}{slot} i{prefix}{slot} 0 dc {vdd * (1 - bit)}")
            lines.append(f"Vi{prefix}n{slot} i{prefix}n{slot} 0 dc {vdd * bit}")
    lines += ["Vnoise noise_in 0 dc 0 ac 1", "Rnoise noise_in 0 1k", driver_instance(ports, ffe, tail)]
    return "\n".join(lines) + "\n"


def printed(log_text, name):
    """Last value that ngspice printed as 'name = value'."""
    found = re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=\s*(\S+)", log_text)
    if not found:
        raise MeasureError(f"{name} missing from the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} is {found[-1]!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def operating_point(log_text):
    """Node voltages that ngspice printed as 'name = value' after 'print all'."""
    voltages = {}
    for name, value in re.findall(r"(?m)^([a-z0-9_.#]+)\s*=\s*([-+0-9.eE]+)\s*$", log_text):
        if "#" not in name and name not in ("tlast", "noise_pass"):
            voltages[name] = float(value)
    if len(voltages) < 10:
        raise MeasureError(f"only {len(voltages)} node voltages in the operating point")
    return voltages


def sampler_noise(folder, ffe, tail):
    """RMS differential noise at the sampler input, in V, from 1 MHz to 100 GHz."""
    folder = Path(folder)
    prepare(folder, PATH_CELLS)
    ports = subckt_ports((ROOT / "circuits" / "driver.sp").read_text(), "driver")
    (folder / "stimulus.spice").write_text(noise_stimulus(ports, ffe, tail, spice.vdd()))
    deck = (HERE / "eyenoise.sp").read_text()

    (folder / "solver.spice").write_text(".options klu\n.csparam noise_pass=0\n")
    voltages = operating_point(spice.run(folder, "eyenoise.sp", deck))
    (folder / "solver.spice").write_text(".csparam noise_pass=1\n" + "".join(
        f".nodeset v({name})={value:.9g}\n" for name, value in voltages.items()))
    log = spice.run(folder, "eyenoise.sp", deck)
    return lanemeas.scalar(printed(log, "onoise_total"), "onoise_total", positive=True)


def clock_jitter(folder):
    """RMS jitter of the p0 rising edge: noise at p0 with its phase driver held at the crossing,
    over the slew there. The dcc and qtrim ahead of it are not in the figure."""
    folder = Path(folder)
    prepare(folder, PATH_CELLS)
    deck = (HERE / "eyejitter.sp").read_text()
    (folder / "solver.spice").write_text(".options klu\n.csparam noise_pass=0\n")
    first = spice.run(folder, "eyejitter.sp", deck, tstop=400e-12)
    slew = lanemeas.scalar(printed(first, "slew_v_per_s"), "slew", positive=True)
    crossing = lanemeas.scalar(printed(first, "crossing_v"), "crossing_v", positive=True)
    voltages = operating_point(first)
    (folder / "solver.spice").write_text(f".csparam noise_pass=1\n.csparam crossing_v={crossing:.9g}\n" + "".join(
        f".nodeset v({name})={value:.9g}\n" for name, value in voltages.items()))
    log = spice.run(folder, "eyejitter.sp", deck)
    noise = lanemeas.scalar(printed(log, "onoise_total"), "onoise_total", positive=True)
    return noise / slew


# MODEL PARAMETERS

def bilinear(levels):
    """mean, cursor, post and cross terms of the four static levels in (2c-1) and (2p-1)."""
    try:
        l00, l10, l01, l11 = (float(levels[state]) for state in [(0, 0), (1, 0), (0, 1), (1, 1)])
    except KeyError as error:
        raise MeasureError(f"no level for state {error}") from None
    return {"mean": (l00 + l10 + l01 + l11) / 4, "cursor": (l10 + l11 - l00 - l01) / 4,
            "post": (l01 + l11 - l00 - l10) / 4, "cross": (l00 + l11 - l10 - l01) / 4}


def normalised(step):
    """A step divided by its final value, the mean of its last tenth."""
    s = np.asarray(step, dtype=float)
    if s.ndim != 1 or s.size < 10 or not np.all(np.isfinite(s)):
        raise MeasureError("a step response is missing or not finite")
    final = np.mean(s[-max(s.size // 10, 1):])
    if not abs(final) > 0:
        raise MeasureError("a step response does not move")
    return s / final


def array_line(key, values, digits=7):
    return f"{key} {len(values)} " + " ".join(f"{v:.{digits}g}" for v in values)


def driver_params_text(path_result, ffe):
    fit = bilinear(path_result["levels"])
    lines = ["# driver model, characterised at this corner", f"step_ps {GRID_PS}",
             f"ffe.cursor {ffe[0]}", f"ffe.post {ffe[1]}", f"advance_ps {path_result['advance_ps']:g}"]
    lines += [f"level.{name} {value:.9g}" for name, value in fit.items()]
    for (stream, level), step in path_result["steps"].items():
        lines.append(array_line(f"shape.{stream}.{'rise' if level else 'fall'}", normalised(step)))
    return "\n".join(lines) + "\n"


def tail_spans(length):
    """Block widths in grid steps for the taps past the fine part, wider as the tail flattens."""
    spans, covered = [], 0
    for until, width in TAIL_BLOCKS:
        while covered + width <= min(until, length):
            spans.append(width)
            covered += width
    if covered < length:
        spans.append(length - covered)
    return spans


def channel_params_text(channel_result):
    taps = channel_result["taps"]
    fine = taps[:FINE_SPAN_PS // GRID_PS]
    rest = taps[fine.size:]
    spans = tail_spans(rest.size)
    edges = np.concatenate([[0], np.cumsum(spans)])
    coarse = [rest[a:b].mean() for a, b in zip(edges[:-1], edges[1:])]
    return "\n".join(["# channel and receiver model, characterised at this corner", f"step_ps {GRID_PS}",
                      f"first {channel_result['first_ps'] // GRID_PS}", array_line("span", spans),
                      array_line("fine", fine, 9), array_line("coarse", coarse, 9)]) + "\n"


# MODEL RUN

def model_sources():
    return [ROOT / "rtl" / "prbs.sv", ROOT / "model" / "txpath_m.sv", ROOT / "model" / "channel_m.sv",
            ROOT / "model" / "eye_top.sv"]


def run_model(folder, driver_text, channel_text, ui_widths_ps, first_ps, ffe, timeout=600):
    folder = Path(folder)
    widths = [lanemeas.scalar(w, f"ui width {k}", positive=True) for k, w in enumerate(ui_widths_ps)]
    if len(widths) != 4:
        raise EyeModelError(f"four slot widths are needed, got {len(widths)}")
    (folder / "eye_driver.txt").write_text(driver_text)
    (folder / "eye_channel.txt").write_text(channel_text)
    for name in ("eye_wave.txt", "eye_bits.txt"):
        (folder / name).unlink(missing_ok=True)
    period = sum(widths)

    # The far end is written once the channel's history is full, then for the compared bits.
    warm_ps = first_ps + CHANNEL_SPAN_PS + 12 * period
    words = int(math.ceil((warm_ps + (COMPARED_BITS + 40) * period / 4) / (4 * period)))
    binary = folder / "eye_model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "eye_top", "-o", str(binary)]
                           + [str(p) for p in model_sources()],
                           capture_output=True, text=True, timeout=timeout)
    if build.returncode != 0:
        raise EyeModelError(f"iverilog failed: {build.stderr.strip()[:400]}")
    args = [f"+driver_params={folder / 'eye_driver.txt'}", f"+channel_params={folder / 'eye_channel.txt'}",
            f"+words={words}", f"+write_from_ps={warm_ps:.1f}",
            f"+wave={folder / 'eye_wave.txt'}", f"+bits={folder / 'eye_bits.txt'}",
            f"+ffe_cursor={ffe[0]}", f"+ffe_post={ffe[1]}"]
    args += [f"+ui_w{k}_ps={w:.4f}" for k, w in enumerate(widths)]
    run = subprocess.run(["vvp", "-n", str(binary)] + args, capture_output=True, text=True, timeout=timeout)
    log = run.stdout + run.stderr
    (folder / "eye_model.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?i)fatal|error", log) or "eye_bits =" not in log:
        raise EyeModelError(f"the model run failed: {log.strip()[-400:]}")
    return read_model_wave(folder / "eye_wave.txt"), read_model_bits(folder / "eye_bits.txt")


def channel_params_arrival(path):
    """The 'first' entry of a channel parameter file, in grid steps."""
    found = re.findall(r"(?m)^first\s+(\d+)\s*$", Path(path).read_text())
    if len(found) != 1:
        raise MeasureError(f"{path}: no single 'first' entry")
    return int(found[0]) * GRID_PS


def read_model_wave(path):
    """Time (s) and far-end voltage (V) written by eye_top."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise MeasureError(f"{path}: {data.shape} values, expected two columns")
    time, far = lanemeas.series(data[:, 0] * 1e-12, far=data[:, 1])
    return time, far


def read_model_bits(path):
    """Bits sent and their slot opening times (s), in the order sent."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 14 or data.shape[1] != 2:
        raise MeasureError(f"{path}: {data.shape} values, expected bits and times")
    bits = lanemeas.bit_array(data[:, 0], "model bits")
    times = lanemeas.edge_list(data[:, 1] * 1e-12, "slot openings")
    return bits, times


def model_eye_figures(time, far, bits, edges, arrival_s, ui_s):
    """Eye of the model's far end by the lane's definitions over COMPARED_BITS bits.

    arrival_s is the channel's first arrival, so the bits whose slots open arrival_s before the
    window starts reach the sampler within its first few UIs.
    """
    t, v = lanemeas.series(time, far=far)
    start = t[0]
    stop = min(t[-1], start + (COMPARED_BITS + 4) * ui_s)
    first = int(np.searchsorted(edges, start - arrival_s))
    if first + COMPARED_BITS > len(bits):
        raise MeasureError("the model sent too few bits past its warm-up")
    return lanemeas.lane(t, v, ui_s, start, stop, bits[first:first + COMPARED_BITS + 20], max_shift=20)


# BENCH FUNCTION

def model_eye(folder, ui_widths_ps, ffe=(16, 8, 0), tail=25, path_result=None):
    """Model far-end eye at the current corner, from block runs made here and now; path_result,
    when given, is characterise_path's result at this ffe and tail, which is then not run again.

    Returns a dict of figures: model_eye_height_mv, model_eye_width_ui, model_eye_height_noise_mv,
    model_eye_width_jitter_ui, noise_mv_rms, jitter_ps_rms, model_errors, model_bits, settling_pct,
    edge_advance_ps, the CPU seconds of each part (cpu_path_s ...) and their sum cpu_s.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ffe = tuple(int(n) for n in ffe)
    segment_roles(ffe)
    spent = {}

    def timed(name, work, *args):
        before = spice.cpu_seconds()
        result = work(*args)
        spent[name] = spice.cpu_seconds() - before
        return result

    if path_result is None:
        path_result = timed("path", characterise_path, spice_folder(folder, "eye_path"), ffe, tail)
    if path_result["settling"] > SETTLE_LIMIT:
        raise EyeModelError(f"the start level moved by {path_result['settling']:.2%} of the swing over the run")
    channel_result = timed("channel", characterise_channel, spice_folder(folder, "eye_channel"))
    noise = timed("noise", sampler_noise, spice_folder(folder, "eye_noise"), ffe, tail)
    jitter = timed("jitter", clock_jitter, spice_folder(folder, "eye_jitter"))
    (time, far), (bits, edges) = timed("model", run_model, folder, driver_params_text(path_result, ffe),
                                       channel_params_text(channel_result), ui_widths_ps,
                                       channel_result["first_ps"], ffe)

    ui_s = sum(ui_widths_ps) / 4 * 1e-12
    eye = model_eye_figures(time, far, bits, edges, channel_result["first_ps"] * 1e-12, ui_s)
    figures = {
        "model_eye_height_mv": eye["eye_height"] * 1e3,
        "model_eye_width_ui": eye["eye_width_ui"],
        "model_errors": eye["errors"],
        "model_bits": eye["bits"],
        "noise_mv_rms": noise * 1e3,
        "jitter_ps_rms": jitter * 1e12,
        "settling_pct": path_result["settling"] * 100,
        "edge_advance_ps": path_result["advance_ps"],
    }
    figures.update(with_noise(figures))
    figures.update({f"cpu_{name}_s": value for name, value in spent.items()})
    figures["cpu_s"] = sum(spent.values())
    return figures


def spice_folder(base, name):
    path = Path(base) / name
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                     f"osdi {spice.PDK}/models/osdi/bsimcmg.osdi\n")
    return path


def with_noise(figures, ui_ps=UI_PS):
    """Eye less BER_Q sigma of noise on each side, and less BER_Q sigma of jitter on each side."""
    height = lanemeas.scalar(figures["model_eye_height_mv"], "eye height")
    width = lanemeas.scalar(figures["model_eye_width_ui"], "eye width")
    noise = lanemeas.scalar(figures["noise_mv_rms"], "noise", positive=True)
    jitter = lanemeas.scalar(figures["jitter_ps_rms"], "jitter", positive=True)
    return {"model_eye_height_noise_mv": height - 2 * BER_Q * noise,
            "model_eye_width_jitter_ui": max(width - 2 * BER_Q * jitter / ui_ps, 0.0)}


# CHECK ON TRANSISTORS

def check_against_transistors(folder, bits, ffe, tail, arrival_ps):
    """Far-end eye of the transistor path carrying the model's first CHECK_BITS bits with 40 ps slots."""
    folder = Path(folder)
    prepare(folder, PATH_CELLS)
    ports = subckt_ports((ROOT / "circuits" / "driver.sp").read_text(), "driver")
    sent = lanemeas.bit_array(bits, "bits")[:CHECK_BITS]
    if sent.size < CHECK_BITS:
        raise MeasureError(f"{sent.size} bits for a check of {CHECK_BITS}")
    text, stop = prbs_stimulus(ports, ffe, tail, spice.vdd(), sent, arrival_ps + 12 * UI_PS)
    (folder / "stimulus.spice").write_text(text)
    spice.run(folder, "eyestep.sp", (HERE / "eyestep.sp").read_text(), tstop=stop * 1e-12)
    data = spice.read_wrdata(folder / "eyestep.dat", STEP_COLUMNS)

    # Bit CHECK_SETTLE_BITS opens its slot this long after ck0's first rise, the phase driver aside.
    period, slot = divmod(CHECK_SETTLE_BITS + 1, 4)
    opens = rising_crossings(data["time"], data["phase0"], spice.vdd() / 2)
    start = opens[0] + ((period + LEAD_PERIODS) * PERIOD_PS + slot * UI_PS + arrival_ps) * 1e-12
    return lanemeas.lane(data["time"], data["far"], UI_PS * 1e-12, start, (stop - 2 * UI_PS) * 1e-12,
                         sent[CHECK_SETTLE_BITS:], max_shift=20)


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ui-ps", default="40,40,40,40", help="slot widths w0..w3 in ps")
    parser.add_argument("--run", default="eyemodel", help="run folder name")
    parser.add_argument("--check", action="store_true",
                        help="then send the model's first bits through the transistor path and channel")
    args = parser.parse_args()
    try:
        widths = [float(w) for w in args.ui_ps.split(",")]
    except ValueError:
        raise EyeModelError(f"--ui-ps {args.ui_ps!r} is not four numbers") from None
    folder = spice.run_dir(args.run)
    figures = model_eye(folder, widths)
    if args.check:
        bits, _ = read_model_bits(folder / "eye_bits.txt")
        arrival = int(channel_params_arrival(folder / "eye_channel.txt"))
        before = spice.cpu_seconds()
        check = check_against_transistors(spice_folder(folder, "eye_check"), bits, (16, 8, 0), 25, arrival)
        figures.update({"check_eye_height_mv": check["eye_height"] * 1e3,
                        "check_eye_width_ui": check["eye_width_ui"], "check_errors": check["errors"],
                        "check_bits": check["bits"], "check_cpu_s": spice.cpu_seconds() - before})
    figures["cpu_s"] = spice.cpu_seconds()
    decimals = {"mv": 2, "ui": 3, "pct": 3, "rms": 3, "s": 1}
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
            continue
        places = next((d for unit, d in decimals.items() if name.endswith(unit)), 0)
        print(f"{name} = {value:.{places}f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, MeasureError, EyeModelError, OSError, subprocess.TimeoutExpired) as error:
        print(f"eyemodel: {error}", file=sys.stderr)
        sys.exit(1)
