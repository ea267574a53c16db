#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lanemeas import MeasureError  # noqa: E402
from scanmodel import pad_eye, read_trace  # noqa: E402

CODES = 128
MID = 64


def read_levels(path):
    """Flip level of every code (mV at the pad, swap 0) from the model's monitor parameter file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0] in ("levels_mv", "offset_mv"):
            try:
                found[words[0]] = [float(w) for w in words[1:]]
            except ValueError:
                raise MeasureError(f"{path}: {words[0]} holds a value that is not a number") from None
    # an array line gives its length first
    counted = found.get("levels_mv", [])
    if len(counted) != CODES + 1 or counted[0] != CODES or len(found.get("offset_mv", [])) != 1:
        raise MeasureError(f"{path}: needs a levels_mv line of {CODES} values and one offset_mv")
    levels = np.array(counted[1:]) - found["offset_mv"][0]
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise MeasureError(f"{path}: the levels do not rise with the code")
    return levels


def scan_counts(bits, pad_mv, levels):
    """Decisions that miss at each code, in both swap states, as a scan of the whole trace counts them.

    In swap 0 code c flips at the pad level L(c), and in swap 1 at -L(c). A 1 read low counts against
    the upper edge and a 0 read high against the lower edge."""
    bits = np.asarray(bits)
    pad = np.asarray(pad_mv, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if bits.shape != pad.shape or bits.ndim != 1 or bits.size == 0:
        raise MeasureError("bits and pad levels must be 1-D and of one length")
    if not np.all((bits == 0) | (bits == 1)) or not np.all(np.isfinite(pad)):
        raise MeasureError("bits must be 0 or 1 and pad levels finite")
    ones, zeros = pad[bits == 1], pad[bits == 0]
    out = {}
    for swap, thresholds in ((0, levels), (1, -levels)):
        out[("upper", swap)] = np.array([np.count_nonzero(ones <= t) for t in thresholds])
        out[("lower", swap)] = np.array([np.count_nonzero(zeros > t) for t in thresholds])
    return out


def plot(folder, output, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    levels = read_levels(folder / "monitor.params")
    trace = read_trace(folder / "pad_trace.txt")
    phase = int(trace[0, 1])
    eye = pad_eye(trace, phase)
    counts = scan_counts(trace[:, 2], trace[:, 3], levels)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    styles = {0: "-", 1: "--"}
    for (edge, swap), values in counts.items():
        thresholds = levels if swap == 0 else -levels
        axis.plot(thresholds, values, styles[swap], color="tab:blue" if edge == "upper" else "tab:red",
                  label=f"{'1s read low' if edge == 'upper' else '0s read high'}, swap {swap}")
    for value, name in ((eye["upper_mv"], "pad eye"), (eye["lower_mv"], None)):
        axis.axvline(value, color="black", linewidth=0.8, label=name)
    axis.set_xlim(1.6 * eye["lower_mv"], 1.6 * eye["upper_mv"])
    axis.set_yscale("symlog", linthresh=1)
    axis.set_ylim(0, 2 * max(int(v.max()) for v in counts.values()) + 1)
    axis.set_xlabel("threshold at the pad (mV, differential)")
    axis.set_ylabel(f"misses in {trace.shape[0]} decisions")
    axis.set_title(f"Threshold scan counts, slot {phase}, {corner} corner (model, plot_scan.py)", fontsize=9)
    axis.legend(fontsize=7, loc="upper center")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the model bench's run folder holding monitor.params and pad_trace.txt")
    parser.add_argument("output")
    parser.add_argument("--corner", required=True)
    args = parser.parse_args()
    plot(args.folder, args.output, args.corner)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError) as error:
        print(f"plot_scan: {error}", file=sys.stderr)
        sys.exit(1)
