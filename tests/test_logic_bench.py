import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

LOCKED = """corner = typical
bringup_word_clocks = 862
ready = 1
taps_loaded = 1
locked_i = 1
locked_q = 1
locked_quad = 1
flag_i = 0
flag_q = 0
flag_quad = 0
ffe_setting = 11
ffe_cursor = 16
ffe_post = 8
ffe_lift = 0
seg = ccccccccccccccccpppppppp
seg_complement_errors = 0
ui_w0_ps = 40.035
ui_w1_ps = 39.928
ui_w2_ps = 40.070
ui_w3_ps = 39.967
model/llavo_model.sv:500: $finish called at 1110721000 (1fs)
"""


def with_line(text, name, value):
    lines = [f"{name} = {value}" if line.startswith(f"{name} =") else line
             for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def without_line(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"{name} =")) + "\n"


# PARSING
def test_parse_known_answer():
    run = logic.Run(LOCKED)
    assert run.number("ui_w1_ps") == pytest.approx(39.928)
    assert run.bit("locked_quad") == 1
    assert run.text("seg") == "c" * 16 + "p" * 8
    assert run.errors == []


def test_garbled_line_raises():
    with pytest.raises(logic.ModelError):
        logic.Run(LOCKED + "ui_w0_ps 40.0\n")
    with pytest.raises(logic.ModelError):
        logic.Run(LOCKED.replace("ready = 1", "ready = 1 ready"))


def test_line_printed_twice_raises():
    with pytest.raises(logic.ModelError):
        logic.Run(LOCKED + "ready = 1\n")


def test_fatal_raises():
    with pytest.raises(logic.ModelError):
        logic.Run("FATAL: model/llavo_model.sv:20: key rc.tau2_ns missing\n"
                  "       Time: 0  Scope: llavo_model.get\n")


def test_missing_or_bad_value_raises():
    run = logic.Run(without_line(LOCKED, "ui_w2_ps"))
    with pytest.raises(logic.ModelError):
        logic.check_lock(run)
    with pytest.raises(logic.ModelError):
        logic.Run(with_line(LOCKED, "ui_w2_ps", "forty")).number("ui_w2_ps")
    with pytest.raises(logic.ModelError):
        logic.Run(with_line(LOCKED, "ready", "2")).bit("ready")


def test_assertion_fails_the_case():
    run = logic.Run(LOCKED + "ERROR: model/clock_m.sv:120: clock_m: slots out of order\n"
                    "       Time: 5000  Scope: llavo_model.clock\n")
    assert logic.check_lock(run) == [
        "model assertion: ERROR: model/clock_m.sv:120: clock_m: slots out of order"]


# CHECKS
def test_spread_known_answer_both_orders():
    assert logic.spread([41.0, 39.5, 40.0, 39.5]) == pytest.approx(1.5)
    assert logic.spread([39.5, 40.0, 39.5, 41.0]) == pytest.approx(1.5)
    with pytest.raises(logic.ModelError):
        logic.spread([40.0, 40.0, math.nan, 40.0])
    with pytest.raises(logic.ModelError):
        logic.spread([40.0, 40.0, 40.0])


def test_lock_passes_and_fails():
    assert logic.check_lock(logic.Run(LOCKED)) == []
    wide = with_line(LOCKED, "ui_w0_ps", "42.0")
    assert len(logic.check_lock(logic.Run(wide))) == 1
    slow = with_line(LOCKED, "bringup_word_clocks", "4097")
    assert len(logic.check_lock(logic.Run(slow))) == 1
    never = with_line(with_line(LOCKED, "bringup_word_clocks", "nan"), "ready", "0")
    assert len(logic.check_lock(logic.Run(never))) == 2


def test_flag_case():
    flagged = with_line(with_line(with_line(LOCKED, "flag_i", "1"), "locked_i", "0"), "ready", "0")
    assert logic.check_flagged("i")(logic.Run(flagged)) == []
    assert len(logic.check_flagged("i")(logic.Run(LOCKED))) == 3
    assert len(logic.check_flagged("q")(logic.Run(flagged))) == 2


def test_segments_follow_the_table():
    assert logic.segment_string(11) == "c" * 16 + "p" * 8
    assert logic.segment_string(6) == "c" * 16 + "p" * 5 + "l" * 3
    assert logic.segment_string(0) == "c" * 24
    assert all(len(logic.segment_string(k)) == 24 for k in range(12))
    assert logic.check_taps(11)(logic.Run(LOCKED)) == []
    swapped = with_line(LOCKED, "seg", "p" + "c" * 15 + "c" + "p" * 7)
    assert len(logic.check_taps(11)(logic.Run(swapped))) == 1
    assert len(logic.check_taps(6)(logic.Run(LOCKED))) == 3


def test_scan_tolerance():
    scan = LOCKED + ("scan_done = 1\nscan_aligned = 1\nscan_upper_valid = 1\n"
                     "scan_lower_valid = 1\nscan_upper_mv = 202.50\nscan_lower_mv = -202.50\n")
    assert logic.check_scan(200.0)(logic.Run(scan)) == []
    assert len(logic.check_scan(100.0)(logic.Run(scan))) == 2
    flipped = with_line(scan, "scan_lower_mv", "202.50")
    assert len(logic.check_scan(200.0)(logic.Run(flipped))) == 1
    no_edge = with_line(with_line(scan, "scan_upper_valid", "0"), "scan_upper_mv", "nan")
    assert len(logic.check_scan(200.0)(logic.Run(no_edge))) == 2
    assert len(logic.check_no_edge(logic.Run(no_edge))) == 1
