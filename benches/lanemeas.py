import numpy as np

PHASE_STEPS = 200                     # eye grid points per UI
PRBS7_TAPS = (6, 7)                   # x^7 + x^6 + 1
MIN_CROSSING_COHERENCE = 0.2          # resultant length of the crossing phases
MIN_BITS_A_SHIFT = 14                 # fewest bits compared at any candidate latency


class MeasureError(Exception):
    pass


# INPUT CHECKS

def _number(value, name, positive=False):
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(x):
        raise MeasureError(f"{name} is not finite: {x}")
    if positive and x <= 0:
        raise MeasureError(f"{name} must be positive, got {x}")
    return x


def _floats(values, name):
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds values that are not numbers") from None


def _series(time, **signals):
    """Time and signals as float arrays of one length, time strictly increasing."""
    if time is None:
        raise MeasureError("time is missing")
    t = _floats(time, "time")
    if t.ndim != 1 or t.size < 2:
        raise MeasureError(f"time must be 1-D with at least 2 points, got shape {t.shape}")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time has non-finite values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")

    out = [t]
    for name, values in signals.items():
        if values is None:
            raise MeasureError(f"{name} is missing")
        y = _floats(values, name)
        if y.shape != t.shape:
            raise MeasureError(f"{name} has shape {y.shape}, time has {t.shape}")
        if not np.all(np.isfinite(y)):
            raise MeasureError(f"{name} has non-finite values")
        out.append(y)
    return out


def _window(t, t_start, t_stop):
    start = _number(t_start, "t_start")
    stop = _number(t_stop, "t_stop")
    if not stop > start:
        raise MeasureError(f"empty window [{start}, {stop}]")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window [{start}, {stop}] lies outside the data [{t[0]}, {t[-1]}]")
    return start, stop


def _bits(values, name="bits"):
    if values is None:
        raise MeasureError(f"{name} is missing")
    b = np.asarray(values)
    if b.ndim != 1 or b.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D sequence, got shape {b.shape}")
    if b.dtype == bool:
        return b.astype(np.int8)
    try:
        f = b.astype(float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds values that are not bits") from None
    if not np.all((f == 0) | (f == 1)):
        raise MeasureError(f"{name} holds values other than 0 and 1")
    return f.astype(np.int8)


# CHECKS FOR THE BLOCK BENCHES

def series(time, **signals):
    return _series(time, **signals)


def scalar(value, name, positive=False):
    return _number(value, name, positive)


def bit_array(values, name="bits"):
    return _bits(values, name)


def longest_run(mask):
    return _longest_run(mask)


def edge_list(values, name="edges"):
    """Edge times as a 1-D float array, finite and strictly increasing; empty is allowed."""
    if values is None:
        raise MeasureError(f"{name} are missing")
    try:
        times = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} are not times") from None
    if times.ndim != 1:
        raise MeasureError(f"{name} must be 1-D, got shape {times.shape}")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{name} hold non-finite values")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} are not in increasing order")
    return times


# WAVEFORM PRIMITIVES

def crossings(time, v, level, direction):
    """Times where v crosses level upwards (direction +1) or downwards (-1), linearly interpolated."""
    t, y = _series(time, v=v)
    level = _number(level, "level")
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, got {direction!r}")

    above = y >= level
    if direction == 1:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = t[index], t[index + 1]
    y0, y1 = y[index], y[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def all_crossings(time, v, level):
    """Rising and falling crossings of level together, in time order."""
    return np.sort(np.concatenate([crossings(time, v, level, 1), crossings(time, v, level, -1)]))


def first_after(edges, time):
    """First edge strictly later than time."""
    times = edge_list(edges)
    after = _number(time, "time")
    later = times[times > after]
    if later.size == 0:
        raise MeasureError(f"no edge after {after * 1e12:.1f} ps")
    return float(later[0])


def sent_bits(time, clock, pins, vth):
    """Bits on d0..d15 at every falling clock edge, d0 first in each word, and the edge times."""
    if pins is None or len(pins) != 16:
        raise MeasureError(f"expected 16 data pins, got {None if pins is None else len(pins)}")
    columns = {f"d{k}": pin for k, pin in enumerate(pins)}
    t, ck, *data = _series(time, clock=clock, **columns)
    vth = _number(vth, "vth")

    edges = crossings(t, ck, vth, -1)
    if edges.size == 0:
        raise MeasureError("the clock has no falling edge")
    words = np.array([np.interp(edges, t, pin) > vth for pin in data])  # (16, words)
    return words.T.reshape(-1).astype(np.int8), edges


def prbs7(count, seed=0x7F, skip=0):
    """PRBS7 bits, seed bit 6 first, with the first skip bits dropped."""
    for name, value in (("count", count), ("skip", skip), ("seed", seed)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise MeasureError(f"{name} must be a non-negative integer, got {value!r}")
    if not 0 < seed < 128:
        raise MeasureError(f"PRBS7 seed must lie in 1..127, got {seed}")

    short, long = PRBS7_TAPS
    bits = [(seed >> (long - 1 - k)) & 1 for k in range(long)]
    while len(bits) < skip + count:
        bits.append(bits[-short] ^ bits[-long])
    return np.array(bits[skip:skip + count], dtype=np.int8)


def prbs7_violations(bits):
    """Number of bits that break b[n] = b[n-6] xor b[n-7]."""
    b = _bits(bits)
    if b.size < 14:
        raise MeasureError(f"{b.size} bits are too few to check PRBS7")
    if np.all(b == b[0]):
        raise MeasureError(f"the stream is constant ({b[0]})")
    short, long = PRBS7_TAPS
    predicted = b[long - short:-short] ^ b[:-long]
    return int(np.count_nonzero(b[long:] != predicted))


# SAMPLER AND EYE

def _crossing_phase(t, y, ui, start, stop):
    inside = (t >= start) & (t <= stop)
    tw, yw = t[inside], y[inside]
    if tw.size < 2:
        raise MeasureError("the window holds fewer than 2 time points")
    times = np.concatenate([crossings(tw, yw, 0.0, 1), crossings(tw, yw, 0.0, -1)])
    if times.size == 0:
        raise MeasureError("no zero crossing in the window")

    # Circular mean, so crossings either side of a UI boundary do not average to mid-UI.
    angle = 2 * np.pi * np.mod(times, ui) / ui
    resultant = np.mean(np.exp(1j * angle))
    if abs(resultant) < MIN_CROSSING_COHERENCE:
        raise MeasureError(f"zero crossings have no common phase (resultant {abs(resultant):.2f})")
    return float(np.mod(np.angle(resultant) / (2 * np.pi) * ui, ui))


def _longest_run(mask):
    """(first, last) index of the longest run of True, earliest on a tie, or None."""
    best, first = None, None
    for k, value in enumerate(np.append(mask, False)):
        if value and first is None:
            first = k
        elif not value and first is not None:
            if best is None or k - first > best[1] - best[0] + 1:
                best = (first, k - 1)
            first = None
    return best


def lane(time, v, ui, t_start, t_stop, sent, max_shift):
    """Bench sampler and eye over [t_start, t_stop].

    Window UI k is compared with sent[k - shift], so sent[0] must reach the sampler within the
    first max_shift UIs of the window. Returns a dict: errors, bits, shift, eye_height (V), eye_width_ui, centre_time (s, one
    sampling instant), best_phase (s, sampling instant after the crossing phase),
    crossing_phase (s, modulo ui) and uis (UIs in the window).
    """
    t, y = _series(time, v=v)
    ui = _number(ui, "ui", positive=True)
    start, stop = _window(t, t_start, t_stop)
    reference = _bits(sent, "sent")
    if isinstance(max_shift, bool) or not isinstance(max_shift, (int, np.integer)) or max_shift < 0:
        raise MeasureError(f"max_shift must be a non-negative integer, got {max_shift!r}")

    # A constant or scrambled reference would let a dead link compare clean.
    if prbs7_violations(reference):
        raise MeasureError("the sent stream is not PRBS7")

    # UI grid
    crossing = _crossing_phase(t, y, ui, start, stop)
    first = start + np.mod(crossing - start, ui)
    count = int(np.floor((stop - first) / ui + 1e-9))
    if count < 1:
        raise MeasureError("the window holds no whole UI")
    ui_start = first + ui * np.arange(count)

    # Latency by search, decisions half a UI after the crossings
    decided = (np.interp(ui_start + ui / 2, t, y) > 0).astype(np.int8)
    best = None
    for shift in range(max_shift + 1):
        compared = min(count, shift + reference.size) - shift
        if compared < MIN_BITS_A_SHIFT:
            continue
        wrong = np.count_nonzero(decided[shift:shift + compared] != reference[:compared])
        if best is None or wrong * best[2] < best[1] * compared:
            best = (shift, wrong, compared)
    if best is None:
        raise MeasureError(f"fewer than {MIN_BITS_A_SHIFT} bits overlap the window at every shift")
    shift, _, compared = best

    labels = reference[:compared].astype(bool)
    if labels.sum() < 2 or (~labels).sum() < 2:
        raise MeasureError("fewer than 2 ones or 2 zeros are compared")
    instants = ui_start[shift:shift + compared]

    # Eye over one UI from the crossing phase
    offsets = ui * np.arange(PHASE_STEPS) / PHASE_STEPS
    samples = np.interp(instants[None, :] + offsets[:, None], t, y)
    ones = samples[:, labels]
    zeros = samples[:, ~labels]
    height = ones.min(axis=1) - zeros.max(axis=1)
    wrong = (ones <= 0).sum(axis=1) + (zeros >= 0).sum(axis=1)

    # The best-height phase of a closed eye can sit on the crossing, where every transition
    # counts as an error. Sample in the middle of the widest run of fewest errors instead.
    run = _longest_run(wrong == wrong.min())
    centre = 0.5 * (offsets[run[0]] + offsets[run[1]])
    width = (run[1] - run[0] + 1) / PHASE_STEPS if wrong.min() == 0 else 0.0

    final = np.interp(instants + centre, t, y) > 0
    return {
        "errors": int(np.count_nonzero(final != labels)),
        "bits": int(compared),
        "shift": int(shift),
        "eye_height": float(height.max()),
        "eye_width_ui": float(width),
        "centre_time": float(instants[0] + centre),
        "best_phase": float(centre),
        "crossing_phase": crossing,
        "uis": count,
    }


# WINDOW AVERAGES

def _integral(t, y, start, stop):
    """Trapezoid integral of y over [start, stop], the ends interpolated onto the grid."""
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(grid, t, y)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def window_mean(time, values, t_start, t_stop):
    """Time-weighted mean over [t_start, t_stop], so a solver's dense steps at edges carry no extra weight."""
    t, y = _series(time, values=values)
    start, stop = _window(t, t_start, t_stop)
    return _integral(t, y, start, stop) / (stop - start)


def supply_power(time, current, vdd, t_start, t_stop):
    """Mean power delivered by a supply source over [t_start, t_stop], from its ngspice current."""
    vdd = _number(vdd, "vdd", positive=True)
    mean = window_mean(time, current, t_start, t_stop)

    # A delivering source has a negative branch current, so a positive mean is a sign slip.
    if mean >= 0:
        raise MeasureError(f"the supply delivers no power in the window (mean current {mean:.3e} A)")
    return -vdd * mean


def energy_per_bit(time, current, vdd, t_start, t_stop, ui):
    """vdd times the charge drawn over the window, per UI of the window, in joules."""
    t, i = _series(time, current=current)
    vdd = _number(vdd, "vdd", positive=True)
    ui = _number(ui, "ui", positive=True)
    start, stop = _window(t, t_start, t_stop)

    charge = _integral(t, i, start, stop)

    # ngspice reports the current of a supply source as negative, so a sign slip is refused
    # here rather than passing a maximum by its sign.
    if charge <= 0:
        raise MeasureError(f"the supply delivers no charge in the window ({charge:.3e} C)")
    return vdd * charge / ((stop - start) / ui)


# EYE PLOT

def plot_eye(time, v, ui, centre_time, t_start, t_stop, path, title):
    """Folded eye, two UIs wide around the sampling instant, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection

    t, y = _series(time, v=v)
    ui = _number(ui, "ui", positive=True)
    centre = _number(centre_time, "centre_time")
    start, stop = _window(t, t_start, t_stop)

    first = int(np.ceil((start + ui - centre) / ui - 1e-9))
    last = int(np.floor((stop - ui - centre) / ui + 1e-9))
    if last < first:
        raise MeasureError("the window is shorter than two UIs")
    relative = np.linspace(-ui, ui, 161)
    instants = centre + ui * np.arange(first, last + 1)
    traces = np.interp(instants[:, None] + relative[None, :], t, y)

    lines = [np.column_stack([relative * 1e12, trace * 1e3]) for trace in traces]
    figure, axes = plt.subplots(figsize=(4.8, 3.4), dpi=100)
    axes.add_collection(LineCollection(lines, colors="tab:blue", linewidths=0.5, alpha=0.35))
    axes.axhline(0, color="0.5", linewidth=0.6)
    axes.axvline(0, color="tab:red", linewidth=0.6, linestyle="--")
    axes.set_xlim(-ui * 1e12, ui * 1e12)
    span = max(np.max(np.abs(traces)) * 1e3, 1.0)
    axes.set_ylim(-1.1 * span, 1.1 * span)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return path


# SETTLING

def quarter_change(time, values, t_start, t_stop):
    """Mean over the last quarter of the window against the first, in percent of the last."""
    t, y = _series(time, values=values)
    start, stop = _window(t, t_start, t_stop)
    quarter = (stop - start) / 4
    first = _integral(t, y, start, start + quarter) / quarter
    last = _integral(t, y, stop - quarter, stop) / quarter
    if last == 0:
        raise MeasureError("the last quarter's mean is zero")
    return 100 * (last - first) / abs(last)


PRBS7_PERIOD = 127
SLOT_NEIGHBOURS = (-1, 1, 2)          # following, preceding and second preceding bit, as lags
MIN_PAIRS_A_TERM = 4


def period_drift(time, v, ui, centre_time, bits, first_slot, periods=1):
    """Drift of the 1 and 0 levels at the sampling instants, each sample against its twin some PRBS7 periods later.

    Sample k is taken at centre_time + k ui, carries bits[k] (PRBS7) and leaves in slot
    (first_slot + k) mod 4. A sample and its twin 127 x periods UI later carry the same bits and
    the same interference. The twin leaves (127 x periods) mod 4 slots later, so unless periods is a
    multiple of 4 the differences of each bit value are fitted to a constant, the drift over the
    spacing, and to the change of slot, alone and with each of the following, preceding and second
    preceding bits. With periods a multiple of 4 only the constant is left. The drift is given in
    percent of the mean level of its bit value and scaled from the spacing to the span between the
    centres of the window's first and last quarters (3/4 of its samples), so it reads against the
    same limit as a change between the quarter means. Returns (ones, zeros).
    """
    t, y = _series(time, v=v)
    ui = _number(ui, "ui", positive=True)
    centre = _number(centre_time, "centre_time")
    stream = _bits(bits, "bits")
    if isinstance(first_slot, bool) or not isinstance(first_slot, (int, np.integer)) \
            or not 0 <= first_slot < 4:
        raise MeasureError(f"first_slot must be 0..3, got {first_slot!r}")
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasureError(f"periods must be a positive integer, got {periods!r}")
    spacing = int(periods) * PRBS7_PERIOD

    # The pairs cover a whole period, so every position of the pattern is compared at least once.
    count = stream.size
    needed = spacing + PRBS7_PERIOD
    if count < needed:
        raise MeasureError(f"{count} samples are too few, {periods + 1} PRBS7 periods ({needed}) are needed")
    if prbs7_violations(stream):
        raise MeasureError("the bits are not PRBS7, so they do not repeat every 127 UI")
    instants = centre + ui * np.arange(count)
    if instants[0] < t[0] or instants[-1] > t[-1]:
        raise MeasureError("the sampling instants lie outside the data")
    samples = np.interp(instants, t, y)

    # Pairs, with the bits before the window taken from a period later
    pairs = np.arange(count - spacing)
    change = samples[pairs + spacing] - samples[pairs]
    value = stream[pairs]
    neighbours = [2.0 * stream[(pairs - lag) % PRBS7_PERIOD] - 1 for lag in SLOT_NEIGHBOURS]
    slot = (first_slot + pairs) % 4

    # Slot changes against slot 0, since a part common to every slot cancels in the pair. With
    # twins two slots on, a pair sees only slots 0 and 2 or 1 and 3, so the changes are reduced
    # to the combinations that the pairs can tell apart (none at a whole number of slot cycles).
    moves = np.array([[float((start + spacing) % 4 == other) - float(start == other) for other in (1, 2, 3)]
                      for start in range(4)])
    _, strengths, directions = np.linalg.svd(moves)
    steps = moves @ directions[strengths > 1e-9].T

    drifts = []
    for level in (1, 0):
        mean = samples[stream == level].mean()
        if np.sign(mean) != (1 if level else -1):
            raise MeasureError(f"the mean {level} level is {mean:.3e} V")

        chosen = value == level
        columns = [np.ones(np.count_nonzero(chosen))]
        for moved in steps[slot[chosen]].T:
            columns += [moved] + [moved * bit[chosen] for bit in neighbours]
        design = np.column_stack(columns)
        if design.shape[0] < MIN_PAIRS_A_TERM * design.shape[1]:
            raise MeasureError(f"{design.shape[0]} pairs of {level}s are too few for {design.shape[1]} terms")
        if np.linalg.matrix_rank(design) < design.shape[1]:
            raise MeasureError(f"the pairs of {level}s do not separate every slot and neighbour")
        fitted, *_ = np.linalg.lstsq(design, change[chosen], rcond=None)
        drifts.append(100 * fitted[0] / abs(mean) * 0.75 * count / spacing)
    return float(drifts[0]), float(drifts[1])


# UI WIDTHS

MIN_PERIODS = 8


def phase_widths(time, phases, vth, t_start, t_stop):
    """Mean intervals between the rising edges of four phases in turn, over whole periods in the window.

    phases are p0, p90, p180, p270. Width k runs from the rise of phase k to the next rise of
    phase k + 1 (phase 0 of the next period for k = 3).
    """
    if phases is None or len(phases) != 4:
        raise MeasureError(f"expected 4 phases, got {None if phases is None else len(phases)}")
    t, *waves = _series(time, **{f"phase{k}": p for k, p in enumerate(phases)})
    start, stop = _window(t, t_start, t_stop)
    vth = _number(vth, "vth")
    rises = [c[(c >= start) & (c <= stop)] for c in (crossings(t, w, vth, 1) for w in waves)]

    widths = []
    for r0 in rises[0][:-1]:
        edges = [r0]
        for k in (1, 2, 3, 0):
            later = rises[k][rises[k] > edges[-1]]
            if later.size == 0:
                break
            edges.append(later[0])
        if len(edges) < 5:
            break
        if edges[4] != rises[0][rises[0] > r0][0]:
            raise MeasureError(f"the phases rise out of order after {r0 * 1e12:.1f} ps")
        widths.append(np.diff(edges))
    if len(widths) < MIN_PERIODS:
        raise MeasureError(f"{len(widths)} whole periods in the window, {MIN_PERIODS} needed")
    return [float(w) for w in np.mean(widths, axis=0)]


def slot_widths(time, v, ui, t_start, t_stop, sent, first_slot, max_shift):
    """Widths of the four slots from the mean crossing time of each slot's transitions.

    v carries sent (PRBS7) at some latency that lane() finds. Bit i of sent leaves in slot
    (first_slot + i) mod 4, and a transition into bit i marks that slot's opening. Width k is
    the mean opening of slot k + 1 less that of slot k, on the UI grid.
    """
    if isinstance(first_slot, bool) or not isinstance(first_slot, (int, np.integer)) \
            or not 0 <= first_slot < 4:
        raise MeasureError(f"first_slot must be 0..3, got {first_slot!r}")
    result = lane(time, v, ui, t_start, t_stop, sent, max_shift)
    t, y = _series(time, v=v)
    reference = _bits(sent, "sent")
    start = _number(t_start, "t_start")
    grid = start + np.mod(result["crossing_phase"] - start, ui)
    edges = all_crossings(t, y, 0.0)

    offsets = {slot: [] for slot in range(4)}
    for i in range(1, result["bits"]):
        if reference[i] == reference[i - 1]:
            continue
        nominal = grid + (result["shift"] + i) * ui
        near = edges[np.abs(edges - nominal) < ui / 2]
        if near.size != 1:
            raise MeasureError(f"{near.size} crossings near the transition at {nominal * 1e12:.1f} ps")
        offsets[(first_slot + i) % 4].append(near[0] - nominal)
    if min(len(values) for values in offsets.values()) < MIN_PERIODS:
        raise MeasureError("a slot has fewer than 8 transitions in the window")
    means = [np.mean(offsets[slot]) for slot in range(4)]
    return [float(ui + means[(slot + 1) % 4] - means[slot]) for slot in range(4)]
