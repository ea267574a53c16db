#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import lanemeas  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
UI = 40e-12
PERIOD = 4 * UI
LEAF_CELLS = ["dcc", "qtrim", "div", "ser16to4", "mux4", "predrv", "drvseg", "taildac", "pad", "sa",
              "monswap", "mondac", "monclk", "mondes"]
LEVELS = ["dutydet", "quaddet", "driver", "monitor"]
SEGMENTS = 24

# BENCH SETTINGS
# The slice sends zeros until the logic leaves reset, and the channel's slow tail carries that
# offset for several ns of PRBS, so the first 80 bits sent are left out.
SETTLE_BITS = 80
RESET_RELEASE = 0.4e-9
SUPPLY_RAMP = 100e-12          # the latches have many operating points, so the run starts from zero
PHASE_EDGE = 25e-12            # 0-100 %, so 15 ps from 20 to 80 %
# The phases are sums of cosines up to 375 GHz. Against pulse sources at typical the lane cost
# 80 % of the CPU, with the same errors and energy and the eye 0.25 mV higher. The cut harmonics
# leave 3.8 mV of ripple near the ramps' corners.
CLOCK_HARMONICS = 60
CLOCK_SAMPLES = 16000
REFERENCE = 25e-6

# Maximum time step by corner. At slow 2 ps cost 67 % of 1 ps and moved the eye by 0.3 mV, with
# the same errors, width and energy. At fast, with the gate-only loads held off their rails, 2 ps
# completes but moves the eye by 0.9 mV, and 1.5 ps moves it by 0.3 mV for about two thirds of the
# CPU. The crossed corners keep 1 ps (note on lane cost, settling and time step).
MAX_STEP = {"typical": 2e-12, "slow": 2e-12, "fast": 1.5e-12}
DEFAULT_STEP = 1e-12

# The logic's co-simulation makes ngspice lower trtol from 7 to 1 for the whole deck, which only
# tightens the analog time-step control. At typical trtol 7 gave the same errors, eye, width and
# energy at the same CPU (settling figures within 0.02 %).
XTRTOL = 7

# The references start at eight times their value for 400 ps to charge the blocks' bias
# decoupling, so the clocks run after 0.6 ns instead of 2.5 ns at typical. Every figure is
# taken after the settling check, so this shortens the run and changes no result.
REFERENCE_BOOST = 8
REFERENCE_BOOST_TIME = 400e-12

# Start-up allowance to the first far-end bit: clock path bias, four ckdiv4 edges of logic
# reset, the first word, 786 ps of serialiser and about 1.5 ns of channel
START_UP = 6.6e-9

# Far-end settling by wire load. With doubled loads the pad's slots alternate long and short, and
# at slow a twin one PRBS7 period later, three slots on, scatters by about 1 % after the slot fit.
# Twins four periods (508 UI) apart share slot and bits, so those lanes compare 635 bits and more.
DRIFT_PERIODS_DRAWN = 1
DRIFT_PERIODS_DOUBLED = 4
SPARE_BITS = 6                 # the latency search compares up to 4 bits fewer than the window holds

DEFAULT_CODES = {"dcc_i": 32, "dcc_q": 32, "qtrim_q": 32, "tail": 25, "ffe": (16, 8, 0)}
BENCH_ERRORS = {"duty_i_ps": 8.0, "duty_q_ps": -8.0, "quad_ps": 0.5}

# SUPPLY GROUPS: probe name, txslice pin, references fed from it
GROUPS = [
    ("clock", "vdd_ck", ["iref_dcci", "iref_dccq", "iref_qti", "iref_qtq"]),
    ("serialiser", "vdd_ser", []),
    ("mux", "vdd_mux", []),
    ("predrv", "vdd_pd", ["iref_pdc", "iref_pdp"]),
    ("driver", "vdd_drv", ["iref_tail"]),
    ("detector", "vdd_det", []),
    ("monitor", "vdd_mon", ["iref_mon"]),
]
PHASES = ["p0", "p90", "p180", "p270"]

# PAD MONITOR
# The monitor decides all along at mid code in slot 0, the logic's phase after reset, so the
# pads carry its load and kickback. Its outputs see about one logic input each.
MONITOR_SWAP = 0
MONITOR_CODE = 64
MONITOR_PHASE = 0
MONITOR_LOAD = 1e-15
MONITOR_OUTPUTS = ["mon3", "mon2", "mon1", "mon0"]

SETTLE_LIMIT_PCT = 1.0

def code_bits(value, width):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 2 ** width:
        raise ValueError(f"code {value!r} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def segment_string(ffe):
    """Segment selects as c/p/l characters: cursor segments first, then post-cursor, then lift."""
    if isinstance(ffe, str):
        if len(ffe) != SEGMENTS or set(ffe) - set("cpl"):
            raise ValueError(f"segment selects {ffe!r} are not {SEGMENTS} of c, p and l")
        return ffe
    cursor, post, lift = ffe
    if min(cursor, post, lift) < 0 or cursor + post + lift != SEGMENTS:
        raise ValueError(f"setting {cursor}/{post}/{lift} does not fill {SEGMENTS} segments")
    return "c" * cursor + "p" * post + "l" * lift


def segment_enables(selects):
    """ec ecb ep epb el elb per segment, as bits."""
    bits = []
    for kind in segment_string(selects):
        for leg in "cpl":
            bits += [int(kind == leg), int(kind != leg)]
    return bits


def level(bit):
    return "vdds" if bit else "0"


def phase_period(start, width, vdd, samples=CLOCK_SAMPLES):
    """One period of a bench phase from time 0: 0-100 % ramps of PHASE_EDGE centred on start
    (rising) and on start + width (falling), repeated every PERIOD."""
    t = np.arange(samples) * PERIOD / samples
    u = np.mod(t - start + PHASE_EDGE / 2, PERIOD) - PHASE_EDGE / 2
    rising = np.clip(u / PHASE_EDGE + 0.5, 0.0, 1.0)
    falling = np.clip((width - u) / PHASE_EDGE + 0.5, 0.0, 1.0)
    return vdd * np.minimum(rising, falling)


def clock_sources(vdd, errors):
    """Bench phases through 50 ohm, each pair's duty error symmetric about its centre. Each phase is
    a sum of cosines of its trapezoid (see spice.cosine_series), since a pulse source's corners cut
    the time step at sixteen breakpoints a period."""
    duty = {"ck0": errors["duty_i_ps"] * 1e-12, "ck90": errors["duty_q_ps"] * 1e-12}
    centre = {"ck0": 80e-12, "ck90": 120e-12 + errors["quad_ps"] * 1e-12}
    lines = []
    for positive, negative in (("ck0", "ck180"), ("ck90", "ck270")):
        high = PERIOD / 2 + duty[positive]
        rise = centre[positive] - high / 2
        for name, start, width in ((positive, rise, high), (negative, rise + high, PERIOD - high)):
            series = spice.cosine_series(phase_period(start, width, vdd), PERIOD, CLOCK_HARMONICS)
            lines.append(f"B{name} {name}_src 0 {series}")
            lines.append(f"R{name} {name}_src {name} 50")
    return lines


def reference(supply, name):
    boost = REFERENCE * REFERENCE_BOOST
    return (f"I{name} {supply} {name} pwl(0 0 {SUPPLY_RAMP:.3g} {boost:.3g} "
            f"{REFERENCE_BOOST_TIME:.3g} {boost:.3g} {REFERENCE_BOOST_TIME + SUPPLY_RAMP:.3g} {REFERENCE:.3g})")


def saved_vectors():
    names = ["rxdiff", "ckdiv4"] + [f"d{k}" for k in range(16)] + ["txp", "txn"] + PHASES
    names += [f"i_{group}" for group, _, _ in GROUPS]
    names += MONITOR_OUTPUTS
    return names


def deck(folder, tstop, codes, errors, wirescale=None, standins=(), step=DEFAULT_STEP):
    vdd = spice.vdd()
    header = spice.header(folder, wirescale)
    replaced = set(standins) | ({"drvseg", "taildac"} if "driver" in standins else set())
    if replaced and os.environ.get("SIGNOFF_NETLIST"):
        raise spice.SimError("stand-ins are for bring-up outside signoff")
    cells = spice.cells(folder, [c for c in LEAF_CELLS if c not in replaced])

    static = (code_bits(codes["dcc_i"], 6) + code_bits(codes["dcc_q"], 6) + code_bits(codes["qtrim_q"], 6)
              + segment_enables(codes["ffe"]) + code_bits(codes["tail"], 5))
    monitor = [MONITOR_SWAP] + code_bits(MONITOR_CODE, 7) + code_bits(MONITOR_PHASE, 2)
    supplies = [pin for _, pin, _ in GROUPS]
    slice_pins = (["ck0", "ck90", "ck180", "ck270", "rstn"] + [f"d{k}" for k in range(16)]
                  + ["ckdiv4"] + [level(b) for b in static]
                  + ["0", "0", "ddi_out", "0", "0", "ddq_out", "0", "0", "qd_out"]
                  + [level(b) for b in monitor] + MONITOR_OUTPUTS
                  + ["iref_dcci", "iref_dccq", "iref_qti", "iref_qtq", "iref_pdc", "iref_pdp",
                     "iref_tail", "iref_mon", "txp", "txn"] + supplies + ["0"])
    lines = [
        "* Llavo lane",
        f".include {header}",
        f".include {cells}",
    ]
    lines += [f".include {ROOT / 'tests' / 'cases' / 'standins' / (name + '.sp')}" for name in standins]
    lines += [f".include {ROOT / 'circuits' / (name + '.sp')}" for name in LEVELS if name not in standins]
    lines += [
        f".include {ROOT / 'circuits' / 'txslice.sp'}",
        f".include {ROOT / 'channel' / 'channel.sp'}",
        "",
        "* SUPPLIES",
        f"Vdds vdds 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})",
        f"Vlog vlog 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})",
        *[f"Vp{group} {pin} vdds 0" for group, pin, _ in GROUPS],
        "",
        "* CLOCKS AND RESET",
        *clock_sources(vdd, errors),
        f"Vrst rstn_src 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 30e-12:.4g} {vdd})",
        "Rrst rstn_src rstn 1k",
        "",
        "* REFERENCES",
        *[reference(pin, name) for _, pin, names in GROUPS for name in names],
        "",
        "* SLICE",
        "Xslice " + " ".join(slice_pins) + " txslice",
        "",
        "* DETECTOR OUTPUTS (clocks held low, swaps static)",
        *[f"Rl{name} {name} 0 1meg" for name in ("ddi_out", "ddq_out", "qd_out")],
        "",
        "* MONITOR OUTPUTS",
        *[f"Cl{name} {name} 0 {MONITOR_LOAD:.3g}" for name in MONITOR_OUTPUTS],
        "",
        "* LOGIC",
        "Xclkroot ckdiv4 clk_logic vlog 0 logic_buf",
        cosim.logic_lines(folder, clock="clk_logic", reset="rstn", data="d", supply="vlog", ground="0"),
        "",
        "* CHANNEL AND RECEIVER",
        "Xchp txp rxp 0 channel",
        "Xchn txn rxn 0 channel",
        "Xpadrp rxp 0 pad",
        "Xpadrn rxn 0 pad",
        "Rtermp rxp ctap 50",
        "Rtermn rxn ctap 50",
        "Cctap ctap 0 10p",
        "",
        ".options klu",
        ".control",
        f"set xtrtol={XTRTOL}",
        f"tran {step:.3g} {run_stop(tstop, step):.6g} 0 {step:.3g} uic",
        "let tlast = time[length(time)-1]",
        'echo "last_time = $&tlast"',
        "let rxdiff = v(rxp) - v(rxn)",
        *[f"let i_{group} = i(vp{group})" for group, _, _ in GROUPS],
        "wrdata lane.dat rxdiff v(ckdiv4) " + " ".join(f"v(d{k})" for k in range(16))
        + " v(txp) v(txn) " + " ".join(f"v(xslice.{p})" for p in PHASES) + " "
        + " ".join(f"i_{group}" for group, _, _ in GROUPS) + " "
        + " ".join(f"v({name})" for name in MONITOR_OUTPUTS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_stop(tstop, step):
    """The transient's stop time, half a step past tstop. Once the sources are smooth the solver
    walks on whole steps, and a stop time on a whole number of steps left it a last step of
    1e-24 s, which ngspice refuses as "timestep too small" (seen at slow with doubled wire loads)."""
    return tstop + step / 2


def wire_scale(wirescale=None):
    """The run's wirescale: the one given, else signoff's setting, else its header's, else 1."""
    value = wirescale if wirescale is not None else os.environ.get("SIGNOFF_WIRESCALE")
    if value is None and os.environ.get("SIGNOFF_HEADER"):
        found = re.findall(r"(?m)^\.param\s+wirescale\s*=\s*(\S+)", Path(os.environ["SIGNOFF_HEADER"]).read_text())
        value = found[-1] if found else None
    return 1.0 if value is None else lanemeas.scalar(value, "wirescale", positive=True)


def drift_periods(wirescale=None):
    return DRIFT_PERIODS_DRAWN if wire_scale(wirescale) == 1 else DRIFT_PERIODS_DOUBLED


def min_compared_bits(periods):
    """Bits the far-end check needs: its twin spacing and one whole period of pairs."""
    return (periods + 1) * lanemeas.PRBS7_PERIOD


def lane_stop(periods=DRIFT_PERIODS_DRAWN):
    return START_UP + (SETTLE_BITS + min_compared_bits(periods) + SPARE_BITS + 4) * UI


def check_inputs(codes, errors):
    merged = dict(DEFAULT_CODES)
    merged.update(codes or {})
    unknown = set(merged) - set(DEFAULT_CODES)
    if unknown:
        raise ValueError(f"unknown codes {sorted(unknown)}")
    for name, width in (("dcc_i", 6), ("dcc_q", 6), ("qtrim_q", 6), ("tail", 5)):
        code_bits(merged[name], width)
    segment_string(merged["ffe"])
    given = dict(BENCH_ERRORS)
    given.update(errors or {})
    if set(given) != set(BENCH_ERRORS):
        raise ValueError(f"unknown clock errors {sorted(set(given) - set(BENCH_ERRORS))}")
    for name, value in given.items():
        value = lanemeas.scalar(value, name)
        if abs(value) > 30:
            raise ValueError(f"{name} of {value} ps is outside the bench's range")
        given[name] = value
    return merged, given


def sent_reference(data, vdd):
    """Bits sent, the index of the first word with a 1, and that word's capture edge."""
    sent, edges = lanemeas.sent_bits(data["time"], data["ckdiv4"], [data[f"d{k}"] for k in range(16)], vdd / 2)
    first = next((k for k, bit in enumerate(sent) if bit), None)
    if first is None:
        raise lanemeas.MeasureError("the logic sent no 1")
    first -= first % 16
    return sent, first, edges[first // 16]


def measure(folder, tstop, periods=DRIFT_PERIODS_DRAWN):
    """Figures from the run folder's lane.dat, the far-end twins the given PRBS7 periods apart."""
    data = spice.read_wrdata(folder / "lane.dat", saved_vectors())
    time = data["time"]
    vdd = spice.vdd()
    sent, first, launch = sent_reference(data, vdd)

    # The first SETTLE_BITS bits sent are left out, so the latency search needs no settled
    # start: window UI k meets sent bit k - shift, and shift is the latency plus SETTLE_BITS.
    reference = sent[first + SETTLE_BITS:]
    t_stop = tstop - 2 * UI
    result = lanemeas.lane(time, data["rxdiff"], UI, launch, t_stop, reference,
                           max_shift=int((t_stop - launch) / UI) - 20)
    t_start = launch + result["shift"] * UI
    needed = min_compared_bits(periods)
    if result["bits"] < needed:
        raise lanemeas.MeasureError(f"only {result['bits']} bits compared, {needed} needed")

    figures = {
        "errors": result["errors"],
        "bits": result["bits"],
        "eye_height_mv": result["eye_height"] * 1e3,
        "eye_width_ui": result["eye_width_ui"],
    }

    # power by block and energy
    total = 0.0
    for group, _, _ in GROUPS:
        power = lanemeas.supply_power(time, data[f"i_{group}"], vdd, t_start, t_stop)
        figures[f"power_{group}_mw"] = power * 1e3
        total += power
    figures["power_total_mw"] = total * 1e3
    figures["energy_pj_per_bit"] = total * UI * 1e12
    figures["latency_ui"] = result["shift"] - SETTLE_BITS

    # settling
    figures["settle_driver_pct"] = lanemeas.quarter_change(time, -data["i_driver"], t_start, t_stop)
    # The far-end levels depend on the pattern by up to 15 % between the quarters of the window
    # at slow, so each sample is compared with its twin whole PRBS7 periods later instead.
    # Reference bit i leaves in slot (SETTLE_BITS + i + 1) mod 4, see the pad widths below.
    high, low = lanemeas.period_drift(time, data["rxdiff"], UI, result["centre_time"], reference[:result["bits"]],
                                      first_slot=(SETTLE_BITS + 1) % 4, periods=periods)
    figures["settle_high_pct"], figures["settle_low_pct"] = high, low
    figures["settle_periods"] = periods

    # UI widths at the phase drivers and at the pad
    widths = lanemeas.phase_widths(time, [data[p] for p in PHASES], vdd / 2, t_start, t_stop)
    for k, width in enumerate(widths):
        figures[f"ui_w{k}_ps"] = width * 1e12
    figures["ui_spread_ps"] = (max(widths) - min(widths)) * 1e12

    # d0 of each word leaves in slot 1, so sent bit i of the reference is in slot (SETTLE_BITS + i + 1) mod 4
    pad = data["txp"] - data["txn"]
    pad_widths = lanemeas.slot_widths(time, pad, UI, launch, t_stop, reference,
                                      first_slot=(SETTLE_BITS + 1) % 4, max_shift=int((t_stop - launch) / UI) - 20)
    for k, width in enumerate(pad_widths):
        figures[f"pad_w{k}_ps"] = width * 1e12
    return figures, result, (t_start, t_stop)


class SettlingError(lanemeas.MeasureError):
    """The link moved over the compared window. The figures are kept for printing."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def check_settling(figures):
    """Raise SettlingError when the driver current or the far-end levels moved over the compared window."""
    moved = [name for name in ("settle_driver_pct", "settle_high_pct", "settle_low_pct")
             if abs(figures[name]) > SETTLE_LIMIT_PCT]
    if moved:
        raise SettlingError(
            "the link is not settled: " + ", ".join(f"{name} = {figures[name]:.2f}" for name in moved)
            + f" (limit {SETTLE_LIMIT_PCT} %)", figures)


def run(folder, codes=None, errors=None, wirescale=None, standins=(), step=None, tstop=None,
        measure_only=False, plot=None):
    """Run the lane with the given codes and bench clock errors; return its figures as a dict.

    codes: dcc_i, dcc_q, qtrim_q (6 bits), tail (5 bits) and ffe, either (cursor, post, lift)
    or 24 characters of c, p and l. errors: duty_i_ps, duty_q_ps and quad_ps. Missing keys
    take DEFAULT_CODES and BENCH_ERRORS. Raises SettlingError, which carries the figures,
    when the link was not settled over the compared window.
    """
    codes, errors = check_inputs(codes, errors)
    folder = Path(folder)
    periods = drift_periods(wirescale)
    tstop = tstop or lane_stop(periods)
    step = step or MAX_STEP.get(spice.corner(), DEFAULT_STEP)
    before = spice.cpu_seconds()
    if not measure_only:
        text = deck(folder, tstop, codes, errors, wirescale, standins, step)
        log = spice.run(folder, "lane.sp", text, tstop=tstop)
        cosim.check_log(log)
    cpu = spice.cpu_seconds() - before
    figures, result, (t_start, t_stop) = measure(folder, tstop, periods)
    figures["cpu_s"] = cpu
    figures["cpu_s_per_ui"] = cpu / (tstop / UI)
    figures["simulated_ui"] = tstop / UI
    if plot:
        data = spice.read_wrdata(folder / "lane.dat", saved_vectors())
        lanemeas.plot_eye(data["time"], data["rxdiff"], UI, result["centre_time"], t_start, t_stop, plot,
                          f"Far-end eye, {spice.corner()} corner, schematic")
    check_settling(figures)
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dcc-i", type=int, default=DEFAULT_CODES["dcc_i"])
    parser.add_argument("--dcc-q", type=int, default=DEFAULT_CODES["dcc_q"])
    parser.add_argument("--qtrim", type=int, default=DEFAULT_CODES["qtrim_q"])
    parser.add_argument("--tail", type=int, default=DEFAULT_CODES["tail"])
    parser.add_argument("--ffe", default="16,8,0", help="cursor,post,lift segments")
    parser.add_argument("--duty-i", type=float, default=BENCH_ERRORS["duty_i_ps"])
    parser.add_argument("--duty-q", type=float, default=BENCH_ERRORS["duty_q_ps"])
    parser.add_argument("--quad", type=float, default=BENCH_ERRORS["quad_ps"])
    parser.add_argument("--step", type=float, default=None, help="maximum time step in ps, else by corner")
    parser.add_argument("--standin", default="", help="comma-separated blocks to replace by stand-ins")
    parser.add_argument("--tstop", type=float, default=None)
    parser.add_argument("--plot", default="")
    parser.add_argument("--run", default="lane", help="run folder name")
    parser.add_argument("--measure-only", action="store_true", help="measure the run folder's last results again")
    args = parser.parse_args()

    codes = {"dcc_i": args.dcc_i, "dcc_q": args.dcc_q, "qtrim_q": args.qtrim, "tail": args.tail,
             "ffe": tuple(int(n) for n in args.ffe.split(","))}
    errors = {"duty_i_ps": args.duty_i, "duty_q_ps": args.duty_q, "quad_ps": args.quad}
    standins = tuple(s for s in args.standin.split(",") if s)
    try:
        figures = run(spice.run_dir(args.run), codes, errors, os.environ.get("SIGNOFF_WIRESCALE"), standins,
                      args.step and args.step * 1e-12, args.tstop, args.measure_only, args.plot or None)
    except SettlingError as error:
        print_figures(error.figures)
        raise
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SettlingError as error:
        # its figures, cpu_s among them, are printed already
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
    except (spice.SimError, lanemeas.MeasureError, cosim.CosimError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        spice.print_cpu()
        sys.exit(1)
