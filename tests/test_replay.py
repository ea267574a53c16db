import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import replay  # noqa: E402
from lanemeas import MeasureError, prbs7  # noqa: E402
from spice import SimError  # noqa: E402

PS = 1e-12
UI = 40 * PS
PERIOD = 4 * UI
VDD = 0.7


# SYNTHETIC PAD AND PHASE
# p0 rises 10 ps into every period and the monitor samples 50 ps later, in the middle of
# pad UI 4k + 1. With shift 3 and first slot 2 that UI carries slot 0.
RISE_AT = 10 * PS
DELAY = 50 * PS
SHIFT = 3
FIRST_SLOT = 2
PERIODS = 60


def square(time, start, high, edge=8 * PS):
    phase = np.mod(time - start, PERIOD)
    up = np.clip((phase + edge / 2) / edge, 0, 1)
    down = np.clip((high + edge / 2 - phase) / edge, 0, 1)
    return VDD * np.minimum(up, down) * (phase < high + edge)


@pytest.fixture(scope="module")
def pad_link():
    time = np.arange(0, PERIODS * PERIOD, 0.5 * PS)
    reference = prbs7(PERIODS * 4)
    uis = PERIODS * 4
    # 1s between 80 and 120 mV and 0s between -50 and -110 mV, by UI
    spread = np.linspace(0, 1, uis) ** 2
    bits = np.zeros(uis, dtype=int)
    bits[SHIFT:] = reference[:uis - SHIFT]
    levels = np.where(bits == 1, 0.120 - 0.040 * spread, -0.050 - 0.060 * spread)
    knots = np.column_stack([UI * np.arange(uis) + 4 * PS, UI * np.arange(uis) + UI - 4 * PS]).ravel()
    pad = np.interp(time, knots, np.repeat(levels, 2))
    phase = square(time, RISE_AT, PERIOD / 2)
    return time, pad, phase, reference, bits, levels


def test_edges_of_a_known_pad(pad_link):
    time, pad, phase, reference, bits, levels = pad_link
    start, stop = 20 * PERIOD, 50 * PERIOD
    rises, instants = replay.sample_instants(time, phase, VDD / 2, DELAY, start, stop)
    assert np.allclose(instants - rises, DELAY)
    sampled, slots = replay.instant_bits(instants, 0.0, UI, SHIFT, reference, FIRST_SLOT)
    assert np.all(slots == 0)
    upper, lower = replay.pad_edges(time, pad, instants, sampled)

    uis = (np.floor(instants / UI)).astype(int)
    assert np.all(uis % 4 == 1)
    ones = levels[uis][bits[uis] == 1]
    zeros = levels[uis][bits[uis] == 0]
    assert upper == pytest.approx(ones.min(), abs=1e-6)
    assert lower == pytest.approx(zeros.max(), abs=1e-6)
    assert upper > 0.080 and lower < -0.050


def test_edges_follow_the_bits_not_the_sign(pad_link):
    time, pad, phase, reference, _, _ = pad_link
    _, instants = replay.sample_instants(time, phase, VDD / 2, DELAY, 20 * PERIOD, 50 * PERIOD)
    sampled, _ = replay.instant_bits(instants, 0.0, UI, SHIFT, reference, FIRST_SLOT)
    upper, lower = replay.pad_edges(time, pad, instants, sampled)
    flipped_upper, flipped_lower = replay.pad_edges(time, -pad, instants, 1 - sampled)
    assert flipped_upper == pytest.approx(-lower)
    assert flipped_lower == pytest.approx(-upper)


def test_wrong_slot_shows(pad_link):
    time, _, phase, reference, _, _ = pad_link
    _, instants = replay.sample_instants(time, phase, VDD / 2, DELAY + UI, 20 * PERIOD, 50 * PERIOD)
    _, slots = replay.instant_bits(instants, 0.0, UI, SHIFT, reference, FIRST_SLOT)
    assert np.all(slots == 1)


def test_garbled_pad_fails(pad_link):
    time, pad, phase, reference, _, _ = pad_link
    _, instants = replay.sample_instants(time, phase, VDD / 2, DELAY, 20 * PERIOD, 50 * PERIOD)
    sampled, _ = replay.instant_bits(instants, 0.0, UI, SHIFT, reference, FIRST_SLOT)
    broken = pad.copy()
    broken[len(pad) // 2] = np.nan
    with pytest.raises(MeasureError):
        replay.pad_edges(time, broken, instants, sampled)
    with pytest.raises(MeasureError):
        replay.pad_edges(time, pad[:-1], instants, sampled)
    with pytest.raises(MeasureError):
        replay.pad_edges(time, pad, instants, sampled[:-1])
    with pytest.raises(MeasureError):
        replay.pad_edges(time, pad, instants, np.ones_like(sampled))
    with pytest.raises(MeasureError):
        replay.instant_bits(instants, 0.0, UI, SHIFT, reference[:20], FIRST_SLOT)
    with pytest.raises(MeasureError):
        replay.instant_bits(instants, 0.0, UI, SHIFT, np.full(reference.size, 2), FIRST_SLOT)


def test_missing_phase_edges_fail(pad_link):
    time, _, phase, _, _, _ = pad_link
    gapped = phase.copy()
    gapped[(time > 30 * PERIOD) & (time < 32 * PERIOD)] = 0.0
    with pytest.raises(MeasureError):
        replay.sample_instants(time, gapped, VDD / 2, DELAY, 20 * PERIOD, 50 * PERIOD)
    with pytest.raises(MeasureError):
        replay.sample_instants(time, np.zeros_like(phase), VDD / 2, DELAY, 20 * PERIOD, 50 * PERIOD)


# HITS AND WALK

def test_hits_by_edge_and_swap():
    bits = np.array([1, 1, 0, 0])
    decided = np.array([1, 0, 0, 1])
    assert replay.hits("upper", 0, bits, decided).tolist() == [False, True, False, False]
    assert replay.hits("upper", 1, bits, 1 - decided).tolist() == [False, True, False, False]
    assert replay.hits("lower", 0, bits, decided).tolist() == [False, False, False, True]
    assert replay.hits("lower", 1, bits, 1 - decided).tolist() == [False, False, False, True]
    assert replay.first_hit(replay.hits("lower", 0, bits, decided)) == 3
    assert replay.first_hit(np.zeros(4, dtype=bool)) is None
    with pytest.raises(MeasureError):
        replay.hits("upper", 0, bits, decided[:3])
    with pytest.raises(MeasureError):
        replay.hits("middle", 0, bits, decided)


def test_outward_mirrors_in_swap_one():
    assert replay.outward("upper", 0) == 1
    assert replay.outward("upper", 1) == -1
    assert replay.outward("lower", 0) == -1
    assert replay.outward("lower", 1) == 1


def counted(counts):
    """A judge on synthetic counts: code -> number of hits in the window."""
    seen = []

    def judge(code, _):
        seen.append(code)
        return counts(code) > 0
    return judge, seen


def test_walk_finds_the_first_hit_in_both_swap_states():
    # upper edge at code 81 in swap 0 and code 46 in swap 1, counts growing beyond
    straight, seen = counted(lambda code: max(0, code - 80))
    assert replay.walk(straight, replay.outward("upper", 0)) == 81
    assert seen == list(range(64, 82))
    swapped, _ = counted(lambda code: max(0, 47 - code))
    assert replay.walk(swapped, replay.outward("upper", 1)) == 46


def test_walk_from_either_side_of_the_edge():
    # lower edge in swap 0 at code 52: walking down from 60 and walking up from 45
    judge, _ = counted(lambda code: max(0, 53 - code))
    assert replay.walk(judge, -1, start=60) == 52
    judge, seen = counted(lambda code: max(0, 53 - code))
    assert replay.walk(judge, -1, start=45) == 52
    assert seen[-1] == 53


def test_walk_without_an_edge_in_range_fails():
    clean, _ = counted(lambda code: 0)
    with pytest.raises(MeasureError):
        replay.walk(clean, 1)
    always, _ = counted(lambda code: 5)
    with pytest.raises(MeasureError):
        replay.walk(always, -1)
    at_end, _ = counted(lambda code: 1 if code >= 127 else 0)
    with pytest.raises(MeasureError):
        replay.walk(at_end, 1)


def test_scan_edge_cancels_the_offset():
    codes = np.arange(128)
    for offset in (-9.0, 0.0, 7.0):
        levels = replay.check_levels(5.0 * (codes - 64) + offset)
        straight = replay.predicted_code(levels, "upper", 0, 82.0)
        swapped = replay.predicted_code(levels, "upper", 1, 82.0)
        scan = replay.scan_edge_mv(levels, "upper", straight, swapped)
        assert 79.5 <= scan < 84.5
        straight = replay.predicted_code(levels, "lower", 0, -61.0)
        swapped = replay.predicted_code(levels, "lower", 1, -61.0)
        scan = replay.scan_edge_mv(levels, "lower", straight, swapped)
        assert -63.5 < scan <= -58.5


def test_predicted_code_on_the_codes_characterised():
    every = replay.check_levels(5.0 * (np.arange(128) - 64) + 1.0)
    assert replay.predicted_code(every, "upper", 0, 82.0) == 81
    assert replay.predicted_code(every, "upper", 1, 82.0) == 47
    assert replay.predicted_code(every, "lower", 0, -61.0) == 51
    assert replay.predicted_code(every, "lower", 1, -61.0) == 76
    assert replay.predicted_code({c: every[c] for c in (64, 80, 81)}, "upper", 0, 82.0) == 81
    with pytest.raises(MeasureError):
        replay.predicted_code({c: every[c] for c in (64, 79, 81)}, "upper", 0, 82.0)
    with pytest.raises(MeasureError):
        replay.predicted_code({c: every[c] for c in (64, 80, 81)}, "upper", 1, 82.0)


def test_levels_must_rise_and_be_whole():
    levels = 5.0 * (np.arange(128) - 64)
    with pytest.raises(MeasureError):
        replay.check_levels(levels[:100])
    bent = levels.copy()
    bent[70] = bent[69]
    with pytest.raises(MeasureError):
        replay.check_levels(bent)
    with pytest.raises(MeasureError):
        replay.check_levels(levels[::-1])


# DECISIONS

def clocked(decided, start=100 * PS):
    time = np.arange(0, start + PERIOD * len(decided), 0.5 * PS)
    clk = square(time, start, PERIOD / 2)
    outp = np.full(time.size, VDD)
    for k, bit in enumerate(decided):
        inside = (time >= start + k * PERIOD + 20 * PS) & (time < start + (k + 1) * PERIOD + 20 * PS)
        outp[inside] = VDD if bit else 0.0
    return time, clk, outp, VDD - outp


def test_decisions_read_at_the_falling_clock():
    decided = [1, 0, 0, 1, 0, 1, 1, 0]
    time, clk, outp, outn = clocked(decided)
    edges, outputs = replay.decisions(time, clk, outp, outn, VDD)
    assert np.allclose(np.diff(edges), PERIOD)
    read = replay.decision_at(edges + 3 * PS, edges, outputs, VDD)
    assert read.tolist() == decided
    picked = replay.decision_at(edges[[2, 5]] - 3 * PS, edges, outputs, VDD)
    assert picked.tolist() == [0, 1]
    with pytest.raises(MeasureError):
        replay.decision_at(edges[[2]] + 60 * PS, edges, outputs, VDD)


def test_undecided_sa_fails():
    time, clk, outp, outn = clocked([1, 0, 1, 0])
    outp[time > 300 * PS] = VDD / 2
    outn[time > 300 * PS] = VDD / 2
    edges, outputs = replay.decisions(time, clk, outp, outn, VDD)
    assert replay.decision_at(edges[:1], edges, outputs, VDD).tolist() == [1]
    with pytest.raises(MeasureError):
        replay.decision_at(edges[2:], edges, outputs, VDD)


def test_quarter_shift_sees_a_ramp_and_not_a_ripple():
    time = np.linspace(0, 10e-9, 5001)
    ripple = 0.4 + 0.01 * np.sin(2 * np.pi * time / PERIOD)
    assert abs(replay.quarter_shift(time, ripple, 0.0, 60 * PERIOD)) < 1e-5
    ramp = ripple + 1e-3 * time / 10e-9
    assert replay.quarter_shift(time, ramp, 0.0, 10e-9) == pytest.approx(0.75e-3, rel=0.02)
    with pytest.raises(MeasureError):
        replay.quarter_shift(time, ramp, 0.0, 20e-9)


# NETLIST

MONITOR = """.subckt monitor padp padn swap thr6 thr5 thr4 thr3 thr2 thr1 thr0 ph1 ph0 ck0 ck90 ck180 ck270
+ ckdiv4 rstn iref mon3 mon2 mon1 mon0 vdd vss
Xswap padp padn swap sp sn vdd vss monswap
Xdac sp sn thr6 thr5 thr4 thr3 thr2 thr1 thr0 iref ap an vdd vss mondac
Xsa ap an clk dec decb vdd vss sa
Xclk ck0 ck90 ck180 ck270 ph1 ph0 clk vdd vss monclk
Xdes dec clk ckdiv4 ph1 ph0 rstn mon3 mon2 mon1 mon0 vdd vss mondes
Cw_clk clk vss {0.15f*cfactor*wirescale}
.ends monitor
"""

DESERIALISER = """.subckt mondes din clk ckdiv4 ph1 ph0 rstn mon3 mon2 mon1 mon0 vdd vss
NPcb ckb clk vdd vdd pmos_rvt l=20n nfin=3    ; buffer
NNcb ckb clk vss vss nmos_rvt l=20n nfin=3
NPcp ckp ckb vdd vdd pmos_rvt l=20n nfin=3
.ends mondes
"""


def test_front_end_drops_the_deserialiser_and_keeps_its_clock_load():
    text, ports, nets = replay.front_end(MONITOR, DESERIALISER)
    assert "mondes" not in text
    assert nets["sa"] == ["ap", "an", "clk", "dec", "decb"]
    assert nets["dac"] == ["sp", "sn", "ap", "an"]
    assert ports[:3] == ["padp", "padn", "swap"] and ports[-1] == "vss" and len(ports) == 25
    assert "Nld_Pcb ld_Pcb clk vdd vdd pmos_rvt l=20n nfin=3" in text
    assert "Nhold_Pcb ld_Pcb vdd vss vdd pmos_rvt l=20n nfin=1" in text
    assert "Nld_Ncb ld_Ncb clk vss vss nmos_rvt l=20n nfin=3" in text
    assert "Nhold_Ncb ld_Ncb vss vdd vss nmos_rvt l=20n nfin=1" in text
    assert "ckp" not in text


NESTED = """.subckt latch d en enb q vdd vss
NNi x en d vss nmos_rvt l=20n nfin=2
NPi x enb d vdd pmos_rvt l=20n nfin={pf}
NNk x enb q vss nmos_rvt l=20n nfin=1
.ends latch
.subckt pair a b vdd vss
Xin a b b a vdd vss latch pf=4
.ends pair
.subckt mondes din clk ckdiv4 ph1 ph0 rstn mon3 mon2 mon1 mon0 vdd vss
NPcb ckb clk vdd vdd pmos_rvt l=20n nfin=3
NNs clk ckb n1 vss nmos_rvt l=20n nfin=5
Xs0l din ckl clk dl vdd vss latch pf=2
Xs1 dl clk ckb s1 vdd vss latch pf=6
Xp ckb clk vdd vss pair
.ends mondes
"""


def load_lines(text, shifts=None):
    return {line.split()[0]: line for line in replay.clock_loads(text, "clk", shifts) if line.startswith("Nld_")}


def test_clock_loads_reach_gates_inside_cells():
    loads = load_lines(NESTED)
    assert sorted(loads) == ["Nld_Pcb", "Nld_Xp_Xin_NNi", "Nld_Xp_Xin_NNk", "Nld_Xp_Xin_NPi", "Nld_Xs0l_NNk", "Nld_Xs0l_NPi",
                             "Nld_Xs1_NNi"]
    assert loads["Nld_Xs0l_NPi"] == "Nld_Xs0l_NPi ld_Xs0l_NPi clk vdd vdd pmos_rvt l=20n nfin=2"
    assert loads["Nld_Xp_Xin_NPi"].endswith("nfin=4")
    assert loads["Nld_Xs1_NNi"] == "Nld_Xs1_NNi ld_Xs1_NNi clk vss vss nmos_rvt l=20n nfin=2"


def test_clock_loads_leave_out_a_drain_or_source_on_clk():
    loads = load_lines(NESTED)
    assert "Nld_Ns" not in loads
    assert "Nld_Xs1_NPi" not in loads and "Nld_Xs1_NNk" not in loads


def test_clock_load_offsets_land_on_their_device():
    shifts = {"Xs0l.NPi": 0.02, "Xs1.NNi": -0.01, "Xs1.NPi": 0.5, "NPcb": 0.003}
    loads = load_lines(NESTED, shifts)
    assert loads["Nld_Xs0l_NPi"].endswith("nfin=2 delvtrand=2.000000e-02")
    assert loads["Nld_Xs1_NNi"].endswith("nfin=2 delvtrand=-1.000000e-02")
    assert loads["Nld_Pcb"].endswith("nfin=3 delvtrand=3.000000e-03")
    assert "delvtrand" not in loads["Nld_Xs0l_NNk"] and "delvtrand" not in loads["Nld_Xp_Xin_NPi"]


def test_clock_loads_without_a_gate_on_clk_fail():
    text = NESTED.replace("NPcb ckb clk", "NPcb ckb din").replace("Xs0l din ckl clk", "Xs0l din ckl ckx")
    text = text.replace("Xs1 dl clk ckb", "Xs1 dl ckx ckb").replace("Xp ckb clk", "Xp ckb ckx")
    with pytest.raises(MeasureError):
        replay.clock_loads(text, "clk")
    with pytest.raises(MeasureError):
        replay.clock_loads(NESTED.replace("Xp ckb clk vdd vss pair", "Xp ckb clk vdd pair"), "clk")


def test_front_end_without_an_sa_fails():
    with pytest.raises(MeasureError):
        replay.front_end(MONITOR.replace(" sa\n", " other\n"), DESERIALISER)
    with pytest.raises(MeasureError):
        replay.front_end(MONITOR.replace(".ends monitor", ""), DESERIALISER)


def test_garbled_recording_fails(tmp_path):
    (tmp_path / "lane.dat").write_text("0 1 2\nnot numbers\n")
    with pytest.raises((SimError, MeasureError)):
        replay.Recording(tmp_path, 20e-9, DELAY)


# REPLAY TIMING

def test_repeated_stop_time_is_dropped():
    data = {"time": np.array([0.0, 1e-12, 2e-12, 2e-12]), "v(p0)": np.array([0.0, 0.1, 0.2, 0.3])}
    out = replay.unique_times(data)
    assert list(out["time"]) == [0.0, 1e-12, 2e-12] and list(out["v(p0)"]) == [0.0, 0.1, 0.3]
    with pytest.raises(MeasureError):
        replay.unique_times({"time": np.array([0.0, 2e-12, 1e-12]), "v(p0)": np.zeros(3)})
    with pytest.raises(MeasureError):
        replay.unique_times({"time": np.array([0.0]), "v(p0)": np.zeros(1)})


def test_segments_repeat_the_recording():
    time = np.linspace(0, 10e-9, 10001)
    wave = np.sin(time * 1e9)
    replay_time, values = replay.source_table(time, [wave], 5e-9, 7e-9, 1e-9, 3)
    assert replay_time[0] == 0.0 and np.all(np.diff(replay_time) > 0)
    assert values[0, 0] == pytest.approx(np.sin(4.0))
    for n in range(3):
        at = 1e-9 + n * 2e-9 + 0.5e-9
        assert np.interp(at, replay_time, values[:, 0]) == pytest.approx(np.sin(5.5), abs=1e-5)


def test_segment_span_needs_recording_around_the_window():
    rises = RISE_AT + PERIOD * np.arange(40)
    a, b = replay.segment_span(rises, 20, 30, DELAY)
    assert a == pytest.approx(rises[20 - replay.SETTLE_PERIODS] - replay.JOIN_BEFORE_P0)
    assert rises[30] + DELAY + PERIOD / 2 < b < rises[30] + DELAY + 2 * PERIOD
    with pytest.raises(MeasureError):
        replay.segment_span(rises, replay.SETTLE_PERIODS + replay.START_PERIODS - 1, 30, DELAY)
    with pytest.raises(MeasureError):
        replay.segment_span(rises, 20, 39, DELAY)


def test_missing_recording_fails_before_any_run(tmp_path):
    with pytest.raises(MeasureError):
        replay.run(tmp_path / "lane", tmp_path / "replay", monitor_folder=tmp_path / "monitor")
    assert not (tmp_path / "monitor").exists()


# ROUNDS, A DECK A SEARCH

def fake_rounds(monkeypatch, fail=None, no_point=False):
    calls = []

    def replay_round(folder, number, recording, plans, front, vdd, delay, step=None, voltages=None,
                     point_only=False):
        calls.append((number, [p[:2] for p in plans], voltages, point_only))
        if point_only:
            if no_point:
                raise SimError("The operating point could not be simulated")
            return [{"xfe0.an": 0.5 + 0.01 * k} for k in range(len(plans))]
        if fail and len(plans) == 1 and plans[0][:2] == fail[0]:
            raise SimError(fail[1])
        found = [{code: (None if code % 2 else 5) for code in p[2]} for p in plans]
        moved = {"upper": 0.01, "lower": 0.02}
        return found, max(moved[p[0]] + 0.1 * p[1] for p in plans), 1e-9 * len(plans)

    monkeypatch.setattr(replay, "replay_round", replay_round)
    return calls


PLANS = [("upper", 0, [70, 71]), ("upper", 1, [50]), ("lower", 0, [58, 57]), ("lower", 1, [77])]
FOUND = [{70: 5, 71: None}, {50: 5}, {58: 5, 57: None}, {77: None}]


def test_a_round_solves_its_point_then_runs_a_deck_a_search_from_it(monkeypatch):
    calls = fake_rounds(monkeypatch)
    found, moved, length = replay.replay_searches("f", 3, None, PLANS, None, 0.7, 1e-11, jobs=2)
    assert calls[0] == (3, [p[:2] for p in PLANS], None, True)
    assert sorted(call[0] for call in calls[1:]) == ["3_0", "3_1", "3_2", "3_3"]
    assert {call[0]: call[2]["xfe0.an"] for call in calls[1:]} == pytest.approx(
        {"3_0": 0.5, "3_1": 0.51, "3_2": 0.52, "3_3": 0.53})
    assert found == FOUND
    assert moved == pytest.approx(0.12)
    assert length == pytest.approx(4e-9)


def test_a_round_of_one_search_solves_its_point_with_all_four(monkeypatch):
    calls = fake_rounds(monkeypatch)
    found, _, _ = replay.replay_searches("f", 2, None, PLANS[3:], None, 0.7, 1e-11)
    assert calls[0] == (2, [("lower", 1), ("upper", 0), ("upper", 1), ("lower", 0)], None, True)
    assert calls[1][0] == "2_0" and calls[1][2]["xfe0.an"] == pytest.approx(0.5)
    assert found == FOUND[3:]


def test_without_the_round_point_each_search_starts_on_its_own(monkeypatch):
    calls = fake_rounds(monkeypatch, no_point=True)
    found, _, _ = replay.replay_searches("f", 1, None, PLANS, None, 0.7, 1e-11)
    assert all(call[2] is None and not call[3] for call in calls[1:])
    assert found == FOUND


def test_a_search_without_an_operating_point_runs_the_round_in_one_deck(monkeypatch):
    calls = fake_rounds(monkeypatch, fail=(("lower", 0), "The operating point could not be simulated"))
    found, moved, length = replay.replay_searches("f", 2, None, PLANS, None, 0.7, 1e-11)
    assert calls[-1] == (2, [p[:2] for p in PLANS], None, False)
    assert found == FOUND


def test_any_other_failure_of_a_search_stops_the_replay(monkeypatch):
    fake_rounds(monkeypatch, fail=(("upper", 1), "no such vector"))
    with pytest.raises(SimError):
        replay.replay_searches("f", 1, None, PLANS, None, 0.7, 1e-11)


def test_first_round_takes_two_codes_and_later_rounds_one():
    need = replay.Pending(75, 76)
    assert replay.round_codes(need, {}, first=True) == [75, 76]
    assert replay.round_codes(need, {}, first=False) == [75]
    assert replay.round_codes(need, {76: None}, first=True) == [75]
    assert replay.round_codes(replay.Pending(127, 128), {}, first=True) == [127]


# OPERATING POINT WITHOUT KLU

POINT_LOG = """Using SPARSE 1.3 as Direct Linear Solver
operating point
iref0 = 2.943847e-01
p0 = 1.022561e-02
xfe0.an = 5.236897e-01
xfe0.xclk.clkb = 6.649889e-01
vdd#branch = -1.695560e-04
end of operating point
last_time = 2.17611E-08
"""


def test_operating_voltages_known_answer():
    voltages = replay.operating_voltages(POINT_LOG)
    assert voltages == {"iref0": pytest.approx(0.2943847), "p0": pytest.approx(0.01022561),
                        "xfe0.an": pytest.approx(0.5236897), "xfe0.xclk.clkb": pytest.approx(0.6649889)}


@pytest.mark.parametrize("log", [POINT_LOG.replace("5.236897e-01", "nan"),
                                 POINT_LOG.replace("5.236897e-01", "garbled"),
                                 POINT_LOG.replace("end of operating point", ""),
                                 "operating point\niref0 = 2.9e-01\np0 = 1.0e-02\nend of operating point\n", ""])
def test_operating_voltages_refuse_a_garbled_point(log):
    with pytest.raises(MeasureError):
        replay.operating_voltages(log)


def test_deck_solves_its_point_alone_or_starts_from_a_given_one():
    front, ports, nets = replay.front_end(MONITOR, DESERIALISER)
    args = ("corner.spice", "cells.spice", front, ports, nets, [("upper", 0, [70])], 0.7, 1e-9, [], 2e-12,
            "replay1.txt")
    point, saved = replay.deck(*args, operating_point=True)
    assert saved == [] and '\nop\necho "operating point"\nprint all\necho "end of operating point"\n' in point
    assert ".options klu" in point and "tran " not in point
    text, _ = replay.deck(*args, voltages={"iref0": 0.29, "xfe0.an": 0.52})
    assert ".nodeset v(iref0)=0.29\n.nodeset v(xfe0.an)=0.52\n.options klu" in text
    assert "print all" not in text and "tran " in text
    assert ".nodeset" not in replay.deck(*args)[0]


def test_split_point_gives_each_search_its_own_nodes():
    point = {"iref0": 0.29, "iref1": 0.30, "xfe0.an": 0.52, "xfe1.an": 0.53, "xfe1.xdac.x2": 0.31,
             "padp1": 0.55, "padn10": 0.1, "thr1_3": 0.7, "p0": 0.0, "srcp": 0.5}
    first, second = replay.split_point(point, 2)
    assert first == {"iref0": 0.29, "xfe0.an": 0.52}
    assert second == {"iref0": 0.30, "xfe0.an": 0.53, "xfe0.xdac.x2": 0.31, "padp0": 0.55}
    with pytest.raises(MeasureError):
        replay.split_point(point, 3)


def test_a_garbled_operating_point_counts_as_none_found():
    with pytest.raises(SimError, match="operating point"):
        replay.usable_point(POINT_LOG.replace("5.236897e-01", "nan"), "1_0")


def test_replay_step_is_the_lanes_except_at_slow():
    assert replay.replay_step("slow") == pytest.approx(3e-12)
    assert replay.replay_step("typical") == replay.lane.MAX_STEP["typical"]
    assert replay.replay_step("fast") == replay.lane.MAX_STEP["fast"]
    assert replay.replay_step("cross_ss_cold") == replay.lane.DEFAULT_STEP


# SEEDED FRONT END

def test_front_end_takes_copies_and_load_offsets():
    text, _, _ = replay.front_end(MONITOR, DESERIALISER, {"sa": "sa_seed2", "monclk": "monclk_seed2"},
                                  {"NPcb": 0.012, "Xs0.Xm.NNi": 0.03})
    assert "Xsa ap an clk dec decb vdd vss sa_seed2" in text
    assert "monclk_seed2" in text
    assert "Nld_Pcb ld_Pcb clk vdd vdd pmos_rvt l=20n nfin=3 delvtrand=1.200000e-02" in text
    assert "Nld_Ncb ld_Ncb clk vss vss nmos_rvt l=20n nfin=3\n" in text
    with pytest.raises(MeasureError):
        replay.front_end(MONITOR, DESERIALISER, {"other": "other_seed2"})


def test_seeded_target_moves_each_swap_state_its_own_way():
    def error(swap, at):
        return 5.0 if swap == 0 else -3.0
    assert replay.seeded_target("upper", 0, 60.0, error) == (55.0, 1)
    assert replay.seeded_target("upper", 1, 60.0, error) == (-63.0, -1)
    assert replay.seeded_target("lower", 0, -40.0, error) == (-45.0, -1)
    assert replay.seeded_target("lower", 1, -40.0, error) == (37.0, 1)


class FakeCharacterisation:
    def decide(self, codes):
        return {34: -150.0, 64: 1.0, 94: 152.0}


def test_seed_errors_against_the_nominal_levels(monkeypatch, tmp_path):
    monitor = replay.monitor_module()
    flips = {(34, 0): -140.0, (64, 0): 9.0, (94, 0): 158.0, (34, 1): 146.0, (64, 1): -5.0, (94, 1): -150.0}
    monkeypatch.setattr(monitor, "seed_flips", lambda folder, seed, cells, level, levels: flips)
    monkeypatch.setattr(monitor, "subfolder", lambda base, name: tmp_path / name)
    error = replay.seed_errors(tmp_path, 6, "", FakeCharacterisation())
    assert error(0, -150.0) == pytest.approx(10.0) and error(0, 152.0) == pytest.approx(6.0)
    assert error(1, -150.0) == pytest.approx(-4.0) and error(1, 152.0) == pytest.approx(2.0)
    assert error(0, 76.5) == pytest.approx(7.0)


def test_seeded_front_uses_the_monitor_benchs_draw(tmp_path):
    monitor = replay.monitor_module()
    (text, ports, nets), cells = replay.seeded_front(tmp_path, 9)
    names, copies, draw = monitor.seed_cells(cells, 9)
    assert text.startswith(copies)
    assert " mondac_seed9" in text and " monclk_seed9" in text and "Xdes" not in text
    assert f"delvtrand={draw['mondes']['NPcb']:.6e}" in text
    assert nets["sa"][2] == "clk"


def test_replay_refuses_a_seed_the_monitor_bench_does_not_run(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["replay.py", "--lane-folder", "nowhere", "--seed", "99"])
    with pytest.raises(MeasureError):
        replay.main()


# SOLVER FALLBACK

def fake_solver_runs(monkeypatch, outcomes):
    """spice.run that answers each call in turn, raising where an outcome is an error text."""
    calls = []

    def run(folder, name, text, tstop=None, timeout=None):
        calls.append(text)
        outcome = outcomes[len(calls) - 1]
        if outcome.startswith("Error"):
            raise replay.spice.SimError(outcome)
        return outcome
    monkeypatch.setattr(replay.spice, "run", run)
    return calls


def test_a_deck_without_an_operating_point_runs_again_under_the_next_solver(monkeypatch):
    calls = fake_solver_runs(monkeypatch, ["Error: The operating point could not be simulated successfully.", "log"])
    log = replay.run_either_solver("folder", "replay1.sp", lambda options: f".options{options}")
    assert log == "log"
    assert calls == [".options klu rshunt=1e12", ".options klu rshunt=1e9"]


def test_a_garbled_point_counts_as_none_found(monkeypatch):
    calls = fake_solver_runs(monkeypatch, ["no marks", "log"])

    def check(log):
        if log == "no marks":
            raise replay.spice.SimError("replay1: no usable operating point: no marks")
    assert replay.run_either_solver("folder", "replay1_op.sp", lambda options: options, check=check) == "log"
    assert len(calls) == 2


def test_another_failure_is_not_retried(monkeypatch):
    calls = fake_solver_runs(monkeypatch, ["Error: timestep too small at 2.1 ns", "log"])
    with pytest.raises(replay.spice.SimError, match="timestep"):
        replay.run_either_solver("folder", "replay1.sp", lambda options: options)
    assert len(calls) == 1


def test_no_operating_point_under_any_solver_fails(monkeypatch):
    failure = "Error: The operating point could not be simulated successfully."
    calls = fake_solver_runs(monkeypatch, [failure] * 3)
    with pytest.raises(replay.spice.SimError, match="operating point"):
        replay.run_either_solver("folder", "replay1.sp", lambda options: options)
    assert calls == list(replay.SOLVERS)
