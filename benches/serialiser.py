#!/usr/bin/env python3
import os
import re
import struct
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from lanemeas import (MeasureError, all_crossings, bit_array, crossings, prbs7,  # noqa: E402
                      scalar, sent_bits, series, window_mean)

DECK = Path(__file__).resolve().parent / "serialiser.sp"
UI = 40e-12
PERIOD = 160e-12
PHASES = ["p0", "p90", "p180", "p270"]
CELLS = ["div", "ser16to4", "mux4", "predrv"]

# BENCH SETTINGS
SUPPLY_RAMP = 100e-12
CLOCK_LEVEL = 0.7
CLOCK_EDGE = 25e-12            # 0-100 %, so 15 ps from 20 to 80 %
FIRST_EDGE = 50e-12            # 50 % crossing of the first ck0 rise at the source
RESET_RELEASE = FIRST_EDGE + 6 * PERIOD + 80e-12
LAUNCH_DELAY = 100e-12         # data after each rising ckdiv4 edge
DATA_EDGE = 20e-12
BRIDGE_DELAY = 1e-12
SETTLE_WORDS = 1               # sent ahead of the compared words
WORDS = 9
PRBS_SEED = 0x7F
PRBS_PERIOD = 127
MIN_COMPARED = 64
# Maximum time step. At typical 2 ps moved every setup and hold margin by 0.2 ps or less against
# 1 ps, with the same bits, at 62 % of the CPU (537 against 332 s).
MAX_STEP = 2e-12
# The first rising ckdiv4 edge comes about 3 periods after the reset release, and the last
# compared slot closes about 11 periods after the last launch.
STOP = RESET_RELEASE + (4 * (SETTLE_WORDS + WORDS) + 12) * PERIOD
SETTLE_LIMIT = 0.5e-12         # clock-edge drift, last quarter of the window against the first
RUN_TIMEOUT = 1800
PROGRESS_SECONDS = 30

# Design latency: the nibble reaches the 8:4 outputs four quarter-rate periods after the ck0
# edge that made the capturing ckdiv4 fall, the ck270 rank takes it 120 ps later, and slot 1
# opens 80 ps after that.
D0_SLOT_PERIODS = 5
D0_SLOT = 1

# Latch and flip-flop data inputs against the phase that closes them (ser16to4 nets).
RETIME = [
    ("rank", "s0", "270"), ("rank", "s1", "270"), ("rank", "s2", "270"), ("rank", "s3", "270"),
    ("second", "r1", "90"), ("second", "r2", "90"), ("second", "r3", "90"),
    ("qc1", "r0", "90"), ("qc2", "r1", "180"), ("qc3", "t2", "270"), ("qc0", "t3", "0"),
    ("h3", "t3", "0"),
    ("qp2", "r0", "180"), ("qp3", "t1", "270"), ("qp0", "t2", "0"), ("qp1", "h3", "90"),
]


# WAVEFORM HELPERS

def sample(t, v, at):
    return np.interp(at, t, v)


def columns(w, *names):
    """Time and the named waveforms, checked."""
    missing = [name for name in ("time",) + names if name not in w]
    if missing:
        raise MeasureError(f"waveforms missing: {', '.join(missing)}")
    return series(w["time"], **{name: w[name] for name in names})


def edge_times(values, name):
    try:
        times = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} are not times") from None
    if times.ndim != 1 or times.size == 0:
        raise MeasureError(f"{name} are missing")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{name} hold non-finite values")
    return times


def pair_edges(t, lead, follow, level, direction):
    """Mid-points between each crossing of lead in direction and the next opposite crossing of follow."""
    first = crossings(t, lead, level, direction)
    second = crossings(t, follow, level, -direction)
    return np.array([(a + second[second > a].min()) / 2 for a in first if np.any(second > a)])


def margins(data_edges, clock_edges, window):
    """Smallest setup and hold, data transition to closing edge, over edges with a transition."""
    data = edge_times(data_edges, "data edges")
    clock = edge_times(clock_edges, "clock edges")
    window = scalar(window, "window", positive=True)

    # A data edge on the clock edge counts as zero setup, so it is never lost between the two.
    setup, hold = [], []
    for edge in clock:
        before = data[(data <= edge) & (data > edge - window)]
        after = data[(data > edge) & (data < edge + window)]
        if before.size:
            setup.append(edge - before.max())
        if after.size:
            hold.append(after.min() - edge)
    if not setup or not hold:
        raise MeasureError("no data transition around the closing edges")
    return min(setup), min(hold)


# DECK FILES

def stream():
    """Settling words then compared words, 16 bits each, d0 first. The settling words are the
    PRBS7 bits just ahead of the compared ones, so the pattern runs on without a seam."""
    skip = PRBS_PERIOD - 16 * SETTLE_WORDS % PRBS_PERIOD
    bits = prbs7(16 * (SETTLE_WORDS + WORDS), PRBS_SEED, skip)
    return [bits[16 * w:16 * w + 16] for w in range(SETTLE_WORDS + WORDS)]


def state_table(words):
    """d_state table: state 0 is the reset state with every pin low, state n holds word n-1, and
    the last state holds itself. Outputs carry the complement, for the inverters at the pins."""
    if not words:
        raise MeasureError("no words to send")
    rows = [bit_array(word, f"word {n}") for n, word in enumerate(words)]
    if any(row.size != 16 for row in rows):
        raise MeasureError("every word needs 16 bits")
    levels = [np.zeros(16, np.int8)] + rows
    lines = ["* serialiser bench words, complemented"]
    for state, level in enumerate(levels):
        following = min(state + 1, len(levels) - 1)
        outputs = " ".join("0s" if bit else "1s" for bit in level)
        lines.append(f"{state} {outputs} 0 -> {following}")
        lines.append(f"1 -> {following}")
    return "\n".join(lines) + "\n"


def parameters():
    values = {
        "ui": UI, "period": PERIOD, "supply_ramp": SUPPLY_RAMP, "clock_level": CLOCK_LEVEL,
        "clock_edge": CLOCK_EDGE, "first_edge": FIRST_EDGE, "reset_release": RESET_RELEASE,
        "launch_delay": LAUNCH_DELAY, "data_edge": DATA_EDGE, "bridge_delay": BRIDGE_DELAY,
        "tstop": STOP, "max_step": MAX_STEP,
    }
    return "".join(f".param {name}={value:.6g}\n" for name, value in values.items())


def columns_of(deck_text):
    """Column names of the deck's wrdata line: v(x) and v(xser.x) read as x."""
    found = re.findall(r"(?m)^wrdata\s+ser\.dat\s+(.+)$", deck_text)
    if len(found) != 1:
        raise MeasureError("the deck needs exactly one wrdata line for ser.dat")
    names = []
    for token in found[0].split():
        match = re.fullmatch(r"v\((?:xser\.)?(\w+)\)|(\w+)", token)
        if not match:
            raise MeasureError(f"unexpected wrdata column {token!r}")
        names.append(match.group(1) or match.group(2))
    if len(set(names)) != len(names):
        raise MeasureError("wrdata columns repeat a name")
    return names


def write_inputs(folder):
    spice.header(folder)
    netlist = spice.cells(folder, CELLS)
    text = netlist.read_text().lower()
    missing = [name for name in CELLS if f".subckt {name} " not in text]
    if missing:
        raise spice.SimError(f"{netlist}: no subcircuit {', '.join(missing)}")
    (folder / "ser_cells.spice").write_text(f".include {netlist}\n")
    (folder / "ser_params.spice").write_text(parameters())
    words = stream()
    (folder / "ser_words.state").write_text(state_table(words))
    return words


# PROGRESS

def simulated_time(raw):
    """Last time point written so far to a binary ngspice raw file, or None while there is none
    or the file cannot be read."""
    try:
        with open(raw, "rb") as file:
            head = file.read(65536)
            marker = head.find(b"Binary:\n")
            count = re.search(rb"No\. Variables:\s*(\d+)", head)
            if marker < 0 or not count or not re.search(rb"Flags:\s*real", head):
                return None
            row = 8 * int(count.group(1))
            start = marker + len(b"Binary:\n")
            if row == 0 or os.path.getsize(raw) < start + row:
                return None
            rows = (os.path.getsize(raw) - start) // row
            file.seek(start + (rows - 1) * row)
            time = struct.unpack("<d", file.read(8))[0]
    except (OSError, struct.error):
        return None
    return time if np.isfinite(time) else None


def run_with_progress(folder, text, tstop):
    """spice.run in a thread, with the simulated time on stderr every PROGRESS_SECONDS."""
    outcome = {}

    def work():
        try:
            outcome["log"] = spice.run(folder, "serialiser.sp", text, tstop=tstop, timeout=RUN_TIMEOUT)
        except Exception as error:      # handed to the caller below
            outcome["error"] = error

    worker = threading.Thread(target=work)
    worker.start()
    while True:
        worker.join(PROGRESS_SECONDS)
        if not worker.is_alive():
            break
        now = simulated_time(folder / "ser.raw")
        if now is not None:
            print(f"serialiser: {now * 1e9:.2f} of {tstop * 1e9:.2f} ns", file=sys.stderr, flush=True)
    if "error" in outcome:
        raise outcome["error"]
    return outcome["log"]


# MEASUREMENTS

def rising_after(edges, time):
    later = edges[edges > time]
    if not later.size:
        raise MeasureError(f"no clock edge after {time:.4g}")
    return later


def check_divider(w, vdd):
    """1 when both outputs sit low in reset and then toggle at 320 and 640 ps, in phase."""
    t, div2, div4 = columns(w, "ckdiv2", "ckdiv4")
    vdd = scalar(vdd, "vdd", positive=True)
    held = (t > 0.1e-9) & (t < RESET_RELEASE)
    if np.any(div2[held] > 0.2 * vdd) or np.any(div4[held] > 0.2 * vdd):
        return 0
    up2 = crossings(t, div2, vdd / 2, 1)
    up4 = crossings(t, div4, vdd / 2, 1)
    all4 = all_crossings(t, div4, vdd / 2)
    if up2.size < 4 or up4.size < 3:
        return 0
    if np.max(np.abs(np.diff(up2) - 2 * PERIOD)) > 2e-12 or np.max(np.abs(np.diff(up4) - 4 * PERIOD)) > 2e-12:
        return 0
    # every ckdiv4 edge follows a rising ckdiv2 edge by less than a quarter-rate period
    for edge in all4:
        before = up2[up2 < edge]
        if not before.size or edge - before.max() > PERIOD:
            return 0
    return 1


def slot_times(w, vdd, start, count):
    """Opening and closing times of consecutive slots, from the phases at the mux."""
    t, *phases = columns(w, *PHASES)
    vdd = scalar(vdd, "vdd", positive=True)
    up = {p: crossings(t, v, vdd / 2, 1) for p, v in zip(PHASES, phases)}
    down = {p: crossings(t, v, vdd / 2, -1) for p, v in zip(PHASES, phases)}
    periods = rising_after(up["p0"], start - 5e-12)
    slots = []
    for period in periods:
        for k in range(4):
            opening = rising_after(up[PHASES[k]], period - 5e-12)[0]
            closing = rising_after(down[PHASES[k - 1]], opening)[0]
            slots.append((opening, closing))
            if len(slots) == count:
                return periods, np.array(slots)
    raise MeasureError("the run ends before the last compared slot")


def slot_errors(cursor, post, expected):
    """Compared slots, cursor bits unlike those sent, and post-cursor bits unlike the cursor before them."""
    cursor = bit_array(cursor, "cursor")
    post = bit_array(post, "post")
    if cursor.shape != post.shape:
        raise MeasureError(f"{cursor.size} cursor and {post.size} post-cursor slots")
    if not expected or any(isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0
                           for n in expected):
        raise MeasureError("expected bits need non-negative slot numbers")
    sent = dict(zip(expected, bit_array(list(expected.values()), "expected")))

    compared = sorted(n for n in sent if n < cursor.size)
    if len(compared) < MIN_COMPARED:
        raise MeasureError(f"only {len(compared)} bits to compare")
    order_errors = sum(int(cursor[n] != sent[n]) for n in compared)
    post_errors = sum(int(post[n] != cursor[n - 1]) for n in compared if n >= 1)
    return compared, order_errors, post_errors


def simulate():
    folder = spice.run_dir("ser-bench")
    for name in ("ser.raw", "ser.dat"):
        (folder / name).unlink(missing_ok=True)
    words = write_inputs(folder)
    text = DECK.read_text()
    run_with_progress(folder, text, STOP)
    w = spice.read_wrdata(folder / "ser.dat", columns_of(text))
    return w, words


def capture_edges(w, words, vdd):
    """Falling ckdiv4 edges that capture each word, after checking that the pins carried it."""
    t, div4, *pins = columns(w, "ckdiv4", *[f"d{k}" for k in range(16)])
    vdd = scalar(vdd, "vdd", positive=True)
    sent = np.concatenate([bit_array(word, "word") for word in words])
    late = t > RESET_RELEASE
    bits, edges = sent_bits(t[late], div4[late], [pin[late] for pin in pins], vdd / 2)
    if bits.size < sent.size:
        raise MeasureError(f"{edges.size} capture edges for {len(words)} words")
    wrong = int(np.count_nonzero(bits[:sent.size] != sent))
    if wrong:
        raise MeasureError(f"{wrong} bits at the data pins differ from the words sent")
    return edges[:len(words)]


def edge_drift(edges, period, start, stop):
    """Mean offset of an edge train from its own period grid over the last quarter of
    [start, stop], less that over the first quarter."""
    times = edge_times(edges, "edges")
    period = scalar(period, "period", positive=True)
    start, stop = scalar(start, "start"), scalar(stop, "stop")
    if not stop > start:
        raise MeasureError("empty settling window")
    times = np.sort(times[(times >= start) & (times <= stop)])
    if times.size < 2:
        raise MeasureError("too few edges to check settling")
    offsets = times - times[0] - period * np.round((times - times[0]) / period)
    if np.any(np.abs(offsets) > period / 4):
        raise MeasureError("the edges do not repeat once a period")
    quarter = (stop - start) / 4
    first = offsets[times < start + quarter]
    last = offsets[times > stop - quarter]
    if not first.size or not last.size:
        raise MeasureError("no edge in the first or last quarter of the window")
    return float(last.mean() - first.mean())


def measure(w, words, vdd):
    t = w["time"]
    half = vdd / 2

    div_ok = check_divider(w, vdd)

    # launch offset and the capturing edges
    captures = capture_edges(w, words, vdd)
    up4 = crossings(t, w["ckdiv4"], half, 1)
    data_edges = np.sort(np.concatenate([all_crossings(t, w[f"d{k}"], half) for k in range(16)]))
    if data_edges.size == 0:
        raise MeasureError("the data inputs never switch")
    if not up4.size or data_edges[0] <= up4[0]:
        raise MeasureError("the data inputs switch before the first ckdiv4 edge")
    launch = min(e - up4[up4 < e].max() for e in data_edges)
    launch_max = max(e - up4[up4 < e].max() for e in data_edges)
    first = captures[SETTLE_WORDS]

    # expected bit at each slot, from the design latency
    up0 = crossings(t, w["p0"], half, 1)
    first_period = up0[up0 < first].max() + D0_SLOT_PERIODS * PERIOD
    periods, slots = slot_times(w, vdd, first_period, D0_SLOT + 16 * WORDS)
    expected = {}
    for index in range(SETTLE_WORDS, len(words)):
        start = up0[up0 < captures[index]].max() + D0_SLOT_PERIODS * PERIOD
        base = 4 * int(np.argmin(np.abs(periods - start))) + D0_SLOT
        for bit in range(16):
            expected[base + bit] = words[index][bit]
    latency = slots[D0_SLOT][0] - first

    # cursor and post-cursor at the per-phase latches, mid-slot
    mids = slots.mean(axis=1)
    cursor = np.array([sample(t, w[f"qc{n % 4}"], mids[n]) > half for n in range(len(slots))], int)
    post = np.array([sample(t, w[f"qp{n % 4}"], mids[n]) > half for n in range(len(slots))], int)
    compared, order_errors, post_errors = slot_errors(cursor, post, expected)

    # the same at the mux outputs, sampled 10 ps past mid-slot for the pass stack
    mux_c = np.array([sample(t, w["mux_c"], m + 10e-12) > 0 for m in mids], int)
    mux_p = np.array([sample(t, w["mux_p"], m + 10e-12) > 0 for m in mids], int)
    _, mux_errors, mux_post_errors = slot_errors(mux_c, mux_p, expected)

    # per-phase outputs must have settled before their slot opens
    settle = []
    for name in [f"{s}{k}" for s in ("qc", "qp") for k in range(4)]:
        moves = all_crossings(t, w[name], half)
        for n in compared:
            if n % 4 == int(name[-1]):
                earlier = moves[(moves < slots[n][0]) & (moves > slots[n][0] - PERIOD)]
                if earlier.size:
                    settle.append(slots[n][0] - earlier.max())
    if not settle:
        raise MeasureError("the per-phase outputs never switch")

    # retime margins over the pipeline's running time
    window = (first, t[-1] - PERIOD)
    closing = {}
    for phase in ["0", "90", "180", "270"]:
        edges = pair_edges(t, w[f"k{phase}b"], w[f"k{phase}p"], half, -1)
        closing[phase] = edges[(edges > window[0]) & (edges < window[1])]
    worst = {}
    for name, net, phase in RETIME:
        setup, hold = margins(all_crossings(t, w[net], half), closing[phase], PERIOD)
        group = "rank" if name == "rank" else ("second" if name == "second" else "latch")
        worst[f"{group}_setup"] = min(worst.get(f"{group}_setup", 1.0), setup)
        worst[f"{group}_hold"] = min(worst.get(f"{group}_hold", 1.0), hold)
        print(f"  {name:6s} {net:3s} ck{phase:3s} setup {setup * 1e12:6.1f} ps  hold {hold * 1e12:6.1f} ps",
              file=sys.stderr)

    # settling of the clock edges that the margins and the slots are read against
    drift = [edge_drift(closing[phase], PERIOD, *window) for phase in closing]
    drift += [edge_drift(crossings(t, w[p], half, 1), PERIOD, *window) for p in PHASES]
    settle_drift = max(abs(d) for d in drift)
    if settle_drift > SETTLE_LIMIT:
        raise MeasureError(f"clock edges drift by {settle_drift * 1e12:.2f} ps across the window")

    # 16:8 capture of d and 8:4 capture of the 16:8 outputs, at the local falling edges
    def falling_edges(b, p):
        edges = pair_edges(t, w[b], w[p], half, 1)
        return edges[(edges > window[0] - 4 * PERIOD) & (edges < window[1])]
    capture_setup, capture_hold = margins(data_edges, falling_edges("c4b", "c4p"), 4 * PERIOD)
    tree = [margins(all_crossings(t, w[f"e{n}"], half), falling_edges("c2b", "c2p"), 2 * PERIOD)
            for n in range(8)]
    tree_setup = min(s for s, _ in tree)
    tree_hold = min(h for _, h in tree)

    # power over whole ckdiv4 periods with data running
    stop = first + 4 * PERIOD * int((t[-1] - first) / (4 * PERIOD))
    ser_power = vdd * window_mean(t, w["iser"], first, stop)
    div_power = vdd * window_mean(t, w["idiv"], first, stop)

    return {
        "bits_compared": len(compared),
        "order_errors": order_errors,
        "post_errors": post_errors,
        "mux_errors": mux_errors,
        "mux_post_errors": mux_post_errors,
        "retime_margin_ps": min(worst.values()) * 1e12,
        "rank_setup_ps": worst["rank_setup"] * 1e12,
        "rank_hold_ps": worst["rank_hold"] * 1e12,
        "latch_setup_ps": min(worst["latch_setup"], worst["second_setup"]) * 1e12,
        "latch_hold_ps": min(worst["latch_hold"], worst["second_hold"]) * 1e12,
        "output_settle_ps": min(settle) * 1e12,
        "capture_setup_ps": capture_setup * 1e12,
        "capture_hold_ps": capture_hold * 1e12,
        "tree_setup_ps": tree_setup * 1e12,
        "tree_hold_ps": tree_hold * 1e12,
        "launch_min_ps": launch * 1e12,
        "launch_max_ps": launch_max * 1e12,
        "latency_ps": latency * 1e12,
        "settle_drift_ps": settle_drift * 1e12,
        "div_ok": div_ok,
        "ser_power_mw": ser_power * 1e3,
        "div_power_mw": div_power * 1e3,
    }


def main():
    w, words = simulate()
    figures = measure(w, words, spice.vdd())
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, MeasureError) as error:
        print(f"serialiser: {error}", file=sys.stderr)
        spice.print_cpu()
        sys.exit(1)
