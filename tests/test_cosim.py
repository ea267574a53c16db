import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cosim  # noqa: E402
import spice  # noqa: E402


def prbs7_words(count, flip=None):
    history = [1] * 7
    bits = []
    for _ in range(16 * count):
        bit = history[-7] ^ history[-6]
        history.append(bit)
        bits.append(bit)
    if flip is not None:
        bits[flip] ^= 1
    return [bits[16 * n:16 * n + 16] for n in range(count)]


# STREAM CHECK
def test_prbs7_clean_stream():
    assert cosim.prbs7_errors([[0] * 16] * 3 + prbs7_words(8)) == (16 * 8 - 7, 0)


def test_prbs7_one_flipped_bit_counts_three():
    bits, errors = cosim.prbs7_errors(prbs7_words(8, flip=40))
    assert errors == 3


def test_prbs7_reversed_words_fail():
    words = [list(reversed(word)) for word in prbs7_words(8)]
    assert cosim.prbs7_errors(words)[1] > 10


def test_prbs7_zero_and_constant_streams_raise():
    with pytest.raises(cosim.CosimError):
        cosim.prbs7_errors([[0] * 16] * 10)
    with pytest.raises(cosim.CosimError):
        cosim.prbs7_errors([[1] * 16] * 10)


# SAMPLING
def square_waves(words, period=640e-12, supply=0.7):
    """Ideal clock and pins: word n is held over the whole of cycle n."""
    time = np.arange(0, len(words) * period, 1e-12)
    cycle = (time // period).astype(int)
    phase = (time % period) / period
    waves = {"time": time, "ck": np.where(phase < 0.5, supply, 0.0)}
    for k in range(16):
        waves[f"d{k}"] = np.array([words[c][k] * supply for c in cycle])
    return waves


def test_sample_words_known_answer():
    words = prbs7_words(6)
    sampled = cosim.sample_words(square_waves(words), "ck", "d", 0.35, 0.14, 0.56)
    assert sampled == words[:len(sampled)]
    assert len(sampled) >= 5


def test_sample_words_mid_level_raises():
    waves = square_waves(prbs7_words(4))
    waves["d3"] = np.full_like(waves["d3"], 0.35)
    with pytest.raises(cosim.CosimError):
        cosim.sample_words(waves, "ck", "d", 0.35, 0.14, 0.56)


def test_sample_words_without_clock_raises():
    waves = square_waves(prbs7_words(4))
    waves["ck"] = np.zeros_like(waves["ck"])
    with pytest.raises(cosim.CosimError):
        cosim.sample_words(waves, "ck", "d", 0.35, 0.14, 0.56)


# NETLIST LINES
def test_lines_bind_vectors_msb_first(tmp_path):
    text = cosim.logic_lines(tmp_path, clock="ckx", reset="rsx", data="pin", supply="vl")
    sim = next(line for line in text.splitlines() if line.startswith("Alogic_sim"))
    assert sim.startswith("Alogic_sim [logic_rstn logic_clk] [logic_o15 logic_o14")
    assert sim.endswith("logic_o0] logic_cosim")
    assert "Alogic_in [rsx ckx]" in text
    assert "Xlogic_buf0 logic_a0 pin0 vl vss logic_buf" in text


def test_capital_path_falls_back_to_relative_name(tmp_path):
    folder = tmp_path / "Run"
    folder.mkdir()
    text = cosim.logic_lines(folder)
    assert 'sim_args=["llavo_cosim.vvp"]' in text
    assert (folder / "llavo_cosim.vvp").exists()


# NGSPICE
def test_missing_vvp_is_a_failure(tmp_path):
    folder = spice.run_dir("cosim_missing")
    deck = f"""* d_cosim with no compiled logic
Vck ck_src 0 pulse(0 0.7 10p 15p 15p 300p 640p)
Rck ck_src ck 50
Vrst rst_src 0 0.7
Rrst rst_src rst 50
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=15p t_fall=15p)
.model sim d_cosim(simulation="ivlng" sim_args=["{folder}/no_such_file.vvp"] delay=1p)
Aadc [rst ck] [rst_d ck_d] adc
Asim [rst_d ck_d] [o1 o0] sim
Adac [o1 o0] [a1 a0] dac
R1 a1 0 1k
R0 a0 0 1k
.control
tran 1p 200p
let tlast = time[length(time)-1]
echo "last_time = $&tlast"
.endc
.end
"""
    with pytest.raises((cosim.CosimError, spice.SimError)):
        # ngspice can hang in the co-simulator's thread here, so a time-out counts as the failure;
        # the deck takes well under a second when it does not hang
        cosim.check_log(spice.run(folder, "missing.sp", deck, 200e-12, timeout=15))


def test_prbs7_through_cosim():
    bits, errors = cosim.run(spice.run_dir("cosim_pytest"))
    assert bits >= 60
    assert errors == 0
