import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import driver  # noqa: E402
import mismatch  # noqa: E402
from lanemeas import MeasureError  # noqa: E402

CIRCUITS = mismatch.ROOT / "circuits"

CELL = """.subckt pair a b vdd vss
Nwide a b vss vss nmos_lvt l=20n nfin=4 m=4
Nnarrow b a vss vss nmos_lvt l=20n nfin=1      ; m=9 in a comment is no size
.ends pair
"""

LEVEL = """.subckt top a b vdd vss
Xleft a b vdd vss pair
Xright b a vdd vss pair
Rload a b 1k
.ends top
"""


# WORST SWING

def test_worst_swing_is_the_smallest_in_either_order():
    assert mismatch.worst_swing({1: 350.0, 2: 310.0, 3: 420.0}) == (2, 310.0)
    assert mismatch.worst_swing({1: 310.0, 2: 350.0, 3: 420.0}) == (1, 310.0)
    assert mismatch.worst_swing({3: 420.0, 2: 350.0, 1: 155.0}) == (1, 155.0)


@pytest.mark.parametrize("swings", [{}, {1: float("nan")}, {1: 300.0, 2: "garbled"}, {1: None}])
def test_worst_swing_refuses_missing_or_garbled_swings(swings):
    with pytest.raises(MeasureError):
        mismatch.worst_swing(swings)


def test_swing_is_high_state_less_low_state():
    states = driver.swing_states(25)
    states[0].update(diff=0.21)
    states[1].update(diff=-0.19)
    assert driver.swing_mvppd(states, 25) == pytest.approx(400.0)
    assert driver.swing_mvppd(states[::-1], 25) == pytest.approx(400.0)
    states[0]["diff"], states[1]["diff"] = -0.21, 0.19
    assert driver.swing_mvppd(states, 25) == pytest.approx(-400.0)
    with pytest.raises(MeasureError):
        driver.swing_mvppd(states[:1], 25)


# DRAW

def test_sigma_follows_fins_and_fingers():
    assert mismatch.sigma_volts(1) == pytest.approx(30e-3)
    assert mismatch.sigma_volts(16) == pytest.approx(7.5e-3)
    with pytest.raises(MeasureError):
        mismatch.sigma_volts(0)


def test_draw_scales_with_nfin_times_m():
    draws = [mismatch.mismatch_draw(CELL, [("xleft", "pair")], seed)["xleft"] for seed in range(1, 2001)]
    assert np.std([d["Nwide"] for d in draws]) == pytest.approx(7.5e-3, rel=0.05)
    assert np.std([d["Nnarrow"] for d in draws]) == pytest.approx(30e-3, rel=0.05)   # not m=9 from the comment


def test_draw_is_fixed_by_the_seed():
    cells = "".join((CIRCUITS / f"{c}.sp").read_text() for c in ("drvseg", "taildac"))
    instances = mismatch.drawn_instances((CIRCUITS / "driver.sp").read_text())
    assert mismatch.mismatch_draw(cells, instances, 5) == mismatch.mismatch_draw(cells, instances, 5)
    assert mismatch.mismatch_draw(cells, instances, 5) != mismatch.mismatch_draw(cells, instances, 6)


def test_every_instance_gets_its_own_draw(monkeypatch):
    monkeypatch.setattr(mismatch, "DRAWN_CELLS", ("pair",))
    instances = mismatch.drawn_instances(LEVEL, "top")
    assert instances == [("xleft", "pair"), ("xright", "pair")]
    draw = mismatch.mismatch_draw(CELL, instances, 3)
    assert draw["xleft"]["Nwide"] != draw["xright"]["Nwide"]

    text = mismatch.drawn_netlist(CELL, LEVEL, draw, "top")
    assert ".subckt pair_xleft " in text and ".subckt pair_xright " in text
    assert re.search(r"(?m)^Xleft a b vdd vss pair_xleft$", text)
    assert re.search(r"(?m)^Xright b a vdd vss pair_xright$", text)
    assert f"delvtrand={draw['xleft']['Nwide']:.6e}" in text
    assert f"delvtrand={draw['xright']['Nwide']:.6e}" in text
    assert ".subckt driver_drawn a b vdd vss" in text and "Rload a b 1k" in text


def test_the_driver_draws_the_dac_and_every_segment():
    cells = "".join((CIRCUITS / f"{c}.sp").read_text() for c in ("drvseg", "taildac"))
    level = (CIRCUITS / "driver.sp").read_text()
    instances = mismatch.drawn_instances(level)
    assert ("xdac", "taildac") in instances
    assert sum(cell == "drvseg" for _, cell in instances) == driver.SEGMENTS
    draw = mismatch.mismatch_draw(cells, instances, 1)
    text = mismatch.drawn_netlist(cells, level, draw)
    devices = len(re.findall(r"(?m)^N\w+ .*delvtrand=", text))
    assert devices == sum(len(values) for values in draw.values())
    assert "delvtrand" not in mismatch.drawn_netlist(cells, level, {})


def test_draw_refuses_an_unknown_instance_or_a_cell_without_instances(monkeypatch):
    monkeypatch.setattr(mismatch, "DRAWN_CELLS", ("pair",))
    with pytest.raises(MeasureError):
        mismatch.drawn_netlist(CELL, LEVEL, {"xmissing": {"Nwide": 1e-3}}, "top")
    with pytest.raises(MeasureError):
        mismatch.drawn_instances(LEVEL.replace(" pair\n", " other\n"), "top")
    with pytest.raises(MeasureError):
        mismatch.mismatch_draw(CELL.replace(" nfin=1", ""), [("xleft", "pair")], 1)


# DECK

def test_deck_calls_the_driver_with_all_its_pins():
    deck = mismatch.DECK.read_text()
    call = re.search(r"(?ms)^Xdrv (.*?) driver_drawn$", deck).group(1)
    header = re.search(r"(?ms)^\.subckt driver (.*?)\n\n", (CIRCUITS / "driver.sp").read_text()).group(1)
    nodes = call.replace("\n+", " ").split()
    ports = header.replace("\n+", " ").split()
    assert len(nodes) == len(ports)
    pins = set(driver.pin_levels(25, driver.SETTINGS[0]))
    assert {f"pin_{pin}" for pin in pins} == set(re.findall(r"\{vdd\*(pin_\w+)\}", deck))


def test_levels_put_cursor_one_first_and_need_a_swap():
    text = mismatch.levels_text(driver.swing_states(25))
    assert ".param level_cp=" in text and ".param pin_tc4=1" in text and ".param pin_tc1=0" in text
    high = float(re.search(r"level_cp=(\S+)", text).group(1))
    low = float(re.search(r"level_cn=(\S+)", text).group(1))
    assert high > low
    states = driver.swing_states(25)
    states[1]["post"] = 1
    with pytest.raises(MeasureError):
        mismatch.levels_text(states)


def test_nodeset_from_the_operating_point_file():
    text = ("* Intermediate Transient Solution\n.ic v(vdd) = 0.7\n"
            ".ic v(xdrv.xdac.pg) = 4.365334e-01\n")
    assert mismatch.nodeset_text(text) == ".nodeset v(vdd)=0.7\n.nodeset v(xdrv.xdac.pg)=0.436533\n"


@pytest.mark.parametrize("text", ["", "* only a title\n", ".ic v(vdd) = nan\n", ".ic v(vdd) 0.7\n",
                                  ".ic i(vdd) = 1\n"])
def test_nodeset_refuses_an_empty_or_garbled_file(text):
    with pytest.raises(MeasureError):
        mismatch.nodeset_text(text)


def test_levels_outside_the_supply_fail():
    good = [dict(txp=0.55, txn=0.35, supply=8e-3), dict(txp=0.35, txn=0.55, supply=8e-3)]
    mismatch.check_levels(good, 0.7)
    for key, value in (("txp", 1e21), ("txn", -0.2), ("supply", -1e-3)):
        bad = [dict(state) for state in good]
        bad[1][key] = value
        with pytest.raises(MeasureError):
            mismatch.check_levels(bad, 0.7)
    assert math.isclose(mismatch.SIGMA_VT_MV, 30.0)
