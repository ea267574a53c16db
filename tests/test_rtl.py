import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "rtl"))
import run as rtl  # noqa: E402


def reference_stream(taps, length, bits):
    """Stream from the polynomial, all-ones history, bit n = XOR of bits n - tap."""
    history = [1] * max(taps)
    out = []
    for _ in range(bits):
        bit = history[-taps[0]] ^ history[-taps[1]]
        history.append(bit)
        out.append(bit)
    return "".join(str(b) for b in out[:length])


@pytest.fixture(scope="module")
def prbs_run(tmp_path_factory):
    return rtl.simulate("tb_prbs", tmp_path_factory.mktemp("tb_prbs"))


# TESTBENCHES
@pytest.mark.parametrize("name", sorted(rtl.TESTBENCHES))
def test_testbench(name, tmp_path):
    result = rtl.simulate(name, tmp_path)
    assert result.problems(rtl.TESTBENCHES[name]["checks"]) == [], result.output


# STREAMS AGAINST PYTHON
def test_prbs7_stream_matches_polynomial(prbs_run):
    stream = prbs_run.streams["prbs7_stream"]
    assert len(stream) >= 254
    assert stream == reference_stream((7, 6), len(stream), len(stream))


def test_prbs7_is_maximal_length(prbs_run):
    stream = prbs_run.streams["prbs7_stream"]
    assert stream[:127] == stream[127:254]
    assert stream[:127].count("1") == 64
    assert all(stream[:254 - shift] != stream[shift:254] for shift in range(1, 127))


def test_prbs31_stream_matches_polynomial(prbs_run):
    stream = prbs_run.streams["prbs31_stream"]
    assert len(stream) >= 4000
    assert stream == reference_stream((31, 28), len(stream), len(stream))


def test_reference_tells_polynomials_apart():
    assert reference_stream((7, 6), 254, 254) != reference_stream((7, 1), 254, 254)
    assert reference_stream((31, 28), 4096, 4096) != reference_stream((31, 3), 4096, 4096)


# PARSER
def test_result_rejects_missing_done():
    result = rtl.Result("tb", "PASS a\nPASS b\n")
    assert "testbench stopped before DONE" in result.problems(["a", "b"])


def test_result_rejects_fail_and_missing_check():
    result = rtl.Result("tb", "PASS a\nFAIL b 3 words differ\nDONE\n")
    problems = result.problems(["a", "b", "c"])
    assert "b 3 words differ" in problems
    assert "c not reported" in problems


def test_result_accepts_clean_run():
    assert rtl.Result("tb", "PASS a\nDONE\n").problems(["a"]) == []


# PLANTED BUG
def test_testbench_catches_wrong_tap(tmp_path):
    rtl_copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl_copy)
    source = rtl_copy / "prbs.sv"
    text = source.read_text()
    assert "31'h0000_0060" in text
    source.write_text(text.replace("31'h0000_0060", "31'h0000_0041"))
    result = rtl.simulate("tb_prbs", tmp_path, rtl_copy)
    assert any(line.startswith("prbs7_stream") for line in result.failed)


def test_testbench_catches_swapped_halves(tmp_path):
    rtl_copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl_copy)
    source = rtl_copy / "ser32to16.sv"
    text = source.read_text()
    text = text.replace("high_half <= word[31:16];", "high_half <= word[15:0];")
    text = text.replace("data      <= word[15:0];", "data      <= word[31:16];")
    source.write_text(text)
    result = rtl.simulate("tb_ser32to16", tmp_path, rtl_copy)
    assert any(line.startswith("low_half_first") for line in result.failed)


def planted(tmp_path, name, old, new):
    """A copy of rtl/ with one slip in one file."""
    rtl_copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl_copy)
    source = rtl_copy / name
    text = source.read_text()
    assert old in text
    source.write_text(text.replace(old, new, 1))
    return rtl_copy


def test_dutyloop_catches_kept_decision(tmp_path):
    rtl_copy = planted(tmp_path, "dutyloop.sv", "decision_index != '0 && ", "")
    result = rtl.simulate("tb_dutyloop", tmp_path, rtl_copy)
    assert result.problems(rtl.TESTBENCHES["tb_dutyloop"]["checks"]) != []


def test_dutyloop_catches_short_settling(tmp_path):
    rtl_copy = planted(tmp_path, "dutyloop.sv", "settle_count <= SETTLE_BITS'(SETTLE_CYCLES);\n        walk",
                       "settle_count <= SETTLE_BITS'(SETTLE_CYCLES / 2);\n        walk")
    result = rtl.simulate("tb_dutyloop", tmp_path, rtl_copy)
    assert any(line.startswith("settled_before_strobe") for line in result.failed)


def test_regs_catch_swapped_settings(tmp_path):
    rtl_copy = planted(tmp_path, "regs.sv", "4'd6:    return {5'd16, 5'd5};",
                       "4'd6:    return {5'd16, 5'd6};")
    result = rtl.simulate("tb_regs", tmp_path, rtl_copy)
    assert any(line.startswith("twelve_settings_decode") for line in result.failed)


def test_tscan_catches_unswapped_code(tmp_path):
    rtl_copy = planted(tmp_path, "tscan.sv", "edge_index[0] ? MID_CODE - 7'(edge_step)",
                       "edge_index[0] ? MID_CODE + 7'(edge_step)")
    result = rtl.simulate("tb_tscan", tmp_path, rtl_copy)
    assert any(line.startswith("offset_plus_codes") for line in result.failed)


def test_sequencer_catches_early_tap_load(tmp_path):
    rtl_copy = planted(tmp_path, "sequencer.sv", "else                    state <= LOAD;",
                       "else                    state <= DONE;")
    result = rtl.simulate("tb_sequencer", tmp_path, rtl_copy)
    assert result.problems(rtl.TESTBENCHES["tb_sequencer"]["checks"]) != []


# BRING-UP ON LINEAR DETECTORS
def test_bringup_within_limit(tmp_path):
    result = rtl.simulate("tb_logic", tmp_path)
    counts = dict(re.findall(r"(?m)^(\w+): bringup_word_clocks = (-?\d+)", result.output))
    assert set(counts) >= {"bench_case", "offsets_reversed", "fine_steps"}, result.output
    assert all(0 < int(n) <= 4096 for n in counts.values()), counts


# RESET BENCH
def reset_bench(folder, rtl_dir=None):
    rtl_dir = Path(rtl_dir) if rtl_dir else ROOT / "rtl"
    vvp = Path(folder) / "logic_reset.vvp"
    sources = [str(rtl_dir / f) for f in rtl.LOGIC_RTL] + [str(ROOT / "benches" / "logic_reset.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-s", "logic_reset", "-o", str(vvp)] + sources,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    return dict((k, int(v)) for k, v in re.findall(r"(?m)^(\w+) = (\d+)$", run.stdout))


def test_reset_bench_clean(tmp_path):
    figures = reset_bench(tmp_path)
    assert figures == {"reset_output_bits": 224, "reset_unknown_outputs": 0}


def test_reset_bench_counts_unreset_bits(tmp_path):
    rtl_copy = planted(tmp_path, "regs.sv", "      tail   <= TAIL_SAFE;\n      taps_applied",
                       "      taps_applied")
    assert reset_bench(tmp_path, rtl_copy)["reset_unknown_outputs"] == 5


# SYNTHESIS
@pytest.mark.skipif(shutil.which("yosys") is None, reason="yosys not installed")
def test_yosys_synthesises_logic(tmp_path):
    sources = " ".join(str(ROOT / "rtl" / f) for f in rtl.LOGIC_RTL)
    script = f"read_slang {sources} --top llavo_logic; synth -top llavo_logic; stat"
    proc = subprocess.run(["yosys", "-q", "-p", script, "-l", str(tmp_path / "yosys.log")],
                          capture_output=True, text=True, timeout=600,
                          env={**os.environ, "TMPDIR": "/tmp"})
    log = (tmp_path / "yosys.log").read_text()
    assert proc.returncode == 0, proc.stderr
    assert not re.search(r"\$_DLATCH", log)
    assert re.search(r"\$_DFF", log)
    assert "Found and reported 0 problems" in log


# LINT
def test_verilator_lint_clean():
    assert rtl.lint() == []


def test_lint_reports_a_warning(tmp_path):
    rtl_copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl_copy)
    source = rtl_copy / "ser32to16.sv"
    source.write_text(source.read_text().replace("  logic [15:0] high_half;\n",
                                                 "  logic [15:0] high_half;\n  logic spare;\n"))
    assert any("spare" in line for line in rtl.lint(rtl_copy))


def test_tools_present():
    for tool in ("iverilog", "vvp", "verilator"):
        assert shutil.which(tool), tool
    assert subprocess.run(["iverilog", "-V"], capture_output=True).returncode in (0, 1)
