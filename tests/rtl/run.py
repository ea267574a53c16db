import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

# Logic top and its modules in compile order
LOGIC_RTL = ["prbs.sv", "ser32to16.sv", "llavo_txdata.sv", "regs.sv", "sequencer.sv",
             "dutyloop.sv", "tscan.sv", "llavo_logic.sv"]

# TESTBENCHES
# Each lists its RTL files in compile order and the checks it must report.
TESTBENCHES = {
    "tb_prbs": {
        "rtl": ["prbs.sv"],
        "checks": ["gen_known_in_reset", "check_known_in_reset", "prbs7_stream",
                   "prbs31_stream", "zero_seed_refused_prbs7", "masked_zero_seed_refused",
                   "zero_seed_prbs31_stream", "seed_taken", "checker_locks_prbs7",
                   "checker_counts_one_error_prbs7", "checker_locks_prbs31",
                   "checker_counts_one_error_prbs31", "checker_never_locks_zeros",
                   "checker_never_locks_ones", "pattern_change_clears"],
    },
    "tb_ser32to16": {
        "rtl": ["ser32to16.sv"],
        "checks": ["known_in_reset", "low_half_first", "known_after_reset"],
    },
    "tb_txdata": {
        "rtl": ["prbs.sv", "ser32to16.sv", "llavo_txdata.sv"],
        "checks": ["known_in_reset", "ready_after_4_edges", "first_word_latency",
                   "first_word_value", "prbs7_on_d", "prbs31_on_d", "core_words_in_order",
                   "async_reset_clears", "reset_unknown_outputs"],
    },
    "tb_dutyloop": {
        "rtl": ["dutyloop.sv"],
        "checks": ["known_in_reset", "offset_0", "offset_plus_20mv", "offset_minus_20mv",
                   "offset_independent", "upper_half", "quad_offset_30mv",
                   "quad_offset_minus_30mv", "restart_from_code", "near_low_end",
                   "near_high_end", "never_flips_low", "never_flips_high", "beyond_low_end",
                   "beyond_high_end", "offset_beyond_end", "abort_to_centre", "strobe_timing",
                   "settled_before_strobe"],
    },
    "tb_sequencer": {
        "rtl": ["sequencer.sv"],
        "checks": ["known_in_reset", "duty_loops_start_together", "quad_after_both_duty",
                   "taps_after_quad", "ready_after_taps", "each_loop_once",
                   "flagged_loop_not_ready", "duty_timeout_flags_q", "duty_timeout_aborts_q",
                   "quad_runs_after_timeout", "quad_timeout_flags", "quad_timeout_length",
                   "all_timeouts_finish", "retrain_drops_ready", "retrain_runs_again",
                   "retrain_mid_quad"],
    },
    "tb_regs": {
        "rtl": ["regs.sv"],
        "checks": ["known_in_reset", "safe_all_lift", "defaults", "safe_until_taps_load",
                   "default_16_8_0", "twelve_settings_decode", "setting_saturates",
                   "tail_written", "unload_back_to_safe", "retrain_one_cycle",
                   "pattern_change_clears_scan", "scan_start_one_cycle", "control_reads_back",
                   "scan_phase", "status", "codes", "scan_status", "checker_status",
                   "unused_reads_zero"],
    },
    "tb_tscan": {
        "rtl": ["tscan.sv"],
        "checks": ["known_in_reset"]
                  + [f"{case}_{check}" for case in ("offset_plus", "offset_minus_phase_3",
                                                    "phase_1", "inward_walk", "before_clear")
                     for check in ("aligned", "codes", "edges")]
                  + ["no_edge_beyond_range", "no_edge_at_end_code", "no_alignment",
                     "clear_stops_scan", "never_code_zero"],
    },
    "tb_logic": {
        "rtl": LOGIC_RTL,
        "checks": [f"{case}_{check}" for case in ("bench_case", "offsets_reversed",
                                                  "fine_steps", "before_retrain")
                   for check in ("ready", "codes", "taps")]
                  + ["prbs7_on_d", "bad_clock_flags", "stuck_quad_flags", "retrain_unloads_taps",
                     "retrain_ready_again", "safe_setting_before_taps"],
    },
}

# LINT
# DECLFILENAME is waived because prbs.sv holds the package, generator and checker.
# The co-simulation wrapper is linted too, with its simulation-only lines marked.
LINT_TOPS = {
    "llavo_txdata": ["prbs.sv", "ser32to16.sv", "llavo_txdata.sv"],
    "prbs_check": ["prbs.sv"],
    "llavo_cosim": ["prbs.sv", "ser32to16.sv", "llavo_txdata.sv", "llavo_cosim.sv"],
    "llavo_logic": LOGIC_RTL,
}
LINT_WAIVED = ["DECLFILENAME"]


class Result:
    def __init__(self, name, output):
        self.name = name
        self.output = output
        self.passed = re.findall(r"(?m)^PASS (\S+)", output)
        self.failed = re.findall(r"(?m)^FAIL (.*)$", output)
        self.done = re.search(r"(?m)^DONE$", output) is not None
        self.streams = dict(re.findall(r"(?m)^STREAM (\S+) ([01]+)$", output))

    def problems(self, expected):
        """Reasons the run is not a pass: failures, missing checks or an early stop."""
        found = list(self.failed)
        if not self.done:
            found.append("testbench stopped before DONE")
        found += [f"{check} not reported" for check in expected if check not in self.passed]
        return found


def simulate(name, folder, rtl_dir=None):
    """Compile one testbench with its RTL into folder and run it."""
    rtl_dir = Path(rtl_dir) if rtl_dir else ROOT / "rtl"
    folder = Path(folder)
    vvp = folder / f"{name}.vvp"
    sources = [str(rtl_dir / f) for f in TESTBENCHES[name]["rtl"]] + [str(HERE / f"{name}.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(vvp)] + sources,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if build.returncode != 0:
        return Result(name, f"FAIL compile {build.stdout}")
    proc = subprocess.run(["vvp", "-n", str(vvp)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=120)
    return Result(name, proc.stdout)


def lint(rtl_dir=None):
    """Verilator warnings for each top, as a list of lines (empty when clean)."""
    rtl_dir = Path(rtl_dir) if rtl_dir else ROOT / "rtl"
    warnings = []
    for top, files in LINT_TOPS.items():
        proc = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", top]
                              + [f"-Wno-{w}" for w in LINT_WAIVED]
                              + [str(rtl_dir / f) for f in files],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        lines = [line for line in proc.stdout.splitlines() if line.startswith("%")]
        if proc.returncode != 0 and not lines:
            lines = [f"%Error: verilator exit {proc.returncode} on {top}"]
        warnings += lines
    return warnings


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", help="RTL folder, default rtl/")
    args = parser.parse_args()

    passed = failed = 0
    with tempfile.TemporaryDirectory() as folder:
        for name, spec in TESTBENCHES.items():
            result = simulate(name, folder, args.rtl)
            problems = result.problems(spec["checks"])
            for problem in problems:
                print(f"{name}: FAIL {problem}")
            passed += len(result.passed)
            failed += len(problems)
    warnings = lint(args.rtl)
    for warning in warnings:
        print(f"lint: {warning}")
    failed += len(warnings)
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
