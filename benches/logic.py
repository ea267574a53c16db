import math
import re
import subprocess
import sys
from pathlib import Path

import spice

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ROOT / "model" / "sources.f"
PARAMS = ROOT / "tests" / "cases" / "logic" / "typical.params"
RESET_BENCH = ROOT / "benches" / "logic_reset.sv"

WORD_CLOCK_LIMIT = 4096
SPREAD_LIMIT_PS = 2.0
SCAN_TOLERANCE_MV = 10.0                  # two DAC steps
RUN_TIMEOUT_S = 600

# Nc/Np/Nl of the Driver settings table, by register value
SETTINGS = [(24, 0, 0), (23, 1, 0), (22, 2, 0), (21, 3, 0), (20, 4, 0), (19, 5, 0),
            (16, 5, 3), (17, 6, 1), (15, 6, 3), (16, 7, 1), (15, 7, 2), (16, 8, 0)]
DEFAULT_SETTING = 11

BENCH_ERRORS = ["+duty_i_ps=8", "+duty_q_ps=-8", "+quad_ps=0.5"]


class ModelError(RuntimeError):
    pass


# OUTPUT
class Run:
    """name = value lines of one model run."""

    def __init__(self, text):
        self.values = {}
        self.errors = []
        for line in text.splitlines():
            if not line.strip() or re.match(r"\s+Time: ", line) or "$finish called" in line:
                continue
            if line.startswith("FATAL:"):
                raise ModelError(line)
            if line.startswith("ERROR:"):
                self.errors.append(line)
                continue
            match = re.fullmatch(r"([a-z][a-z0-9_]*) = (\S+)", line)
            if not match:
                raise ModelError(f"garbled line: {line!r}")
            name, value = match.groups()
            if name in self.values:
                raise ModelError(f"{name} printed twice")
            self.values[name] = value

    def text(self, name):
        if name not in self.values:
            raise ModelError(f"no {name} in the model output")
        return self.values[name]

    def number(self, name):
        value = self.text(name)
        try:
            return float(value)
        except ValueError:
            raise ModelError(f"{name} = {value} is not a number") from None

    def bit(self, name):
        value = self.text(name)
        if value not in ("0", "1"):
            raise ModelError(f"{name} = {value} is not 0 or 1")
        return int(value)


def spread(widths):
    """Largest minus smallest of the UI widths."""
    if len(widths) != 4 or any(math.isnan(w) for w in widths):
        raise ModelError(f"bad UI widths {widths}")
    return max(widths) - min(widths)


def segment_string(setting):
    cursor, post, lift = SETTINGS[setting]
    return "c" * cursor + "p" * post + "l" * lift


# CHECKS
# Each returns the reasons a case fails, so an empty list is a pass.
def model_errors(run):
    return [f"model assertion: {line}" for line in run.errors]


def check_lock(run):
    reasons = model_errors(run)
    for loop in ("i", "q", "quad"):
        if run.bit(f"locked_{loop}") != 1:
            reasons.append(f"loop {loop} not locked")
        if run.bit(f"flag_{loop}") != 0:
            reasons.append(f"loop {loop} flagged")
    if run.bit("ready") != 1:
        reasons.append("not ready")
    words = run.number("bringup_word_clocks")
    if not words <= WORD_CLOCK_LIMIT:
        reasons.append(f"bring-up took {words} word clocks")
    widths = [run.number(f"ui_w{k}_ps") for k in range(4)]
    if spread(widths) > SPREAD_LIMIT_PS:
        reasons.append(f"UI spread {spread(widths):.3f} ps")
    return reasons


def check_flagged(loop):
    def check(run):
        reasons = model_errors(run)
        if run.bit(f"flag_{loop}") != 1:
            reasons.append(f"loop {loop} not flagged")
        if run.bit(f"locked_{loop}") != 0:
            reasons.append(f"loop {loop} locked")
        if run.bit("ready") != 0:
            reasons.append("ready with a flagged loop")
        return reasons
    return check


def check_taps(setting):
    def check(run):
        reasons = model_errors(run)
        cursor, post, lift = SETTINGS[setting]
        if run.bit("ready") != 1 or run.bit("taps_loaded") != 1:
            reasons.append("taps not loaded")
        if run.number("ffe_setting") != setting:
            reasons.append(f"FFE setting {run.text('ffe_setting')} read back")
        if run.text("seg") != segment_string(setting):
            reasons.append(f"segments {run.text('seg')}")
        counts = (run.number("ffe_cursor"), run.number("ffe_post"), run.number("ffe_lift"))
        if counts != (cursor, post, lift):
            reasons.append(f"segment counts {counts}")
        if run.number("seg_complement_errors") != 0:
            reasons.append("complement enables differ")
        return reasons
    return check


def check_clock_runs(run):
    reasons = model_errors(run)
    if run.number("ckdiv4_stalls") != 0:
        reasons.append(f"clk_ser stopped for {run.text('ckdiv4_stalls')} periods")
    if run.number("sequencer_steps") != 4:
        reasons.append(f"{run.text('sequencer_steps')} of 4 sequencer steps seen")
    for step in ("duty", "quad"):
        if not run.number(f"ckdiv4_edges_{step}") > 0:
            reasons.append(f"no clk_ser edge in the {step} step")
    return reasons


def check_dead_link(run):
    reasons = model_errors(run)
    if run.bit("check_prbs_pass") != 1:
        reasons.append("checker does not pass PRBS7")
    if run.bit("check_zeros_pass") != 0:
        reasons.append("checker passes a zero stream")
    if run.bit("check_ones_pass") != 0:
        reasons.append("checker passes a stream of ones")
    return reasons


def check_scan(amplitude):
    def check(run):
        reasons = model_errors(run)
        for name in ("scan_done", "scan_aligned", "scan_upper_valid", "scan_lower_valid"):
            if run.bit(name) != 1:
                reasons.append(f"{name} = 0")
        for name, level in (("scan_upper_mv", amplitude), ("scan_lower_mv", -amplitude)):
            found = run.number(name)
            if not abs(found - level) <= SCAN_TOLERANCE_MV:
                reasons.append(f"{name} = {found} against {level}")
        return reasons
    return check


def check_no_edge(run):
    reasons = model_errors(run)
    if run.bit("scan_done") != 1:
        reasons.append("scan did not finish")
    for side in ("upper", "lower"):
        if run.bit(f"scan_{side}_valid") != 0:
            reasons.append(f"{side} edge reported at {run.text(f'scan_{side}_mv')} mV")
    return reasons


# CASES
# Offsets against the correction for the largest case: the I and Q flips sit
# 110 mV / 16.6 mV/ps from the balance and the quadrature flips 45 mV / 16.6 mV/ps,
# within the trim ranges of the typical file. 60 mV puts a quadrature flip past
# code 1, and 30 ps of duty error needs twice the dcc range.
SCAN_PAD = ["+pad_mv=200", "+mon_offset_mv=7"]

RUNS = [
    ("typical", BENCH_ERRORS + ["+dead_link"],
     [("lock_3sigma", check_lock), ("taps_default", check_taps(DEFAULT_SETTING)),
      ("ckdiv4_toggles", check_clock_runs), ("dead_link", check_dead_link)]),
    ("offset_zero", BENCH_ERRORS + ["+offset_i_mv=0", "+offset_q_mv=0", "+offset_quad_mv=0"],
     [("offset_zero", check_lock)]),
    ("offset_plus", BENCH_ERRORS + ["+offset_i_mv=20", "+offset_q_mv=20", "+offset_quad_mv=20"],
     [("offset_plus20", check_lock)]),
    ("offset_minus", BENCH_ERRORS + ["+offset_i_mv=-20", "+offset_q_mv=-20",
                                     "+offset_quad_mv=-20"],
     [("offset_minus20", check_lock)]),
    ("offset_largest", BENCH_ERRORS + ["+offset_i_mv=-110", "+offset_q_mv=110",
                                       "+offset_quad_mv=-45"],
     [("offset_largest", check_lock)]),
    ("offset_beyond", BENCH_ERRORS + ["+offset_quad_mv=60"],
     [("offset_beyond_flags", check_flagged("quad"))]),
    ("duty_beyond", ["+duty_i_ps=30", "+duty_q_ps=-8", "+quad_ps=0.5"],
     [("duty_beyond_flags", check_flagged("i"))]),
    ("taps_lift", BENCH_ERRORS + ["+ffe_setting=6"], [("taps_lift", check_taps(6))]),
    ("scan_no_edge", BENCH_ERRORS + ["+scan_phase=0", "+pad_mv=300", "+mon_offset_mv=40"],
     [("scan_no_edge", check_no_edge)]),
] + [
    (f"scan_phase{phase}", BENCH_ERRORS + SCAN_PAD + [f"+scan_phase={phase}"],
     [(f"scan_phase{phase}", check_scan(200.0))])
    for phase in range(4)
]


# ICARUS
def build(folder):
    vvp = Path(folder) / "llavo_model.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-s", "llavo_model", "-o", str(vvp),
                           "-f", str(SOURCES)], cwd=ROOT, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0 or not vvp.exists():
        raise ModelError(f"iverilog failed on the model: {proc.stdout.strip()}")
    return vvp


def simulate(vvp, plusargs):
    proc = subprocess.run(["vvp", "-n", str(vvp), f"+params={PARAMS}"] + plusargs, cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          timeout=RUN_TIMEOUT_S)
    if proc.returncode != 0:
        raise ModelError(f"vvp exit {proc.returncode}: {proc.stdout.strip()[-2000:]}")
    return proc.stdout


def rtl_sources():
    lines = [line.strip() for line in SOURCES.read_text().splitlines()]
    return [str(ROOT / line) for line in lines if line.startswith("rtl/")]


def reset_unknowns(folder):
    """Unknown outputs counted by the logic's reset testbench."""
    if not RESET_BENCH.exists():
        raise ModelError(f"{RESET_BENCH} is missing")
    top = re.search(r"(?m)^\s*module\s+(\w+)", RESET_BENCH.read_text())
    if not top:
        raise ModelError("no module in the reset testbench")
    vvp = Path(folder) / "logic_reset.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-s", top.group(1), "-o", str(vvp)]
                          + rtl_sources() + [str(RESET_BENCH)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0:
        raise ModelError(f"iverilog failed on the reset testbench: {proc.stdout.strip()}")
    proc = subprocess.run(["vvp", "-n", str(vvp)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=RUN_TIMEOUT_S)
    found = re.findall(r"(?m)^reset_unknown_outputs = (\d+)$", proc.stdout)
    if proc.returncode != 0 or len(found) != 1:
        raise ModelError(f"reset testbench gave no count: {proc.stdout.strip()[-2000:]}")
    return int(found[0])


# MAIN
def stopped(error):
    print(f"logic bench: {error}", file=sys.stderr)
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 2


# A case that fails is counted and the bench goes on. A run that gives no
# result stops the bench before the counts, so no partial count is printed.
def main():
    failures = cases = 0
    folder = spice.run_dir("logic")
    try:
        vvp = build(folder)
        for run_name, plusargs, checks in RUNS:
            run = Run(simulate(vvp, plusargs))
            for case_name, check in checks:
                reasons = check(run)
                cases += 1
                failures += bool(reasons)
                print(f"case_{case_name} = {0 if reasons else 1}", flush=True)
                for reason in reasons:
                    print(f"{case_name} ({run_name}): {reason}", file=sys.stderr)
            if run_name == "typical":
                print(f"bringup_word_clocks = {run.text('bringup_word_clocks')}")
    except (ModelError, subprocess.TimeoutExpired) as error:
        return stopped(error)

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    try:
        print(f"reset_unknown_outputs = {reset_unknowns(folder)}")
    except (ModelError, subprocess.TimeoutExpired) as error:
        return stopped(error)

    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
