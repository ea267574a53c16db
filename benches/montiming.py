#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eyemodel  # noqa: E402
import lanemeas  # noqa: E402
import spice  # noqa: E402
from lanemeas import MeasureError  # noqa: E402

ROOT = spice.ROOT
UI = 40e-12
PERIOD = 160e-12
FRAME = 4 * PERIOD             # one ckdiv4 period
PHASES = ["ck0", "ck90", "ck180", "ck270"]
PHASE_EDGE = 25e-12            # 0-100 %, so 15 ps from 20 to 80 %
FIRST_RISE = 100e-12           # first 50 % rise of ck0
MAX_STEP = 1e-12
COARSE_STEP = 2e-12            # the coarse pass only centres the fine one, whose span reaches 0.5 ps past each coarse point

# PATH RUN
# The lane's codes, PRBS7 in the slice's slot order. Transitions of the first PATH_SKIP bits
# are left out while the data drivers and restorers leave their start state.
LANE_FFE = (16, 8, 0)
LANE_TAIL = 25
PATH_BITS = 36
PATH_SKIP = 6
PATH_TAIL_PS = 60
PATH_STEP = 2e-12
CM_SETTLE_PCT = 1.0            # pad common mode, first against last quarter

# SAMPLING INSTANT
# The pads step through their source resistance into the monitor's own front end (swap gates,
# DAC level shift and sa, code 64 in swap state 0) clocked by monclk. Each cycle the pads step from
# PAD_STEP_MV below the centre level to as far above it at their own offset from the target (half
# a UI after the slot opens at the pad) and step back STEP_BACK after the target. A coarse pass
# finds the flip and a fine pass resolves it.
PAD_STEP_MV = 100.0            # about 37 mV at the sa inputs
SOURCE_OHM = 25                # driver's 50 ohm beside the line, as in the scan replay
PAD_CM = {"typical": 0.50, "slow": 0.425, "fast": 0.56}    # the lane's pad common mode, as the monitor bench
IREF = 25e-6
THRESHOLD_CODE = 64
STEP_EDGE = 4e-12
STEP_BACK = 70e-12
LEAD_CYCLES = 3                # clk settles before the first step counts
# Lead cycle PROBE_CYCLE steps the pads well ahead of the sample, so outp rises there and falls in
# the cycle after. Their delays after clk are the sa's own, which the capture runs' din takes.
PROBE_CYCLE = 1
PROBE_OFFSET_PS = -15.0
COARSE_OFFSETS_PS = np.arange(-12.0, 12.01, 3.0)
FINE_SPAN_PS = 4.0
FINE_COUNT = 9
NEAR_SPAN_PS = 6.0             # a mismatch seed's single pass about the nominal flip
NEAR_COUNT = 13
CLK_SETTLE_PS = 0.2            # clk delay, first against last quarter of the cycles
DAC_BIAS = "xdac.g"            # gate node of the DAC's sources, inside the monitor's Xdac
BIAS_SETTLE_MV = 0.3           # DAC bias over the same cycles, a tenth of a step at full scale
READ_BEFORE = 5e-12            # a decision is read this long before the next clk rise
PRECHARGED = ["dn", "dp", "xp", "xn"]    # sa nodes reset high while clk is low
FRONT_CELLS = ["monswap", "mondac", "sa", "monclk", "mondes"]


# CAPTURE
# The sa is replaced by an ideal CMOS source (din) that changes after each rise of phase ph at
# the sa's own delay, which the instant sweep measures: its clk delay after the phase and its
# outp delay after clk, rising and falling apart.
RESET_RELEASE = 0.4e-9         # as the lane
CAPTURE_FRAMES = 5             # ckdiv4 periods after reset release
CAPTURE_CUT = 140e-12          # the last ckdiv4 rise comes 40 to 70 ps after ck0 at 3.3 ns, so the run ends at ck0's next rise
SKIP_FRAMES = 2                # alignment and the first load
DIN_EDGE = 8e-12
MARGIN_SETTLE_PS = 2.0
MARKER_EDGE = {0: -1, 1: -1, 2: 1, 3: 1}    # clk edge of mondes that samples ckdiv4, per ph
RETRY_STEP = 2e-12
CHECK_STEP = 3e-12             # moved the margins by 0.5 ps at most against 2 ps at the three corners
SUPPLY_RAMP = 100e-12


class MonTimingError(RuntimeError):
    pass


class CaptureOrderError(MeasureError):
    """The words read at ckdiv4 are not the decisions in the order sent."""


# MEASUREMENTS

def flip_offset(offsets, decisions):
    """Offset where the decisions flip from 1 (step well before the sample) to 0, the midpoint
    of the last 1 and the first 0. Offsets must rise and the decisions flip exactly once."""
    x = lanemeas.edge_list(offsets, "offsets")
    d = lanemeas.bit_array(decisions, "decisions")
    if x.size != d.size or x.size < 2:
        raise MeasureError(f"{x.size} offsets for {d.size} decisions")
    if d[0] != 1 or d[-1] != 0:
        raise MeasureError("the flip lies outside the offsets swept")
    changes = np.flatnonzero(np.diff(d) != 0)
    if changes.size != 1:
        raise MeasureError(f"the decisions flip {changes.size} times")
    k = int(changes[0])
    return float((x[k] + x[k + 1]) / 2)


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    v = np.asarray([lanemeas.scalar(x, "value") for x in values], dtype=float)
    if v.size == 0:
        raise MeasureError("no values")
    return float(v[int(np.argmax(np.abs(v)))])


def slot_delays(time, pad, phase_rises, start, stop, min_count=2):
    """Mean time from the rise of phase k to the pad's zero crossing, for every slot k that has
    crossings in [start, stop], and the mean over every crossing. phase_rises is a list of four
    arrays of 50 % rise times."""
    t, v = lanemeas.series(time, pad=pad)
    if len(phase_rises) != 4:
        raise MeasureError("four phases are needed")
    owners = []
    for k, rises in enumerate(phase_rises):
        owners += [(r, k) for r in lanemeas.edge_list(rises, f"phase {k} rises")]
    if not owners:
        raise MeasureError("no phase edges")
    owners.sort()
    opens = np.array([r for r, _ in owners])
    delays = {k: [] for k in range(4)}
    for c in lanemeas.all_crossings(t, v, 0.0):
        if not start <= c <= stop:
            continue
        # the crossing belongs to the last slot that opened at least a quarter UI before it
        index = int(np.searchsorted(opens, c - UI / 4)) - 1
        if index < 0:
            raise MeasureError("a pad crossing comes before any slot opens")
        delay = c - opens[index]
        if delay > UI:
            raise MeasureError(f"a pad crossing lies {delay * 1e12:.1f} ps after its slot opens")
        delays[owners[index][1]].append(delay)
    short = [k for k, d in delays.items() if len(d) < min_count]
    if short:
        raise MeasureError(f"too few pad crossings in slots {short}")
    pooled = float(np.mean(np.concatenate([delays[k] for k in range(4)])))
    return [float(np.mean(delays[k])) for k in range(4)], pooled


def capture_margin(changes, rises):
    """Least time from a change to the next rise (before) and from a rise to the next change
    (after). Every change must lie between two rises."""
    c = np.sort(np.asarray(lanemeas.edge_list(np.unique(np.asarray(changes, dtype=float)), "changes")))
    r = lanemeas.edge_list(rises, "rises")
    if c.size == 0:
        raise MeasureError("no change to measure")
    if r.size < 2 or c[0] <= r[0] or c[-1] >= r[-1]:
        raise MeasureError("the changes are not enclosed by clock rises")
    index = np.searchsorted(r, c)
    before = r[index] - c
    after = c - r[index - 1]
    return float(before.min()), float(after.min())


def phase_drift(edges):
    """Place of the last edge within the phase period against that of the first."""
    e = lanemeas.edge_list(edges, "edges")
    if e.size < 2:
        raise MeasureError("two edges are needed")
    places = (e - FIRST_RISE) % PERIOD
    drift = places[-1] - places[0]
    return float((drift + PERIOD / 2) % PERIOD - PERIOD / 2)


def nearest_gap(samples, edges):
    """Least time between any sample and its nearest edge, either side."""
    x = lanemeas.edge_list(np.sort(np.asarray(samples, dtype=float)), "samples")
    e = lanemeas.edge_list(np.sort(np.asarray(edges, dtype=float)), "edges")
    if x.size == 0 or e.size == 0:
        raise MeasureError("no samples or no edges")
    gaps = np.abs(x[:, None] - e[None, :]).min(axis=1)
    return float(gaps.min())


def word_alignment(words, decisions):
    """Decision index of mon0 in the first word, the same for every word (mon0 earliest).

    words is a list of (mon0, mon1, mon2, mon3) read at successive rising ckdiv4 edges and
    decisions the known stream. Exactly one alignment must fit every word."""
    w = np.asarray(words)
    if w.ndim != 2 or w.shape[1] != 4 or w.shape[0] < 2:
        raise MeasureError(f"words of shape {w.shape}, expected (n >= 2, 4)")
    w = lanemeas.bit_array(w.reshape(-1), "words").reshape(-1, 4)
    d = lanemeas.bit_array(decisions, "decisions")
    fits = []
    for first in range(d.size - 4 * w.shape[0] + 1):
        if np.array_equal(d[first:first + 4 * w.shape[0]].reshape(-1, 4), w):
            fits.append(first)
    if len(fits) != 1:
        raise MeasureError(f"{len(fits)} alignments fit the words")
    return fits[0]


# NETLIST PIECES

def phase_sources(vdd, complements=False):
    """Pulse sources for the four phases, or for ck0 and ck90 with ck180 and ck270 as their
    complements."""
    lines = []
    pulsed = PHASES[:2] if complements else PHASES
    for k, name in enumerate(pulsed):
        first = FIRST_RISE + k * UI
        lines.append(f"V{name} {name} 0 pulse(0 {vdd} {(first - PHASE_EDGE / 2) * 1e12:.4g}p "
                     f"{PHASE_EDGE * 1e12:g}p {PHASE_EDGE * 1e12:g}p {(PERIOD / 2 - PHASE_EDGE) * 1e12:g}p "
                     f"{PERIOD * 1e12:g}p)")
    if complements:
        for name, source in zip(PHASES[2:], PHASES[:2]):
            lines.append(f"E{name} {name} vdd 0 {source} 1")
    return lines


def ph_pins(ph):
    return ("vdd" if ph & 2 else "0"), ("vdd" if ph & 1 else "0")


def differential_pwl(name, points, vcm):
    """Two sources name_p and name_n from (time, differential volts) points."""
    p = " ".join(f"{t * 1e12:.4f}p {vcm + v / 2:.5f}" for t, v in points)
    n = " ".join(f"{t * 1e12:.4f}p {vcm - v / 2:.5f}" for t, v in points)
    return [f"V{name}p {name}p 0 pwl({p})", f"V{name}n {name}n 0 pwl({n})"]


def phase_rise(ph, cycle):
    return FIRST_RISE + ph * UI + cycle * PERIOD


def deck(folder, name, cells, body, stop, step, probes, from_zero=False, options="", solver=" klu"):
    """One transient of the body on the cells, a list of cell names or the netlist text itself."""
    header = spice.header(folder)
    if isinstance(cells, str):
        netlist = Path(folder) / "netlist.spice"
        spice.write_whole(netlist, cells)
    else:
        netlist = spice.cells(folder, cells)

    # the latches have many operating points, so a deck with them starts from zero
    supply = f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP * 1e12:g}p {{vdd}})" if from_zero else "Vdd vdd 0 {vdd}"
    start = " uic" if from_zero else ""
    lines = [f"* monitor timing, {name}", f".include {header}", f".include {netlist}", supply] + body + [
        f".options{solver}{options}", ".control", f"tran {step * 1e12:g}p {stop * 1e12:.4f}p 0 {step * 1e12:g}p{start}",
        "let tlast = time[length(time)-1]", 'echo "last_time = $&tlast"',
        f"wrdata {name}.dat " + " ".join(f"v({p})" for p in probes), ".endc", ".end"]
    spice.run(folder, f"{name}.sp", "\n".join(lines) + "\n", tstop=stop, timeout=1800)
    return spice.read_wrdata(Path(folder) / f"{name}.dat", probes)


def precharge_left(time, clk, nodes, vdd, starts):
    """Worst shortfall of the precharged nodes below vdd, and worst difference between the first
    two, where clk first rises through 10 % of vdd after each start."""
    t, c = lanemeas.series(time, clk=clk)
    waves = [lanemeas.series(time, node=node)[1] for node in nodes]
    if len(waves) < 2:
        raise MeasureError("two precharged nodes are needed")
    vdd = lanemeas.scalar(vdd, "vdd", positive=True)
    rises = lanemeas.crossings(t, c, 0.1 * vdd, 1)
    shortfall, imbalance = [], []
    for start in lanemeas.edge_list(starts, "starts"):
        later = rises[rises > start]
        if later.size == 0:
            raise MeasureError(f"clk does not rise after {start * 1e12:.0f} ps")
        levels = [float(np.interp(later[0], t, v)) for v in waves]
        shortfall.append(vdd - min(levels))
        imbalance.append(abs(levels[0] - levels[1]))
    if not shortfall:
        raise MeasureError("no clk edge to check")
    return float(max(shortfall)), float(max(imbalance))


def output_delay(time, clk, out, vdd, after, direction):
    """Time from the first clk rise after `after` to the crossing of out through vdd / 2 in the
    direction given (1 rising, -1 falling), which must come once before the next clk rise."""
    t, c = lanemeas.series(time, clk=clk)
    o = lanemeas.series(time, out=out)[1]
    vdd = lanemeas.scalar(vdd, "vdd", positive=True)
    rises = lanemeas.crossings(t, c, vdd / 2, 1)
    later = rises[rises > lanemeas.scalar(after, "start")]
    if later.size < 2:
        raise MeasureError(f"no whole clk period after {after * 1e12:.0f} ps")
    found = lanemeas.crossings(t, o, vdd / 2, direction)
    found = found[(found > later[0]) & (found < later[1])]
    edge = "rise" if direction == 1 else "fall"
    if found.size != 1:
        raise MeasureError(f"{found.size} {edge}s of the output in the clk period from {later[0] * 1e12:.1f} ps")
    return float(found[0] - later[0])


# MUX TO PAD

def mux_to_pad(folder):
    """Mean delay from each phase's 50 % rise at the mux to the pad's zero crossing, per slot."""
    folder = Path(folder)
    eyemodel.prepare(folder, eyemodel.PATH_CELLS)
    ports = eyemodel.subckt_ports((ROOT / "circuits" / "driver.sp").read_text(), "driver")
    bits = lanemeas.prbs7(PATH_BITS)
    text, stop_ps = eyemodel.prbs_stimulus(ports, LANE_FFE, LANE_TAIL, spice.vdd(), bits, PATH_TAIL_PS)
    (folder / "stimulus.spice").write_text(text.replace(".tran 0.5p", "* .tran 0.5p"))
    stop = stop_ps * 1e-12
    probes = ["txp", "txn", "p0", "p90", "p180", "p270"]
    lines = ["* monitor timing, path", ".include corner.spice", ".include cells.spice",
             ".include levels.spice", ".option rshunt=1e12", ".options klu", ".include path.spice",
             ".include stimulus.spice", ".control", f"tran 0.5p {stop_ps:g}p 0 {PATH_STEP * 1e12:g}p",
             "let tlast = time[length(time)-1]", 'echo "last_time = $&tlast"',
             "wrdata path.dat " + " ".join(f"v({p})" for p in probes), ".endc", ".end"]
    spice.run(folder, "path.sp", "\n".join(lines) + "\n", tstop=stop, timeout=1800)
    w = spice.read_wrdata(folder / "path.dat", probes)
    vdd = spice.vdd()
    rises = [lanemeas.crossings(w["time"], w[p], vdd / 2, 1) for p in probes[2:]]

    # bit PATH_SKIP opens its slot one lead period and its own nibble after ck0's first rise
    period, slot = divmod(PATH_SKIP + 1, 4)
    start = rises[0][0] + (period + eyemodel.LEAD_PERIODS) * PERIOD + slot * UI
    stop_window = w["time"][-1] - PATH_TAIL_PS * 1e-12 / 2
    common = (w["txp"] + w["txn"]) / 2
    drift = lanemeas.quarter_change(w["time"], common, start, stop_window)
    if abs(drift) > CM_SETTLE_PCT:
        raise MonTimingError(f"the pad common mode moved by {drift:.2f} % over the path run")
    return slot_delays(w["time"], w["txp"] - w["txn"], rises, start, stop_window)


# SAMPLING INSTANT

class Front:
    """The monitor without its deserialiser (monfront, as the scan replay builds it) and the cell
    text that it needs. names maps a cell to a mismatch copy of it, whose text extra holds, and
    load_shifts gives the deserialiser's clock loads their offsets."""

    def __init__(self, cells_text, names=None, extra="", load_shifts=None):
        try:
            import replay
        except ImportError as error:
            raise MonTimingError(f"the front end needs benches/replay.py: {error}") from None
        level = (ROOT / "circuits" / "monitor.sp").read_text()
        names = {cell: name for cell, name in (names or {}).items() if cell.lower() != "mondes"}
        self.text, self.ports, nets = replay.front_end(level, cells_text, names, load_shifts)
        self.cells = cells_text + extra
        self.inp, self.inn, self.clk, self.outp, self.outn = nets["sa"]
        _, body = replay.subckt_lines(level, "monitor")
        found = [line.split()[0].lower() for line in body
                 if line.split()[0][0] in "xX" and line.split()[-1].lower() == "sa"]
        if len(found) != 1:
            raise MonTimingError("the monitor holds no single sa")
        self.sa = found[0]

    def pins(self, ph, k):
        """Nets of instance k at ph: its own pads and reference, code 64, swap state 0."""
        high, low = ph_pins(ph)
        bits = [(THRESHOLD_CODE >> bit) & 1 for bit in range(7)]
        pins = {"padp": f"padp{k}", "padn": f"padn{k}", "swap": "0", "ph1": high, "ph0": low,
                "ck0": "ck0", "ck90": "ck90", "ck180": "ck180", "ck270": "ck270", "ckdiv4": "0",
                "rstn": "0", "iref": f"iref{k}", "vdd": "vdd", "vss": "0"}
        pins.update({f"thr{bit}": "vdd" if bits[bit] else "0" for bit in range(7)})
        pins.update({f"mon{bit}": "0" for bit in range(4)})
        missing = [port for port in self.ports if port not in pins]
        if missing:
            raise MonTimingError(f"the monitor has ports that the sweep does not drive: {missing}")
        return " ".join(pins[port] for port in self.ports)


def nominal_front(folder):
    return Front(spice.cells(folder, FRONT_CELLS).read_text())


def pad_cm():
    corner = spice.corner()
    if corner not in PAD_CM:
        raise MonTimingError(f"no pad common mode for corner {corner}")
    return PAD_CM[corner]


def step_points(targets, offsets, centre_mv=0.0, probe=None):
    """Differential pad level: a step up through centre_mv at target + offset in each measured cycle,
    and one PROBE_OFFSET_PS ahead of the probe target where given."""
    centre = lanemeas.scalar(centre_mv, "centre level") * 1e-3
    amplitude = PAD_STEP_MV * 1e-3
    points = [(0.0, centre - amplitude)]
    steps = list(zip(targets, offsets))
    if probe is not None:
        steps = [(probe, PROBE_OFFSET_PS)] + steps
    for target, offset in steps:
        rise = target + offset * 1e-12
        back = target + STEP_BACK
        points += [(rise - STEP_EDGE / 2, centre - amplitude), (rise + STEP_EDGE / 2, centre + amplitude),
                   (back - STEP_EDGE / 2, centre + amplitude), (back + STEP_EDGE / 2, centre - amplitude)]
    return points


def quarter_move(time, values, start, stop):
    """Mean over the last quarter of [start, stop] less the mean over the first."""
    quarter = (stop - start) / 4
    return (lanemeas.window_mean(time, values, stop - quarter, stop)
            - lanemeas.window_mean(time, values, start, start + quarter))


def sweep(folder, name, targets_by_ph, offsets_by_ph, step=MAX_STEP, front=None, centre_mv=0.0):
    """One run with a monitor front end and monclk for each ph given, stepped at the pads;
    decisions per ph and clk delays after the phase."""
    vdd = spice.vdd()
    phs = sorted(offsets_by_ph)
    if not phs or any(ph not in range(4) for ph in phs) or set(targets_by_ph) != set(phs):
        raise MonTimingError(f"a sweep needs targets and offsets for the same ph settings, 0 to 3: {phs}")
    cycles = len(next(iter(offsets_by_ph.values())))
    stop = FIRST_RISE + (LEAD_CYCLES + cycles + 1.5) * PERIOD
    front = front or nominal_front(folder)
    cm = pad_cm()
    body = ["* PHASES"] + phase_sources(vdd)
    for ph in phs:
        probe = targets_by_ph[ph][0] - (LEAD_CYCLES - PROBE_CYCLE) * PERIOD
        body += [f"* PH {ph}",
                 *differential_pwl(f"src{ph}", step_points(targets_by_ph[ph], offsets_by_ph[ph], centre_mv, probe), cm),
                 f"Rp{ph} src{ph}p padp{ph} {SOURCE_OHM}",
                 f"Rn{ph} src{ph}n padn{ph} {SOURCE_OHM}",
                 f"Iref{ph} vdd iref{ph} {IREF:.4g}",
                 f"Xfe{ph} {front.pins(ph, ph)} monfront"]
    clk = {ph: f"xfe{ph}.{front.clk}" for ph in phs}
    out = {ph: f"xfe{ph}.{front.outp}" for ph in phs}
    internal = {ph: [f"xfe{ph}.{front.sa}.{node}" for node in PRECHARGED] for ph in phs}
    bias = {ph: f"xfe{ph}.{DAC_BIAS}" for ph in phs}
    probes = (list(clk.values()) + list(out.values()) + list(bias.values())
              + [node for ph in phs for node in internal[ph]])
    w = deck_either_solver(folder, name, front.cells + front.text, body, stop, step, probes)

    results = {}
    for ph in phs:
        rises = lanemeas.crossings(w["time"], w[clk[ph]], vdd / 2, 1)
        fall = lanemeas.crossings(w["time"], w[clk[ph]], vdd / 2, -1)
        measured = [phase_rise(ph, LEAD_CYCLES + n) for n in range(cycles)]
        edges, decisions = [], []
        for rise in measured:
            later = rises[(rises > rise) & (rises < rise + PERIOD)]
            if later.size != 1:
                raise MonTimingError(f"ph {ph}: {later.size} clk rises in the period after {rise * 1e12:.0f} ps")
            edges.append(later[0])
            read = later[0] + PERIOD - READ_BEFORE
            if read > w["time"][-1]:
                raise MonTimingError("the run ends before the last decision is read")
            decisions.append(int(np.interp(read, w["time"], w[out[ph]]) > vdd / 2))
        delays = np.array(edges) - np.array(measured)
        quarter = max(len(delays) // 4, 1)
        if abs(delays[:quarter].mean() - delays[-quarter:].mean()) > CLK_SETTLE_PS * 1e-12:
            raise MonTimingError(f"ph {ph}: the clk delay has not settled")
        bias = quarter_move(w["time"], w[f"xfe{ph}.{DAC_BIAS}"], measured[0], edges[-1])
        if abs(bias) > BIAS_SETTLE_MV * 1e-3:
            raise MonTimingError(f"ph {ph}: the DAC bias moved by {bias * 1e3:.3f} mV over the cycles")
        falls = fall[fall > edges[0]]
        if falls.size == 0:
            raise MonTimingError(f"ph {ph}: clk never falls")
        shortfall, imbalance = precharge_left(w["time"], w[clk[ph]], [w[node] for node in internal[ph]],
                                              vdd, measured)
        try:
            rise, fall = (output_delay(w["time"], w[clk[ph]], w[out[ph]], vdd, phase_rise(ph, PROBE_CYCLE + k),
                                       direction) for k, direction in ((0, 1), (1, -1)))
        except MeasureError as error:
            raise MonTimingError(f"ph {ph}: sa delay: {error}") from None
        results[ph] = {"decisions": decisions, "clk_ps": float(delays.mean() * 1e12),
                       "sa_rise_ps": rise * 1e12, "sa_fall_ps": fall * 1e12,
                       "high_ps": float((falls[0] - edges[0]) * 1e12),
                       "shortfall_mv": shortfall * 1e3, "imbalance_mv": imbalance * 1e3}
    return results


# Solver settings tried in turn while a deck finds no operating point: KLU found none for the
# front end of one seed (seed 4 at typical), and at fast neither solver found one for seed 1 until
# every node had a 1 Gohm shunt, which leaks under 1 nA. Seed 2's near pass at fast found none
# under KLU with the shunt either, and went through on the sparse solver with it.
SOLVERS = (" klu", "", " klu rshunt=1e9", " rshunt=1e9")


def deck_either_solver(folder, name, cells, body, stop, step, probes):
    """deck under each of SOLVERS in turn until one finds the operating point."""
    return spice.either_solver(lambda solver: deck(folder, name, cells, body, stop, step, probes, solver=solver),
                               SOLVERS, f"montiming: {name}")


def flip_inside(decisions):
    """True when a sweep's decisions start at 1 and end at 0, so its flip lies between its offsets."""
    d = lanemeas.bit_array(decisions, "decisions")
    return d.size >= 2 and d[0] == 1 and d[-1] == 0


def sample_instant(folder, phs=(0, 1, 2, 3), front=None, centre_mv=0.0, path=None, near=None):
    """Effective sampling instant of the monitor at the pads for each ph given, against the pad's
    slot opening. A bench that runs the monitor at one ph setting characterises that one alone.

    front is the monitor's front end (nominal unless given) and centre_mv the pad level the steps
    pass through, its flip level at code 64. path is the mux-to-pad result where it is known
    already. near (flip offset in ps by ph) replaces the coarse and fine passes by one pass about
    it, which falls back to both when a flip lies outside it."""
    folder = Path(folder)
    phs = sorted(set(phs))
    if not phs or any(ph not in range(4) for ph in phs):
        raise MonTimingError(f"ph settings run from 0 to 3: {phs}")
    path_delays, pooled = path if path is not None else mux_to_pad(spice_folder(folder, "path"))
    front = front or nominal_front(folder)

    # Every slot aims at the mean over all pad crossings. The slot means of a short run differ
    # by the mix of transitions that falls in each slot, not by the slot itself.
    goal = {ph: pooled + UI / 2 for ph in phs}

    def targets(count):
        return {ph: [phase_rise(ph, LEAD_CYCLES + n) + goal[ph] for n in range(count)] for ph in phs}

    fine = None
    if near is not None:
        if set(near) != set(phs):
            raise MonTimingError(f"a near pass needs a flip offset for each ph {phs}")
        fine_offsets = {ph: lanemeas.scalar(near[ph], "near offset") + np.linspace(-NEAR_SPAN_PS / 2, NEAR_SPAN_PS / 2,
                                                                                   NEAR_COUNT) for ph in phs}
        fine = sweep(spice_folder(folder, "near"), "near", targets(NEAR_COUNT), fine_offsets,
                     front=front, centre_mv=centre_mv)
        if not all(flip_inside(fine[ph]["decisions"]) for ph in phs):
            fine = None
    if fine is None:
        cycles_coarse = len(COARSE_OFFSETS_PS)
        coarse = sweep(spice_folder(folder, "coarse"), "coarse", targets(cycles_coarse),
                       {ph: COARSE_OFFSETS_PS for ph in phs}, COARSE_STEP, front=front, centre_mv=centre_mv)
        centres = {ph: flip_offset(COARSE_OFFSETS_PS, coarse[ph]["decisions"]) for ph in phs}
        fine_offsets = {ph: centres[ph] + np.linspace(-FINE_SPAN_PS / 2, FINE_SPAN_PS / 2, FINE_COUNT)
                        for ph in phs}
        fine = sweep(spice_folder(folder, "fine"), "fine", targets(FINE_COUNT), fine_offsets,
                     front=front, centre_mv=centre_mv)

    figures = {}
    errors, after = [], []
    for ph in phs:
        error = flip_offset(fine_offsets[ph], fine[ph]["decisions"])
        instant = goal[ph] * 1e12 + error
        after.append(instant)
        errors.append(error)
        figures[f"sample_after_phase_ph{ph}_ps"] = instant
        figures[f"sample_from_ui_middle_ph{ph}_ps"] = error
        figures[f"mux_to_pad_slot{ph}_ps"] = path_delays[ph] * 1e12
        figures[f"clk_after_phase_ph{ph}_ps"] = fine[ph]["clk_ps"]
        figures[f"sa_rise_ph{ph}_ps"] = fine[ph]["sa_rise_ps"]
        figures[f"sa_fall_ph{ph}_ps"] = fine[ph]["sa_fall_ps"]
    figures["sample_after_phase_ps"] = float(np.mean(after))
    figures["mux_to_pad_ps"] = pooled * 1e12
    figures["sample_from_slot_middle_ps"] = worst_signed(
        [after[k] - (path_delays[ph] + UI / 2) * 1e12 for k, ph in enumerate(phs)])
    figures["sample_from_ui_middle_ps"] = worst_signed(errors)
    figures["clk_high_ps"] = float(np.mean([fine[ph]["high_ps"] for ph in phs]))
    figures["sa_precharge_short_mv"] = float(max(fine[ph]["shortfall_mv"] for ph in phs))
    figures["sa_precharge_imbalance_mv"] = float(max(fine[ph]["imbalance_mv"] for ph in phs))
    return figures


# CAPTURE

def decision_bits(ph, count):
    """The known decisions of each ph, a PRBS7 stretch of its own."""
    return lanemeas.prbs7(count, skip=17 * ph + 5)


def din_after(instant):
    """Times after the phase rise (s) at which the sa's outp rises and falls, by ph, from the
    instant figures: clk delay after the phase plus the sa's delay after clk."""
    placed = {}
    for ph in range(4):
        clk, rise, fall = (lanemeas.scalar(instant.get(f"{name}_ph{ph}_ps"), f"{name} at ph {ph}", positive=True)
                           for name in ("clk_after_phase", "sa_rise", "sa_fall"))
        placed[ph] = ((clk + rise) * 1e-12, (clk + fall) * 1e-12)
    return placed


def din_points(ph, bits, vdd, rise_after, fall_after):
    """Stand-in for the sa's outp: bit n from rise n of phase ph to the next, changing rise_after
    the phase rise when it rises and fall_after when it falls."""
    for name, value in (("rise", rise_after), ("fall", fall_after)):
        if not 0 < lanemeas.scalar(value, f"din {name} delay") < PERIOD - DIN_EDGE:
            raise MonTimingError(f"a din {name} {value * 1e12:.1f} ps after the phase lies outside its period")
    points = [(0.0, vdd * bits[0])]
    for n in range(1, len(bits)):
        change = phase_rise(ph, n) + (rise_after if bits[n] > bits[n - 1] else fall_after)
        if bits[n] != bits[n - 1]:
            points += [(change - DIN_EDGE / 2, vdd * bits[n - 1]), (change + DIN_EDGE / 2, vdd * bits[n])]
    return points


def capture_margins(folder, placed, netlist=None, names=None):
    """Margins of mon[3:0] against rising ckdiv4, and the decision order, at each ph. placed gives
    din's rise and fall after the phase by ph (din_after). netlist (text) and names (cell to subckt)
    put mismatch copies of monclk and mondes in place of the cells."""
    folder = Path(folder)
    names = names or {}
    if set(placed) != set(range(4)):
        raise MonTimingError(f"din placement for ph {sorted(placed)}, not 0 to 3")
    cells = netlist if netlist is not None else ["monclk", "mondes", "div"]
    vdd = spice.vdd()
    frames_end = RESET_RELEASE + CAPTURE_FRAMES * FRAME
    stop = frames_end - CAPTURE_CUT
    cycles = int(np.ceil(frames_end / PERIOD)) + 1
    waves, streams = {}, {}

    # One short run a ph, each with its own divider. rstn is released as in the lane but driven
    # stiffly, because the lane's 1 kohm source on a bare wire cap stopped the transient. Four
    # pulse sources put pairs of breakpoints a rounding error apart, so ck180 and ck270 are the
    # complements of ck0 and ck90 here.
    for ph in range(4):
        high, low = ph_pins(ph)
        streams[ph] = decision_bits(ph, cycles)
        din = " ".join(f"{t * 1e12:.4f}p {v:.4f}" for t, v in din_points(ph, streams[ph], vdd, *placed[ph]))
        body = ["* PHASES"] + phase_sources(vdd, complements=True) + [
            "* RESET AND DIVIDER",
            f"Vrst rstn 0 pwl(0 0 {RESET_RELEASE * 1e12:g}p 0 {RESET_RELEASE * 1e12 + 30:g}p {vdd})",
            "Xdiv ck0 rstn ckdiv2 ckdiv4 vdd 0 div",
            f"* PH {ph}",
            f"Xclk ck0 ck90 ck180 ck270 {high} {low} clk vdd 0 {names.get('monclk', 'monclk')}",
            f"Vdin din 0 pwl({din})",
            f"Xdes din clk ckdiv4 {high} {low} rstn mon3 mon2 mon1 mon0 vdd 0 {names.get('mondes', 'mondes')}"]
        probes = ["ckdiv4", "clk", "mon0", "mon1", "mon2", "mon3"]
        run = spice_folder(folder, f"capture{ph}")

        # Gear integration and a 3 ps maximum step, because the trapezoidal rule or a 5 ps step
        # stopped the transient with a time step too small near ck0 edges at typical, and 4 ps
        # cost more than 3 ps and moved a margin by 0.9 ps. At fast three of the four nominal runs
        # stopped at 3 ps, so fast starts at 2 ps, which cost 78 CPU s against 100 with the retries.
        step = RETRY_STEP if spice.corner() == "fast" else CHECK_STEP
        try:
            waves[ph] = deck(run, "capture", cells, body, stop, step, probes,
                             from_zero=True, options=" method=gear")
        except spice.SimError as error:
            # At fast one run met a time step too small at a divider node with 3 ps, and went
            # through with 2 ps.
            if "timestep too small" not in str(error).lower() or step == RETRY_STEP:
                raise
            print(f"montiming: capture{ph}: time step too small, run again at {RETRY_STEP * 1e12:g} ps",
                  file=sys.stderr, flush=True)
            waves[ph] = deck(run, "capture", cells, body, stop, RETRY_STEP, probes,
                             from_zero=True, options=" method=gear")
    figures = capture_figures(waves, streams, vdd)
    for ph in range(4):
        figures[f"din_rise_after_phase_ph{ph}_ps"] = placed[ph][0] * 1e12
        figures[f"din_fall_after_phase_ph{ph}_ps"] = placed[ph][1] * 1e12
    return figures


def capture_figures(waves, streams, vdd):
    """Margins, word order and marker sample gaps from the capture runs, one wave dict a ph
    (time, ckdiv4, clk, mon0 to mon3)."""
    figures = {}
    for ph in range(4):
        w = waves[ph]
        t = w["time"]
        rises = lanemeas.crossings(t, w["ckdiv4"], vdd / 2, 1)
        rises = rises[rises > RESET_RELEASE]
        if rises.size < SKIP_FRAMES + 3:
            raise MonTimingError(f"ph {ph}: ckdiv4 rose {rises.size} times after reset release")
        start, end = rises[SKIP_FRAMES], rises[-1]
        changes = np.concatenate([lanemeas.all_crossings(t, w[f"mon{b}"], vdd / 2) for b in range(4)])
        inside = np.sort(changes[(changes > start) & (changes < end)])
        before, after = capture_margin(inside, rises)

        # Settled when clk and ckdiv4 keep their place against the phases over the window. A mon
        # bit rises and falls with unequal delays, so the margins of two loads are not compared.
        if inside.size == 0:
            raise MonTimingError(f"ph {ph}: mon does not change in the window")
        clk = lanemeas.crossings(t, w["clk"], vdd / 2, 1)
        for name, edges in (("clk", clk[(clk > start) & (clk < end)]), ("ckdiv4", rises)):
            if edges.size < 2:
                raise MonTimingError(f"ph {ph}: {edges.size} {name} rises in the window")
            moved = abs(phase_drift(edges))
            if moved > MARGIN_SETTLE_PS * 1e-12:
                raise MonTimingError(f"ph {ph}: {name} moved by {moved * 1e12:.1f} ps against the phases")

        # words read at every rising ckdiv4 in the window, against the decisions made
        reads = rises[SKIP_FRAMES:]
        words = [[int(np.interp(r, t, w[f"mon{b}"]) > vdd / 2) for b in range(4)] for r in reads]
        try:
            first = word_alignment(words, streams[ph])
        except MeasureError as error:
            raise CaptureOrderError(f"ph {ph}: {error}") from None

        # where mondes samples ckdiv4 for its frame marker
        samples = lanemeas.crossings(t, w["clk"], vdd / 2, MARKER_EDGE[ph])
        samples = samples[(samples > start) & (samples < end)]
        gap = nearest_gap(samples, lanemeas.all_crossings(t, w["ckdiv4"], vdd / 2))

        figures[f"capture_before_ph{ph}_ps"] = before * 1e12
        figures[f"capture_after_ph{ph}_ps"] = after * 1e12
        figures[f"capture_margin_ph{ph}_ps"] = min(before, after) * 1e12
        figures[f"capture_words_ph{ph}"] = float(len(words))
        figures[f"capture_first_decision_ph{ph}"] = float(first)
        figures[f"marker_gap_ph{ph}_ps"] = gap * 1e12
    for name in ("capture_margin", "capture_before", "capture_after", "marker_gap"):
        figures[f"{name}_ps"] = float(min(figures[f"{name}_ph{ph}_ps"] for ph in range(4)))
    figures["capture_order_ok"] = 1.0
    return figures


# RUN FOLDERS AND MAIN

def spice_folder(base, name):
    return eyemodel.spice_folder(base, name)


def main():
    folder = spice.run_dir("montiming")
    figures = sample_instant(folder)
    figures.update(capture_margins(folder, din_after(figures)))
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, MeasureError, MonTimingError, eyemodel.EyeModelError, OSError) as error:
        print(f"montiming: {error}", file=sys.stderr)
        spice.print_cpu()
        sys.exit(1)
