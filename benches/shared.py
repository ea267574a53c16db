"""Results that several benches of one corner compute alike, computed once.

The clocks bench's case with the bench's errors, the model bench and the lane bench train the same
model on the same netlist at one corner; the monitor, model and lane benches characterise the same
monitor; the model and lane benches run the same driver path. The first bench to get there computes,
under a file lock, and leaves its result for the others, which wait for the lock and read it. The
key holds every input, so a changed netlist, corner, script or argument computes afresh.
"""
import fcntl
import hashlib
import os
import pickle
import re
from pathlib import Path

import spice

CACHE = spice.ROOT / "build" / "train-cache"
CACHE_INPUTS = ("circuits", "benches", "model", "rtl")


def functional_text(text):
    """A header or netlist without its comment lines and the clock-error parameters, which the key
    carries on its own, so that the benches' own titles do not part their keys."""
    return "\n".join(line for line in text.splitlines()
                     if not line.lstrip().startswith("*") and not re.match(r"(?i)\.param\s+duty_[iq]_ps\s*=", line))


def input_key(*parts):
    """Digest of the corner, the netlist and header signoff gives, every input file, and parts."""
    digest = hashlib.sha256()
    digest.update(repr((spice.corner(), spice.vdd(), parts)).encode())
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        given = os.environ.get(name)
        digest.update(name.encode() + (functional_text(Path(given).read_text()).encode() if given else b"-"))
    if not os.environ.get("SIGNOFF_HEADER"):
        digest.update(repr(sorted(spice.CORNERS[spice.corner()].items())).encode())
        digest.update(os.environ.get("SIGNOFF_WIRESCALE", "1").encode())
    for folder in CACHE_INPUTS:
        for path in sorted((spice.ROOT / folder).rglob("*")):
            if path.is_file() and path.suffix in (".py", ".sp", ".sv", ".f", ".txt"):
                digest.update(str(path.relative_to(spice.ROOT)).encode() + path.read_bytes())
    return digest.hexdigest()[:24]


def once(key, compute):
    """(compute(), False), or (its stored result, True) when another bench stored it under key.
    A compute that raises stores nothing."""
    CACHE.mkdir(parents=True, exist_ok=True)
    stored = CACHE / f"{key}.pickle"
    with open(CACHE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.exists():
            with open(stored, "rb") as handle:
                return pickle.load(handle), True
        result = compute()
        with open(stored.with_suffix(".part"), "wb") as handle:
            pickle.dump(result, handle)
        stored.with_suffix(".part").replace(stored)
        return result, False
