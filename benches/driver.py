#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from lanemeas import MeasureError, scalar, series, window_mean  # noqa: E402

ROOT = spice.ROOT
UI = 40e-12
EDGE = 15e-12 / 0.6            # 0-100 %, so 15 ps from 20 to 80 %
SEGMENTS = 24
STREAMS = ["cp", "cn", "pp", "pn"]

# TAIL CODES
DEFAULT_CODE = 25
SWEEP_CODES = [16, 19, 22, 25, 27, 29, 31]

# DRIVER SETTINGS (cursor, post-cursor, lift)
SETTINGS = [(24, 0, 0), (23, 1, 0), (22, 2, 0), (21, 3, 0), (20, 4, 0), (19, 5, 0),
            (16, 5, 3), (17, 6, 1), (15, 6, 3), (16, 7, 1), (15, 7, 2), (16, 8, 0)]

# TRANSIENT PATTERN
RUN = 8
LEAD_BITS = 4
PATTERN = [0] * LEAD_BITS + [1] * RUN + [0] * RUN + [1] * 4


def code_bits(value, width=5):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} out of range")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def segment_kinds(cursor, post, lift):
    """Leg of every segment, 'c', 'p' or 'l': cursor segments first, then post-cursor, then lift."""
    if min(cursor, post, lift) < 0 or cursor + post + lift != SEGMENTS:
        raise ValueError(f"setting {cursor}/{post}/{lift} does not fill {SEGMENTS} segments")
    return "c" * cursor + "p" * post + "l" * lift


def pin_levels(code, setting):
    """Static CMOS level (0 or 1) of every code and enable pin."""
    levels = {f"tc{4 - k}": bit for k, bit in enumerate(code_bits(code))}
    for segment, kind in enumerate(segment_kinds(*setting)):
        for leg in "cpl":
            levels[f"e{leg}{segment}"] = int(kind == leg)
            levels[f"e{leg}b{segment}"] = int(kind != leg)
    return levels


def stream_levels(cursor, post):
    """Wanted state (1 high) of cp, cn, pp and pn."""
    return {"cp": cursor, "cn": 1 - cursor, "pp": post, "pn": 1 - post}


def deemphasis_db(transition, steady):
    """Transition level over steady level, both differential and positive, in dB."""
    transition = scalar(transition, "transition level", positive=True)
    steady = scalar(steady, "steady level", positive=True)
    return 20 * math.log10(transition / steady)


def largest_step(values):
    """Largest change between neighbouring settings."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("settings hold values that are not numbers") from None
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("fewer than two settings")
    if not np.all(np.isfinite(values)):
        raise MeasureError("settings hold non-finite values")
    return float(np.max(np.abs(np.diff(values))))


def pwl(bits, high, low):
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * UI - EDGE / 2
            points.append((start, high if bits[index - 1] else low))
            points.append((start + EDGE, high if bits[index] else low))
    return "pwl(" + " ".join(f"{t:.5g} {v:.5g}" for t, v in points) + ")"


def input_levels(cml_inputs):
    """High and low of the stream sources."""
    vdd = spice.vdd()
    return (vdd, vdd - 0.35) if cml_inputs else (vdd, 0.0)


# DECK
def deck(folder, cml_inputs, source_lines):
    """Common part of every deck. source_lines drive the pins and the nodes <stream>_src."""
    leaves = ["drvseg", "taildac", "pad"] + ([] if cml_inputs else ["predrv"])
    cells = spice.cells(folder, leaves)
    enable_pins = " ".join(f"ec{k} ecb{k} ep{k} epb{k} el{k} elb{k}" for k in range(SEGMENTS))
    lines = [
        "* Llavo driver bench",
        f".include {spice.header(folder)}",
        f".include {cells}",
        f".include {ROOT / 'circuits' / 'driver.sp'}",
        "",
        ".subckt benchinv a y vdd vss",
        "NP y a vdd vdd pmos_lvt l=20n nfin=4",
        "NN y a vss vss nmos_lvt l=20n nfin=3",
        ".ends benchinv",
        "",
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        "Itail vdrv iref 25u",
        "",
        "* SOURCES",
        *source_lines,
        "",
    ]
    if cml_inputs:
        # Stand-in for the pre-drivers: CML levels through their output resistance.
        lines += ["* CML INPUTS"] + [f"R{s} {s}_src {s} 250" for s in STREAMS]
    else:
        # The inverters cross over, so mc follows cp_src.
        lines += [
            "* DATA INTO THE PRE-DRIVERS",
            *[f"R{s} {s}_src {s}_in 50" for s in STREAMS],
            "Xic cn_in mc vdd 0 benchinv",
            "Xicb cp_in mcn vdd 0 benchinv",
            "Xip pn_in mp vdd 0 benchinv",
            "Xipb pp_in mpn vdd 0 benchinv",
            "Ipdc vdd ipdc 25u",
            "Ipdp vdd ipdp 25u",
            "Xpdc mc mcn cp cn ipdc vdd 0 predrv",
            "Xpdp mp mpn pp pn ipdp vdd 0 predrv",
        ]
    lines += [
        "",
        "* DRIVER",
        f"Xdrv cp cn pp pn {enable_pins} iref tc4 tc3 tc2 tc1 tc0 txp txn vdrv 0 driver",
        "",
        "* PADS AND TERMINATION",
        "Xpadp txp 0 pad",
        "Xpadn txn 0 pad",
        "Rtp txp ctap 50",
        "Rtn txn ctap 50",
        "Cctap ctap 0 10p",
        "",
    ]
    return lines


# STATIC LEVELS
def swing_states(code):
    """All segments on cursor at one code, cursor 1 and then cursor 0."""
    return [dict(code=code, setting=SETTINGS[0], cursor=bit, post=0) for bit in (1, 0)]


def static_states():
    """Code sweep with all segments on cursor, then every setting at the default code."""
    states = [state for code in SWEEP_CODES for state in swing_states(code)]
    for setting in SETTINGS:
        for post in (0, 1):
            state = dict(code=DEFAULT_CODE, setting=setting, cursor=1, post=post)
            if state not in states:
                states.append(state)
    return states


def static_levels(cml_inputs):
    # One operating point a state. A DC sweep through the states was no faster and failed
    # to converge at the slow corner.
    folder = spice.run_dir("driver_static")
    vdd = spice.vdd()
    states = static_states()
    high, low = input_levels(cml_inputs)
    values = []
    for state in states:
        value = {pin: vdd * level for pin, level in pin_levels(state["code"], state["setting"]).items()}
        for stream, level in stream_levels(state["cursor"], state["post"]).items():
            value[f"{stream}_src"] = high if level else low
        values.append(value)
    lines = [f"V{node} {node} 0 dc {level:.4g}" for node, level in values[0].items()]
    control = [".control"]
    for index, value in enumerate(values):
        # only the sources that change from the state before
        control += [f"alter V{node} dc = {level:.4g}" for node, level in value.items()
                    if index == 0 or values[index - 1][node] != level]
        control += ["op", "let diff = v(txp) - v(txn)", "let supply = -i(Vdrv)"]
        control += [f'echo "state{index}_{name} = $&{vector}"' for name, vector in
                    (("txp", "v(txp)"), ("txn", "v(txn)"), ("supply", "supply"))]
    # The tail DAC's reference diode is current-fed, and without a shunt some states found
    # no operating point at typical and fast.
    lines = deck(folder, cml_inputs, lines) + [".options klu rshunt=1e12"] + control + [".endc", ".end"]
    log = spice.run(folder, "static.sp", "\n".join(lines) + "\n")
    return read_states(log, states)


def read_states(log_text, states):
    """Pad levels and supply current of each state from the lines state<N>_<name> of the log."""
    for index, state in enumerate(states):
        for key in ("txp", "txn", "supply"):
            state[key] = echoed(log_text, f"state{index}_{key}")
        state["diff"] = state["txp"] - state["txn"]
    return states


def echoed(log_text, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log_text)
    if not found:
        raise MeasureError(f"{name} missing from the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} is {found[-1]!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def find_state(states, **wanted):
    found = [s for s in states if all(s[k] == v for k, v in wanted.items())]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} states match {wanted}")
    return found[0]


def swing_mvppd(states, code):
    """Differential swing with all segments on cursor, from the static levels of both polarities."""
    high = find_state(states, code=code, setting=SETTINGS[0], cursor=1, post=0)
    low = find_state(states, code=code, setting=SETTINGS[0], cursor=0, post=0)
    return (high["diff"] - low["diff"]) * 1e3


# TRANSIENT
def transient(cml_inputs, setting):
    folder = spice.run_dir("driver_tran")
    vdd = spice.vdd()
    high, low = input_levels(cml_inputs)
    cursor = PATTERN
    post = [PATTERN[0]] + PATTERN[:-1]
    waves = {"cp": cursor, "cn": [1 - b for b in cursor],
             "pp": post, "pn": [1 - b for b in post]}
    lines = []
    for stream, bits in waves.items():
        lines.append(f"V{stream}_src {stream}_src 0 {pwl(bits, high, low)}")
    lines += [f"V{pin} {pin} 0 dc {vdd * level:.4g}"
              for pin, level in pin_levels(DEFAULT_CODE, setting).items()]
    tstop = len(PATTERN) * UI
    lines = deck(folder, cml_inputs, lines) + [
        ".options klu",
        ".control",
        f"tran 0.5p {tstop:.5g} 0 1p",
        "let tlast = time[length(time)-1]",
        'echo "last_time = $&tlast"',
        "let diff = v(txp) - v(txn)",
        "let supply = -i(Vdrv)",
        "wrdata tran.dat diff supply",
        ".endc",
        ".end",
    ]
    spice.run(folder, "tran.sp", "\n".join(lines) + "\n", tstop=tstop)
    return spice.read_wrdata(folder / "tran.dat", ["diff", "supply"]), tstop


def run_levels(time, diff):
    """Mean settled level of the long runs of each polarity."""
    time, diff = series(time, diff=diff)
    settled = {0: [], 1: []}
    index = LEAD_BITS
    while index + RUN <= len(PATTERN) and len(set(PATTERN[index:index + RUN])) == 1:
        # bits 5 and 6 of the run, clear of the latency into the next run
        start = index * UI
        settled[PATTERN[index]].append(window_mean(time, diff, start + 5 * UI, start + 7 * UI))
        index += RUN
    if not settled[0] or not settled[1]:
        raise MeasureError("the pattern holds no run of each polarity")
    return {bit: float(np.mean(v)) for bit, v in settled.items()}


# FIGURES
DECIMALS = {"mvppd": 1, "mv": 1, "ma": 3, "db": 3, "mw": 3}   # by the unit that ends the name


def transient_figures(time, diff, supply, vdd, stop):
    """Settled swing of the long runs, and driver power from the end of the lead bits to stop."""
    settled = run_levels(time, diff)
    power = scalar(vdd, "vdd", positive=True) * window_mean(time, supply, LEAD_BITS * UI, stop)
    return {"swing_mvppd": (settled[1] - settled[0]) * 1e3, "driver_power_mw": power * 1e3}


def static_figures(states):
    one = find_state(states, code=DEFAULT_CODE, setting=SETTINGS[0], cursor=1, post=0)
    figures = {"pad_common_mv": (one["txp"] + one["txn"]) / 2 * 1e3,
               "pad_low_mv": min(one["txp"], one["txn"]) * 1e3}
    for code in SWEEP_CODES:
        high = find_state(states, code=code, setting=SETTINGS[0], cursor=1, post=0)
        figures[f"swing_code{code}_mvppd"] = swing_mvppd(states, code)
        figures[f"supply_code{code}_ma"] = high["supply"] * 1e3

    # de-emphasis from the settled levels of cursor 1 with post-cursor 0 and with post-cursor 1
    values = []
    for setting in SETTINGS:
        transition = find_state(states, code=DEFAULT_CODE, setting=setting, cursor=1, post=0)
        steady = find_state(states, code=DEFAULT_CODE, setting=setting, cursor=1, post=1)
        values.append(deemphasis_db(transition["diff"], steady["diff"]))
        figures[f"deemphasis_{'_'.join(map(str, setting))}_db"] = values[-1]
    figures["deemphasis_max_db"] = max(values)
    figures["deemphasis_step_db"] = largest_step(values)
    return {name: scalar(value, name) for name, value in figures.items()}


def figure_line(name, value):
    decimals = DECIMALS.get(name.rsplit("_", 1)[-1])
    if decimals is None:
        raise MeasureError(f"{name} ends in no known unit")
    value = scalar(value, name)
    return f"{name} = {value:.{decimals}f}"


# MAIN
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cml-inputs", action="store_true",
                        help="drive cp, cn, pp, pn from CML-level sources, not the pre-drivers")
    args = parser.parse_args()
    cml_inputs = args.cml_inputs
    if not cml_inputs and not os.environ.get("SIGNOFF_NETLIST") \
            and not (ROOT / "circuits" / "predrv.sp").exists():
        raise spice.SimError("circuits/predrv.sp is missing")

    data, tstop = transient(cml_inputs, SETTINGS[0])
    transient_values = transient_figures(data["time"], data["diff"], data["supply"], spice.vdd(), tstop)
    states = static_levels(cml_inputs)
    figures = {"swing_mvppd": transient_values["swing_mvppd"]}
    figures.update(static_figures(states))
    figures["driver_power_mw"] = transient_values["driver_power_mw"]
    for name, value in figures.items():
        print(figure_line(name, value))
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, MeasureError, ValueError, OSError) as error:
        print(f"driver: {error}", file=sys.stderr)
        spice.print_cpu()
        sys.exit(1)
