#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import driver  # noqa: E402
import spice  # noqa: E402
from lanemeas import MeasureError, scalar  # noqa: E402
from monitor import devices, subckt_text, variant  # noqa: E402

ROOT = spice.ROOT
DECK = Path(__file__).resolve().parent / "mismatch.sp"
RUN_TIMEOUT = 300              # s, one seed's two operating points take a few seconds

SIGMA_VT_MV = 30.0             # per device, divided by sqrt(nfin x m)
SEEDS = range(1, 21)           # numpy default_rng seeds
DRAWN_CELLS = ("taildac", "drvseg")
DRAWN_LEVEL = "driver_drawn"


# NETLIST
def plain(text):
    """Cell text without its end-of-line comments, so a comment can never pass for a size."""
    return "\n".join(line.split(";")[0].rstrip() for line in text.splitlines()) + "\n"


def sigma_volts(fins):
    fins = scalar(fins, "fins", positive=True)
    return SIGMA_VT_MV * 1e-3 / np.sqrt(fins)


def drawn_instances(level_text, level="driver"):
    """(instance, cell) of every instance of a drawn cell in the level, in file order."""
    found = []
    for line in subckt_text(level_text, level).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in DRAWN_CELLS:
            found.append((words[0].lower(), words[-1].lower()))
    if not found:
        raise MeasureError(f"the {level} level holds no instance of {', '.join(DRAWN_CELLS)}")
    if len({instance for instance, _ in found}) != len(found):
        raise MeasureError(f"the {level} level names an instance twice")
    return found


def mismatch_draw(cells_text, instances, seed):
    """delvtrand (volts) of every device of every instance, one draw each, in file order."""
    rng = np.random.default_rng(seed)
    text = plain(cells_text)
    return {instance: {device: rng.normal(0.0, sigma_volts(fins)) for device, fins in devices(text, cell)}
            for instance, cell in instances}


def drawn_netlist(cells_text, level_text, draw, level="driver"):
    """Subckt DRAWN_LEVEL: the level with each drawn instance calling a copy of its cell that
    carries its own offsets. An empty draw gives the nominal level."""
    text = plain(cells_text)
    instances = drawn_instances(level_text, level)
    unknown = set(draw) - {instance for instance, _ in instances}
    if unknown:
        raise MeasureError(f"no instance {sorted(unknown)} in the {level} level")
    copies = {instance: f"{cell}_{instance}" for instance, cell in instances}
    out = [variant(text, cell, copies[instance], draw.get(instance, {})) for instance, cell in instances]

    lines = []
    for line in plain(subckt_text(level_text, level)).splitlines():
        words = line.split()
        if re.match(rf"(?i)^\.subckt\s+{level}\b", line):
            line = re.sub(rf"(?i)^\.subckt\s+{level}\b", f".subckt {DRAWN_LEVEL}", line)
        elif re.match(r"(?i)^\.ends\b", line):
            line = f".ends {DRAWN_LEVEL}"
        elif words and words[0].lower() in copies:
            line = " ".join(words[:-1] + [copies[words[0].lower()]])
        lines.append(line)
    out.append("\n".join(lines) + "\n")
    return "".join(out)


def levels_text(states):
    """.param lines of the deck's pins and streams for the first state. The deck reaches the
    second state by swapping cp and cn, so the states must differ in exactly that."""
    first, second = states
    if first["setting"] != second["setting"] or first["code"] != second["code"]:
        raise MeasureError("the two states differ in more than the cursor data")
    streams = [driver.stream_levels(state["cursor"], state["post"]) for state in states]
    if streams[1] != {**streams[0], "cp": streams[0]["cn"], "cn": streams[0]["cp"]}:
        raise MeasureError("the second state is not the first with cp and cn swapped")
    high, low = driver.input_levels(False)
    lines = [f".param pin_{pin}={level}" for pin, level in driver.pin_levels(first["code"], first["setting"]).items()]
    lines += [f".param level_{stream}={high if level else low:.4g}" for stream, level in streams[0].items()]
    return "\n".join(lines) + "\n"


def nodeset_text(ic_text):
    """.nodeset lines from the .ic lines that ngspice's wrnodev writes."""
    lines = []
    for line in ic_text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        found = re.fullmatch(r"\.ic\s+(v\([^()\s]+\))\s*=\s*(\S+)\s*", line)
        if not found:
            raise MeasureError(f"unread line in the operating point file: {line!r}")
        lines.append(f".nodeset {found.group(1)}={scalar(found.group(2), found.group(1)):.6g}")
    if not lines:
        raise MeasureError("the operating point file holds no node")
    return "\n".join(lines) + "\n"


# MEASUREMENT
def worst_swing(swings):
    """Seed and swing (mVppd) of the smallest swing over the seeds."""
    if not swings:
        raise MeasureError("no seed has a swing")
    checked = {seed: scalar(value, f"swing of seed {seed}") for seed, value in swings.items()}
    seed = min(checked, key=checked.get)
    return seed, checked[seed]


def check_levels(states, vdd):
    """Pad levels within the supply and a positive supply current, since a current-fed diode can
    leave a garbage operating point without an error."""
    for index, state in enumerate(states):
        for pad in ("txp", "txn"):
            if not -0.05 < state[pad] < vdd + 0.05:
                raise MeasureError(f"state {index}: {pad} at {state[pad]:.4g} V, outside the supply")
        if not state["supply"] > 0:
            raise MeasureError(f"state {index}: supply current {state['supply']:.4g} A")


def seed_swing(folder, cells_text, level_text, draw, nodeset=""):
    """Swing (mVppd) and supply current (mA, cursor 1) of one draw at the default tail code, and
    the operating point of cursor 1 as .nodeset lines."""
    folder = Path(folder)
    states = driver.swing_states(driver.DEFAULT_CODE)
    spice.header(folder)
    spice.write_whole(folder / "cells.spice", cells_text)
    spice.write_whole(folder / "drawn.spice", drawn_netlist(cells_text, level_text, draw))
    spice.write_whole(folder / "levels.spice", levels_text(states))
    spice.write_whole(folder / "nodeset.spice", nodeset or "* from scratch\n")
    (folder / "nodes.ic").unlink(missing_ok=True)
    log = spice.run(folder, DECK.name, DECK.read_text(), timeout=RUN_TIMEOUT)
    driver.read_states(log, states)
    check_levels(states, spice.vdd())
    start = nodeset_text((folder / "nodes.ic").read_text())
    return driver.swing_mvppd(states, driver.DEFAULT_CODE), states[0]["supply"] * 1e3, start


# MAIN
def main():
    cells_text = Path(spice.cells(spice.run_dir("mismatch"), ["predrv", "drvseg", "taildac", "pad"])).read_text()
    level_text = (ROOT / "circuits" / "driver.sp").read_text()
    instances = drawn_instances(level_text)

    nominal, supply, start = seed_swing(spice.run_dir("mismatch/nominal"), cells_text, level_text, {})
    swings = {}
    for seed in SEEDS:
        draw = mismatch_draw(cells_text, instances, seed)
        swings[seed], _, _ = seed_swing(spice.run_dir(f"mismatch/seed{seed}"), cells_text, level_text, draw, start)
    worst_seed, worst = worst_swing(swings)

    print(f"swing_mvppd = {worst:.1f}")
    print(f"swing_worst_seed = {worst_seed}")
    print(f"swing_spread_mvppd = {max(swings.values()) - worst:.1f}")
    print(f"swing_nominal_mvppd = {nominal:.1f}")
    print(f"supply_nominal_ma = {supply:.3f}")
    for seed, value in swings.items():
        print(f"swing_seed{seed}_mvppd = {value:.1f}")
    print(f"sigma_vt_mv = {SIGMA_VT_MV:.1f}")
    spice.print_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, MeasureError, ValueError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        spice.print_cpu()
        sys.exit(1)
