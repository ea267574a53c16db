#!/usr/bin/env python3
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import spice
from lanemeas import MeasureError, scalar, series

PERIOD = 160e-12
EDGE = 25e-12                  # 0-100 %, so 15 ps from 20 to 80 %
LOAD = 12e-15                  # stand-in for muxes, serialiser and divider on each phase
# A run starts near the middle of a high pulse of ckp (dutydet) or of ck0 xor ck90 (quaddet) at the
# detector, which keeps the charge of the first partial period small.
T_FIRST = {"dutydet": 105e-12, "quaddet": 100e-12}
CLK_PERIOD = 640e-12           # one decision a clk_ser cycle
CLK_HIGH = 320e-12             # half the high phase the logic gives, so the margin is shown
CLK_EDGE = 20e-12
CLK_FIRST = 560e-12            # first rising clk edge
READ_BEFORE_FALL = 30e-12      # the decision is read this long before clk falls
SAMPLE_BEFORE = 5e-12          # the input is read this long before clk rises
SETTLE = 2.4e-9                # from the preset levels to the measuring window
WINDOW_CLOCKS = 4              # measuring window in clk periods, a quarter is one
DECIDE_CLOCKS = 6              # three decisions, a swap, one discarded, two more
SETTLE_MV = 0.5                # a fifth of a qtrim step at the quaddet input (0.15 ps x 16.6 mV/ps)
GAIN_DUTY_PS = 4.0             # duty error of the gain instance
GAIN_SKEW_PS = 2.0             # skew of the gain instance
MAX_STEP = 2e-12               # moved the dutydet gain by 0.2 % from 1 ps
PRESET_STOP = 0.7e-9           # short runs that find where each RC settles
KICK_SETTLE = 60e-12           # the kick of a clk edge has reached the second RC stage
AC_FROM, AC_TO = 1e6, 3e8      # pole fit range, below the switch and gate poles
VCM = 0.35                     # input common mode of the offset search

# offset search on the sa alone
SAR_STEPS = 12
SAR_FIRST_MV = 32.0
SAR_WINDOW = 240e-12           # each step is integrated while clk is low
PROBE_MV = 1.0                 # resolution check either side of the threshold

SIGMA_VT_MV = 30.0             # per device, divided by sqrt(fins)
BLOCKS = ("dutydet", "quaddet")
PINS = {"dutydet": ["ckp", "ckn"], "quaddet": ["ck0", "ck90", "ck180", "ck270"]}
SA_INPUTS = {"dutydet": "", "quaddet": "xavg."}


# NETLIST PIECES

def phase_driver_text():
    """The slice's phdrv subckt, so the detector sees the same source as in the slice."""
    top = spice.ROOT / "circuits" / "txslice.sp"
    found = re.search(r"(?ims)^\.subckt\s+phdrv\b.*?^\.ends\b[^\n]*", top.read_text()) if top.exists() else None
    if not found:
        raise MeasureError("no phdrv subckt in circuits/txslice.sp")
    return found.group(0) + "\n"


def level_text(folder, names):
    """The levels above the sa, which signoff does not list as cells."""
    path = folder / "levels.spice"
    path.write_text("".join((spice.ROOT / "circuits" / f"{n}.sp").read_text() + "\n" for n in names))
    return path


def offset_params(offset_mv):
    """dvtp and dvtn in volts for a stated input offset.

    On this kit a positive delvtrand makes a device stronger, as if its gate were that much higher, so
    half the offset goes on the inp device and minus half on the inn device. The decision is then
    out = 1 when v(inp) - v(inn) + offset > 0."""
    offset = scalar(offset_mv, "offset_mv") * 1e-3
    return offset / 2, -offset / 2


def sa_devices(text):
    """Device lines of the sa subckt as (name, fins), the fin count multiplied by m."""
    body = re.search(r"(?ims)^\.subckt\s+sa\b.*?^\.ends\b", text)
    if not body:
        raise MeasureError("no sa subckt in the cell text")
    devices = []
    for line in body.group(0).splitlines():
        if re.match(r"(?i)^N\w+\s", line):
            nfin = re.search(r"(?i)\bnfin=(\d+)", line)
            mult = re.search(r"(?i)\bm=(\d+)", line)
            if not nfin:
                raise MeasureError(f"no nfin on {line.split()[0]}")
            devices.append((line.split()[0], int(nfin.group(1)) * (int(mult.group(1)) if mult else 1)))
    if not devices:
        raise MeasureError("the sa subckt holds no devices")
    return devices


def sa_variant(text, name, shifts):
    """A copy of the sa subckt named `name` with delvtrand set on the devices given (volts)."""
    body = re.search(r"(?ims)^\.subckt\s+sa\b.*?^\.ends\b[^\n]*", text)
    if not body:
        raise MeasureError("no sa subckt in the cell text")
    known = {device for device, _ in sa_devices(text)}
    unknown = set(shifts) - known
    if unknown:
        raise MeasureError(f"no device {sorted(unknown)} in the sa")
    lines = []
    for line in body.group(0).splitlines():
        device = line.split()[0] if line.strip() else ""
        if re.match(r"(?i)^\.subckt\s+sa\b", line):
            line = re.sub(r"(?i)^\.subckt\s+sa\b", f".subckt {name}", line)
        elif re.match(r"(?i)^\.ends\b", line):
            line = f".ends {name}"
        elif device in shifts:
            line = re.sub(r"(?i)\s+delvtrand=\S+", "", line.split(";")[0])
            line = f"{line.rstrip()} delvtrand={shifts[device]:.6e}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def mismatch_draw(text, seed):
    """delvtrand of every sa device for one seed, sigma 30 mV / sqrt(fins)."""
    rng = np.random.default_rng(seed)
    return {device: rng.normal(0.0, SIGMA_VT_MV * 1e-3 / np.sqrt(fins)) for device, fins in sa_devices(text)}


def pwl_text(edges, vdd, tstop):
    """PWL of a clock from the 50 % times of its edges (0-100 % edges of EDGE), cut to [0, tstop]."""
    edges = sorted(edges)
    if not edges:
        raise MeasureError("a clock has no edges")
    for (t0, r0), (t1, r1) in zip(edges, edges[1:]):
        if r0 == r1 or t1 - t0 < EDGE:
            raise MeasureError("clock edges must alternate and be at least one edge time apart")
    times, levels = [], []
    for t, rising in edges:
        times += [t - EDGE / 2, t + EDGE / 2]
        levels += [0.0, vdd] if rising else [vdd, 0.0]
    times, levels = np.array(times), np.array(levels)
    if times[0] > 0 or times[-1] < tstop:
        raise MeasureError("the clock edges do not cover the run")
    inside = (times > 0) & (times < tstop)
    t = np.concatenate([[0.0], times[inside], [tstop]])
    v = np.interp(t, times, levels)
    return "pwl(" + " ".join(f"{x:.5e} {y:.4g}" for x, y in zip(t, v)) + ")"


def phase_edges(block, error_ps, tstop):
    """50 % edge times of each detector input at the bench source.

    dutydet: the error is the duty error e of the pair in ps, ckp high for 80 + e ps about its centre.
    quaddet: the error is the skew q in ps, the Q pair (ck90, ck270) late by q against the I pair."""
    value = scalar(error_ps, "error_ps") * 1e-12
    first = T_FIRST[block]
    edges = {pin: [] for pin in PINS[block]}
    for n in range(-2, int(tstop / PERIOD) + 2):
        t0 = first + n * PERIOD
        if block == "dutydet":
            fall = t0 + PERIOD / 2 + value / 2
            edges["ckp"] += [(t0 - value / 2, True), (fall, False)]
            edges["ckn"] += [(fall, True), (t0 + PERIOD - value / 2, False)]
        else:
            edges["ck0"] += [(t0, True), (t0 + PERIOD / 2, False)]
            edges["ck180"] += [(t0 + PERIOD / 2, True), (t0 + PERIOD, False)]
            edges["ck90"] += [(t0 + PERIOD / 4 + value, True), (t0 + 3 * PERIOD / 4 + value, False)]
            edges["ck270"] += [(t0 + 3 * PERIOD / 4 + value, True), (t0 + 5 * PERIOD / 4 + value, False)]
    return edges


def clock_source(vdd):
    delay = CLK_FIRST - CLK_EDGE / 2
    return f"pulse(0 {vdd} {delay:.4e} {CLK_EDGE:.4e} {CLK_EDGE:.4e} {CLK_HIGH - CLK_EDGE:.4e} {CLK_PERIOD:.4e})"


def preset(block, error_ps, vdd):
    """Ideal averages of the two sides, from which the preset run starts."""
    ps_per_period = PERIOD * 1e12
    if block == "dutydet":
        high = (ps_per_period / 2 + error_ps, ps_per_period / 2 - error_ps)
    else:
        high = (ps_per_period / 2 + 2 * error_ps, ps_per_period / 2 - 2 * error_ps)
    return vdd * high[0] / ps_per_period, vdd * high[1] / ps_per_period


# TRANSIENT OF CLOCKED DETECTORS

def clocked_deck(folder, block, cases, presets, tstop, vdd, record, toggle=None):
    """One deck with an instance of the block for each case (error_ps, swap, swap_after, offset_mv).

    swap changes to swap_after at the time toggle, a low phase of clk.

    Each RC starts from its preset (volts, p and n side). record is "sources" for the waveforms
    that drive the RC, or "detector" for the RC outputs, decisions and currents."""
    if block not in BLOCKS:
        raise MeasureError(f"unknown block {block!r}")
    header = spice.header(folder)
    cells = spice.cells(folder, ["sa"])
    levels = level_text(folder, ["dutydet", "quaddet"])
    (folder / "phdrv.spice").write_text(phase_driver_text())
    text = f"""{block} clocked instances
.include {header}
.include {cells}
.include {levels}
.include phdrv.spice

* SUPPLIES AND CLOCK
Vdrv vdrv 0 {vdd}
Vclk clk 0 {clock_source(vdd)}
"""
    vectors, ic = [], []
    prefix = "xdd" if block == "dutydet" else "xqd"
    for k, ((error, swap, swap_after, offset_mv), (vp, vn, vbp, vbn)) in enumerate(zip(cases, presets)):
        dvtp, dvtn = offset_params(offset_mv)
        edges = phase_edges(block, error, tstop + PERIOD)
        swap_source = vdd if swap else 0
        if swap_after != swap:
            if toggle is None or not 0 < toggle < tstop:
                raise MeasureError("a swap that changes needs a time inside the run")
            swap_source = (f"pwl(0 {swap_source} {toggle:.5e} {swap_source} "
                           f"{toggle + CLK_EDGE:.5e} {vdd - swap_source})")
        text += f"\n* CASE {k}\nVdd{k} vdd{k} 0 {vdd}\nVswap{k} swap{k} 0 {swap_source}\n"
        text += f"Vsclk{k} clk clk{k} 0\n"
        for pin in PINS[block]:
            text += (f"V{pin}{k} {pin}{k}_src 0 {pwl_text(edges[pin], vdd, tstop)}\n"
                     f"R{pin}{k} {pin}{k}_src {pin}{k}_in 50\n"
                     f"X{pin}{k} {pin}{k}_in {pin}{k}_drv vdrv 0 phdrv\n"
                     f"Cload_{pin}{k} {pin}{k}_drv 0 {LOAD}\n"
                     f"Vs{pin}{k} {pin}{k}_drv {pin}{k} 0\n")
        pins = " ".join(f"{pin}{k}" for pin in PINS[block])
        text += f"{prefix}{k} {pins} swap{k} clk{k} out{k} vdd{k} 0 {block} dvtp={dvtp:.6e} dvtn={dvtn:.6e}\n"
        text += f"Cw_out{k} out{k} 0 0.15f\n"
        inside = f"{prefix}{k}.{SA_INPUTS[block]}"
        for node, value in (("ap", vp), ("bp", vbp), ("an", vn), ("bn", vbn)):
            ic.append(f"v({inside}{node})={value:.6f}")
        if record == "sources":
            vectors += [f"v({p}{k})" for p in PINS[block]] if block == "dutydet" else \
                [f"v({prefix}{k}.w02)", f"v({prefix}{k}.w13)"]
            vectors += [f"v({inside}ap)", f"v({inside}an)", f"v({inside}bp)", f"v({inside}bn)"]
        else:
            vectors += [f"v({inside}bp)", f"v({inside}bn)", f"v(out{k})", f"i(vdd{k})", f"i(vsclk{k})"]
            vectors += [f"i(vs{pin}{k})" for pin in PINS[block]]
    text += "\n.ic " + " ".join(ic) + "\n"
    text += f"""
.tran 0.5p {tstop:.4e} 0 {MAX_STEP:.1e}
.control
run
let tlast = time[length(time)-1]
echo "last_time = $&tlast"
wrdata wave.dat v(clk) {' '.join(vectors)}
.endc
.end
"""
    return text


def columns(block, count, record):
    names = ["clk"]
    for k in range(count):
        if record == "sources":
            names += [f"src_p{k}", f"src_n{k}", f"ap{k}", f"an{k}", f"bp{k}", f"bn{k}"]
        else:
            names += [f"bp{k}", f"bn{k}", f"out{k}", f"i_vdd{k}", f"i_clk{k}"]
            names += [f"i_{pin}{k}" for pin in PINS[block]]
    return names


def source_means(wave, count, vdd):
    """What a short run tells about each side of each RC: the mean of the waveform that drives it,
    the mean of the first stage, the charge that the run's start left on the first stage (V s) and
    the kick of the first clk edge on the second stage (V).

    The means are taken over the last two clock periods before the first clk edge, since the kicks
    modulate every waveform at the clk rate. The charge is the mean of the running integral of the
    waveform about its mean over that window."""
    t = wave["time"]
    rises = crosses(t, wave["clk"], vdd / 2, 1)
    if rises.size == 0 or rises[0] + KICK_SETTLE > t[-1]:
        raise MeasureError("the preset run ends before the first clk edge has kicked the inputs")
    stop = rises[0] - CLK_EDGE
    start = stop - 2 * PERIOD
    if start < t[0]:
        raise MeasureError("the preset run has too little time before its first clk edge")
    before, after = rises[0] - CLK_EDGE, rises[0] + KICK_SETTLE
    out = []
    for k in range(count):
        sides = {}
        for side in "pn":
            y = wave[f"src_{side}{k}"]
            mean = window_mean(t, y, start, stop)
            running = np.concatenate([[0.0], np.cumsum((y[1:] + y[:-1]) / 2 * np.diff(t))]) - mean * (t - t[0])
            kick = np.interp(after, t, wave[f"b{side}{k}"]) - np.interp(before, t, wave[f"b{side}{k}"])
            sides[side] = (mean, window_mean(t, wave[f"a{side}{k}"], start, stop),
                           window_mean(t, running, start, stop), kick)
        out.append(sides)
    return out


def settled_levels(guess, second, tau_first):
    """Where each RC starts, (ap, an, bp, bn) in volts, from two short runs.

    The waveform that drives an RC sags towards the first stage through its source's output
    resistance (a few k for the quaddet's XOR at slow, against 12k), so its mean m follows the
    first stage a by a fraction k, found from the two runs. The settled level is (m - k a) / (1 - k).
    The first stage starts there less the charge of the start over its time constant, which is
    7 mV for a start 10 ps off the middle of a pulse. The second stage starts half a kick above the
    level, since the sa's input pair pulls its inputs down by tens of mV while clk is high."""
    tau_first = scalar(tau_first, "tau_first", positive=True)
    out = []
    for one, two in zip(guess, second):
        first, later = [], []
        for side in "pn":
            (m1, a1, _, _), (m2, a2, charge, kick) = one[side], two[side]
            moved = a2 - a1
            sag = float(np.clip((m2 - m1) / moved, 0.0, 0.5)) if abs(moved) > 1e-3 else 0.0
            level = (m2 - sag * a2) / (1 - sag)
            first.append(level - charge / tau_first)
            later.append(level - kick / 2)
        out.append((first[0], first[1], later[0], later[1]))
    return out


def first_pole(folder):
    """R1 C1 of the detector's RC at the corner of the header (10k and 100 fF drawn)."""
    text = spice.header(folder).read_text()
    factors = {}
    for name in ("rfactor", "cfactor"):
        found = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", text)
        if not found:
            raise MeasureError(f"the corner header sets no {name}")
        factors[name] = float(found.group(1))
    return 1e-9 * factors["rfactor"] * factors["cfactor"]


def measuring_window(clocks=WINDOW_CLOCKS):
    start = CLK_FIRST + np.ceil((SETTLE - CLK_FIRST) / CLK_PERIOD) * CLK_PERIOD
    return start, start + clocks * CLK_PERIOD


def window_mean(t, y, start, stop):
    """Mean of y over [start, stop] by the trapezoid rule on the samples inside."""
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the window")
    ts = np.concatenate([[start], t[inside], [stop]])
    ys = np.interp(ts, t, y)
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2 / (stop - start))


def settled_difference(t, clk, vp, vn, vdd, start, stop, name):
    """Differential input over the window once the RC has settled: its mean, and its mean value
    just before the rising clk edges.

    The window means of the first and last quarter must agree. The sa's kick lowers the difference
    while clk is high, by about 7 % of it, so the value that the sa sees at its edge is the larger.
    For the same reason a quarter is rounded down to whole clk periods, at least one."""
    t, clk, vp, vn = series(t, clk=clk, vp=vp, vn=vn)
    vdd = scalar(vdd, "vdd", positive=True)
    start, stop = scalar(start, "start"), scalar(stop, "stop")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"{name}: window lies outside the run")
    periods = (stop - start) / CLK_PERIOD
    if abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"{name}: the window is not a whole number of clk periods")
    quarter = max(1, int(round(periods)) // 4) * CLK_PERIOD
    d = vp - vn
    first = window_mean(t, d, start, start + quarter)
    last = window_mean(t, d, stop - quarter, stop)
    if abs(last - first) * 1e3 > SETTLE_MV:
        raise MeasureError(f"{name}: not settled, first and last quarter differ by "
                           f"{(last - first) * 1e3:.3f} mV")
    rises = edges_in(crosses(t, clk, vdd / 2, 1), start, stop)
    if rises.size == 0:
        raise MeasureError(f"{name}: no clk edge in the window")
    return window_mean(t, d, start, stop), float(np.mean(np.interp(rises - SAMPLE_BEFORE, t, d)))


def decisions(t, clk, out, vdd, start, stop):
    """out read just before each falling clk edge whose rising edge lies in [start, stop).

    Windows start on a rising edge, so both ends are moved a quarter clk period earlier, away from it."""
    t, clk, out = series(t, clk=clk, out=out)
    vdd = scalar(vdd, "vdd", positive=True)
    rises = edges_in(crosses(t, clk, vdd / 2, 1), start, stop)
    if rises.size == 0:
        raise MeasureError("no clk edge in the window")
    falls = crosses(t, clk, vdd / 2, -1)
    read = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise MeasureError("clk does not fall after its last rising edge")
        read.append(later[0] - READ_BEFORE_FALL)
    levels = np.interp(read, t, out)
    if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
        raise MeasureError("out is between levels when it is read")
    return (levels > vdd / 2).astype(int)


def edges_in(edges, start, stop):
    early = CLK_PERIOD / 4
    return edges[(edges >= start - early) & (edges < stop - early)]


def crosses(t, y, level, direction):
    above = y >= level
    index = np.flatnonzero(~above[:-1] & above[1:]) if direction > 0 else np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1, y0, y1 = t[index], t[index + 1], y[index], y[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def block_power(t, wave, k, pins, vdd, start, stop):
    """Detector power: its own supply, plus what the clock pins draw from a CMOS driver.

    A driver's supply delivers vdd times the current that flows out of the driver, so only the
    positive part of each pin current is counted."""
    power = -vdd * window_mean(t, wave[f"i_vdd{k}"], start, stop)
    for name in [f"i_clk{k}"] + [f"i_{pin}{k}" for pin in pins]:
        power += vdd * window_mean(t, np.maximum(wave[name], 0.0), start, stop)
    if power <= 0:
        raise MeasureError(f"no power drawn by case {k}")
    return power


def fit_poles(freq, response):
    """Two real poles from a low-pass response, fitting 1/H = 1 + s (tau1 + tau2) + s^2 tau1 tau2.

    The DC gain is fitted with them, since a leak can hold it a little below one."""
    f = np.asarray(freq, dtype=float)
    h = np.asarray(response, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < 4:
        raise MeasureError("the response needs at least four frequencies, one value each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("the frequencies must be positive and increasing, the response finite")
    if np.any(np.abs(h) == 0):
        raise MeasureError("the response vanishes")
    w = 2 * np.pi * f
    inverse = 1 / h

    # Re(1/H) = g (1 - w^2 product) and Im(1/H) = g w total, both linear in their unknowns
    slope, g = np.polyfit(w ** 2, inverse.real, 1)
    if g <= 0:
        raise MeasureError("the response has no positive DC gain")
    product = -slope / g
    total = np.sum(w * inverse.imag) / np.sum(w ** 2) / g
    model = g * (1 + 1j * w * total - w ** 2 * product)
    if np.max(np.abs(model - inverse) / np.abs(inverse)) > 0.02:
        raise MeasureError("two real poles do not fit the response")
    if total <= 0 or product <= 0 or total ** 2 < 4 * product:
        raise MeasureError("the response has no two real poles")
    root = np.sqrt(total ** 2 - 4 * product)
    return (total - root) / 2, (total + root) / 2


def ac_deck(folder, block, vdd):
    """The detector's RC, driven through its real source held high on one side and low on the other.

    The small signal enters on the supply of the high source and on the ground of the low one, so
    each side is seen through the output resistance that it has in operation."""
    header = spice.header(folder)
    cells = spice.cells(folder, ["sa"])
    levels = level_text(folder, ["dutydet", "quaddet"])
    (folder / "phdrv.spice").write_text(phase_driver_text())
    if block == "dutydet":
        sources = ("Xhigh vdd ckp vac_hi 0 phdrv\n"
                   "Xlow 0 ckn vdd gac_lo phdrv\n"
                   f"Cload_p ckp 0 {LOAD}\nCload_n ckn 0 {LOAD}\n")
    else:
        sources = ("Xhigh vdd 0 ckp vac_hi 0 qdxor\n"
                   "Xlow vdd vdd ckn vdd gac_lo qdxor\n")
    return f"""{block} rc poles
.include {header}
.include {cells}
.include {levels}
.include phdrv.spice
Vdd vdd 0 {vdd}
Vhi vac_hi 0 dc {vdd} ac 1
Vlo gac_lo 0 dc 0 ac 1
{sources}Cw_ckp ckp 0 0.15f
Cw_ckn ckn 0 0.15f
Xavg ckp ckn 0 0 out vdd 0 dutydet
Cw_out out 0 0.15f
.control
ac dec 10 {AC_FROM:.1e} {AC_TO:.1e}
wrdata ac.dat v(xavg.sp) v(xavg.sn)
.endc
.end
"""


def run_poles(folder, block):
    """tau1 and tau2 (s): each side's fit, the two sides averaged."""
    vdd = spice.vdd()
    spice.run(folder, "poles.cir", ac_deck(folder, block, vdd))
    try:
        data = np.loadtxt(folder / "ac.dat", ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"ac.dat: {error}") from error
    if data.shape[1] != 6:
        raise MeasureError(f"ac.dat has {data.shape[1]} columns, expected 6")
    freq = data[:, 0]
    taus = [fit_poles(freq, data[:, 1 + 3 * side] + 1j * data[:, 2 + 3 * side]) for side in (0, 1)]
    return tuple(float(np.mean([tau[i] for tau in taus])) for i in (0, 1))


def subfolder(folder, name):
    """A run folder inside another, with the same ngspice start-up file."""
    init = folder / ".spiceinit"
    if not init.exists():
        raise MeasureError(f"{folder} has no .spiceinit")
    path = folder / name
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text(init.read_text())
    return path


def run_clocked(folder, block, cases, clocks=WINDOW_CLOCKS, toggle=None):
    """Waveforms of clocked detectors, each RC started close to where it settles.

    Two short runs find the settled level of each RC, the first from the ideal averages and the
    second from the first's result, and the long run starts there. Started from the ideal averages
    the quaddet's RC needed more than 6 ns at slow."""
    vdd = spice.vdd()
    tau_first = first_pole(folder)
    results = []
    presets = [preset(block, error, vdd) * 2 for error, _, _, _ in cases]    # both stages alike
    held = [(error, swap, swap, offset_mv) for error, swap, _, offset_mv in cases]
    for run in ("guess", "second"):
        pre = subfolder(folder, f"preset_{run}")
        text = clocked_deck(pre, block, held, presets, PRESET_STOP, vdd, "sources")
        spice.run(pre, f"{block}_preset.cir", text, PRESET_STOP)
        results.append(source_means(spice.read_wrdata(pre / "wave.dat", columns(block, len(cases), "sources")),
                                    len(cases), vdd))
        presets = settled_levels(results[0], results[-1], tau_first)

    # one deck a case: sharing a deck, every case steps at every other case's edges
    tstop = measuring_window(clocks)[1] + 40e-12
    waves = []
    for k, (case, levels) in enumerate(zip(cases, presets)):
        run = subfolder(folder, f"case{k}")
        text = clocked_deck(run, block, [case], [levels], tstop, vdd, "detector", toggle)
        spice.run(run, f"{block}.cir", text, tstop)
        waves.append(spice.read_wrdata(run / "wave.dat", columns(block, 1, "detector")))
    return merge_waves(waves), vdd


def merge_waves(waves):
    """Single-case waveforms on the union of their time points, case k's columns renamed from 0 to k.

    Every column is piecewise linear in its own run, and stays so on the finer grid, so means and
    crossings do not change."""
    if not waves:
        raise MeasureError("no waveforms to merge")
    time = np.unique(np.concatenate([w["time"] for w in waves]))
    merged = {"time": time, "clk": np.interp(time, waves[0]["time"], waves[0]["clk"])}
    for k, wave in enumerate(waves):
        if wave["time"][0] > time[0] or wave["time"][-1] < time[-1]:
            raise MeasureError(f"case {k} does not cover the time of the others")
        for name, values in wave.items():
            if name in ("time", "clk"):
                continue
            if not name.endswith("0"):
                raise MeasureError(f"column {name} of case {k} is not a single-case column")
            merged[name[:-1] + str(k)] = np.interp(time, wave["time"], values)
    return merged


# OFFSET SEARCH ON THE SA

def sar_deck(folder, variants, vdd):
    """Successive approximation of each sa variant's threshold, then a check of 1 mV either side.

    Each variant's differential input vd lives on a capacitor. While clk is low a current moves it
    by the step of that cycle, down after outp = 1 and up after outp = 0, halving every cycle. Three
    more cycles then set vd to the threshold plus, minus and plus 1 mV."""
    header = spice.header(folder)
    cells = spice.cells(folder, ["sa"])
    sa_text = cells.read_text()
    steps = [SAR_FIRST_MV / 2 ** n for n in range(SAR_STEPS)]
    pushes = [0.0] * SAR_STEPS + [PROBE_MV, -2 * PROBE_MV, 2 * PROBE_MV]
    cycles = SAR_STEPS + 4
    tstop = CLK_FIRST + cycles * CLK_PERIOD
    text = f"""sa threshold search
.include {header}
.include {cells}
Vdd vdd 0 {vdd}
Vclk clk 0 {clock_source(vdd)}
"""
    sar, push = [(0.0, 0.0)], [(0.0, 0.0)]
    for n in range(len(pushes)):
        fall = CLK_FIRST + n * CLK_PERIOD + CLK_HIGH
        lo, hi = fall + 20e-12, fall + 20e-12 + SAR_WINDOW
        for points, value in ((sar, steps[n] if n < SAR_STEPS else 0.0), (push, pushes[n])):
            points += [(lo, 0.0), (lo + 5e-12, value), (hi - 5e-12, value), (hi, 0.0)]
    for name, points in (("sar", sar), ("push", push)):
        body = " ".join(f"{t:.5e} {v:.5g}" for t, v in points)
        text += f"V{name} {name} 0 pwl({body})\n"
    rate = f"1p*1e-3/{SAR_WINDOW - 5e-12:.4e}"
    for k, (name, shifts) in enumerate(variants):
        if shifts is not None:
            text += sa_variant(sa_text, name, shifts)
        cell = name if shifts is not None else "sa"
        text += (f"Cvd{k} vd{k} 0 1p\nRvd{k} vd{k} 0 1e12\n"
                 f"Bvd{k} 0 vd{k} I = {rate}*(-v(sar)*tanh((v(outp{k})-{vdd / 2})/0.02) + v(push))\n"
                 f"Binp{k} inp{k} 0 V = {VCM} + v(vd{k})/2\n"
                 f"Binn{k} inn{k} 0 V = {VCM} - v(vd{k})/2\n"
                 f"X{k} inp{k} inn{k} clk outp{k} outn{k} vdd 0 {cell}\n")
    vectors = " ".join(f"v(vd{k}) v(outp{k})" for k in range(len(variants)))
    text += f"""
.tran 1p {tstop:.4e} 0 {MAX_STEP:.1e}
.control
run
let tlast = time[length(time)-1]
echo "last_time = $&tlast"
wrdata sar.dat v(clk) {vectors}
.endc
.end
"""
    return text, tstop, cycles


def sar_results(wave, count, cycles, vdd):
    """Threshold (V) of each variant and the slowest decision of the 1 mV checks (s).

    The threshold is vd after the last search step, before the checks move it."""
    t, clk = wave["time"], wave["clk"]
    rises = crosses(t, clk, vdd / 2, 1)
    if cycles != SAR_STEPS + 4 or rises.size < cycles:
        raise MeasureError(f"{rises.size} clk edges, expected {cycles}")
    thresholds, slowest = [], 0.0
    for k in range(count):
        vd, outp = wave[f"vd{k}"], wave[f"outp{k}"]
        thresholds.append(float(np.interp(rises[SAR_STEPS] - 10e-12, t, vd)))
        levels = decisions(t, clk, outp, vdd, rises[SAR_STEPS + 1], rises[SAR_STEPS + 3] + CLK_PERIOD)
        if list(levels) != [1, 0, 1]:
            raise MeasureError(f"variant {k} does not resolve {PROBE_MV} mV either side of its threshold")

        # the last two checks always toggle outp, so their delay is the decision time
        for rise, direction in ((rises[SAR_STEPS + 2], -1), (rises[SAR_STEPS + 3], 1)):
            toggle = crosses(t, outp, vdd / 2, direction)
            toggle = toggle[(toggle > rise) & (toggle < rise + CLK_HIGH)]
            if toggle.size == 0:
                raise MeasureError(f"variant {k} did not decide within the clk high phase")
            slowest = max(slowest, toggle[0] - rise)
    return np.array(thresholds), slowest


def run_sar(folder, variants):
    """Input offset (mV, added to v(inp) - v(inn)) of each variant, and the slowest 1 mV decision (ps)."""
    vdd = spice.vdd()
    text, tstop, cycles = sar_deck(folder, variants, vdd)
    spice.run(folder, "sar.cir", text, tstop)
    names = ["clk"] + [x for k in range(len(variants)) for x in (f"vd{k}", f"outp{k}")]
    wave = spice.read_wrdata(folder / "sar.dat", names)
    thresholds, slowest = sar_results(wave, len(variants), cycles, vdd)
    return -thresholds * 1e3, slowest * 1e12


# FIGURES

def detector_figures(folder, block, clocks=WINDOW_CLOCKS, sar=None):
    """Gain, offset, poles and power of one detector at the corner of the run.

    sar is the (offsets, slowest decision) of an sa search already run at the corner. Both blocks hold
    the same sa, so a second search would give the same figures."""
    error = GAIN_DUTY_PS if block == "dutydet" else GAIN_SKEW_PS
    base = spice.run_dir(f"{block}_figures") if folder is None else folder
    clocked_dir, ac_dir = subfolder(base, "clocked"), subfolder(base, "ac")

    def static_runs():
        found = run_sar(subfolder(base, "sar"), [("sa", None)]) if sar is None else sar
        return found, run_poles(ac_dir, block)

    with ThreadPoolExecutor(max_workers=2) as pool:
        clocked = pool.submit(run_clocked, clocked_dir, block, [(error, 0, 0, 0.0), (-error, 0, 0, 0.0)], clocks)
        static = pool.submit(static_runs)
        wave, vdd = clocked.result()
        (offsets, slowest), poles = static.result()
    return summarise(block, wave, vdd, error, offsets[0], slowest, poles, clocks)


def summarise(block, wave, vdd, error, sa_offset_mv, slowest_ps, poles, clocks=WINDOW_CLOCKS):
    """Figures from the +error and -error instances; away from the threshold their decisions hold still.

    The gain is taken at the decision instants. The zero error is taken from the means, since the
    clock ripple at the decision instant depends on where clk sits against the phases."""
    error = scalar(error, "error", positive=True)
    t = wave["time"]
    start, stop = measuring_window(clocks)
    plus, minus = (settled_difference(t, wave["clk"], wave[f"bp{k}"], wave[f"bn{k}"], vdd, start, stop,
                                      f"{block} at {sign}{error} ps") for k, sign in ((0, "+"), (1, "-")))
    gain = (plus[1] - minus[1]) / (2 * error) * 1e3
    if gain <= 0:
        raise MeasureError(f"{block}: the gain has the wrong sign ({gain:.3f} mV/ps)")
    power = float(np.mean([block_power(t, wave, k, PINS[block], vdd, start, stop) for k in (0, 1)]))
    return {
        "gain_mv_per_ps": gain,
        "offset_mv": scalar(sa_offset_mv, "sa offset"),
        "zero_error_mv": (plus[0] + minus[0]) / 2 * 1e3,
        "tau1_ns": poles[0] * 1e9,
        "tau2_ns": poles[1] * 1e9,
        "power_mw": power * 1e3,
        "decide_ps": scalar(slowest_ps, "decision time", positive=True),
    }


def dutydet_figures(folder=None, clocks=WINDOW_CLOCKS, sar=None):
    return detector_figures(folder, "dutydet", clocks, sar)


def quaddet_figures(folder=None, clocks=WINDOW_CLOCKS, sar=None):
    return detector_figures(folder, "quaddet", clocks, sar)


def decide_all(folder, block, conditions):
    """Decisions of the transistor detector, one for each (error_ps, swap, offset_mv), after the RC settled.

    Conditions that differ only in swap share an instance: it decides three times in one swap
    state, swaps in a low phase of clk, discards the next decision, as the logic does, and decides
    twice more. The swap sits after the RC, so the averages do not move."""
    if block not in BLOCKS:
        raise MeasureError(f"unknown block {block!r}")
    groups = {}
    for index, condition in enumerate(conditions):
        try:
            error, swap, offset_mv = condition
        except (TypeError, ValueError):
            raise MeasureError(f"a condition is (error_ps, swap, offset_mv), got {condition!r}") from None
        if swap not in (0, 1) or isinstance(swap, float):
            raise MeasureError(f"swap must be 0 or 1, got {swap!r}")
        key = (scalar(error, "error_ps"), scalar(offset_mv, "offset_mv"))
        groups.setdefault(key, {})[int(swap)] = index
    if not groups:
        raise MeasureError("no condition to decide")
    cases = []
    for (error, offset_mv), swaps in groups.items():
        first = min(swaps)
        cases.append((error, first, max(swaps), offset_mv))

    folder = spice.run_dir(f"{block}_decide") if folder is None else folder
    start, stop = measuring_window(DECIDE_CLOCKS)
    toggle = start + 2 * CLK_PERIOD + CLK_HIGH + (CLK_PERIOD - CLK_HIGH) / 2
    wave, vdd = run_clocked(folder, block, cases, DECIDE_CLOCKS, toggle)
    states = read_decisions(wave, len(cases), vdd, start, stop)
    out = [None] * len(conditions)
    for (swaps, (before, after)) in zip(groups.values(), states):
        for swap, index in swaps.items():
            out[index] = before if swap == min(swaps) else after
    return out


def read_decisions(wave, count, vdd, start, stop):
    """Settled decisions of each case before and after its swap: clk periods 0 to 2 and 4 to 5 of
    the window, each group in agreement."""
    t = wave["time"]
    out = []
    for k in range(count):
        settled_difference(t, wave["clk"], wave[f"bp{k}"], wave[f"bn{k}"], vdd, start, stop, f"case {k}")
        levels = decisions(t, wave["clk"], wave[f"out{k}"], vdd, start, stop)
        if levels.size != DECIDE_CLOCKS:
            raise MeasureError(f"case {k}: {levels.size} decisions in the window, expected {DECIDE_CLOCKS}")
        before, after = levels[:3], levels[4:]
        if before.min() != before.max() or after.min() != after.max():
            raise MeasureError(f"case {k}: the settled decisions disagree ({list(levels)})")
        out.append((int(before[0]), int(after[0])))
    return out


def decide(folder, block, error_ps, swap, offset_mv=0.0):
    """Decision (0 or 1) of the detector for a duty error (dutydet) or skew (quaddet) in ps."""
    return decide_all(folder, block, [(error_ps, swap, offset_mv)])[0]


def sa_mismatch(folder=None, seeds=range(1, 21)):
    """Offsets (mV) of the sa with every device drawn at sigma 30 mV / sqrt(fins), fixed seeds."""
    text = (spice.ROOT / "circuits" / "sa.sp").read_text()
    variants = [(f"sa_seed{seed}", mismatch_draw(text, seed)) for seed in seeds]
    folder = spice.run_dir("sa_mismatch") if folder is None else folder
    offsets, _ = run_sar(folder, variants)
    return offsets


def sa_sensitivity(folder=None, shift_mv=10.0):
    """Change of the input offset per mV of delvtrand on each device, and its sigma contribution (mV)."""
    text = (spice.ROOT / "circuits" / "sa.sp").read_text()
    devices = sa_devices(text)
    variants = [("sa", None)] + [(f"sa_{name.lower()}", {name: shift_mv * 1e-3}) for name, _ in devices]
    folder = spice.run_dir("sa_sensitivity") if folder is None else folder
    offsets, _ = run_sar(folder, variants)
    out = {}
    for (name, fins), offset in zip(devices, offsets[1:]):
        slope = (offset - offsets[0]) / shift_mv
        out[name] = (slope, abs(slope) * SIGMA_VT_MV / np.sqrt(fins))
    return out


def main(argv):
    fig = {}
    for block, function in (("dutydet", dutydet_figures), ("quaddet", quaddet_figures)):
        for name, value in function().items():
            fig[f"{block}_{name}"] = value

    # the seed loop is for the design notes, not for every corner run
    if "--mismatch" in argv:
        offsets = sa_mismatch()
        fig["sa_mismatch_sigma_mv"] = float(np.std(offsets, ddof=1))
        fig["sa_mismatch_max_mv"] = float(np.max(np.abs(offsets)))
    fig["cpu_s"] = spice.cpu_seconds()
    for name, value in fig.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimError, MeasureError, OSError, ValueError) as err:
        print(f"detectors: {err}", file=sys.stderr)
        sys.exit(1)
