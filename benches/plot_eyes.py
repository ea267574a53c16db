#!/usr/bin/env python3
import argparse
import io
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import lanemeas  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
OUTPUT = ROOT / "doc" / "plots" / "eye_slow_wires.png"
TRACE_POINTS = 121             # points a trace over two UIs
COLOURS = ("tab:blue", "tab:orange")


class EyePlotError(RuntimeError):
    pass


def header_value(text, name, path):
    found = re.findall(rf"(?mi)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not found:
        raise EyePlotError(f"{path} sets no {name}")
    return float(found[-1])


def data_folder(folder):
    """The folder holding lane.dat: the one given, or its train_lane as a sign-off run leaves it."""
    folder = Path(folder)
    for candidate in (folder, folder / "train_lane"):
        if (candidate / "lane.dat").is_file():
            return candidate
    raise EyePlotError(f"{folder} holds no lane.dat")


def read_eye(folder, corner):
    """Folded eye of one lane run: traces two UIs wide about the sampling instant, and its figures.

    The run's corner header (corner.spice, written beside lane.dat) gives vdd and wirescale, and
    its vdd must be the named corner's.
    """
    folder = data_folder(folder)
    header = folder / "corner.spice"
    if not header.is_file():
        raise EyePlotError(f"{folder} holds no corner.spice")
    text = header.read_text(errors="replace")
    vdd = header_value(text, "vdd", header)
    wirescale = header_value(text, "wirescale", header)
    if corner not in spice.CORNERS:
        raise EyePlotError(f"unknown corner {corner!r}")
    if abs(vdd - spice.CORNERS[corner]["vdd"]) > 1e-6:
        raise EyePlotError(f"{header}: vdd {vdd} V is not the {corner} corner's")

    # lane.measure takes vdd from the environment, so the run's own is set for the call.
    data = spice.read_wrdata(folder / "lane.dat", lane.saved_vectors())
    saved = os.environ.get("SIGNOFF_VDD")
    os.environ["SIGNOFF_VDD"] = repr(vdd)
    try:
        figures, result, (t_start, t_stop) = lane.measure(folder, float(data["time"][-1]),
                                                          lane.drift_periods(wirescale))
    finally:
        if saved is None:
            del os.environ["SIGNOFF_VDD"]
        else:
            os.environ["SIGNOFF_VDD"] = saved

    ui = lane.UI
    centre = result["centre_time"]
    first = int(np.ceil((t_start + ui - centre) / ui - 1e-9))
    last = int(np.floor((t_stop - ui - centre) / ui + 1e-9))
    if last < first:
        raise EyePlotError(f"{folder}: the compared window is shorter than two UIs")
    relative = np.linspace(-ui, ui, TRACE_POINTS)
    instants = centre + ui * np.arange(first, last + 1)
    traces = np.interp(instants[:, None] + relative[None, :], data["time"], data["rxdiff"])
    return {"relative": relative, "traces": traces, "wirescale": wirescale, "figures": figures}


def label(eye):
    figures = eye["figures"]
    return (f"wire loads x{eye['wirescale']:g}: {figures['eye_height_mv']:.1f} mV, "
            f"{figures['eye_width_ui']:.2f} UI, {figures['errors']} errors in {figures['bits']} bits")


def plot(eyes, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection

    figure, axes = plt.subplots(1, len(eyes), figsize=(3.3 * len(eyes), 3.0), dpi=90, sharey=True, squeeze=False)
    span = max(float(np.max(np.abs(eye["traces"]))) for eye in eyes) * 1e3
    for axis, eye, colour in zip(axes[0], eyes, COLOURS):
        x = eye["relative"] * 1e12
        lines = [np.column_stack([x, trace * 1e3]) for trace in eye["traces"]]
        axis.add_collection(LineCollection(lines, colors=colour, linewidths=0.4, alpha=0.3, rasterized=True))
        axis.axhline(0, color="0.5", linewidth=0.6)
        axis.axvline(0, color="tab:red", linewidth=0.6, linestyle="--")
        axis.set_xlim(x[0], x[-1])
        axis.set_ylim(-1.1 * span, 1.1 * span)
        axis.set_xlabel("time from sampling instant (ps)", fontsize=8)
        axis.set_title(label(eye), fontsize=7)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("far-end differential (mV)", fontsize=8)
    figure.suptitle(f"Far-end eye, {corner} corner, schematic lane runs (drawn by benches/plot_eyes.py)",
                    fontsize=8)
    figure.tight_layout()

    # A palette of 64 colours keeps the many translucent traces under 100 kB.
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("single", help="lane run folder with wire loads as drawn")
    parser.add_argument("doubled", help="lane run folder with doubled wire loads")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args()
    eyes = [read_eye(folder, args.corner) for folder in (args.single, args.doubled)]
    if eyes[0]["wirescale"] >= eyes[1]["wirescale"]:
        raise EyePlotError(f"the second run's wirescale ({eyes[1]['wirescale']:g}) is not above the first's "
                           f"({eyes[0]['wirescale']:g})")
    plot(eyes, args.out, args.corner)
    for eye in eyes:
        print(label(eye))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (EyePlotError, spice.SimError, lanemeas.MeasureError, OSError) as error:
        print(f"plot_eyes: {error}", file=sys.stderr)
        sys.exit(1)
