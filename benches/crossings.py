#!/usr/bin/env python3
import argparse
import hashlib
import inspect
import json
import os
import re
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from lanemeas import MeasureError, scalar  # noqa: E402

ROOT = spice.ROOT
BENCHES = ROOT / "benches"
OUTPUT = ROOT / "build" / "runs" / "crossings"
CROSSINGS = ["cross_ss_cold", "cross_ff_hot_low", "cross_ss_rc_low", "cross_ff_rc_high"]

# CLOCK-PATH CHECK
# The ends give the range and the end steps, where a starved stage's delay moves most with
# its current, and 31 gives the step across the major carry. Code 32 comes last because the
# clock-path deck takes its power there. Each code dwells 2.24 ns, above the 2 ns that the
# dcc bias takes to settle after a carry.
CLOCK_CODES = [0, 1, 31, 62, 63, 32]
FIRST_DWELL = 24
CODE_DWELL = 14
MID = 32
I_EDGES = (("ck0", True), ("ck180", False), ("ck0", False), ("ck180", True))
Q_EDGES = (("ck90", True), ("ck90", False), ("ck270", True), ("ck270", False))

# BENCHES AND LIMITS
# Wall-clock time-outs are a guard against a hung run only. Every bench bounds itself by bits or codes.
JOBS = {
    "serialiser": ([sys.executable, str(BENCHES / "serialiser.py")], 2400),
    "driver": ([sys.executable, str(Path(__file__).resolve()), "--driver"], 1800),
    "clock": ([sys.executable, str(Path(__file__).resolve()), "--clock"], 1800),
    "detectors": ([sys.executable, str(Path(__file__).resolve()), "--detectors"], 2400),
}
LIMITS = [
    ("driver", "swing_mvppd", "min", 300.0),
    ("driver", "deemphasis_max_db", "min", 8.0),
    ("driver", "deemphasis_step_db", "max", 2.0),
    ("serialiser", "order_errors", "equal", 0),
    ("serialiser", "post_errors", "equal", 0),
    ("serialiser", "mux_errors", "equal", 0),
    ("serialiser", "retime_margin_ps", "min", 25.0),
    ("serialiser", "div_ok", "equal", 1),
    ("clock", "dcc_range_plus_ps", "min", 7.0),
    ("clock", "dcc_range_minus_ps", "min", 7.0),
    ("clock", "dcc_step_max_ps", "max", 0.35),
    ("clock", "qtrim_step_max_ps", "max", 0.15),
]
SHOWN = {
    "driver": ["swing_mvppd", "deemphasis_max_db", "deemphasis_step_db", "pad_common_mv", "driver_power_mw",
               "rshunt_rerun"],
    "serialiser": ["bits_compared", "order_errors", "post_errors", "mux_errors", "retime_margin_ps",
                   "rank_setup_ps", "rank_hold_ps", "div_ok"],
    "detectors": ["dutydet_gain_mv_per_ps", "dutydet_offset_mv", "dutydet_decide_ps", "quaddet_gain_mv_per_ps",
                  "quaddet_offset_mv", "quaddet_decide_ps"],
    "clock": ["dcc_range_plus_ps", "dcc_range_minus_ps", "dcc_step_max_ps", "qtrim_range_plus_ps",
              "qtrim_range_minus_ps", "qtrim_step_max_ps", "ui_spread_ps"],
}


# FIGURES

def figure_lines(text):
    """Figures from a bench's `name = number` lines. A line of that shape that is no number raises."""
    figures = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
        if not found:
            continue
        name, value = found.groups()
        try:
            figures[name] = scalar(value, name)
        except MeasureError:
            raise MeasureError(f"{name} = {value} is not a number") from None
    if not figures:
        raise MeasureError("the bench printed no figures")
    return figures


def verdict(value, kind, limit):
    """True when a figure meets its limit."""
    value = scalar(value, "figure")
    limit = scalar(limit, "limit")
    if kind == "min":
        return value >= limit
    if kind == "max":
        return value <= limit
    if kind == "equal":
        return value == limit
    raise MeasureError(f"unknown kind of limit {kind!r}")


def trim_figures(delays):
    """dcc and qtrim range and largest step from the delays at a few codes.

    delays maps each code to the delay in seconds of every phase edge, keyed (phase, rising).
    A dcc crossing is the mean of the two phase edges that share it, and the trim is half the
    difference of the two crossings' moves from code 32. Steps are taken between neighbouring
    codes only."""
    if not isinstance(delays, dict):
        raise MeasureError("no delays")
    for code in (0, MID, 63):
        if code not in delays:
            raise MeasureError(f"code {code} was not measured")
    for code, row in delays.items():
        for edge in I_EDGES + Q_EDGES:
            if not isinstance(row, dict) or edge not in row:
                raise MeasureError(f"code {code} has no {edge[0]} {'rise' if edge[1] else 'fall'} delay")
            scalar(row[edge], f"code {code} delay", positive=True)
    pairs = [(code, code + 1) for code in sorted(delays) if code + 1 in delays]
    if not pairs:
        raise MeasureError("no two neighbouring codes were measured")

    ps = 1e12
    rise = {c: (delays[c][I_EDGES[0]] + delays[c][I_EDGES[1]]) / 2 * ps for c in delays}
    fall = {c: (delays[c][I_EDGES[2]] + delays[c][I_EDGES[3]]) / 2 * ps for c in delays}
    trim = {c: ((fall[c] - fall[MID]) - (rise[c] - rise[MID])) / 2 for c in delays}
    q = {c: [delays[c][edge] * ps for edge in Q_EDGES] for c in delays}
    return {
        "dcc_range_plus_ps": trim[63],
        "dcc_range_minus_ps": -trim[0],
        "dcc_step_max_ps": max(max(abs(rise[b] - rise[a]), abs(fall[b] - fall[a])) for a, b in pairs),
        "qtrim_range_plus_ps": min(q[63][k] - q[MID][k] for k in range(4)),
        "qtrim_range_minus_ps": min(q[MID][k] - q[0][k] for k in range(4)),
        "qtrim_step_max_ps": max(abs(q[b][k] - q[a][k]) for a, b in pairs for k in range(4)),
    }


def clock_check():
    import clockpath
    dwell = [FIRST_DWELL] + [CODE_DWELL] * (len(CLOCK_CODES) - 1)
    starts = clockpath.segment_starts(dwell)
    folder = spice.run_dir("crossing_clock")
    vdd = spice.vdd()
    text, tstop = clockpath.deck(folder, CLOCK_CODES, starts, vdd)
    spice.run(folder, "clock.cir", text, tstop)
    delays, power = clockpath.measure_run(folder, CLOCK_CODES, starts, vdd)
    figures = trim_figures(delays)
    figures.update(clockpath.shape_figures(power.get("shape") if power else None))
    figures.update(clockpath.power_figures(power))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


class SerialPool:
    """Stand-in for a thread pool that runs each task at once, in the caller's thread."""

    def __init__(self, max_workers=None):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def submit(self, function, *args, **kwargs):
        future = Future()
        try:
            future.set_result(function(*args, **kwargs))
        except Exception as error:
            future.set_exception(error)
        return future

    def map(self, function, *iterables):
        return [function(*items) for items in zip(*iterables)]


def detector_check():
    # The detectors bench runs two ngspice side by side. Here they run one after the other,
    # so each crossing job holds one core like the other benches.
    import detectors
    detectors.ThreadPoolExecutor = SerialPool
    if inspect.signature(detectors.main).parameters:
        detectors.main([])
    else:
        detectors.main()


def driver_check():
    # The driver bench's chain of static operating points can lose convergence at a crossing,
    # on nodes that float in an idle leg. It is then run once more with 1 Tohm from every node
    # to ground, as the mux bench does, and the rerun is printed as a figure.
    import driver
    sys.argv = sys.argv[:1]
    try:
        return driver.main()
    except spice.SimError as error:
        if "operating point" not in str(error):
            raise
        print(f"crossings: {error}", file=sys.stderr)
    plain = driver.deck
    driver.deck = lambda *args, **kwargs: plain(*args, **kwargs) + [".option rshunt=1e12"]
    print("rshunt_rerun = 1")
    return driver.main()


# RUNS

def versions():
    """Hash and modification time of every cell file, as the crossings found them."""
    rows = []
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        digest = hashlib.sha256(path.read_bytes()).hexdigest()[:12]
        stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M:%S")
        rows.append((path.name, digest, stamp))
    return rows


def run_job(crossing, bench):
    command, timeout = JOBS[bench]
    blocks = versions()
    env = {k: v for k, v in os.environ.items()
           if k not in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")}
    env["SIGNOFF_CORNER"] = crossing
    stem = OUTPUT / f"{crossing}_{bench}"
    start = time.time()
    with open(f"{stem}.out", "w") as out, open(f"{stem}.err", "w") as err:
        proc = subprocess.Popen(command, cwd=ROOT, env=env, stdout=out, stderr=err,
                                stdin=subprocess.DEVNULL, start_new_session=True)
        # The whole process group goes on a time-out, so no ngspice is left behind.
        timer = threading.Timer(timeout, lambda: os.killpg(proc.pid, signal.SIGKILL))
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
    proc.returncode = os.waitstatus_to_exitcode(status)
    result = {"crossing": crossing, "bench": bench, "exit": proc.returncode,
              "cpu_s": usage.ru_utime + usage.ru_stime, "wall_s": time.time() - start,
              "figures": {}, "error": ""}
    text = Path(f"{stem}.out").read_text(errors="replace")
    if proc.returncode != 0:
        tail = Path(f"{stem}.err").read_text(errors="replace").strip().splitlines()
        result["error"] = tail[-1] if tail else f"exit {proc.returncode}"
    try:
        result["figures"] = figure_lines(text)
    except MeasureError as error:
        result["error"] = result["error"] or str(error)
    result["cells"] = blocks
    Path(f"{stem}.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def stored_results():
    """Every run kept in the output folder, so runs made at different times report together."""
    results = []
    for crossing in CROSSINGS:
        for bench in JOBS:
            path = OUTPUT / f"{crossing}_{bench}.json"
            if path.exists():
                results.append(json.loads(path.read_text()))
    return results


def rows_of(result):
    """(figure, value, limit text, pass) for one run, limited figures first."""
    rows = []
    figures = result["figures"]
    limited = [(name, kind, limit) for bench, name, kind, limit in LIMITS if bench == result["bench"]]
    for name, kind, limit in limited:
        if name not in figures:
            rows.append((name, None, describe(kind, limit), False))
        else:
            rows.append((name, figures[name], describe(kind, limit), verdict(figures[name], kind, limit)))
    shown = SHOWN.get(result["bench"], sorted(figures))
    for name in shown:
        if name in figures and name not in {n for n, _, _ in limited}:
            rows.append((name, figures[name], "", None))
    return rows


def describe(kind, limit):
    return {"min": ">=", "max": "<=", "equal": "=="}[kind] + f" {limit:g}"


def report(results, blocks):
    lines = ["| Crossing | Bench | Figure | Value | Limit | Result |", "|---|---|---|---|---|---|"]
    failures = 0
    for result in results:
        if result["error"] and not result["figures"]:
            failures += 1
            lines.append(f"| {result['crossing']} | {result['bench']} | run | failed | | {result['error']} |")
            continue
        for name, value, limit, ok in rows_of(result):
            shown = "missing" if value is None else f"{value:.4g}"
            mark = "" if ok is None else ("pass" if ok else "FAIL")
            failures += ok is False
            lines.append(f"| {result['crossing']} | {result['bench']} | {name} | {shown} | {limit} | {mark} |")
    lines += ["", "| Crossing | Bench | Exit | CPU (s) | Wall (s) |", "|---|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result['crossing']} | {result['bench']} | {result['exit']} | "
                     f"{result['cpu_s']:.0f} | {result['wall_s']:.0f} |")
    lines += ["", "| Cell file | sha256 (first 12) | Modified (UTC) |", "|---|---|---|"]
    lines += [f"| {name} | {digest} | {stamp} |" for name, digest, stamp in blocks]

    # runs that saw other versions of the cells than those listed
    listed = {name: digest for name, digest, _ in blocks}
    for result in results:
        seen = {name: digest for name, digest, _ in result.get("cells", [])}
        changed = sorted(n for n in set(listed) | set(seen) if listed.get(n) != seen.get(n))
        if changed:
            lines.append(f"\n{result['crossing']} {result['bench']} ran on other versions of: "
                         + ", ".join(f"{n} ({seen.get(n, 'absent')})" for n in changed))
    return "\n".join(lines), failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--clock", action="store_true", help="run the short clock-path check at SIGNOFF_CORNER")
    parser.add_argument("--detectors", action="store_true", help="run the detectors bench at SIGNOFF_CORNER")
    parser.add_argument("--driver", action="store_true", help="run the driver bench at SIGNOFF_CORNER")
    parser.add_argument("--jobs", type=int, default=2, help="benches run side by side")
    parser.add_argument("--crossing", action="append", choices=CROSSINGS, help="run only these crossings")
    parser.add_argument("--bench", action="append", choices=sorted(JOBS), help="run only these benches")
    parser.add_argument("--report-only", action="store_true", help="report the stored runs without running")
    args = parser.parse_args()
    if args.clock:
        clock_check()
        return 0
    if args.detectors:
        detector_check()
        return 0
    if args.driver:
        return driver_check()

    crossings = args.crossing or CROSSINGS
    benches = [b for b in JOBS if (args.bench is None or b in args.bench)]
    if "detectors" in benches and not (BENCHES / "detectors.py").exists():
        print("crossings: benches/detectors.py does not exist, so the detectors are not run", file=sys.stderr)
        benches.remove("detectors")
    OUTPUT.mkdir(parents=True, exist_ok=True)
    blocks = versions()

    # longest benches first, so the last pair of runs ends together
    order = [(c, b) for b in benches for c in crossings]
    if not args.report_only:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            list(pool.map(lambda job: run_job(*job), order))
    results = stored_results()

    text, failures = report(results, blocks)
    (OUTPUT / "results.md").write_text(text + "\n")
    print(text)
    print()
    for result in results:
        for name, value in result["figures"].items():
            print(f"{result['crossing']}.{result['bench']}.{name} = {value:.6g}")
    print(f"cpu_s = {sum(r['cpu_s'] for r in results):.1f}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, MeasureError, OSError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
