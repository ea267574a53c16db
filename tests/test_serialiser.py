import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import serialiser  # noqa: E402
from lanemeas import MeasureError, prbs7, prbs7_violations  # noqa: E402

PS = 1e-12
VDD = 0.7


# HELPERS

def grid(stop, step=1 * PS):
    return np.arange(0.0, stop, step)


def walk(table, clocks):
    """Outputs of a d_state table after each of clocks rising edges, input low, from state 0."""
    outputs, following, state = {}, {}, None
    for line in table.splitlines():
        fields = line.split()
        if line.startswith("*"):
            continue
        if len(fields) == 3:
            assert fields[1] == "->"
            following[(state, fields[0])] = int(fields[2])
            continue
        state = int(fields[0])
        outputs[state] = [1 if field == "1s" else 0 for field in fields[1:17]]
        assert all(field in ("0s", "1s") for field in fields[1:17])
        assert fields[18] == "->"
        following[(state, fields[17])] = int(fields[19])
    state, seen = 0, [outputs[0]]
    for _ in range(clocks):
        assert following[(state, "0")] == following[(state, "1")]
        state = following[(state, "0")]
        seen.append(outputs[state])
    return seen


# WORDS AND THE STATE TABLE

def test_stream_runs_the_compared_words_on_from_the_settling_words():
    words = serialiser.stream()
    assert len(words) == serialiser.SETTLE_WORDS + serialiser.WORDS
    bits = np.concatenate(words)
    compared = bits[16 * serialiser.SETTLE_WORDS:]
    assert np.array_equal(compared, prbs7(16 * serialiser.WORDS, serialiser.PRBS_SEED))
    assert prbs7_violations(bits) == 0


def test_state_table_steps_through_the_words_complemented_and_holds_the_last():
    words = [np.eye(16, dtype=int)[k] for k in (0, 5, 15)]
    seen = walk(serialiser.state_table(words), 6)
    assert seen[0] == [1] * 16                       # reset: every pin low
    for n, word in enumerate(words):
        assert seen[n + 1] == [1 - bit for bit in word]
    assert seen[4:] == [seen[3]] * 3


def test_state_table_keeps_word_order_and_bit_order():
    first = [1] + [0] * 15
    second = [0] * 15 + [1]
    forward = walk(serialiser.state_table([first, second]), 2)
    backward = walk(serialiser.state_table([second, first]), 2)
    assert forward[1] == backward[2] == [0] + [1] * 15
    assert forward[2] == backward[1] == [1] * 15 + [0]


def test_state_table_has_no_trailing_blank_line():
    table = serialiser.state_table(serialiser.stream())
    assert table.endswith("\n") and not table.endswith("\n\n")


@pytest.mark.parametrize("words", [[], [[0, 1] * 7], [[0, 2] * 8], [[0.5] * 16], [None]])
def test_state_table_refuses_bad_words(words):
    with pytest.raises(MeasureError):
        serialiser.state_table(words)


def test_parameters_carry_the_bench_timing():
    lines = dict(line[len(".param "):].split("=") for line in serialiser.parameters().splitlines())
    assert float(lines["period"]) == pytest.approx(160 * PS)
    assert float(lines["reset_release"]) == pytest.approx(serialiser.RESET_RELEASE)
    assert float(lines["launch_delay"]) == pytest.approx(100 * PS)
    assert float(lines["tstop"]) == pytest.approx(serialiser.STOP)


# DECK COLUMNS

def test_columns_of_a_wrdata_line():
    text = "* deck\n.control\nwrdata ser.dat v(p0) v(xser.s0) iser\n.endc\n"
    assert serialiser.columns_of(text) == ["p0", "s0", "iser"]


def test_the_deck_writes_every_net_the_measurement_reads():
    text = serialiser.DECK.read_text()
    names = serialiser.columns_of(text)
    needed = (serialiser.PHASES + ["ckdiv2", "ckdiv4", "mux_c", "mux_p", "iser", "idiv"]
              + [f"d{k}" for k in range(16)] + [f"{s}{k}" for s in ("qc", "qp") for k in range(4)]
              + [net for _, net, _ in serialiser.RETIME] + [f"e{n}" for n in range(8)]
              + ["c4b", "c4p", "c2b", "c2p"] + [f"k{p}{s}" for p in ("0", "90", "180", "270") for s in "bp"])
    assert set(needed) <= set(names)
    saved = " ".join(line for line in text.splitlines() if line.startswith(".save"))
    wrdata = next(line for line in text.splitlines() if line.startswith("wrdata"))
    for token in wrdata.split()[2:]:
        if token.startswith("v("):
            assert token in saved


@pytest.mark.parametrize("text", [
    "* no wrdata\n",
    "wrdata ser.dat v(p0)\nwrdata ser.dat v(p90)\n",
    "wrdata ser.dat v(p0 v(p90)\n",
    "wrdata ser.dat v(p0) v(xser.p0)\n",
    "wrdata other.dat v(p0)\n",
])
def test_columns_of_refuses_a_garbled_deck(text):
    with pytest.raises(MeasureError):
        serialiser.columns_of(text)


# PROGRESS

def raw_file(path, rows, partial=0, flags="real"):
    header = (f"Title: * test\nDate: today\nPlotname: Transient Analysis\nFlags: {flags}\n"
              "No. Variables: 3\nNo. Points: 0          \nVariables:\n"
              "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\ti(v1)\tcurrent\nBinary:\n")
    body = b"".join(struct.pack("<3d", t, 0.7, -1e-3) for t in rows)
    path.write_bytes(header.encode() + body + b"\x00" * partial)
    return path


def test_simulated_time_reads_the_last_whole_row(tmp_path):
    raw = raw_file(tmp_path / "a.raw", [0.0, 1e-12, 2.5e-9], partial=12)
    assert serialiser.simulated_time(raw) == pytest.approx(2.5e-9)


@pytest.mark.parametrize("case", ["missing", "header only", "no marker", "complex", "no variables"])
def test_simulated_time_is_none_without_a_readable_row(tmp_path, case):
    raw = tmp_path / "a.raw"
    if case == "header only":
        raw_file(raw, [], partial=8)
    elif case == "no marker":
        raw.write_bytes(raw_file(raw, [1e-9]).read_bytes().replace(b"Binary:", b"Values:"))
    elif case == "complex":
        raw_file(raw, [1e-9], flags="complex")
    elif case == "no variables":
        raw.write_bytes(raw_file(raw, [1e-9]).read_bytes().replace(b"Variables: 3", b"Variables: 0"))
    assert serialiser.simulated_time(raw) is None


# CAPTURE EDGES

FIRST_RISE = serialiser.RESET_RELEASE + 470 * PS
WORD_PERIOD = 4 * serialiser.PERIOD


def pin_waves(words, sent=None):
    """ckdiv4 from FIRST_RISE, each pin taking word n 100 ps after rise n, 10 ps edges."""
    sent = words if sent is None else sent
    count = len(words) + 1
    time = grid(FIRST_RISE + (count + 0.5) * WORD_PERIOD)
    rises = FIRST_RISE + WORD_PERIOD * np.arange(count)
    knots = np.column_stack([rises - 5 * PS, rises + 5 * PS, rises + WORD_PERIOD / 2 - 5 * PS,
                             rises + WORD_PERIOD / 2 + 5 * PS]).ravel()
    w = {"time": time, "ckdiv4": np.interp(time, knots, np.tile([0, VDD, VDD, 0], count))}
    starts = rises[:len(sent)] + 100 * PS
    for k in range(16):
        levels = [0] + [word[k] for word in sent]
        knots_t = np.concatenate([[0.0], np.column_stack([starts - 5 * PS, starts + 5 * PS]).ravel()])
        knots_v = np.concatenate([[levels[0]], np.repeat(levels[1:], 2)])
        knots_v[1::2] = levels[:-1]
        w[f"d{k}"] = VDD * np.interp(time, knots_t, knots_v)
    return w, rises + WORD_PERIOD / 2


def test_capture_edges_are_the_falls_after_each_launch():
    words = serialiser.stream()[:4]
    w, falls = pin_waves(words)
    edges = serialiser.capture_edges(w, words, VDD)
    assert edges == pytest.approx(falls[:4], abs=0.5 * PS)


@pytest.mark.parametrize("fault", ["flipped bit", "swapped words", "swapped pins", "too few edges"])
def test_capture_edges_refuse_pins_unlike_the_words(fault):
    words = [np.array(word) for word in serialiser.stream()[:4]]
    sent = [word.copy() for word in words]
    if fault == "flipped bit":
        sent[2][7] ^= 1
    elif fault == "swapped words":
        sent[1], sent[2] = sent[2], sent[1]
    elif fault == "swapped pins":
        sent = [word[[0, 5, 2, 3, 4, 1] + list(range(6, 16))] for word in sent]
    w, falls = pin_waves(words, sent)
    if fault == "too few edges":
        kept = w["time"] < falls[2] + 100 * PS
        w = {name: values[kept] for name, values in w.items()}
    with pytest.raises(MeasureError):
        serialiser.capture_edges(w, words, VDD)


def test_capture_edges_refuse_garbled_waves():
    words = serialiser.stream()[:3]
    w, _ = pin_waves(words)
    bad = dict(w)
    bad["d3"] = w["d3"].copy()
    bad["d3"][1000] = np.nan
    with pytest.raises(MeasureError):
        serialiser.capture_edges(bad, words, VDD)
    del bad["d3"]
    with pytest.raises(MeasureError):
        serialiser.capture_edges(bad, words, VDD)
    with pytest.raises(MeasureError):
        serialiser.capture_edges(w, words, np.nan)


# SETTLING

def drifting(count, drift, period=serialiser.PERIOD, start=1e-9):
    """Edges once a period whose offset moves linearly by drift over the train."""
    return start + period * np.arange(count) + drift * np.arange(count) / (count - 1)


def test_edge_drift_reads_the_change_between_the_quarters():
    period = serialiser.PERIOD
    edges = drifting(41, 4 * PS)
    start, stop = edges[0] - period / 2, edges[-1] + period / 2
    # edges 0 to 9 against 31 to 40 of a 0 to 4 ps ramp: 0.45 against 3.55 ps
    assert serialiser.edge_drift(edges, period, start, stop) == pytest.approx(3.1 * PS, abs=0.01 * PS)
    assert serialiser.edge_drift(drifting(41, -4 * PS), period, start, stop) == \
        pytest.approx(-3.1 * PS, abs=0.01 * PS)
    assert serialiser.edge_drift(drifting(41, 0.0), period, start, stop) == pytest.approx(0.0, abs=1e-6 * PS)


def test_edge_drift_ignores_edges_outside_the_window():
    edges = np.append(drifting(41, 0.0), drifting(41, 0.0)[-1] + 50 * PS)
    assert serialiser.edge_drift(edges, serialiser.PERIOD, edges[0], edges[-2]) == pytest.approx(0.0, abs=1e-6 * PS)


@pytest.mark.parametrize("fault", ["jump", "empty", "nan", "one edge", "empty window", "bad period"])
def test_edge_drift_refuses_a_broken_train(fault):
    edges = drifting(41, 0.0)
    start, stop, period = edges[0], edges[-1], serialiser.PERIOD
    if fault == "jump":
        edges[30:] += period / 2
    elif fault == "empty":
        edges = np.array([])
    elif fault == "nan":
        edges[5] = np.nan
    elif fault == "one edge":
        edges = edges[:1]
    elif fault == "empty window":
        stop = start
    else:
        period = 0.0
    with pytest.raises(MeasureError):
        serialiser.edge_drift(edges, period, start, stop)
