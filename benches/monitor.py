#!/usr/bin/env python3
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import spice
from lanemeas import MeasureError, scalar

PERIOD = 160e-12               # one decision a quarter-rate period
CLK_HIGH = 80e-12
CLK_EDGE = 15e-12              # 0-100 %
FIRST_RISE = 400e-12
READ_BEFORE_RISE = 5e-12       # a decision is read just before the next rising clk edge
LEVEL_BEFORE_RISE = 2e-12      # the pad level a decision saw
STEP_FROM, STEP_TO = 65e-12, 110e-12    # after the rising edge, so the sa has decided and the input settles by the next
CHANGE_BEFORE = 60e-12         # code, swap and start level change this long before a segment's first edge
SETTLE_CLOCKS = 3              # decisions discarded after a change of code or swap
SEED_SETTLE_CLOCKS = 2         # seeds only: the bias dip has recovered to 0.01 mV within two decisions
RESOLUTION_MV = 0.5
IREF = 25e-6
MAX_STEP = 2e-12

# A segment searches the flip level by halving steps from its start level. Scan runs start at the
# characterised level with +-128 mV of range, enough for the sa offset at the pad (about 22 mV sigma).
SCAN_FIRST_MV, SCAN_DECISIONS = 64.0, 10

SIGMA_VT_MV = 30.0             # per device, divided by sqrt(nfin x m)
SEEDS = range(1, 21)
LEVEL_CODES = (34, 64, 94)     # about -150, 0 and +150 mV, where the scan meets the pad eye's inner edges
BITS = 7
ZERO_CODE = 64
REFERENCE = (ZERO_CODE, 0)     # a seed's offset is found here first, with the full scan range

# The other five segments of a seed start from the reference's offset on the same 0.25 mV grid, so
# they end in the same bracket. They differed from it by 8.5 mV at most in the 20 seeds at each corner,
# so +-15.75 mV of range is enough and saves three decisions a segment.
NEAR_FIRST_MV, NEAR_DECISIONS = 8.0, 7

# Pad common mode of the lane at each corner; the slow figure is the driver's, the others are its range ends.
PAD_CM = {"typical": 0.50, "slow": 0.425, "fast": 0.56}
DAC_BIAS = "xdac.g"            # gate node of the DAC's sources, inside the monitor's Xdac
BIAS_SETTLE_MV = 0.1           # DAC bias, first against last quarter of a segment's last four decisions
CM_SETTLE_MV = 1.0             # sa input common mode, the same window

# The sa decides a code's level in a transient, which costs about 2 ns of the front end a code, so
# a bench decides only the codes that its figures read. Operating points with the sa in reset give
# the static level of a code, which steers the searches. A code that was not decided has no level.
BENCH_CODES = (0,) + LEVEL_CODES + (127,)
ANCHOR_CODES = LEVEL_CODES            # static levels that steer the first round of a bracket search
BRACKET_ROUNDS = 5
LAST_STEP = 63                        # tscan walks no further than 64 +- 63
LEVEL_FIRST_MV, LEVEL_DECISIONS = 64.0, 11
SECANT_MV = 0.5                # half the spacing of the two operating points about a level
SECANT_PASSES = 4
SECANT_CONVERGED_MV = 0.05
GAIN_RANGE = (0.05, 1.0)       # pad to sa input at DC, about 0.37

FRONT_CELLS = ("monswap", "mondac", "sa")
FRONT_INSTANCES = {"monswap": "xswap", "mondac": "xdac", "sa": "xsa"}

# monclk and mondes take their draws after the front end's from the same generator, so each seed's
# front-end offsets are the ones its residual row always had.
CLOCK_CELLS = ("monclk", "mondes")
TIMING_CELLS = FRONT_CELLS + CLOCK_CELLS + ("div",)
TIMING_SEEDS = SEEDS
TIMING_JOBS = 4                # seeds timed side by side, one ngspice run each
PHS = (0, 1, 2, 3)


# NETLIST PIECES

def subckt_text(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise MeasureError(f"no {name} subckt in the cell text")
    return found.group(0)


def devices(text, name):
    """Device lines of a subckt as (name, fins), the fin count multiplied by m."""
    out = []
    for line in subckt_text(text, name).splitlines():
        if re.match(r"(?i)^N\w+\s", line):
            nfin = re.search(r"(?i)\bnfin=(\d+)", line)
            mult = re.search(r"(?i)\bm=(\d+)", line)
            if not nfin:
                raise MeasureError(f"no nfin on {line.split()[0]} in {name}")
            out.append((line.split()[0], int(nfin.group(1)) * (int(mult.group(1)) if mult else 1)))
    if not out:
        raise MeasureError(f"the {name} subckt holds no devices")
    return out


def variant(text, name, new_name, shifts):
    """A copy of subckt `name` called `new_name`, with delvtrand (volts) set on the devices given."""
    known = {device for device, _ in devices(text, name)}
    unknown = set(shifts) - known
    if unknown:
        raise MeasureError(f"no device {sorted(unknown)} in {name}")
    lines = []
    for line in subckt_text(text, name).splitlines():
        device = line.split()[0] if line.strip() else ""
        if re.match(rf"(?i)^\.subckt\s+{name}\b", line):
            line = re.sub(rf"(?i)^\.subckt\s+{name}\b", f".subckt {new_name}", line)
        elif re.match(r"(?i)^\.ends\b", line):
            line = f".ends {new_name}"
        elif device in shifts:
            line = re.sub(r"(?i)\s+delvtrand=\S+", "", line.split(";")[0])
            line = f"{line.rstrip()} delvtrand={shifts[device]:.6e}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def subckt_names(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def parameter_value(word, parameters, what):
    """A whole number written out or as {name} of a subckt parameter."""
    found = re.fullmatch(r"\{(\w+)\}", word)
    value = parameters.get(found.group(1).lower()) if found else word
    try:
        return int(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is {word!r}, not a whole number") from None


def tree_devices(text, name, parameters=None, path=""):
    """Devices of subckt name and of every subckt instanced below it, as (path, fins) in file order.
    A path names the instances down to the device (Xa0.NPd), and fins are nfin times m."""
    defined = subckt_names(text)
    lines = subckt_text(text, name).splitlines()
    given = dict(re.findall(r"(\w+)=(\S+)", lines[0].lower()))
    given.update(parameters or {})
    out = []
    for line in lines[1:]:
        words = line.split(";")[0].split()
        if not words:
            continue
        settings = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        if re.match(r"(?i)^N\w+$", words[0]):
            if "nfin" not in settings:
                raise MeasureError(f"no nfin on {words[0]} in {name}")
            fins = parameter_value(settings["nfin"], given, f"nfin of {path}{words[0]}")
            fins *= parameter_value(settings.get("m", "1"), given, f"m of {path}{words[0]}")
            out.append((path + words[0], fins))
        elif words[0][0] in "xX":
            model = [word for word in words[1:] if "=" not in word][-1]
            if model.lower() in defined:
                out += tree_devices(text, model, settings, f"{path}{words[0]}.")
    if not out and not path:
        raise MeasureError(f"the {name} subckt holds no devices")
    return out


def tree_variant(text, name, new_name, shifts, path=""):
    """Copies of subckt name and of every subckt below it, one copy for each instance so no two
    instances share an offset, with delvtrand (volts) set on the devices given by path."""
    if not path:
        unknown = set(shifts) - {device for device, _ in tree_devices(text, name)}
        if unknown:
            raise MeasureError(f"no device {sorted(unknown)} in {name}")
    defined = subckt_names(text)
    lines, copies = [], []
    for line in subckt_text(text, name).splitlines():
        words = line.split(";")[0].split()
        if re.match(rf"(?i)^\.subckt\s+{name}\b", line):
            line = re.sub(rf"(?i)^\.subckt\s+{name}\b", f".subckt {new_name}", line)
        elif re.match(r"(?i)^\.ends\b", line):
            line = f".ends {new_name}"
        elif words and re.match(r"(?i)^N\w+$", words[0]) and path + words[0] in shifts:
            line = re.sub(r"(?i)\s+delvtrand=\S+", "", line.split(";")[0])
            line = f"{line.rstrip()} delvtrand={shifts[path + words[0]]:.6e}"
        elif words and words[0][0] in "xX":
            pins = [word for word in words[1:] if "=" not in word]
            if pins[-1].lower() in defined:
                child = f"{new_name}_{words[0].lower()}"
                copies.append(tree_variant(text, pins[-1], child, shifts, f"{path}{words[0]}."))
                index = len(words) - 1 - words[::-1].index(pins[-1])
                line = " ".join(words[:index] + [child] + words[index + 1:])
        lines.append(line)
    return "\n".join(lines) + "\n" + "".join(copies)


def mismatch_draw(text, seed, cells=FRONT_CELLS):
    """delvtrand of every device of the cells for one seed, in file order, sigma 30 mV / sqrt(fins),
    keyed by device path within each cell."""
    rng = np.random.default_rng(seed)
    return {cell: {device: rng.normal(0.0, SIGMA_VT_MV * 1e-3 / np.sqrt(fins))
                   for device, fins in tree_devices(text, cell)} for cell in cells}


def seed_cells(text, seed):
    """The monitor's cells as mismatch copies for one seed: their names, their text, and the draw."""
    draw = mismatch_draw(text, seed, FRONT_CELLS + CLOCK_CELLS)
    names = {cell: f"{cell}_seed{seed}" for cell in draw}
    copies = "".join(variant(text, cell, names[cell], draw[cell]) for cell in FRONT_CELLS)
    copies += "".join(tree_variant(text, cell, names[cell], draw[cell]) for cell in CLOCK_CELLS)
    return names, copies, draw


def front_end(monitor_text, names):
    """The monitor level's swap, DAC and sa with their wire caps, as subckt monfront, and the sa's
    two input nets.

    monclk and mondes are left out, so clk and the sa's outp become pins. names maps each cell
    to the subckt used for it (a mismatch variant or the cell itself)."""
    body = subckt_text(monitor_text, "monitor").splitlines()
    instances = {}
    for line in body:
        words = line.split()
        if words and words[0].lower() in FRONT_INSTANCES.values():
            instances[words[0].lower()] = words
    for cell, instance in FRONT_INSTANCES.items():
        if instance not in instances or instances[instance][-1].lower() != cell:
            raise MeasureError(f"the monitor level has no {instance} of {cell}")
    sa_nodes = [node.lower() for node in instances["xsa"][1:-1]]
    clk, decision = sa_nodes[2], sa_nodes[3]
    nets = {node.lower() for words in instances.values() for node in words[1:-1]}
    lines = [f".subckt monfront padp padn swap thr6 thr5 thr4 thr3 thr2 thr1 thr0 iref {clk} {decision} vdd vss"]
    for cell, instance in FRONT_INSTANCES.items():
        lines.append(" ".join(instances[instance][:-1] + [names[cell]]))
    for line in body:
        words = line.split()
        if words and re.match(r"(?i)^Cw_", words[0]) and words[1].lower() in nets:
            lines.append(line)
    lines.append(".ends monfront")
    return "\n".join(lines) + "\n", sa_nodes[:2]


# SEGMENT DECK

def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** BITS:
        raise MeasureError(f"a code is an integer from 0 to 127, got {code!r}")
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def rise_time(n):
    return FIRST_RISE + n * PERIOD


def segment_plan(segments, settle=SETTLE_CLOCKS):
    """Start index of each segment's edges and the run's stop time."""
    if isinstance(settle, bool) or not isinstance(settle, int) or settle < 1:
        raise MeasureError(f"a segment discards at least one decision, got {settle!r}")
    starts, n = [], 0
    for code, swap, start_mv, first_mv, count in segments:
        code_bits(code)
        if swap not in (0, 1):
            raise MeasureError(f"swap must be 0 or 1, got {swap!r}")
        if count < 2 or scalar(first_mv, "first step", positive=True) <= 0:
            raise MeasureError("a segment needs at least two decisions")
        scalar(start_mv, "start level")
        starts.append(n)
        n += settle + count
    return starts, rise_time(n) + PERIOD / 2


def held_pwl(changes, tstop, edge=10e-12):
    """PWL that holds each value from its time on, (time, value) with the first at time 0."""
    points = []
    for k, (t, value) in enumerate(changes):
        if k == 0:
            points.append((0.0, value))
        else:
            points += [(t, changes[k - 1][1]), (t + edge, value)]
    points.append((tstop, changes[-1][1]))
    return "pwl(" + " ".join(f"{t:.5e} {v:.6g}" for t, v in points) + ")"


def pulses_pwl(pulses, tstop, ramp=5e-12):
    """PWL of flat-topped pulses (start, stop, value), zero elsewhere."""
    points = [(0.0, 0.0)]
    for start, stop, value in pulses:
        points += [(start, 0.0), (start + ramp, value), (stop - ramp, value), (stop, 0.0)]
    points.append((tstop, 0.0))
    return "pwl(" + " ".join(f"{t:.5e} {v:.6g}" for t, v in points) + ")"


def segment_deck(folder, segments, cell_text, front, vdd, cm, settle=SETTLE_CLOCKS):
    """One transient of the front end running the segments (code, swap, start_mv, first_mv, decisions).

    The differential pad level vd is the segment's start level plus an accumulator that the sa's own
    decisions drive, a halving step after each one, down when the pad reads high. The pads are ideal
    sources about a static common mode, so every level is the pad-pin level itself."""
    front_text, (inp, inn) = front
    starts, tstop = segment_plan(segments, settle)
    changes = {"base": [], "pol": [], "swap": []} | {f"thr{bit}": [] for bit in range(BITS)}
    steps, resets = [], []
    for (code, swap, start_mv, first_mv, count), n0 in zip(segments, starts):
        t = rise_time(n0) - CHANGE_BEFORE
        for bit, level in enumerate(code_bits(code)):
            changes[f"thr{bit}"].append((t, level * vdd))
        changes["swap"].append((t, swap * vdd))
        changes["base"].append((t, start_mv * 1e-3))
        changes["pol"].append((t, 1.0 if swap == 0 else -1.0))
        resets.append((t - 20e-12, t + 30e-12, 1.0))
        for j in range(count - 1):
            rise = rise_time(n0 + settle + j)
            steps.append((rise + STEP_FROM, rise + STEP_TO, first_mv * 1e-3 / 2 ** j))
    for name in changes:
        changes[name][0] = (0.0, changes[name][0][1])
    width = STEP_TO - STEP_FROM - 5e-12
    clk = (f"pulse(0 {vdd} {FIRST_RISE - CLK_EDGE / 2:.5e} {CLK_EDGE:.4e} {CLK_EDGE:.4e} "
           f"{CLK_HIGH - CLK_EDGE:.4e} {PERIOD:.4e})")
    text = f"""monitor front end segments
.include {spice.header(folder)}
.include cells.spice
.include front.spice

* SUPPLIES, REFERENCE AND CLOCK
Vdd vdd 0 {vdd}
Vss vssm 0 0
Iref vdd iref {IREF}
Vclk clk 0 {clk}

* CODE AND SWAP
"""
    for name, values in changes.items():
        text += f"V{name} {name} 0 {held_pwl(values, tstop)}\n"
    text += f"""
* PAD LEVEL SEARCH
Vstep step 0 {pulses_pwl(steps, tstop)}
Vrst rst 0 {pulses_pwl(resets, tstop)}
Cacc acc 0 1p
Racc acc 0 1e12
Bacc 0 acc I = 1p/{width:.4e}*(-v(pol)*v(step)*tanh((v(dec)-{vdd / 2})/0.02)) - 0.2*v(rst)*v(acc)
Bpadp padp 0 V = {cm} + (v(base) + v(acc))/2
Bpadn padn 0 V = {cm} - (v(base) + v(acc))/2

Xfront padp padn swap thr6 thr5 thr4 thr3 thr2 thr1 thr0 iref clk dec vdd vssm monfront

.tran 0.5p {tstop:.5e} 0 {MAX_STEP:.1e}
.control
run
let tlast = time[length(time)-1]
echo "last_time = $&tlast"
let vd = v(padp) - v(padn)
let cm = (v(xfront.{inp}) + v(xfront.{inn}))/2
let ivss = i(vss)
wrdata wave.dat v(clk) vd v(dec) v(xfront.{DAC_BIAS}) cm ivss
.endc
.end
"""
    (folder / "cells.spice").write_text(cell_text)
    (folder / "front.spice").write_text(front_text)
    return text, tstop, starts


WAVE = ["clk", "vd", "dec", "bias", "cm", "i_vss"]


def run_segments(folder, segments, cell_text, front, settle=SETTLE_CLOCKS):
    vdd, cm = spice.vdd(), PAD_CM[spice.corner()]
    text, tstop, starts = segment_deck(folder, segments, cell_text, front, vdd, cm, settle)
    spice.run(folder, "front.cir", text, tstop, timeout=1800)
    wave = spice.read_wrdata(folder / "wave.dat", WAVE)
    return wave, starts, vdd


# MEASUREMENTS

def flip_level(levels_mv, decisions, resolution_mv=RESOLUTION_MV):
    """Pad level (mV) where the decisions change, from (level, decision) pairs; 1 means read high.

    Every level read low must lie below every level read high, and the gap between the two groups
    sets the resolution. The flip level is the middle of that gap."""
    levels = np.asarray(levels_mv, dtype=float)
    reads = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != reads.shape or levels.size < 2:
        raise MeasureError("levels and decisions must be 1-D, of equal length, at least two")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a level is not finite")
    if not np.all((reads == 0) | (reads == 1)):
        raise MeasureError("a decision is neither 0 nor 1")
    low, high = levels[reads == 0], levels[reads == 1]
    if low.size == 0 or high.size == 0:
        raise MeasureError("no flip: the decisions never change, the level lies outside the search range")
    below, above = float(np.max(low)), float(np.min(high))
    if below >= above:
        raise MeasureError(f"decisions overlap: read low at {below:.3f} mV and high at {above:.3f} mV")
    if above - below > resolution_mv:
        raise MeasureError(f"flip bracketed to {above - below:.3f} mV, coarser than {resolution_mv} mV")
    return (below + above) / 2


def crosses(t, y, level, direction):
    above = y >= level
    index = np.flatnonzero(~above[:-1] & above[1:]) if direction > 0 else np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1, y0, y1 = t[index], t[index + 1], y[index], y[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def window_mean(t, y, start, stop):
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the window")
    ts = np.concatenate([[start], t[inside], [stop]])
    ys = np.interp(ts, t, y)
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2 / (stop - start))


def settled(t, y, start, stop, limit, name):
    """Mean of y over [start, stop]; its first and last quarter must agree within limit (volts)."""
    quarter = (stop - start) / 4
    first = window_mean(t, y, start, start + quarter)
    last = window_mean(t, y, stop - quarter, stop)
    if abs(last - first) > limit:
        raise MeasureError(f"{name} has not settled: first and last quarter differ by {(last - first) * 1e3:.3f} mV")
    return window_mean(t, y, start, stop)


def segment_flips(wave, segments, starts, vdd, settle=SETTLE_CLOCKS):
    """Flip level (mV, pad differential) of each segment, with the decisions oriented to the pad."""
    t = wave["time"]
    rises = crosses(t, wave["clk"], vdd / 2, 1)
    out = []
    for k, ((code, swap, _, _, count), n0) in enumerate(zip(segments, starts)):
        first, last = n0 + settle, n0 + settle + count - 1
        if rises.size < last + 2:
            raise MeasureError(f"segment {k}: {rises.size} clk edges, expected {last + 2}")
        edges = rises[first:last + 1]
        reads = np.interp(rises[first + 1:last + 2] - READ_BEFORE_RISE, t, wave["dec"])
        if np.any(np.abs(reads - vdd / 2) < 0.3 * vdd):
            raise MeasureError(f"segment {k}: the sa output is between levels when it is read")
        decisions = (reads > vdd / 2).astype(int)
        if swap == 1:
            decisions = 1 - decisions
        levels = np.interp(edges - LEVEL_BEFORE_RISE, t, wave["vd"]) * 1e3
        # the common mode follows the pad level a little, so both are checked over the last four
        # decisions, where the steps are small
        if count < 5:
            raise MeasureError(f"segment {k} has too few decisions for its settling check")
        settled(t, wave["cm"], edges[-5], edges[-1], CM_SETTLE_MV * 1e-3, f"segment {k} common mode")
        settled(t, wave["bias"], edges[-5], edges[-1], BIAS_SETTLE_MV * 1e-3, f"segment {k} DAC bias")
        try:
            out.append(flip_level(levels, decisions))
        except MeasureError as error:
            raise MeasureError(f"segment {k} (code {code}, swap {swap}): {error}") from None
    return out


def zero_crossing(levels_mv, differentials_mv):
    """Pad level (mV) where the sa input differential (mV) is zero, on the line through two points.

    The sa input must rise with the pad level, at a DC gain inside GAIN_RANGE."""
    x = np.asarray(levels_mv, dtype=float)
    y = np.asarray(differentials_mv, dtype=float)
    if x.shape != (2,) or y.shape != (2,) or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("a zero crossing needs two finite levels and two finite differentials")
    if x[1] <= x[0]:
        raise MeasureError("the two pad levels must rise")
    gain = (y[1] - y[0]) / (x[1] - x[0])
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise MeasureError(f"pad to sa gain {gain:.3f}, outside {GAIN_RANGE}")
    return float(x[0] - y[0] / gain)


def residuals(levels_mv, flips, codes=LEVEL_CODES):
    """Residual (mV) at each level code after swap averaging, from one instance's flip levels.

    flips maps (code, swap) to the pad flip level. At code c in swap 0 the scan expects L(c), and at
    code 128 - c in swap 1 it expects -L(128 - c), about the same pad level. The residual is the mean of
    the two flip errors, the error of (L(c0) - L(c1)) / 2 as the scan reports it."""
    levels = checked_levels(levels_mv)
    out = []
    for code in codes:
        other = 2 * ZERO_CODE - code
        try:
            straight, crossed = flips[(code, 0)], flips[(other, 1)]
        except KeyError as error:
            raise MeasureError(f"no flip level for (code, swap) {error}") from None
        error0 = scalar(straight, "flip level") - levels[code]
        error1 = scalar(crossed, "flip level") + levels[other]
        out.append((error0 + error1) / 2)
    return out


def worst_abs(values):
    """Largest magnitude of a list of figures, sign dropped."""
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError("no figures, or one that is not finite")
    return float(np.max(np.abs(array)))


# BENCH PARTS

def read_cells(folder):
    """Cell text of the front end (signoff's netlist where given) and the monitor level."""
    cells = spice.cells(folder, list(FRONT_CELLS)).read_text()
    level = spice.ROOT / "circuits" / "monitor.sp"
    if not level.exists():
        raise MeasureError("no circuits/monitor.sp")
    for cell in FRONT_CELLS:
        subckt_text(cells, cell)
    return cells, level.read_text()


def operating_deck(points, vdd, cm, inputs):
    """Operating points of the front end, sa in reset, at each (code, pad differential in mV)."""
    inp, inn = inputs
    lines = []
    for k, (code, level_mv) in enumerate(points):
        for bit, level in enumerate(code_bits(code)):
            lines.append(f"alter vthr{bit} dc = {level * vdd}")
        lines += [f"alter vpadp dc = {cm + level_mv * 5e-4:.9f}",
                  f"alter vpadn dc = {cm - level_mv * 5e-4:.9f}",
                  "op",
                  f"let d = v(xfront.{inp}) - v(xfront.{inn})",
                  f'echo "point {k} $&d"']
    sources = "\n".join(f"Vthr{bit} thr{bit} 0 dc 0" for bit in range(BITS))
    return f"""monitor front end operating points
.include corner.spice
.include cells.spice
.include front.spice

Vdd vdd 0 {vdd}
Vss vssm 0 0
Iref vdd iref {IREF}
Vclk clk 0 0
Vswap swap 0 0
Vpadp padp 0 dc {cm}
Vpadn padn 0 dc {cm}
{sources}
Xfront padp padn swap thr6 thr5 thr4 thr3 thr2 thr1 thr0 iref clk dec vdd vssm monfront

.control
""" + "\n".join(lines) + """
.endc
.end
"""


def read_points(log_text, count):
    """sa input differentials (V) echoed by the operating deck, in point order."""
    found = dict(re.findall(r"(?m)^point\s+(\d+)\s+(\S+)", log_text))
    values = []
    for k in range(count):
        if str(k) not in found:
            raise MeasureError(f"operating point {k} is missing from the log")
        try:
            values.append(float(found[str(k)]))
        except ValueError:
            raise MeasureError(f"operating point {k} reads {found[str(k)]!r}") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError("an operating point is not finite")
    return values


def static_levels(folder, cells, front, codes):
    """Level of each code (mV, pad differential, swap 0) where the sa input differential is zero.

    Each pass solves two operating points a millivolt apart about the last estimate, until no level
    moves by more than SECANT_CONVERGED_MV."""
    codes = [int(code) for code in codes]
    for code in codes:
        code_bits(code)
    front_text, inputs = front
    spice.header(folder)
    (folder / "cells.spice").write_text(cells)
    (folder / "front.spice").write_text(front_text)
    vdd, cm = spice.vdd(), PAD_CM[spice.corner()]
    levels = np.array([nominal_level(code) for code in codes])
    for _ in range(SECANT_PASSES):
        points = [(code, levels[k] + side * SECANT_MV) for k, code in enumerate(codes) for side in (-1, 1)]
        log = spice.run(folder, "levels.cir", operating_deck(points, vdd, cm, inputs))
        values = np.array(read_points(log, len(points))) * 1e3
        new = np.array([zero_crossing([points[2 * k][1], points[2 * k + 1][1]], values[2 * k:2 * k + 2])
                        for k in range(len(codes))])
        moved = float(np.max(np.abs(new - levels)))
        levels = new
        if moved <= SECANT_CONVERGED_MV:
            break
    else:
        raise MeasureError(f"the static levels still moved by {moved:.3f} mV after {SECANT_PASSES} passes")
    out = dict(zip(codes, (float(x) for x in levels)))
    checked_levels(out)
    return out


def nominal_level(code):
    """About 5 mV a code from code 64, scaled like the series resistor."""
    factor = float(spice.CORNERS[spice.corner()]["rfactor"]) if spice.corner() in spice.CORNERS else 1.0
    return 5.0 * (code - ZERO_CODE) * factor


def worst_difference(measured, expected):
    """Largest |measured - expected| over the codes in measured, a dict of code to level (mV)."""
    if not measured:
        raise MeasureError("no measured codes")
    return worst_abs([scalar(value, "level") - expected[code] for code, value in measured.items()])


def dac_reach(levels):
    """The smaller of the highest threshold and the magnitude of the lowest (mV)."""
    levels = checked_levels(levels)
    low, high = levels[0], levels[2 ** BITS - 1]
    if not low < 0 < high:
        raise MeasureError(f"the DAC's range {low:.1f} to {high:.1f} mV does not span zero")
    return min(high, -low)


def dynamic_gain(static, measured):
    """Ratio of decided to static level span, from the two end codes."""
    low, high = 0, 2 ** BITS - 1
    if low not in measured or high not in measured:
        raise MeasureError("the decided levels must include codes 0 and 127")
    gain = (measured[high] - measured[low]) / (static[high] - static[low])
    if not 0.5 < gain < 1.5:
        raise MeasureError(f"decided levels span {gain:.3f} of the static ones")
    return float(gain)


# LEVELS BY CODE

class Levels(dict):
    """Flip levels (mV, pad differential, swap 0) of the codes characterised. Reading any other
    code fails, so no figure can rest on a level that was not decided."""

    def __missing__(self, code):
        raise MeasureError(f"the monitor was not characterised at code {code}")


def checked_levels(levels):
    """Levels from a dict of code to level, or from a list of all 128; the codes must be whole
    numbers from 0 to 127 and the levels finite and rising with the code."""
    if isinstance(levels, dict):
        items = list(levels.items())
    else:
        try:
            values = np.asarray(levels, dtype=float)
        except (TypeError, ValueError):
            raise MeasureError("levels are neither a dict of codes nor a list of numbers") from None
        if values.shape != (2 ** BITS,):
            raise MeasureError(f"a list of levels needs {2 ** BITS} values, got shape {values.shape}")
        items = list(enumerate(values))
    out = Levels()
    for code, value in items:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** BITS:
            raise MeasureError(f"level code {code!r} is not a code from 0 to 127")
        out[int(code)] = scalar(value, f"level of code {code}")
    if not out:
        raise MeasureError("no levels")
    ordered = [out[code] for code in sorted(out)]
    if np.any(np.diff(ordered) <= 0):
        raise MeasureError("the levels do not rise with the code")
    return out


def first_beyond(levels, target_mv, direction):
    """The first code from 64 in direction (+1 or -1) whose level lies at or beyond target_mv, as
    tscan's walk finds it, and whether the codes characterised settle it.

    The answer is settled when that code and the one before it were both decided. A monotonic DAC
    then puts every code nearer 64 inside the target as well. Otherwise the code is an estimate,
    interpolated between the nearest decided codes, or None when no decided code lies beyond the
    target."""
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, got {direction!r}")
    target = scalar(target_mv, "target level")
    levels = checked_levels(levels)
    if ZERO_CODE not in levels:
        raise MeasureError("the levels need code 64, where the walk starts")
    if (levels[ZERO_CODE] - target) * direction >= 0:
        raise MeasureError(f"the target {target:.2f} mV lies on the wrong side of the level of code 64")
    codes = sorted(levels, reverse=direction < 0)
    codes = [code for code in codes if (code - ZERO_CODE) * direction >= 0]
    inside = [code for code in codes if (levels[code] - target) * direction < 0]
    beyond = [code for code in codes if (levels[code] - target) * direction >= 0]
    last_inside = inside[-1]
    if not beyond:
        return None, False
    first = beyond[0]
    if abs(first - last_inside) == 1:
        return first, True
    fraction = (target - levels[last_inside]) / (levels[first] - levels[last_inside])
    estimate = last_inside + direction * max(1, int(np.ceil(fraction * abs(first - last_inside))))
    return estimate, False


class Characterisation:
    """The monitor's front end on nominal devices at the corner, decided at the codes asked for,
    one transient for each set of new codes in a folder of its own."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cells, level = read_cells(self.folder)
        self.front = front_end(level, {cell: cell for cell in FRONT_CELLS})
        self.levels = Levels()
        self.static = {}
        self.runs = 0
        self.power_uw = None

    def statics(self, codes):
        missing = sorted(set(int(code) for code in codes) - set(self.static))
        if missing:
            folder = subfolder(self.folder, f"static{len(self.static)}")
            self.static.update(static_levels(folder, self.cells, self.front, missing))
        return {code: self.static[int(code)] for code in codes}

    def guess(self, code):
        """Start level of a code's search, from the decided and static levels nearest it."""
        known = self.levels if len(self.levels) >= 2 else self.static
        if len(known) < 2:
            return nominal_level(code)
        codes = sorted(known)
        values = [known[c] for c in codes]
        if codes[0] <= code <= codes[-1]:
            return float(np.interp(code, codes, values))
        pair = codes[:2] if code < codes[0] else codes[-2:]
        slope = (known[pair[1]] - known[pair[0]]) / (pair[1] - pair[0])
        return float(known[pair[0]] + slope * (code - pair[0]))

    def decide(self, codes):
        """Decide the codes not decided yet, in one transient."""
        new = sorted(set(int(code) for code in codes) - set(self.levels))
        if not new:
            return self.levels
        segments = [(code, 0, self.guess(code), LEVEL_FIRST_MV, LEVEL_DECISIONS) for code in new]
        folder = subfolder(self.folder, f"levels{self.runs}")
        self.runs += 1
        wave, starts, vdd = run_segments(folder, segments, self.cells, self.front)
        self.levels.update(zip(new, segment_flips(wave, segments, starts, vdd)))
        checked_levels(self.levels)

        # power over the zero-code segment, everything that the front end returns to vss
        if ZERO_CODE in new:
            index = new.index(ZERO_CODE)
            start = rise_time(starts[index] + SETTLE_CLOCKS)
            stop = rise_time(starts[index] + SETTLE_CLOCKS + LEVEL_DECISIONS - 1)
            power = vdd * window_mean(wave["time"], wave["i_vss"], start, stop)
            if power <= 0:
                raise MeasureError("the front end draws no power")
            self.power_uw = power * 1e6
        return self.levels

    def bracket(self, targets):
        """Decide codes until each (target_mv, direction) has its first code beyond settled, as
        first_beyond gives it. Returns those codes in the order of the targets."""
        self.statics((ZERO_CODE,) + ANCHOR_CODES)
        self.decide([ZERO_CODE])
        for _ in range(BRACKET_ROUNDS):
            wanted, found = set(), []
            for target, direction in targets:
                code, settled = first_beyond(self.levels, target, direction)
                if code is None:
                    code = self.extrapolated(target, direction)
                found.append(code)
                if not settled:
                    wanted |= {code, code - direction}
            if not wanted:
                return found
            self.decide([code for code in wanted if 0 <= code < 2 ** BITS])
        raise MeasureError(f"the codes of {len(targets)} targets were not settled in {BRACKET_ROUNDS} rounds")

    def extrapolated(self, target, direction):
        """Estimated first code beyond a target that lies past every decided code, from the
        static levels' slope; it must lie inside tscan's walk."""
        outer = max(self.levels, key=lambda code: code * direction)
        slope = (self.static[ANCHOR_CODES[-1]] - self.static[ANCHOR_CODES[0]]) / (ANCHOR_CODES[-1] - ANCHOR_CODES[0])
        code = outer + direction * max(1, int(np.ceil((target - self.levels[outer]) / slope * direction)))
        if abs(code - ZERO_CODE) >= LAST_STEP:
            raise MeasureError(f"a level of {target:.1f} mV lies beyond the DAC's range")
        return code


def subfolder(base, name):
    """A run folder inside another, with the same ngspice start-up file."""
    import eyemodel
    return eyemodel.spice_folder(base, name)


def timing():
    """The montiming module, which must be there whenever the bench needs it."""
    try:
        import montiming
    except ImportError as error:
        raise MeasureError(f"benches/montiming.py cannot be imported: {error}") from error
    return montiming


def sample_instant(folder, phs=(0, 1, 2, 3)):
    """The monitor's sampling instant after the phase edge (montiming) at the ph settings given,
    through the nominal front end, checked."""
    return checked_instant(timing().sample_instant(folder, phs))


def bench_levels(folder):
    """DAC levels, zero offset, step and power of the front end at the level and end codes."""
    characterisation = Characterisation(folder)
    static = characterisation.statics(BENCH_CODES)
    levels = characterisation.decide(BENCH_CODES)
    shift = levels[ZERO_CODE] - static[ZERO_CODE]
    return {
        "levels_mv": levels,
        "offset_mv": levels[ZERO_CODE],
        "step_mv": (levels[2 ** BITS - 1] - levels[0]) / (2 ** BITS - 1),
        "static_gap_mv": worst_difference(levels, {code: value + shift for code, value in static.items()}),
        "dynamic_gain": dynamic_gain(static, levels),
        "power_uw": characterisation.power_uw,
    }


def last_step(first_mv, decisions):
    return first_mv / 2 ** (decisions - 2)


def grid_shift(offset_mv, step_mv):
    """The grid point at or below an offset (mV), on a grid of step_mv through zero."""
    offset = scalar(offset_mv, "offset")
    step = scalar(step_mv, "grid step", positive=True)
    return step * float(np.floor(offset / step + 1e-6))     # a point itself must not round to the one below


def seed_flips(folder, seed, cells, level, levels_mv):
    """Flip levels of one mismatch instance at the level codes in both swap states.

    The reference segment runs first in a deck of its own, and the others start from the offset
    it found."""
    step = last_step(SCAN_FIRST_MV, SCAN_DECISIONS)
    if last_step(NEAR_FIRST_MV, NEAR_DECISIONS) != step:
        raise MeasureError("the near searches must end on the reference search's last step")
    draw = mismatch_draw(cells, seed)
    names = {cell: f"{cell}_seed{seed}" for cell in FRONT_CELLS}
    text = cells + "".join(variant(cells, cell, names[cell], draw[cell]) for cell in FRONT_CELLS)
    front = front_end(level, names)
    sign = {0: 1.0, 1: -1.0}

    ref_code, ref_swap = REFERENCE
    reference = [(ref_code, ref_swap, sign[ref_swap] * levels_mv[ref_code], SCAN_FIRST_MV, SCAN_DECISIONS)]
    wave, starts, vdd = run_segments(subfolder(folder, "reference"), reference, text, front, SEED_SETTLE_CLOCKS)
    flips = {REFERENCE: segment_flips(wave, reference, starts, vdd, SEED_SETTLE_CLOCKS)[0]}

    # the flip lies half a step past a level the search tried, so the shift keeps every start on its grid
    shift = grid_shift(sign[ref_swap] * flips[REFERENCE] - levels_mv[ref_code], step)
    segments = [(code, swap, sign[swap] * (levels_mv[code] + shift), NEAR_FIRST_MV, NEAR_DECISIONS)
                for code in LEVEL_CODES for swap in (0, 1) if (code, swap) != REFERENCE]
    wave, starts, vdd = run_segments(subfolder(folder, "near"), segments, text, front, SEED_SETTLE_CLOCKS)
    found = segment_flips(wave, segments, starts, vdd, SEED_SETTLE_CLOCKS)
    flips.update({(code, swap): flip for (code, swap, _, _, _), flip in zip(segments, found)})
    return flips


def offset_figures(base, nominal):
    """Residual offset figures over the seeds, each seed's worst residual, and each seed's flip
    level at code 64 in swap state 0, where its timing steps centre."""
    cells, level = read_cells(base)
    all_residuals, raw, worst, centres = [], [], {}, {}
    for seed in SEEDS:
        folder = spice.run_dir(f"monitor/seed{seed}")
        flips = seed_flips(folder, seed, cells, level, nominal["levels_mv"])
        found = residuals(nominal["levels_mv"], flips)
        all_residuals += found
        worst[seed] = worst_abs(found)
        centres[seed] = flips[REFERENCE]
        raw.append(flips[(ZERO_CODE, 0)] - nominal["levels_mv"][ZERO_CODE])
    figures = {
        "offset_residual_mv": worst_abs(all_residuals),
        "offset_residual_rms_mv": float(np.sqrt(np.mean(np.square(all_residuals)))),
        "raw_offset_sigma_mv": float(np.std(raw, ddof=1)),
        "raw_offset_max_mv": worst_abs(raw),
        "offset_worst_seed": worst_seed(worst, largest=True),
    }
    figures |= {f"seed{seed}_offset_residual_mv": value for seed, value in worst.items()}
    return figures, centres


def worst_seed(values, largest):
    """The seed with the largest (or least) figure, the lower seed on a tie."""
    if not values:
        raise MeasureError("no seeds")
    checked = {seed: scalar(value, f"seed {seed}") for seed, value in values.items()}
    pick = max if largest else min
    best = pick(checked.values())
    return min(seed for seed, value in checked.items() if value == best)


# TIMING

def timing_cells(folder):
    """Cell text of the timing decks: the front end, monclk, mondes and the divider."""
    return spice.cells(folder, list(TIMING_CELLS)).read_text()


def nominal_timing(folder, cells):
    """Sampling instant and capture margins on nominal devices."""
    montiming = timing()
    instant = checked_instant(montiming.sample_instant(subfolder(folder, "sample_instant"), PHS, montiming.Front(cells)))
    margins = montiming.capture_margins(subfolder(folder, "capture_margins"), montiming.din_after(instant))
    return instant, margins


def seed_timing(folder, seed, cells, centre_mv, nominal):
    """Sampling instant and capture margin of one seed, every device of the monitor offset.

    The steps centre on the seed's own flip level, and one pass about the nominal flip finds the
    instant unless a flip falls outside it. The mux-to-pad path is the nominal run's, since no
    device of it belongs to the monitor."""
    montiming = timing()
    names, copies, draw = seed_cells(cells, seed)
    front = montiming.Front(cells, names, copies, draw["mondes"])
    path = ([scalar(nominal[f"mux_to_pad_slot{ph}_ps"], "mux to pad") * 1e-12 for ph in PHS],
            scalar(nominal["mux_to_pad_ps"], "mux to pad") * 1e-12)
    near = {ph: nominal[f"sample_from_ui_middle_ph{ph}_ps"] for ph in PHS}
    instant = montiming.sample_instant(subfolder(folder, "instant"), PHS, front, centre_mv, path, near)
    figures = {"sample_from_ui_middle_ps": instant["sample_from_ui_middle_ps"],
               "sample_after_phase_ps": instant["sample_after_phase_ps"],
               "clk_after_phase_ps": max(instant[f"clk_after_phase_ph{ph}_ps"] for ph in PHS)}
    figures |= {f"sa_{edge}_ph{ph}_ps": instant[f"sa_{edge}_ph{ph}_ps"] for edge in ("rise", "fall") for ph in PHS}

    # A seed whose words come out of order has no margin to report. The bench goes on with the
    # other seeds and fails at the end.
    try:
        margins = montiming.capture_margins(subfolder(folder, "capture"), montiming.din_after(instant), cells + copies,
                                            names)
    except montiming.CaptureOrderError as error:
        print(f"monitor: seed {seed}: {error}", file=sys.stderr, flush=True)
        return figures | {"capture_order_ok": 0.0}
    return figures | {"capture_margin_ps": margins["capture_margin_ps"], "marker_gap_ps": margins["marker_gap_ps"],
                      "capture_order_ok": 1.0}


def worst_timing(nominal, seeds):
    """The rows' figures over the nominal run and the seeds: the instant of largest magnitude
    (signed) and the least capture margin, the seed that set each (0 for nominal devices), and
    the seeds' spread. nominal and each seed hold sample_from_ui_middle_ps and capture_margin_ps,
    except that a seed whose words came out of order (capture_order_ok 0) has no margin."""
    if not seeds:
        raise MeasureError("no seed timing")
    if 0 in seeds:
        raise MeasureError("seed 0 stands for the nominal devices")
    runs = {0: nominal} | dict(seeds)
    instant = {seed: scalar(run["sample_from_ui_middle_ps"], f"instant of seed {seed}") for seed, run in runs.items()}
    margin = {}
    for seed, run in runs.items():
        if "capture_margin_ps" in run:
            margin[seed] = scalar(run["capture_margin_ps"], f"capture margin of seed {seed}")
        elif seed == 0 or run.get("capture_order_ok") != 0:
            raise MeasureError(f"seed {seed} has no capture margin and no order failure")
    sample_seed = worst_seed({seed: abs(value) for seed, value in instant.items()}, largest=True)
    capture_seed = worst_seed(margin, largest=False)
    seed_instants = [instant[seed] for seed in seeds]
    seed_margins = [margin[seed] for seed in seeds if seed in margin]
    return {"sample_from_ui_middle_ps": instant[sample_seed],
            "sample_worst_seed": sample_seed,
            "sample_seed_spread_ps": max(seed_instants) - min(seed_instants),
            "capture_margin_ps": margin[capture_seed],
            "capture_worst_seed": capture_seed,
            "capture_seed_spread_ps": max(seed_margins) - min(seed_margins) if seed_margins else 0.0}


def checked_instant(instant):
    for name in ("sample_after_phase_ps", "mux_to_pad_ps", "sample_from_ui_middle_ps"):
        if name not in instant:
            raise MeasureError(f"montiming.sample_instant gives no {name}")
    return {name: scalar(value, name) for name, value in instant.items()}


def show(name, value):
    value = scalar(value, name)
    print(f"{name} = {value:.4f}", flush=True)


def main():
    folder = spice.run_dir("monitor")
    nominal = bench_levels(spice.run_dir("monitor/characterise"))
    figures = {
        "dac_step_mv": nominal["step_mv"],
        "dac_range_low_mv": nominal["levels_mv"][0],
        "dac_range_high_mv": nominal["levels_mv"][2 ** BITS - 1],
        "dac_reach_mv": dac_reach(nominal["levels_mv"]),
        "offset_mv": nominal["offset_mv"],
        "static_gap_mv": nominal["static_gap_mv"],
        "dynamic_gain": nominal["dynamic_gain"],
        "power_uw": nominal["power_uw"],
    }
    for name, value in figures.items():
        show(name, value)
    show("char_cpu_s", spice.cpu_seconds())

    # resistors are ideal
    offsets, centres = offset_figures(folder, nominal)
    for name, value in offsets.items():
        figures[name] = value
        show(name, value)
    mark = spice.cpu_seconds()
    show("offset_cpu_s", mark)

    # nominal and seed timing; the two rows are printed below as the worst over all of them
    cells = timing_cells(spice.run_dir("monitor/timing"))
    try:
        instant, margins = nominal_timing(spice.run_dir("monitor/timing"), cells)
        with ThreadPoolExecutor(max_workers=TIMING_JOBS) as pool:
            jobs = {seed: pool.submit(seed_timing, spice.run_dir(f"monitor/timing_seed{seed}"), seed, cells,
                                      centres[seed], instant) for seed in TIMING_SEEDS}
            runs = {seed: job.result() for seed, job in jobs.items()}
        for seed, run in runs.items():
            for name, value in run.items():
                show(f"seed{seed}_{name}", value)
    except (MeasureError, spice.SimError):
        raise
    except Exception as error:
        raise MeasureError(f"montiming failed: {type(error).__name__}: {error}") from error
    nominal_rows = {"sample_from_ui_middle_ps": instant["sample_from_ui_middle_ps"],
                    "capture_margin_ps": margins["capture_margin_ps"]}
    for name, value in list(instant.items()) + list(margins.items()):
        if name in nominal_rows:
            name = f"nominal_{name}"
        if name in figures:
            raise MeasureError(f"montiming gives {name} twice, or one that the front end prints already")
        figures[name] = value
        show(name, value)
    disordered = [seed for seed, run in runs.items() if not run["capture_order_ok"]]
    rows = worst_timing(nominal_rows, runs)
    show("capture_order_failures", len(disordered))
    for name, value in rows.items():
        figures[name] = value
        show(name, value)
    show("timing_cpu_s", spice.cpu_seconds() - mark)
    if disordered:
        raise MeasureError(f"mondes put the decisions out of order under seeds {disordered}")
    show("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError, OSError, ValueError) as err:
        print(f"monitor: {err}", file=sys.stderr)
        spice.print_cpu()
        sys.exit(1)
