#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from lanemeas import MeasureError, bit_array, longest_run, prbs7, series, window_mean  # noqa: E402

UI = 40e-12
PERIOD = 4 * UI
RAMP = 100e-12
START = 300e-12                # ck0 source crosses 50 % here, first slot 0 opens after it
EDGE = 25e-12                  # 0-100 %, so 15 ps from 20 to 80 %
SETTLE_BITS = 32
COMPARED_BITS = 160
TAIL_CODE = 25                 # taildac default, near 8 mA
STEP = 0.5e-12
PHASES = ["ck0", "ck90", "ck180", "ck270"]
WIRE = "{0.15f*cfactor*wirescale}"


def pwl(levels, change_times, vdd):
    """PWL text for a level list that moves to levels[i] at change_times[i] (50 % point)."""
    points = [(0.0, levels[0])]
    for value, time in zip(levels[1:], change_times[1:]):
        if value != points[-1][1]:
            points.append((time - EDGE / 2, points[-1][1]))
            points.append((time + EDGE / 2, value))
    return " ".join(f"{t:.5g} {v * vdd:.4g}" for t, v in points)


# STAND-INS
# The phase driver copies the sizes of the slice's own inverter pair. The data driver is
# a latch output inverter fed from a PWL source through 1 kohm.
STANDINS = """
.subckt phstand in out vdd vss
NP1 mid in vdd vdd pmos_lvt l=20n nfin=3
NN1 mid in vss vss nmos_lvt l=20n nfin=2
NP2 out mid vdd vdd pmos_lvt l=20n nfin=4 m=3
NN2 out mid vss vss nmos_lvt l=20n nfin=3 m=3
Cw_mid mid vss {0.15f*cfactor*wirescale}
.ends phstand

.subckt latchout in out vdd vss
NP1 out in vdd vdd pmos_lvt l=20n nfin=4
NN1 out in vss vss nmos_lvt l=20n nfin=4
.ends latchout
"""


def deck(folder, bits, tstop):
    vdd = spice.vdd()
    header = spice.header(folder)
    cells = spice.cells(folder, ["mux4", "predrv", "drvseg", "taildac"])
    driver = spice.ROOT / "circuits" / "driver.sp"
    lines = ["* Llavo mux4 and predrv bench", f".include {header}", f".include {cells}",
             f".include {driver}", STANDINS,
             # A bare reference diode fed from a current source can end at a garbage
             # operating point with no error, so every node gets 1 Tohm to ground.
             ".option rshunt=1e12"]

    # SUPPLIES
    # Supplies and references ramp up from zero, because the operating point of the
    # driver at full supply does not converge.
    lines += [f"V{net[1:]} {net} 0 pwl(0 0 {RAMP:.3g} {vdd})"
              for net in ("vddm", "vddp", "vdds", "vddd")]

    # CLOCKS
    for index, name in enumerate(PHASES):
        delay = START + index * UI - EDGE / 2
        width = PERIOD / 2 - EDGE
        lines += [f"V{name} {name}_src 0 pulse(0 {vdd} {delay:.5g} {EDGE:.4g} {EDGE:.4g} "
                  f"{width:.5g} {PERIOD:.5g})",
                  f"R{name} {name}_src {name}_in 50",
                  f"X{name} {name}_in {name}_drv vdds 0 phstand",
                  f"Va{name} {name}_drv {name} 0",
                  f"Cw_{name} {name} 0 {WIRE}"]

    # DATA
    # Slot k of cycle c carries bit 4c+k. Its driver changes 40 ps before the slot opens,
    # mid-way through the low half of phase k, and holds for a whole cycle.
    cycles = len(bits) // 4
    for slot in range(4):
        times = [START + c * PERIOD + slot * UI - UI for c in range(cycles)]
        levels = [bits[4 * c + slot] for c in range(cycles)]
        for side, values in (("dp", levels), ("dn", [1 - b for b in levels])):
            driven = [1 - v for v in values]
            lines += [f"V{side}{slot} {side}{slot}_src 0 pwl({pwl(driven, times, vdd)})",
                      f"R{side}{slot} {side}{slot}_src {side}{slot}_in 1k",
                      f"X{side}{slot} {side}{slot}_in {side}{slot}_drv vdds 0 latchout",
                      f"Va{side}{slot} {side}{slot}_drv {side}{slot} 0",
                      f"Cw_{side}{slot} {side}{slot} 0 {WIRE}"]

    # DEVICES UNDER TEST
    # The second mux stands in for the post-cursor mux on the same clock wires.
    lines += ["Xmux dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 ck0 ck90 ck180 ck270 mo_p mo_n vddm 0 mux4",
              "Xmuxpost vdds vdds vdds vdds 0 0 0 0 ck0 ck90 ck180 ck270 mpost_p mpost_n "
              "vdds 0 mux4",
              "Vain_p mo_p pi_p 0", "Vain_n mo_n pi_n 0",
              "Xpd pi_p pi_n po_p po_n pbias vddp 0 predrv",
              f"Ipbias vddp pbias pwl(0 0 {RAMP:.3g} 25u)",
              f"Cw_mo_p mo_p 0 {WIRE}", f"Cw_mo_n mo_n 0 {WIRE}",
              f"Cw_po_p po_p 0 {WIRE}", f"Cw_po_n po_n 0 {WIRE}"]

    # DRIVER LOAD
    # All 24 segments on cursor. The post-cursor inputs sit at the pre-driver high level.
    selects = " ".join(["vddd 0 0 vddd 0 vddd"] * 24)    # ec ecb ep epb el elb
    tail = " ".join("vddd" if (TAIL_CODE >> b) & 1 else "0" for b in reversed(range(5)))
    lines += [f"Xdrv po_p po_n vddd vddd {selects} tref {tail} txp txn vddd 0 driver",
              f"Itref vddd tref pwl(0 0 {RAMP:.3g} 25u)",
              "Cpadp txp 0 {200f*cfactor}", "Cpadn txn 0 {200f*cfactor}",
              "Rterm txp txn 100"]

    saved = (["v(mo_p)", "v(mo_n)", "v(po_p)", "v(po_n)", "i(vddm)", "i(vddp)",
              "i(vain_p)", "i(vain_n)"]
             + [f"i(va{side}{slot})" for side in ("dp", "dn") for slot in range(4)]
             + [f"i(va{name})" for name in PHASES])
    lines += [".save " + " ".join(saved), f".tran {STEP:.3g} {tstop:.5g} 0 1p",
              ".control", "run",
              f"wrdata wave.txt {' '.join(saved)}",
              "let tlast = time[length(time)-1]", 'echo "last_time = $&tlast"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n", saved


# MEASUREMENT
def compared_bits(time, bits, first, count, reach):
    """Indices and values of the compared bits, after checking that their UIs plus reach lie in the run."""
    bits = bit_array(bits, "bits")
    for name, value in (("first", first), ("count", count)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise MeasureError(f"{name} must be a non-negative integer, got {value!r}")
    if count == 0 or first + count > bits.size:
        raise MeasureError(f"bits {first} to {first + count - 1} do not lie in {bits.size} bits")
    sent = bits[first:first + count]
    if np.all(sent == sent[0]):
        raise MeasureError("the compared bits are all equal")

    index = np.arange(first, first + count)
    if START + first * UI < time[0] or START + index[-1] * UI + reach > time[-1]:
        raise MeasureError("the compared bits run past the simulated time")
    return index, sent


def eye(time, diff, bits, first, count):
    """Latency and phase search over one cycle, then the eye centre and its errors."""
    time, diff = series(time, diff=diff)
    offsets = np.arange(0.0, PERIOD, STEP)
    index, sent = compared_bits(time, bits, first, count, offsets[-1])
    heights = np.empty(len(offsets))
    for k, offset in enumerate(offsets):
        samples = np.interp(START + index * UI + offset, time, diff)
        heights[k] = samples[sent == 1].min() - samples[sent == 0].max()
    best = int(np.argmax(heights))
    low = high = best
    if heights[best] > 0:
        while low > 0 and heights[low - 1] > 0:
            low -= 1
        while high < len(offsets) - 1 and heights[high + 1] > 0:
            high += 1
    else:
        # The best height of a closed eye sits on the crossings, where every transition
        # counts as an error. Sample mid-way along the widest run of fewest errors instead.
        wrong = np.array([decision_errors(time, diff, index, sent, offset) for offset in offsets])
        low, high = longest_run(wrong == wrong.min())
    centre = offsets[(low + high) // 2]
    return heights[best], centre, decision_errors(time, diff, index, sent, centre)


def decision_errors(time, diff, index, sent, offset):
    samples = np.interp(START + index * UI + offset, time, diff)
    return int(np.sum((samples > 0) != (sent == 1)))


def settled_levels(time, side_p, side_n, bits, first, count, centre):
    """Pre-driver high level and the smaller swing of its two sides.

    Only bits that close a run of three or more are taken, so the levels are those the
    driver sees after the pre-driver has settled and carry no ISI.
    """
    time, side_p, side_n = series(time, side_p=side_p, side_n=side_n)
    if first < 2:
        raise MeasureError("the first compared bit needs two bits before it")
    index, sent = compared_bits(time, bits, first, count, centre)
    bits = bit_array(bits, "bits")

    settled = (bits[index] == bits[index - 1]) & (bits[index] == bits[index - 2])
    at = START + index * UI + centre
    level_p = np.interp(at, time, side_p)
    level_n = np.interp(at, time, side_n)
    one, zero = settled & (sent == 1), settled & (sent == 0)
    if not one.any() or not zero.any():
        raise MeasureError("no settled bits for the pre-driver levels")
    high = min(level_p[one].mean(), level_n[zero].mean())
    swing = min(level_p[one].mean() - level_p[zero].mean(),
                level_n[zero].mean() - level_n[one].mean())
    return high, swing


def main():
    first, count = SETTLE_BITS, COMPARED_BITS
    # The pattern starts after the seed bits, as it always has in this bench.
    bits = prbs7(first + count + 8, skip=7)
    tstop = START + (first + count + 5) * UI    # room for the one-cycle phase search
    folder = spice.run_dir("muxpd")
    text, saved = deck(folder, bits, tstop)
    spice.run(folder, "muxpd.sp", text, tstop)
    wave = spice.read_wrdata(folder / "wave.txt", saved)
    time = wave["time"]
    vdd = spice.vdd()

    mux_height, _, mux_errors = eye(time, wave["v(mo_p)"] - wave["v(mo_n)"], bits, first, count)
    pd_height, centre, pd_errors = eye(time, wave["v(po_p)"] - wave["v(po_n)"], bits, first, count)

    high, swing = settled_levels(time, wave["v(po_p)"], wave["v(po_n)"], bits, first, count, centre)

    # power over whole cycles
    # Charge that enters a mux data pin is drawn from the latch supply, so it is counted
    # with the mux. Clock pin charge belongs to the phase drivers and is printed apart.
    start = START + first * UI
    stop = start + count * UI
    data_in = sum(window_mean(time, np.clip(wave[f"i(va{s}{k})"], 0, None), start, stop)
                  for s in ("dp", "dn") for k in range(4))
    clock_in = sum(window_mean(time, np.clip(wave[f"i(va{name})"], 0, None), start, stop)
                   for name in PHASES)
    mux_power = vdd * (-window_mean(time, wave["i(vddm)"], start, stop) + data_in)
    pd_power = vdd * (-window_mean(time, wave["i(vddp)"], start, stop))

    # input capacitance of the pre-driver, from the charge per rising input edge
    sent = bits[first:first + count]
    rising = np.sum(np.diff(sent) == 1)
    charge = sum(window_mean(time, np.clip(wave[f"i(vain_{s})"], 0, None), start, stop)
                 for s in ("p", "n")) * (stop - start) / 2
    input_cap = charge / rising / vdd

    figures = {
        "mux_eye_height_mv": mux_height * 1e3,
        "predrv_eye_height_mv": pd_height * 1e3,
        "predrv_swing_mv": swing * 1e3,
        "predrv_high_v": high,
        "predrv_bit_errors": pd_errors,
        "mux_bit_errors": mux_errors,
        "bits_compared": count,
        "mux_power_mw": mux_power * 1e3,
        "mux_clock_load_mw": vdd * clock_in * 1e3,
        "predrv_power_mw": pd_power * 1e3,
        "predrv_input_cap_ff": input_cap * 1e15,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} could not be measured")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError, OSError, ValueError) as error:
        print(f"muxpd: {error}", file=sys.stderr)
        sys.exit(1)
