#!/usr/bin/env python3
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import lanemeas  # noqa: E402
import spice  # noqa: E402
from lanemeas import MeasureError  # noqa: E402

ROOT = spice.ROOT
UI = lane.UI
PERIOD = lane.PERIOD
SLOT = lane.MONITOR_PHASE
MID = 64
LAST_STEP = 63                 # tscan's walk ends beyond 64 +- 63
SOURCE_OHM = 25                # driver's 50 ohm in parallel with the line
MISS_MV = 8.5                  # residual-offset row plus half a DAC step
SEARCHES = [("upper", 0), ("upper", 1), ("lower", 0), ("lower", 1)]
FRONT_END = ["monswap", "mondac", "monclk", "sa"]

# REPLAY SETTINGS
START_PERIODS = 2              # deck start-up ahead of the first code
SETTLE_PERIODS = 2             # after every code change
CODES_A_ROUND = 2              # each search takes its next code and one beyond
LATER_CODES = 1                # a missed prediction was one code off at every corner, so later rounds judge one code
MAX_CODES = 12                 # codes judged a search
MIN_SAMPLES = 8                # 1s and 0s each, in the window
CODE_EDGE = 10e-12
CLOCK_TOLERANCE = 20e-12       # replayed monitor clock against the characterised instant
REPLAY_SKEW = 2e-12            # replayed p0 against the recording
SETTLE_LIMIT_MV = 0.3          # DAC bias node, a tenth of a step at full scale
DAC_BIAS = "xdac.g"            # gate node of the DAC's sources, inside the monitor's Xdac
REPLAY_STEP = {"slow": 3e-12}  # same codes and DAC drift as the lane's 2 ps on two slow recordings, a third less CPU

# Joins between replayed segments sit 20 ps ahead of a rising p0, midway between two phase
# edges, so every phase is flat where the recording restarts.
JOIN_BEFORE_P0 = 20e-12

POINT_MARKS = ("operating point", "end of operating point")
FREE_NODES = ("xfe", "iref", "padp", "padn")    # a search's nets that no source drives


class Pending(Exception):
    """A walk needs a code that has not been replayed yet."""

    def __init__(self, code, ahead):
        super().__init__(f"code {code} not replayed")
        self.code = code
        self.ahead = ahead


# PAD EDGES

def sample_instants(time, phase, vth, delay, t_start, t_stop):
    """Rising crossings of phase whose instant (crossing plus delay) lies in [t_start, t_stop], and those instants."""
    t, p = lanemeas.series(time, phase=phase)
    delay = lanemeas.scalar(delay, "delay")
    start, stop = lanemeas.scalar(t_start, "t_start"), lanemeas.scalar(t_stop, "t_stop")
    if not stop > start:
        raise MeasureError(f"empty window [{start}, {stop}]")
    rises = lanemeas.crossings(t, p, vth, 1)
    instants = rises + delay
    inside = (instants >= start) & (instants <= stop)
    if np.count_nonzero(inside) < 2 * MIN_SAMPLES:
        raise MeasureError(f"{np.count_nonzero(inside)} sampling instants in the window, {2 * MIN_SAMPLES} needed")
    if np.any(np.abs(np.diff(rises[inside]) - PERIOD) > PERIOD / 8):
        raise MeasureError("the phase does not rise once a period in the window")
    return rises[inside], instants[inside]


def instant_bits(instants, grid, ui, shift, reference, first_slot):
    """Bit and slot under each instant.

    Pad UI u runs from grid + u ui and carries reference[u - shift], which leaves in slot
    (first_slot + u - shift) mod 4."""
    times = lanemeas.edge_list(instants, "instants")
    bits = lanemeas.bit_array(reference, "reference")
    grid = lanemeas.scalar(grid, "grid")
    ui = lanemeas.scalar(ui, "ui", positive=True)
    if times.size == 0:
        raise MeasureError("no instants")
    index = np.floor((times - grid) / ui).astype(int) - int(shift)
    if index.min() < 0 or index.max() >= bits.size:
        raise MeasureError("an instant lies outside the bits that the pad carries")
    return bits[index], (int(first_slot) + index) % 4


def pad_edges(time, pad, instants, bits):
    """Upper edge (lowest 1) and lower edge (highest 0) of the pad differential at the instants."""
    t, v = lanemeas.series(time, pad=pad)
    times = lanemeas.edge_list(instants, "instants")
    labels = lanemeas.bit_array(bits, "bits")
    if labels.size != times.size:
        raise MeasureError(f"{labels.size} bits for {times.size} instants")
    if times.size == 0 or times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError("the instants lie outside the data")
    samples = np.interp(times, t, v)
    ones, zeros = samples[labels == 1], samples[labels == 0]
    if ones.size < MIN_SAMPLES or zeros.size < MIN_SAMPLES:
        raise MeasureError(f"{ones.size} 1s and {zeros.size} 0s sampled, {MIN_SAMPLES} of each needed")
    return float(ones.min()), float(zeros.max())


# SCAN WALK

def outward(edge, swap):
    """Code direction away from the eye. tscan mirrors the code about 64 in swap 1."""
    if edge not in ("upper", "lower") or swap not in (0, 1):
        raise MeasureError(f"no search for edge {edge!r} in swap {swap!r}")
    direction = 1 if edge == "upper" else -1
    return -direction if swap else direction


def hits(edge, swap, bits, decisions):
    """Decisions that count for the edge: a 1 read as 0 for the upper edge, a 0 read as 1 for the lower."""
    outward(edge, swap)
    labels = lanemeas.bit_array(bits, "bits")
    decided = lanemeas.bit_array(decisions, "decisions")
    if labels.size != decided.size:
        raise MeasureError(f"{decided.size} decisions for {labels.size} bits")
    read = decided ^ swap
    if edge == "upper":
        return (labels == 1) & (read == 0)
    return (labels == 0) & (read == 1)


def first_hit(found):
    """Index of the first hit, or None for a clean code."""
    marks = np.asarray(found, dtype=bool)
    if marks.ndim != 1 or marks.size == 0:
        raise MeasureError("no decisions to judge")
    index = np.flatnonzero(marks)
    return int(index[0]) if index.size else None


def walk(judge, direction, start=MID):
    """tscan's walk from start: outward while the code is clean, inward while it hits.

    judge(code, ahead) tells whether a code hits. ahead is the code the walk will want next if
    this one goes as expected. Returns the first code that hits, seen from the eye. An edge
    beyond 64 +- 62 lies outside the DAC's range and raises."""
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, got {direction!r}")
    if abs(start - MID) >= LAST_STEP:
        raise MeasureError(f"start code {start} is at the end of the range")
    code = start
    if judge(code, code + direction):
        while True:
            inner = code - direction
            if abs(inner - MID) > LAST_STEP:
                raise MeasureError("the count never returns to zero walking inward: no edge in the DAC's range")
            if not judge(inner, inner - direction):
                edge = code
                break
            code = inner
    else:
        while True:
            outer = code + direction
            if abs(outer - MID) > LAST_STEP:
                raise MeasureError("no code hits walking outward: no edge in the DAC's range")
            if judge(outer, outer + direction):
                edge = outer
                break
            code = outer
    if abs(edge - MID) >= LAST_STEP:
        raise MeasureError(f"edge code {edge} is at the end of the DAC's range")
    return edge


def search_target(edge, swap, edge_mv):
    """The swap-0 level and the code direction at which a search meets a pad edge: the first code
    outward whose threshold lies at or beyond the edge."""
    return (-edge_mv if swap else edge_mv), outward(edge, swap)


def predicted_code(levels, edge, swap, edge_mv):
    """First-hit code that the characterised levels give for a pad edge. The code and the one
    before it on the walk must both have been characterised."""
    code, settled = monitor_module().first_beyond(levels, *search_target(edge, swap, edge_mv))
    if not settled:
        raise MeasureError(f"the levels characterised do not settle the {edge} edge in swap {swap}")
    if abs(code - MID) >= LAST_STEP:
        raise MeasureError(f"edge code {code} is at the end of the DAC's range")
    return code


def clean_code(edge, swap, code):
    """The last clean code before a first hit, one code back toward the eye."""
    return code - outward(edge, swap)


def scan_edge_mv(levels, edge, straight, swapped):
    """The scan's edge as tscan places it: in each swap state midway between the last clean code
    and the first hit, then the midpoint of the two states through the levels, offset cancelled."""
    state = [(levels[code] + levels[clean_code(edge, swap, code)]) / 2
             for swap, code in ((0, straight), (1, swapped))]
    return 0.5 * (state[0] - state[1])


def check_levels(levels):
    return monitor_module().checked_levels(levels)


def monitor_module():
    try:
        import monitor
    except ImportError as error:
        raise MeasureError(f"the replay needs benches/monitor.py: {error}") from None
    return monitor


# DECISIONS

def decisions(time, clk, outp, outn, vdd):
    """Rising clk edges and the sa's output difference at the next falling edge."""
    t, ck, p, n = lanemeas.series(time, clk=clk, outp=outp, outn=outn)
    rises = lanemeas.crossings(t, ck, vdd / 2, 1)
    falls = lanemeas.crossings(t, ck, vdd / 2, -1)
    edges, outputs = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        edges.append(rise)
        outputs.append(np.interp(later[0], t, p - n))
    if len(edges) < 2:
        raise MeasureError("the monitor clock has fewer than 2 whole pulses")
    return np.array(edges), np.array(outputs)


def nearest_index(edges, times):
    """Index of the edge nearest each time, edges sorted."""
    if edges.size < 2:
        raise MeasureError("fewer than 2 edges")
    index = np.clip(np.searchsorted(edges, times), 1, edges.size - 1)
    return index - ((times - edges[index - 1]) < (edges[index] - times))


def decision_at(instants, clock_edges, outputs, vdd, tolerance=CLOCK_TOLERANCE):
    """The decision whose clock edge lies nearest each sampling instant."""
    edges = lanemeas.edge_list(clock_edges, "clock edges")
    times = lanemeas.edge_list(instants, "instants")
    differences = np.asarray(outputs, dtype=float)
    if edges.size == 0 or edges.shape != differences.shape:
        raise MeasureError("clock edges and decisions disagree")
    nearest = nearest_index(edges, times)
    apart = np.abs(edges[nearest] - times)
    if np.any(apart > tolerance):
        raise MeasureError(f"the monitor clock lies {apart.max() * 1e12:.1f} ps from its characterised instant")
    chosen = differences[nearest]
    if np.any(np.abs(chosen) < vdd / 2):
        raise MeasureError(f"the sa has not decided ({np.abs(chosen).min() * 1e3:.0f} mV at the falling clock)")
    return (chosen > 0).astype(np.int8)


def quarter_shift(time, values, start, stop):
    """Mean over the last quarter of [start, stop] less the mean over the first."""
    quarter = (stop - start) / 4
    return (lanemeas.window_mean(time, values, stop - quarter, stop)
            - lanemeas.window_mean(time, values, start, start + quarter))


# FRONT END

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line:
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_lines(text, name):
    """Header and body lines of one subckt, continuation lines joined and comments dropped."""
    lines = logical_lines(text)
    heads = [k for k, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{name}\b", line)]
    if len(heads) != 1:
        raise MeasureError(f"no single {name} subckt")
    head = heads[0]
    ends = next((k for k in range(head, len(lines)) if re.match(r"(?i)^\.ends\b", lines[k])), None)
    if ends is None:
        raise MeasureError(f"the {name} subckt has no .ends")
    return lines[head], [line for line in lines[head + 1:ends] if line.strip() and not line.startswith("*")]


def gated_devices(text, name, clocks, parameters=None, path=""):
    """Devices of subckt name and of every subckt instanced below it whose gate net is one of
    clocks (local net names), as (path, device words) with {parameter} values filled in. A path
    names the instances down to the device (Xs0l.NPi), as the monitor bench's tree_devices does."""
    head, body = subckt_lines(text, name)
    defined = {found.lower() for found in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    values = {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", head)}
    values.update(parameters or {})

    def filled(word):
        key, _, value = word.partition("=")
        braced = re.fullmatch(r"\{(\w+)\}", value)
        if not braced:
            return word
        if braced.group(1).lower() not in values:
            raise MeasureError(f"{path}{name}: no value for {{{braced.group(1)}}}")
        return f"{key}={values[braced.group(1).lower()]}"

    found = []
    for line in body:
        words = line.split()
        if words[0][0] in "nN" and len(words) > 5:
            if words[2] in clocks:
                found.append((path + words[0], words[:5] + [filled(word) for word in words[5:]]))
        elif words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            if model.lower() not in defined:
                continue
            child_head, _ = subckt_lines(text, model)
            ports = [word for word in child_head.split()[2:] if "=" not in word]
            if len(ports) != len(nodes):
                raise MeasureError(f"{path}{words[0]} gives {len(nodes)} nets to the {len(ports)} ports of {model}")
            inner = {port for port, node in zip(ports, nodes) if node in clocks}
            if inner:
                settings = {key.lower(): filled(f"{key}={value}").split("=", 1)[1]
                            for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
                found += gated_devices(text, model, inner, settings, f"{path}{words[0]}.")
    return found


def clock_loads(deserialiser_text, clk, shifts=None):
    """The deserialiser's devices gated by its clock pin, at any depth of its cells, as gate loads
    on clk, each with its delvtrand from shifts (volts, by device path) where given.

    Each load's drain sits on a node of its own, held just off the rail by a 1-fin device of the
    same type that never turns on, because a load with every terminal on one rail gave the solver
    a singular matrix at fast (as in the dcc)."""
    head, _ = subckt_lines(deserialiser_text, "mondes")
    pin = head.split()[3]
    shifts = shifts or {}
    loads = []
    for path, words in gated_devices(deserialiser_text, "mondes", {pin}):
        pmos = "pmos" in words[5].lower()
        rail, other = ("vdd", "vss") if pmos else ("vss", "vdd")
        name = path[1:].replace(".", "_") if "." not in path else path.replace(".", "_")
        parameters = [word for word in words[5:] if not word.lower().startswith("delvtrand=")]
        if path in shifts:
            parameters.append(f"delvtrand={shifts[path]:.6e}")
        loads.append(f"Nld_{name} ld_{name} {clk} {rail} {rail} " + " ".join(parameters))
        loads.append(f"Nhold_{name} ld_{name} {rail} {other} {rail} {words[5]} l=20n nfin=1")
    if not loads:
        raise MeasureError("the deserialiser has no device on its clock pin")
    return loads


def front_end(monitor_text, deserialiser_text, names=None, load_shifts=None):
    """The monitor level without its deserialiser, as subckt monfront on the same ports, and the
    nets of the sa and the DAC inside it.

    The deserialiser's clock devices stay on the monitor clock as gate-only loads, so the sa is
    clocked as in the monitor. Its data input is a pass gate and is left out. names maps a cell to
    the subckt that stands for it (a mismatch copy), and load_shifts gives the clock loads their
    offsets."""
    head, lines = subckt_lines(monitor_text, "monitor")
    names = {cell.lower(): name for cell, name in (names or {}).items()}
    body, nets, used = [], {}, set()
    for line in lines:
        words = line.split()
        if words[0][0] in "xX":
            pins = [w for w in words[1:] if "=" not in w]
            model = pins[-1].lower()
            if model == "mondes":
                continue
            if model == "sa":
                nets["sa"] = pins[:5]
            if model == "mondac":
                nets["dac"] = pins[:2] + pins[10:12]
            if model in names:
                used.add(model)
                line = " ".join(word if word != pins[-1] else names[model] for word in words)
        body.append(line)
    if set(nets) != {"sa", "dac"}:
        raise MeasureError("the monitor holds no sa or no mondac")
    if set(names) - used:
        raise MeasureError(f"the monitor has no instance of {sorted(set(names) - used)}")
    body += clock_loads(deserialiser_text, nets["sa"][2], load_shifts)
    ports = head.split()[2:]
    text = "\n".join([".subckt monfront " + " ".join(ports)] + body + [".ends monfront"]) + "\n"
    return text, ports, nets


# DECK

def read_margin():
    """Recording needed after a sampling instant: the sa decides on the clock's high half, and
    the span ends just ahead of a rising p0."""
    return PERIOD / 2 + UI + JOIN_BEFORE_P0


def segment_span(rises, first, last, delay):
    """Recording times [a, b) replayed for each code, joins just ahead of rising p0.

    first and last index the p0 rises of the window's samples. The span starts SETTLE_PERIODS
    ahead and ends after the last decision has been read."""
    if first - SETTLE_PERIODS - START_PERIODS < 0:
        raise MeasureError("the recording is too short ahead of the window for the replay")
    later = np.flatnonzero(rises >= rises[last] + delay + read_margin())
    if later.size == 0:
        raise MeasureError("the recording is too short after the window for the replay")
    return rises[first - SETTLE_PERIODS] - JOIN_BEFORE_P0, rises[later[0]] - JOIN_BEFORE_P0


def source_table(time, columns, a, b, lead, segments):
    """Replay time and values: lead seconds of recording ahead of a, then [a, b) once a segment."""
    t = np.asarray(time)
    pieces_t, pieces_v = [], []
    for n in range(segments):
        start = a - lead if n == 0 else a
        grid = np.concatenate([[start], t[(t > start) & (t < b)]])
        pieces_t.append(grid + lead + n * (b - a) - a)
        pieces_v.append(np.column_stack([np.interp(grid, t, column) for column in columns]))
    replay_time = np.concatenate(pieces_t)
    if np.any(np.diff(replay_time) <= 0):
        raise MeasureError("the replayed segments overlap")
    return replay_time, np.vstack(pieces_v)


def code_source(name, codes, bit, vdd, joins):
    level = [vdd * ((code >> bit) & 1) for code in codes]
    points = [(0.0, level[0])]
    for join, before, after in zip(joins, level[:-1], level[1:]):
        if before != after:
            points += [(join, before), (join + CODE_EDGE, after)]
    return f"V{name} {name} 0 pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def deck(header, cells, front, ports, nets, plans, vdd, tstop, joins, step, table,
         voltages=None, operating_point=False, options=None):
    """One transient: an own front end for every search, each replaying its codes in turn.

    The deck starts from its operating point rather than from zero. The DAC's reference carries
    its decoupling, which a ramped start leaves several ns from settled. With operating_point the
    deck only solves and prints that point, and voltages (one search's, as from split_point)
    become the nodeset of a transient."""
    phase = {"ph1": "vdd" if SLOT & 2 else "0", "ph0": "vdd" if SLOT & 1 else "0"}
    lines = ["* Llavo scan replay", f".include {header}", f".include {cells}", front,
             "* RECORDED PADS AND PHASES",
             f".model recorded filesource (file=\"{table}\" amploffset=[0 0 0 0 0 0] "
             "amplscale=[1 1 1 1 1 1] timeoffset=0 timescale=1 timerelative=false amplstep=false)",
             "Arec %v([srcp srcn p0 p90 p180 p270]) recorded",
             f"Vdd vdd 0 {vdd}", ""]
    saved = ["v(p0)"]
    for k, (edge, swap, codes) in enumerate(plans):
        pins = {"padp": f"padp{k}", "padn": f"padn{k}", "swap": f"swap{k}", "ck0": "p0", "ck90": "p90",
                "ck180": "p180", "ck270": "p270", "ckdiv4": "0", "rstn": "0", "iref": f"iref{k}",
                "vdd": "vdd", "vss": "0", **phase}
        pins.update({f"thr{b}": f"thr{k}_{b}" for b in range(7)})
        pins.update({f"mon{b}": "0" for b in range(4)})
        missing = [name for name in ports if name not in pins]
        if missing:
            raise MeasureError(f"the monitor has ports that the replay does not drive: {missing}")
        lines += [f"* {edge.upper()} EDGE, SWAP {swap}",
                  f"Rp{k} srcp padp{k} {SOURCE_OHM}",
                  f"Rn{k} srcn padn{k} {SOURCE_OHM}",
                  f"Vswap{k} swap{k} 0 {vdd * swap}",
                  *[code_source(f"thr{k}_{b}", codes, b, vdd, joins) for b in range(7)],
                  f"Iref{k} vdd iref{k} {lane.REFERENCE:.3g}",
                  f"Xfe{k} " + " ".join(pins[name] for name in ports) + " monfront", ""]
        _, _, clk, outp, outn = nets["sa"]
        saved += [f"v(xfe{k}.{net})" for net in (clk, outp, outn)] + [f"v(xfe{k}.{DAC_BIAS})"]
    if voltages:
        lines += [f".nodeset v({name})={value:.9g}" for name, value in voltages.items()]
    options = f".options{options or SOLVERS[0]}"
    if operating_point:
        lines += [options, ".control", "op", f'echo "{POINT_MARKS[0]}"', "print all",
                  f'echo "{POINT_MARKS[1]}"', ".endc", ".end"]
        return "\n".join(lines) + "\n", []
    lines += [options,
              ".control",
              f"set xtrtol={lane.XTRTOL}",
              f"tran {step:.3g} {lane.run_stop(tstop, step):.6g} 0 {step:.3g}",
              "let tlast = time[length(time)-1]",
              'echo "last_time = $&tlast"',
              "wrdata " + table.replace(".txt", ".dat") + " " + " ".join(saved),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", saved


def write_table(path, replay_time, values):
    rows = np.column_stack([replay_time, values])
    np.savetxt(path, rows, fmt="%.6e")


# RUN

class Recording:
    """What the replay takes from the lane's run folder."""

    def __init__(self, lane_folder, tstop, delay):
        vdd = spice.vdd()
        data = spice.read_wrdata(Path(lane_folder) / "lane.dat", lane.saved_vectors())
        _, _, (t_start, t_stop) = lane.measure(Path(lane_folder), tstop)
        sent, first, launch = lane.sent_reference(data, vdd)
        reference = sent[first + lane.SETTLE_BITS:]
        time = data["time"]
        pad = data["txp"] - data["txn"]
        aligned = lanemeas.lane(time, pad, UI, launch, t_stop, reference,
                                max_shift=int((t_stop - launch) / UI) - 20)
        if aligned["errors"]:
            raise MeasureError(f"the pad carries {aligned['errors']} wrong bits at its own eye centre")
        grid = launch + np.mod(aligned["crossing_phase"] - launch, UI)

        # instants too close to the end of the recording for their decision are left out
        self.all_rises = lanemeas.crossings(time, data["p0"], vdd / 2, 1)
        t_stop = min(t_stop, self.all_rises[-1] - read_margin())
        self.rises, self.instants = sample_instants(time, data["p0"], vdd / 2, delay, t_start, t_stop)
        self.bits, slots = instant_bits(self.instants, grid, UI, aligned["shift"], reference,
                                        (lane.SETTLE_BITS + 1) % 4)
        if np.any(slots != SLOT):
            raise MeasureError(f"the monitor's instants fall in slots {sorted(set(slots.tolist()))}, not slot {SLOT}")
        self.upper, self.lower = pad_edges(time, pad, self.instants, self.bits)
        first_rise = int(np.argmin(np.abs(self.all_rises - self.rises[0])))
        last_rise = int(np.argmin(np.abs(self.all_rises - self.rises[-1])))
        self.a, self.b = segment_span(self.all_rises, first_rise, last_rise, delay)
        self.window = (t_start, t_stop)
        self.time = time
        self.columns = [data["txp"], data["txn"]] + [data[p] for p in lane.PHASES]


def unique_times(data):
    """The samples of a wrdata file with each repeated time point dropped, the last one kept.

    ngspice can end a transient with a step shorter than wrdata prints, which repeats the stop
    time (seen in the lane bench at typical)."""
    t = np.asarray(data["time"], dtype=float)
    steps = np.diff(t)
    if t.size < 2 or np.any(steps < 0):
        raise MeasureError("the replay's time runs backwards or holds fewer than two points")
    keep = np.append(steps > 0, True)
    return {name: np.asarray(values)[keep] for name, values in data.items()}


# Solver settings tried in turn while a deck finds no operating point. At fast the round deck of
# four searches found none under KLU with the 1 Tohm shunt, and went through at once with 1 Gohm,
# which leaks under 1 nA. The sparse solver took 82 CPU s to fail on the same deck.
SOLVERS = (" klu rshunt=1e12", " klu rshunt=1e9", " rshunt=1e9")


def run_either_solver(folder, name, make_deck, tstop=None, check=None):
    """Run the deck that make_deck(options) writes under each of SOLVERS in turn until one finds
    its operating point, and return the log. check (on the log) may raise SimError as well."""
    def attempt(options):
        log = spice.run(folder, name, make_deck(options), tstop=tstop)
        if check:
            check(log)
        return log
    return spice.either_solver(attempt, SOLVERS, f"replay: {name}")


def replay_step(corner):
    return REPLAY_STEP.get(corner) or lane.MAX_STEP.get(corner, lane.DEFAULT_STEP)


def replay_round(folder, number, recording, plans, front, vdd, delay, step=None, voltages=None, point_only=False):
    """Replay one round of codes. Returns, for each plan, the first hit index of each code
    (None when clean), the largest move of a DAC reference node over a code's window, and the
    front-end time simulated. The transient's operating point starts from voltages when given.
    With point_only the deck only solves its operating point, returned for each plan."""
    folder = Path(folder)
    text, ports, nets = front
    lead = START_PERIODS * PERIOD
    span = recording.b - recording.a
    segments = max(len(codes) for _, _, codes in plans)
    plans = [(edge, swap, codes + codes[-1:] * (segments - len(codes))) for edge, swap, codes in plans]
    joins = [lead + n * span for n in range(1, segments)]
    tstop = lead + segments * span

    table = f"replay{number}.txt"
    replay_time, values = source_table(recording.time, recording.columns, recording.a, recording.b, lead, segments)
    write_table(folder / table, replay_time, values)
    header = spice.header(folder)
    cells = spice.cells(folder, FRONT_END)
    # Else the lane's step. At fast, 1.5 ps found the same codes and edges as 1 ps on one recording.
    step = step or replay_step(spice.corner())
    if point_only:
        log = run_either_solver(folder, f"replay{number}_op.sp", lambda options: deck(
            header, cells, text, ports, nets, plans, vdd, tstop, joins, step, table, operating_point=True,
            options=options)[0], check=lambda log: usable_point(log, number))
        return split_point(usable_point(log, number), len(plans))
    saved = deck(header, cells, text, ports, nets, plans, vdd, tstop, joins, step, table, voltages)[1]
    run_either_solver(folder, f"replay{number}.sp", lambda options: deck(
        header, cells, text, ports, nets, plans, vdd, tstop, joins, step, table, voltages, options=options)[0],
        tstop=tstop)
    data = unique_times(spice.read_wrdata(folder / table.replace(".txt", ".dat"), saved))
    t = data["time"]

    # replayed p0 against the recording
    replay_rises = lanemeas.crossings(t, data["v(p0)"], vdd / 2, 1)
    results, drift = [], 0.0
    for k, (edge, swap, codes) in enumerate(plans):
        _, _, clk, outp, outn = nets["sa"]
        clock_edges, outputs = decisions(t, data[f"v(xfe{k}.{clk})"], data[f"v(xfe{k}.{outp})"],
                                         data[f"v(xfe{k}.{outn})"], vdd)
        found = {}
        for n, code in enumerate(codes):
            offset = lead + n * span - recording.a
            expected = recording.rises + offset
            if np.any(np.abs(replay_rises[nearest_index(replay_rises, expected)] - expected) > REPLAY_SKEW):
                raise MeasureError("the replayed p0 does not follow the recording")
            instants = recording.instants + offset
            read = decision_at(instants, clock_edges, outputs, vdd)
            index = first_hit(hits(edge, swap, recording.bits, read))
            if code not in found:
                found[code] = index
            moved = quarter_shift(t, data[f"v(xfe{k}.{DAC_BIAS})"], instants[0], instants[-1])
            drift = max(drift, abs(moved) * 1e3)
        results.append(found)
    return results, drift, tstop * len(plans)


def operating_voltages(log_text):
    """Node voltages that ngspice printed as 'name = value' between the operating point's marks,
    branch currents left out."""
    parts = re.split(rf"(?m)^(?:{POINT_MARKS[0]}|{POINT_MARKS[1]})\s*$", log_text)
    if len(parts) != 3:
        raise MeasureError("no single marked operating point in the log")
    voltages = {}
    for name, value in re.findall(r"(?m)^([a-z0-9_.]+)\s*=\s*(\S+)\s*$", parts[1]):
        try:
            voltages[name] = float(value)
        except ValueError:
            raise MeasureError(f"node {name} is {value!r} in the operating point") from None
        if not np.isfinite(voltages[name]):
            raise MeasureError(f"node {name} is {value} in the operating point")
    if not any(name.startswith("xfe") for name in voltages):
        raise MeasureError("no front-end node in the operating point")
    return voltages


def split_point(voltages, count):
    """Each search's share of a deck's operating point, named as in a deck of its own."""
    out = []
    for k in range(count):
        own = {}
        for name, value in voltages.items():
            found = re.fullmatch(rf"({'|'.join(FREE_NODES)}){k}(\..+)?", name)
            if found:
                own[f"{found.group(1)}0{found.group(2) or ''}"] = value
        if not any(name.startswith("xfe0.") for name in own):
            raise MeasureError(f"no node of search {k} in the operating point")
        out.append(own)
    return out


def usable_point(log_text, number):
    """The operating point of a deck, a garbled one counted as none found."""
    try:
        return operating_voltages(log_text)
    except MeasureError as error:
        raise spice.SimError(f"replay{number}: no usable operating point: {error}") from None


def sample_instant(monitor_folder=None):
    """The monitor's sampling instant, characterised in monitor_folder. It needs no recording,
    so a bench can run it beside its lane deck."""
    monitor = monitor_module()
    base = Path(monitor_folder) if monitor_folder else spice.run_dir("replay_monitor")
    return monitor.sample_instant(monitor.subfolder(base, "sample_instant"), (SLOT,))


def replay_searches(folder, number, recording, plans, front, vdd, delay, step=None, jobs=None):
    """One round, a deck for each search side by side, so the round takes the wall time of one
    front end.

    A deck with one front end sometimes finds no operating point under KLU (NaN from the DAC's
    reference on, at slow and fast), and a failed attempt costs about as much CPU as the whole
    transient. A deck with all four searches has always found its operating point, in about 2 CPU s
    at slow, so each round first solves that point alone, with the searches that have found their
    edge back at code 64, and every search's deck starts from its share of it. A search that still
    finds none sends the round into one deck."""
    present = {plan[:2] for plan in plans}
    fillers = [(edge, swap, [MID]) for edge, swap in SEARCHES if (edge, swap) not in present]
    try:
        starts = replay_round(folder, number, recording, plans + fillers, front, vdd, delay, step,
                              point_only=True)[:len(plans)]
    except spice.SimError as error:
        if "operating point" not in str(error):
            raise
        print(f"replay: round {number}, the searches together found no operating point", file=sys.stderr)
        starts = [None] * len(plans)
    try:
        with ThreadPoolExecutor(max_workers=jobs or len(plans)) as pool:
            futures = [pool.submit(replay_round, folder, f"{number}_{k}", recording, [plan], front, vdd, delay,
                                   step, start) for k, (plan, start) in enumerate(zip(plans, starts))]
            results = [future.result() for future in futures]
    except spice.SimError as error:
        if "operating point" not in str(error):
            raise
        print(f"replay: round {number} in one deck, a search alone found no operating point", file=sys.stderr)
        return replay_round(folder, number, recording, plans, front, vdd, delay, step)
    return ([found[0] for found, _, _ in results], max(moved for _, moved, _ in results),
            sum(length for _, _, length in results))


def round_codes(need, judged, first):
    """Codes that a search replays in its next round: the code its walk needs and, in the first
    round, the one it will want after that."""
    wanted = (need.code, need.ahead)[:CODES_A_ROUND if first else LATER_CODES]
    return [code for code in wanted if abs(code - MID) <= LAST_STEP and code not in judged]


def seeded_front(folder, seed):
    """The monitor's front end with one mismatch seed's offsets on every device, the same draw as
    the monitor bench's, and that draw. The seed's copies of the cells go ahead of monfront."""
    monitor = monitor_module()
    cells = spice.cells(monitor.subfolder(folder, "seed_cells"), list(monitor.TIMING_CELLS)).read_text()
    names, copies, draw = monitor.seed_cells(cells, seed)
    names = {cell: name for cell, name in names.items() if cell != "mondes"}
    text, ports, nets = front_end((ROOT / "circuits" / "monitor.sp").read_text(), cells, names, draw["mondes"])
    return (copies + text, ports, nets), cells


def seed_errors(folder, seed, cells, characterisation):
    """A seed's flip errors (mV) against the nominal levels at the monitor bench's level codes, in
    swap state 0 and 1, as functions of the swap-0 level."""
    monitor = monitor_module()
    levels = characterisation.decide((monitor.ZERO_CODE,) + monitor.LEVEL_CODES)
    level = (ROOT / "circuits" / "monitor.sp").read_text()
    flips = monitor.seed_flips(monitor.subfolder(folder, "seed_flips"), seed, cells, level, levels)
    codes = sorted(monitor.LEVEL_CODES)
    points = [levels[code] for code in codes]
    errors = {0: [flips[(code, 0)] - levels[code] for code in codes],
              1: [flips[(code, 1)] + levels[code] for code in codes]}
    return lambda swap, at: float(np.interp(at, points, errors[swap]))


def seeded_target(edge, swap, edge_mv, error):
    """search_target for a front end whose flips lie error(swap, level) off the nominal levels."""
    target, direction = search_target(edge, swap, edge_mv)
    shift = error(swap, target)
    return (target - shift if swap == 0 else target + shift), direction


def run(lane_folder, folder, tstop=None, monitor_folder=None, step=None, instant=None, jobs=None, seed=None):
    """Scan replay on the lane's recorded pads. Returns its figures.

    The monitor's sampling instant (unless given, from sample_instant) and its levels on nominal
    devices are characterised here, in monitor_folder, the levels only at the codes that the
    searches need. With a seed, the replayed front end carries that mismatch seed's offsets while
    the scan still converts its codes through the nominal levels, as the logic does; the walks
    start from the seed's own flips at the monitor bench's level codes."""
    if not (Path(lane_folder) / "lane.dat").is_file():
        raise MeasureError(f"no lane recording in {lane_folder}")
    before = spice.cpu_seconds()
    folder = Path(folder)
    vdd = spice.vdd()
    monitor = monitor_module()
    base = Path(monitor_folder) if monitor_folder else spice.run_dir("replay_monitor")
    if instant is None:
        instant = sample_instant(base)
    delay = lanemeas.scalar(instant["sample_after_phase_ps"], "sample_after_phase_ps", positive=True) * 1e-12
    characterise_cpu = spice.cpu_seconds() - before

    recording = Recording(lane_folder, tstop or lane.lane_stop(), delay)
    pad = {"upper": recording.upper * 1e3, "lower": recording.lower * 1e3}
    if seed is None:
        front = front_end((ROOT / "circuits" / "monitor.sp").read_text(), (ROOT / "circuits" / "mondes.sp").read_text())
    else:
        front, seed_text = seeded_front(folder, seed)

    # walks, each starting just inside the edge that the levels predict
    mark = spice.cpu_seconds()
    characterisation = monitor.Characterisation(base)
    if seed is None:
        targets = [search_target(*key, pad[key[0]]) for key in SEARCHES]
    else:
        error = seed_errors(folder, seed, seed_text, characterisation)
        targets = [seeded_target(*key, pad[key[0]], error) for key in SEARCHES]
    predicted = characterisation.bracket(targets)
    starts = {key: code - outward(*key) for key, code in zip(SEARCHES, predicted)}
    characterise_cpu += spice.cpu_seconds() - mark

    judged = {key: {} for key in SEARCHES}
    edges, rounds, drift, simulated = {}, 0, 0.0, 0.0
    while len(edges) < len(SEARCHES):
        plans = []
        for key in SEARCHES:
            if key in edges:
                continue

            def judge(code, ahead, key=key):
                if code in judged[key]:
                    return judged[key][code] is not None
                raise Pending(code, ahead)
            try:
                edges[key] = walk(judge, outward(*key), starts[key])
            except Pending as need:
                codes = round_codes(need, judged[key], rounds == 0)
                if len(judged[key]) + len(codes) > MAX_CODES:
                    raise MeasureError(f"the {key[0]} edge in swap {key[1]} needs more than {MAX_CODES} codes")
                plans.append((*key, codes))
        if not plans:
            break
        rounds += 1
        found, moved, length = replay_searches(folder, rounds, recording, plans, front, vdd, delay, step, jobs)
        drift = max(drift, moved)
        simulated += length
        for (edge, swap, _), codes in zip(plans, found):
            judged[(edge, swap)].update(codes)
    if drift > SETTLE_LIMIT_MV:
        raise MeasureError(f"the DAC reference moved by {drift:.3f} mV over a code's window "
                           f"(limit {SETTLE_LIMIT_MV} mV)")

    # the levels of the edges found, which may lie off the predicted codes
    mark = spice.cpu_seconds()
    levels = characterisation.decide([c for (edge, swap), code in edges.items()
                                      for c in (code, clean_code(edge, swap, code))])
    characterise_cpu += spice.cpu_seconds() - mark

    figures = {}
    misses, worst = 0, 0.0
    for edge in ("upper", "lower"):
        straight, swapped = edges[(edge, 0)], edges[(edge, 1)]
        scan = scan_edge_mv(levels, edge, straight, swapped)
        misses += abs(scan - pad[edge]) > MISS_MV
        worst = max(worst, abs(scan - pad[edge]))
        figures[f"scan_{edge}_mv"] = scan
        figures[f"pad_{edge}_mv"] = pad[edge]
        figures[f"scan_{edge}_error_mv"] = scan - pad[edge]
        figures[f"scan_code_{edge}_straight"] = straight
        figures[f"scan_code_{edge}_swapped"] = swapped
    codes_replayed = sum(len(found) for found in judged.values())
    figures = {"scan_bracket_misses": int(misses), "scan_worst_error_mv": worst, **figures,
               "replay_samples": int(recording.instants.size),
               "replay_rounds": rounds,
               "replay_codes": codes_replayed,
               "replay_windows": simulated / (recording.window[1] - recording.window[0]),
               "replay_settle_mv": drift,
               "replay_monitor_codes": len(levels),
               "replay_characterise_cpu_s": characterise_cpu,
               "replay_cpu_s": spice.cpu_seconds() - before}
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lane-run", default="lane", help="run folder name of the lane whose pads are replayed")
    parser.add_argument("--lane-folder", default=None, help="path of a finished lane's run folder, in place of --lane-run")
    parser.add_argument("--run", default="replay", help="run folder name")
    parser.add_argument("--tstop", type=float, default=None, help="the lane's stop time, else its default")
    parser.add_argument("--step", type=float, default=None, help="maximum time step in ps, else the lane's")
    parser.add_argument("--jobs", type=int, default=None, help="decks side by side at most, else one a search")
    parser.add_argument("--seed", type=int, default=None, help="the monitor bench's mismatch seed on the front end")
    args = parser.parse_args()
    if args.seed is not None and args.seed not in monitor_module().SEEDS:
        raise MeasureError(f"seed {args.seed} is not one of the monitor bench's seeds")
    lane_folder = Path(args.lane_folder) if args.lane_folder else spice.run_dir(args.lane_run)
    figures = run(lane_folder, spice.run_dir(args.run), args.tstop,
                  step=args.step and args.step * 1e-12, jobs=args.jobs, seed=args.seed)
    if args.seed is not None:
        figures["replay_seed"] = args.seed
    lane.print_figures(figures)
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, MeasureError, ValueError) as error:
        print(f"replay: {error}", file=sys.stderr)
        spice.print_cpu()
        sys.exit(1)
