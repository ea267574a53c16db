#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from lanemeas import (MeasureError, all_crossings, bit_array, crossings, prbs7,  # noqa: E402
                      scalar, series, window_mean)

ROOT = spice.ROOT
UI = 40e-12
PERIOD = 160e-12
PHASES = ["p0", "p90", "p180", "p270"]

# BENCH SETTINGS
SUPPLY_RAMP = 100e-12
CLOCK_LEVEL = 0.7
CLOCK_EDGE = 25e-12            # 0-100 %, so 15 ps from 20 to 80 %
FIRST_EDGE = 50e-12            # 50 % crossing of the first ck0 rise at the source
RESET_RELEASE = FIRST_EDGE + 6 * PERIOD + 80e-12
LAUNCH_DELAY = 100e-12         # data after each rising ckdiv4 edge
DATA_EDGE = 20e-12
WORDS = 9
PRBS_SEED = 0x7F
MIN_COMPARED = 64
PREDRIVER_LOAD = 38.4e-15      # 24 segment switch gates of 1.6 fF
LOGIC_CLOCK_FINS = 4
# Maximum time step. At typical 2 ps moved every setup and hold margin by 0.2 ps or less against
# 1 ps, with the same bits, at 62 % of the CPU (537 against 332 s).
MAX_STEP = 2e-12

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


# DECK

def phase_driver():
    # Same sizes as the slice's phase driver.
    return """.subckt bench_phdrv in out vdd vss
NP1 mid in vdd vdd pmos_lvt l=20n nfin=3
NN1 mid in vss vss nmos_lvt l=20n nfin=2
NP2 out mid vdd vdd pmos_lvt l=20n nfin=12
NN2 out mid vss vss nmos_lvt l=20n nfin=9
Cw_mid mid vss {0.15f*cfactor*wirescale}
.ends bench_phdrv

.subckt bench_inv in out vdd vss
NP1 out in vdd vdd pmos_rvt l=20n nfin=2
NN1 out in vss vss nmos_rvt l=20n nfin=2
.ends bench_inv
"""


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def bit_source(name, levels, times, vdd):
    """PWL into an inverter: the source carries the complement of the bit."""
    points = [(0.0, vdd * (1 - levels[0]))]
    for time, level in zip(times, levels[1:]):
        points.append((time - DATA_EDGE / 2, points[-1][1]))
        points.append((time + DATA_EDGE / 2, vdd * (1 - level)))
    return [f"V{name} {name}_src 0 {pwl(points)}", f"X{name} {name}_src {name} vdd 0 bench_inv"]


def deck(folder, tstop, launches, words, probes, output):
    vdd = spice.vdd()
    header = spice.header(folder)
    cells = spice.cells(folder, ["div", "ser16to4", "mux4"])
    text = cells.read_text()
    has_mux = ".subckt mux4" in text.lower()
    lines = ["* Llavo serialiser bench", f".include {header}", f".include {cells}"]
    if has_mux and ".subckt predrv" not in text.lower():
        lines.append(f".include {ROOT / 'circuits' / 'predrv.sp'}")
    # The supplies ramp up from zero, because the operating point of the whole deck at full
    # supply did not converge (gmin and source stepping both failed).
    ramp = f"pwl(0 0 {SUPPLY_RAMP:.4g} {{vdd}})"
    lines += [phase_driver(), "", "* SUPPLIES",
              f"Vdd vdd 0 {ramp}", f"Vdiv vddiv 0 {ramp}", f"Vser vdser 0 {ramp}", ""]

    lines.append("* CLOCKS")
    width = PERIOD / 2 - CLOCK_EDGE
    for index, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = FIRST_EDGE + index * UI - CLOCK_EDGE / 2
        lines.append(f"V{name} {name}_src 0 pulse(0 {CLOCK_LEVEL} {delay:.6g} {CLOCK_EDGE:.4g} "
                     f"{CLOCK_EDGE:.4g} {width:.6g} {PERIOD:.6g})")
        lines.append(f"R{name} {name}_src {name} 50")
        lines.append(f"Xph{index} {name} {PHASES[index]} vdd 0 bench_phdrv")
        lines.append(f"Cw_{PHASES[index]} {PHASES[index]} 0 {{0.15f*cfactor*wirescale}}")
    lines.append("")

    lines.append("* RESET")
    lines += bit_source("rstn", [0, 1], [RESET_RELEASE], vdd)
    lines.append("")

    lines.append("* DATA")
    for bit in range(16):
        levels = [0] + [word[bit] for word in words]
        lines += bit_source(f"d{bit}", levels, launches[:len(words)], vdd)
    lines.append("")

    lines += ["* DIVIDER AND SERIALISER",
              "Xdiv p0 rstn ckdiv2 ckdiv4 vddiv 0 div",
              "Xser " + " ".join(f"d{k}" for k in range(16)) + " ckdiv4 ckdiv2 p0 p90 p180 p270",
              "+ qc0 qc1 qc2 qc3 qcn0 qcn1 qcn2 qcn3 qp0 qp1 qp2 qp3 qpn0 qpn1 qpn2 qpn3 vdser 0 ser16to4",
              "Cw_ckdiv2 ckdiv2 0 {0.15f*cfactor*wirescale}",
              "Cw_ckdiv4 ckdiv4 0 {0.15f*cfactor*wirescale}",
              f"NPlog clk_logic ckdiv4 vdd vdd pmos_rvt l=20n nfin={LOGIC_CLOCK_FINS}",
              f"NNlog clk_logic ckdiv4 0 0 nmos_rvt l=20n nfin={LOGIC_CLOCK_FINS}",
              "Clog clk_logic 0 1f", ""]
    outputs = [f"{s}{k}" for s in ["qc", "qcn", "qp", "qpn"] for k in range(4)]
    lines += [f"Cw_{net} {net} 0 {{0.15f*cfactor*wirescale}}" for net in outputs]
    if has_mux:
        lines += ["", "* MUXES AND PRE-DRIVER LOAD",
                  "Xmuxc qc0 qc1 qc2 qc3 qcn0 qcn1 qcn2 qcn3 p0 p90 p180 p270 mc mcn vdd 0 mux4",
                  "Xmuxp qp0 qp1 qp2 qp3 qpn0 qpn1 qpn2 qpn3 p0 p90 p180 p270 mp mpn vdd 0 mux4",
                  "Xpdc mc mcn pc pcn bias_c vdd 0 predrv",
                  "Xpdp mp mpn pp ppn bias_p vdd 0 predrv",
                  "Ibias_c vdd bias_c 25u", "Ibias_p vdd bias_p 25u"]
        for net in ["mc", "mcn", "mp", "mpn"]:
            lines.append(f"Cw_{net} {net} 0 {{0.15f*cfactor*wirescale}}")
        for net in ["pc", "pcn", "pp", "ppn"]:
            lines.append(f"Cseg_{net} {net} 0 {{{PREDRIVER_LOAD:.4g}*cfactor}}")
    else:
        print("serialiser: no mux4 cell, so each output is loaded with 1 fF instead", file=sys.stderr)
        lines += [f"Cload_{net} {net} 0 1f" for net in outputs]
    lines += ["", ".control", f"tran 0.5p {tstop:.6g} 0 {MAX_STEP:.3g}",
              "let tlast = time[length(time)-1]",
              'echo "last_time = $&tlast"',
              "let iser = -i(vser)", "let idiv = -i(vdiv)"]
    if has_mux:
        lines += ["let mux_c = v(mc) - v(mcn)", "let mux_p = v(mp) - v(mpn)"]
    lines += [f"wrdata {output} " + " ".join(expr for _, expr in probes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", has_mux


def probe_list(full, has_mux):
    probes = [("p0", "v(p0)"), ("ckdiv2", "v(ckdiv2)"), ("ckdiv4", "v(ckdiv4)")]
    if not full:
        return probes
    probes += [(p, f"v({p})") for p in PHASES[1:]]
    probes += [(f"d{k}", f"v(d{k})") for k in range(16)]
    probes += [(f"{s}{k}", f"v({s}{k})") for s in ["qc", "qp"] for k in range(4)]
    internal = ([f"s{j}" for j in range(4)] + [f"r{j}" for j in range(4)]
                + [f"t{j}" for j in range(1, 4)] + ["h3"] + [f"e{n}" for n in range(8)]
                + ["c4b", "c4p", "c2b", "c2p"]
                + [f"k{ph}{s}" for ph in ["0", "90", "180", "270"] for s in "bp"])
    probes += [(net, f"v(xser.{net})") for net in internal]
    if has_mux:
        probes += [("mux_c", "mux_c"), ("mux_p", "mux_p")]
    probes += [("iser", "iser"), ("idiv", "idiv")]
    return probes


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
    vdd = spice.vdd()
    bits = prbs7(16 * WORDS, PRBS_SEED)
    words = [bits[16 * w:16 * w + 16] for w in range(WORDS)]

    # The data must follow ckdiv4, so a short run with static data finds its first rising edge.
    folder = spice.run_dir("ser-bench")
    stop = RESET_RELEASE + 12 * PERIOD
    probes = probe_list(False, False)
    text, has_mux = deck(folder, stop, [stop + 1e-9], words[:0], probes, "ser_start.dat")
    spice.run(folder, "ser_start.sp", text, tstop=stop)
    launches = launch_times(spice.read_wrdata(folder / "ser_start.dat", [n for n, _ in probes]), vdd)

    tstop = launches[-1] + 4 * PERIOD + 1.2e-9
    probes = probe_list(True, has_mux)
    text, has_mux = deck(folder, tstop, launches, words, probes, "ser.dat")
    spice.run(folder, "ser.sp", text, tstop=tstop)
    w = spice.read_wrdata(folder / "ser.dat", [n for n, _ in probes])
    return w, launches, words, has_mux


def launch_times(w, vdd):
    first = rising_after(crossings(w["time"], w["ckdiv4"], vdd / 2, 1), RESET_RELEASE)[0]
    return [first + n * 4 * PERIOD + LAUNCH_DELAY for n in range(WORDS)]


def measure(w, launches, words, has_mux, vdd):
    t = w["time"]
    half = vdd / 2

    div_ok = check_divider(w, vdd)

    # launch offset and the capturing edges
    up4 = crossings(t, w["ckdiv4"], half, 1)
    down4 = crossings(t, w["ckdiv4"], half, -1)
    data_edges = np.sort(np.concatenate([all_crossings(t, w[f"d{k}"], half) for k in range(16)]))
    if data_edges.size == 0:
        raise MeasureError("the data inputs never switch")
    launch = min(e - up4[up4 < e].max() for e in data_edges)
    launch_max = max(e - up4[up4 < e].max() for e in data_edges)
    captures = [rising_after(down4, launch_time)[0] for launch_time in launches]

    # expected bit at each slot, from the design latency
    up0 = crossings(t, w["p0"], half, 1)
    first_period = up0[up0 < captures[0]].max() + D0_SLOT_PERIODS * PERIOD
    periods, slots = slot_times(w, vdd, first_period, D0_SLOT + 16 * WORDS)
    expected = {}
    for index, capture in enumerate(captures):
        start = up0[up0 < capture].max() + D0_SLOT_PERIODS * PERIOD
        base = 4 * int(np.argmin(np.abs(periods - start))) + D0_SLOT
        for bit in range(16):
            expected[base + bit] = words[index][bit]
    latency = slots[D0_SLOT][0] - captures[0]

    # cursor and post-cursor at the per-phase latches, mid-slot
    mids = slots.mean(axis=1)
    cursor = np.array([sample(t, w[f"qc{n % 4}"], mids[n]) > half for n in range(len(slots))], int)
    post = np.array([sample(t, w[f"qp{n % 4}"], mids[n]) > half for n in range(len(slots))], int)
    compared, order_errors, post_errors = slot_errors(cursor, post, expected)

    # the same at the mux outputs, sampled 10 ps past mid-slot for the pass stack
    if has_mux:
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
    window = (captures[0], t[-1] - PERIOD)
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
    start = captures[0]
    stop = start + 4 * PERIOD * int((t[-1] - start) / (4 * PERIOD))
    ser_power = vdd * window_mean(t, w["iser"], start, stop)
    div_power = vdd * window_mean(t, w["idiv"], start, stop)

    figures = {
        "bits_compared": len(compared),
        "order_errors": order_errors,
        "post_errors": post_errors,
    }
    if has_mux:
        figures["mux_errors"] = mux_errors
        figures["mux_post_errors"] = mux_post_errors
    figures.update({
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
        "div_ok": div_ok,
        "ser_power_mw": ser_power * 1e3,
        "div_power_mw": div_power * 1e3,
    })
    return figures


def main():
    w, launches, words, has_mux = simulate()
    figures = measure(w, launches, words, has_mux, spice.vdd())
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, MeasureError) as error:
        print(f"serialiser: {error}", file=sys.stderr)
        sys.exit(1)
