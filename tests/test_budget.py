import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import budget  # noqa: E402
from budget import NetlistError  # noqa: E402

# Two-inverter chain: net mid carries 16 LVT gate fins, 4 fins of diffusion and 0.15 fF of wire.
CHAIN = """
* CHAIN
.subckt chain a y vdd vss
NP1 mid a vdd vdd pmos_lvt l=20n nfin=2    ; first stage
NN1 mid a vss vss nmos_lvt l=20n nfin=2
NP2 y mid vdd vdd pmos_lvt l=20n nfin=4
+ m=2
NN2 y mid vss vss nmos_lvt l=20n nfin=4 m=2
Cw_mid mid vss {0.15f*cfactor*wirescale}
.ends chain

.subckt top ck out vdd vss
Xc ck out vdd vss chain
.ends top
"""

# The chain is booked as a phase driver, so the block table needs no entry of its own.
RULES = {"top_nets": [(r"ck|out", None, 0.0)], "internal": {"phdrv": [(r"mid", 2 * 6.25e9)]}}


def chain_power():
    library = budget.parse(CHAIN, "chain.sp")
    loads = budget.net_loads(budget.flatten(library, "top"))
    power, capacitance = budget.dynamic_power(loads, {"xc": "phdrv"}, 0.7, **RULES)
    return loads, power, capacitance


# CAPACITANCE AND POWER

def test_chain_mid_capacitance():
    loads, _, _ = chain_power()
    # 16 x 0.058 + 4 x 0.011 + 0.15 = 1.122 fF
    assert loads["xc.mid"] == pytest.approx(1.122e-15, rel=1e-6)


def test_chain_clock_power():
    _, power, capacitance = chain_power()
    # one rise a cycle: 1.122 fF x 0.49 V^2 x 6.25 GHz = 3.436 uW
    assert power["phdrv"] == pytest.approx(3.436e-6, rel=1e-3)
    assert capacitance["phdrv"] == pytest.approx(1.122e-15, rel=1e-6)


def test_data_toggles_a_quarter_of_a_clock():
    assert budget.data(25e9) == pytest.approx(12.5e9)
    assert budget.clock(6.25e9) == pytest.approx(12.5e9)


def test_values_with_suffixes_and_parameters():
    params = {"cfactor": 1.2, "wirescale": 2.0}
    assert budget.evaluate("{0.15f*cfactor*wirescale}", params) == pytest.approx(0.36e-15)
    assert budget.evaluate("250", {}) == 250.0
    assert budget.evaluate("{1p*cfactor}", params) == pytest.approx(1.2e-12)
    assert budget.evaluate("2meg", {}) == pytest.approx(2e6)


def test_degenerated_mirror():
    # 120 x 25 uA with 48 ohm: 3 mA / (1 + 120 x 112 uS x 48) = 1.824 mA
    assert budget.degenerated(120, 25e-6, 48) == pytest.approx(1.8237e-3, rel=1e-3)
    assert budget.degenerated(120, 25e-6, 0) == pytest.approx(3e-3)


def test_tail_current_at_code_25():
    library = budget.load_library()
    counts = {"driver": 1, "drvseg": 24}
    current = budget.bias_currents(library, counts, 25)
    assert 6.5e-3 < current["tail"] < 9e-3
    assert budget.bias_currents(library, counts, 12)["tail"] < 0.6 * current["tail"]


def test_slice_budget_has_every_built_block():
    rows, total, tail = budget.budget(budget.load_library())
    for block in ("dcc", "qtrim", "phdrv", "div", "ser16to4", "mux4", "predrv", "driver"):
        assert rows[block]["total_mw"] > 0
    assert rows["driver"]["total_mw"] > rows["predrv"]["total_mw"] > rows["dcc"]["total_mw"]
    assert 5 < total < 20
    assert sum(row["total_mw"] for row in rows.values() if row) == pytest.approx(total)


# GARBLED AND MISSING INPUT

@pytest.mark.parametrize("line", [
    "NP1 mid a vdd pmos_lvt l=20n nfin=2",           # a node short
    "NP1 mid a vdd vdd pmos_xyz l=20n nfin=2",       # unknown model
    "NP1 mid a vdd vdd pmos_lvt l=20n",              # no fins
    "NP1 mid a vdd vdd pmos_lvt l=20n nfin=1.5",     # fractional fins
    "Cw_mid mid vss {0.15f*cfactor*bogus}",          # unknown parameter
    "Cw_mid mid vss 0.15fF",                         # unit glued to the value
    "Vbad mid vss 0.7",                              # ideal source
    "Cw_mid mid vss",                                # no value
    ".include other.sp",
])
def test_garbled_line_raises(line):
    text = CHAIN.replace("Cw_mid mid vss {0.15f*cfactor*wirescale}", line)
    with pytest.raises(NetlistError):
        budget.flatten(budget.parse(text, "chain.sp"), "top")


def test_unclosed_subckt_raises():
    with pytest.raises(NetlistError):
        budget.parse(CHAIN.replace(".ends top", ""), "chain.sp")


def test_missing_subckt_or_pin_count_raises():
    with pytest.raises(NetlistError):
        budget.flatten(budget.parse(CHAIN.replace("vss chain", "vss chain2"), "chain.sp"), "top")
    with pytest.raises(NetlistError):
        budget.flatten(budget.parse(CHAIN.replace("Xc ck out vdd vss", "Xc ck out vdd"), "chain.sp"), "top")
    with pytest.raises(NetlistError):
        budget.flatten(budget.parse(CHAIN, "chain.sp"), "nothing")


def test_net_without_a_rule_raises():
    library = budget.parse(CHAIN, "chain.sp")
    loads = budget.net_loads(budget.flatten(library, "top"))
    with pytest.raises(NetlistError, match="mid"):
        budget.dynamic_power(loads, {"xc": "phdrv"}, 0.7, top_nets=RULES["top_nets"],
                             internal={"phdrv": [(r"m", 1e9)]})
    with pytest.raises(NetlistError, match="out"):
        budget.dynamic_power(loads, {"xc": "phdrv"}, 0.7, top_nets=[(r"ck", None, 0.0)],
                             internal=RULES["internal"])


def test_missing_bias_device_raises():
    library = budget.parse(CHAIN, "chain.sp")
    with pytest.raises(NetlistError):
        budget.bias_currents(library, {"predrv": 2})


def test_unknown_block_raises():
    library = budget.parse(CHAIN, "chain.sp")
    with pytest.raises(NetlistError):
        budget.budget(library, "top")


def test_empty_folder_raises(tmp_path):
    with pytest.raises(NetlistError):
        budget.load_library(tmp_path)


# CROSSED CORNERS

import crossings  # noqa: E402
from lanemeas import MeasureError  # noqa: E402


def delay_table(trim_step, q_step, codes=(0, 1, 31, 32, 33, 62, 63), kink=None):
    """Delays where a higher dcc code moves the ck0 rise earlier and its fall later by trim_step
    each, and a higher qtrim code delays the Q edges by q_step. kink adds to one step."""
    table = {}
    for code in codes:
        shift = (code - 32) * trim_step + (kink[1] if kink and code >= kink[0] else 0.0)
        late = (code - 32) * q_step
        table[code] = {("ck0", True): 50e-12 - shift, ("ck180", False): 50e-12 - shift,
                       ("ck0", False): 60e-12 + shift, ("ck180", True): 60e-12 + shift,
                       ("ck90", True): 55e-12 + late, ("ck90", False): 56e-12 + late,
                       ("ck270", True): 57e-12 + late, ("ck270", False): 58e-12 + late}
    return table


def test_trim_known_answer():
    figures = crossings.trim_figures(delay_table(0.25e-12, 0.12e-12))
    # trim at 63 is (31 x 0.25 + 31 x 0.25) / 2 = 7.75 ps, at 0 it is 8.0 ps
    assert figures["dcc_range_plus_ps"] == pytest.approx(7.75)
    assert figures["dcc_range_minus_ps"] == pytest.approx(8.0)
    assert figures["dcc_step_max_ps"] == pytest.approx(0.25)
    assert figures["qtrim_range_plus_ps"] == pytest.approx(31 * 0.12)
    assert figures["qtrim_range_minus_ps"] == pytest.approx(32 * 0.12)
    assert figures["qtrim_step_max_ps"] == pytest.approx(0.12)


def test_trim_sign_slip_shows_as_negative_range():
    figures = crossings.trim_figures(delay_table(-0.25e-12, 0.12e-12))
    assert figures["dcc_range_plus_ps"] == pytest.approx(-7.75)


@pytest.mark.parametrize("kink", [(1, 0.2e-12), (63, 0.2e-12), (33, 0.2e-12)])
def test_largest_step_found_wherever_it_lies(kink):
    figures = crossings.trim_figures(delay_table(0.25e-12, 0.12e-12, kink=kink))
    assert figures["dcc_step_max_ps"] == pytest.approx(0.45)


def test_trim_needs_the_end_codes_and_a_neighbour():
    with pytest.raises(MeasureError):
        crossings.trim_figures(delay_table(0.25e-12, 0.12e-12, codes=(0, 32)))
    with pytest.raises(MeasureError):
        crossings.trim_figures(delay_table(0.25e-12, 0.12e-12, codes=(1, 31, 32, 63)))
    table = delay_table(0.25e-12, 0.12e-12)
    del table[31][("ck90", True)]
    with pytest.raises(MeasureError):
        crossings.trim_figures(table)
    table = delay_table(0.25e-12, 0.12e-12)
    table[62][("ck0", True)] = float("nan")
    with pytest.raises(MeasureError):
        crossings.trim_figures(table)


def test_verdicts_both_sides():
    assert crossings.verdict(301.0, "min", 300)
    assert not crossings.verdict(299.0, "min", 300)
    assert crossings.verdict(0.34, "max", 0.35)
    assert not crossings.verdict(0.36, "max", 0.35)
    assert crossings.verdict(0, "equal", 0)
    assert not crossings.verdict(1, "equal", 0)
    with pytest.raises(MeasureError):
        crossings.verdict(1, "above", 0)
    with pytest.raises(MeasureError):
        crossings.verdict("nan", "min", 0)


def test_figure_lines():
    text = "  rank  s0 ck270 setup 47.0 ps\nswing_mvppd = 401.4\norder_errors = 0\n"
    assert crossings.figure_lines(text) == {"swing_mvppd": 401.4, "order_errors": 0.0}
    with pytest.raises(MeasureError):
        crossings.figure_lines("swing_mvppd = 40l.4\n")
    with pytest.raises(MeasureError):
        crossings.figure_lines("driver: circuits/predrv.sp is missing\n")


def test_failed_figure_is_reported():
    result = {"crossing": "cross_ss_cold", "bench": "driver", "exit": 0, "cpu_s": 1.0, "wall_s": 1.0,
              "error": "", "figures": {"swing_mvppd": 290.0, "deemphasis_max_db": 9.0}}
    text, failures = crossings.report([result], [("dcc.sp", "0" * 12, "2026-01-01 00:00:00")])
    assert failures == 2                       # swing low, step missing
    assert "| swing_mvppd | 290 | >= 300 | FAIL |" in text
    assert "| deemphasis_step_db | missing |" in text


def test_doubled_wire_loads_raise_only_switching_power():
    library = budget.load_library()
    rows, total, _ = budget.budget(library)
    doubled, doubled_total, _ = budget.budget(library, wirescale=2.0)
    assert doubled["ser16to4"]["dynamic_mw"] > rows["ser16to4"]["dynamic_mw"] * 1.1
    assert doubled["driver"]["total_mw"] == pytest.approx(rows["driver"]["total_mw"])
    assert total < doubled_total < total * 1.2


def test_serial_pool_keeps_order_and_errors():
    with crossings.SerialPool(max_workers=2) as pool:
        assert pool.map(lambda a, b: a - b, [5, 1], [2, 4]) == [3, -3]
        assert pool.submit(lambda x: x * 2, 21).result() == 42
        failed = pool.submit(lambda: 1 / 0)
    with pytest.raises(ZeroDivisionError):
        failed.result()
