import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from plot_training import TraceError, read_trace  # noqa: E402

HEADER = "# word_clock dcc_i dcc_q qtrim_q swap_i swap_q swap_quad ready\n"


def test_trace_columns_keep_their_order(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(HEADER + "1 32 33 31 0 1 0 0\n2 30 35 29 1 0 1 1\n")
    trace = read_trace(path)
    assert list(trace["word_clock"]) == [1, 2]
    assert list(trace["dcc_i"]) == [32, 30]
    assert list(trace["dcc_q"]) == [33, 35]
    assert list(trace["qtrim_q"]) == [31, 29]
    assert list(trace["swap_q"]) == [1, 0]
    assert list(trace["ready"]) == [0, 1]


@pytest.mark.parametrize("body", [
    "1 32 32 32 0 0 0\n2 32 32 32 0 0 0 0\n",          # a field short
    "1 32 32 32 0 0 0 0\n2 3x 32 32 0 0 0 0\n",        # not a number
    "2 32 32 32 0 0 0 0\n1 32 32 32 0 0 0 0\n",        # word clocks backwards
    "1 32 32 32 0 0 0 0\n2 64 32 32 0 0 0 0\n",        # code out of range
    "1 32 32 32 0 0 0 0\n",                            # a single line
])
def test_garbled_trace_fails(tmp_path, body):
    path = tmp_path / "trace.txt"
    path.write_text(HEADER + body)
    with pytest.raises(TraceError):
        read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(OSError):
        read_trace(tmp_path / "absent.txt")
