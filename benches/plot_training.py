#!/usr/bin/env python3
import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["word_clock", "dcc_i", "dcc_q", "qtrim_q", "swap_i", "swap_q", "swap_quad", "ready"]


class TraceError(RuntimeError):
    pass


def read_trace(path):
    """Columns of the model's training trace as integer arrays keyed by name."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise TraceError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            rows.append([int(field) for field in fields])
        except ValueError:
            raise TraceError(f"{path}:{number}: not integers: {line!r}") from None
    if len(rows) < 2:
        raise TraceError(f"{path}: fewer than two trace lines")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TraceError(f"{path}: word clocks do not increase")
    if np.any((data[:, 1:4] < 0) | (data[:, 1:4] > 63)):
        raise TraceError(f"{path}: a code outside 0..63")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def run_model(params, folder, extra=()):
    vvp = Path(folder) / "model.vvp"
    trace = Path(folder) / "trace.txt"
    build = subprocess.run(["iverilog", "-g2012", "-s", "llavo_model", "-o", str(vvp), "-f", "model/sources.f"],
                           cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise TraceError(f"iverilog failed: {build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", f"+trace={trace}", *extra],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or "ERROR" in run.stdout:
        raise TraceError(f"model run failed: {run.stdout[-2000:]}{run.stderr}")
    return read_trace(trace), run.stdout


def plot(trace, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=110)
    word = trace["word_clock"]
    axis.step(word, trace["dcc_i"], where="post", label="dcc I")
    axis.step(word, trace["dcc_q"], where="post", label="dcc Q")
    axis.step(word, trace["qtrim_q"], where="post", label="qtrim Q")
    done = word[np.argmax(trace["ready"] > 0)] if np.any(trace["ready"] > 0) else word[-1]
    axis.axvline(done, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("word clocks after the logic's reset release")
    axis.set_ylabel("code")
    axis.set_ylim(0, 63)
    axis.set_title(title, fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "training_trace.png"))
    parser.add_argument("--title", default="Training trace on the model")
    args, extra = parser.parse_known_args()
    with tempfile.TemporaryDirectory() as folder:
        trace, output = run_model(Path(args.params).resolve(), folder, extra)
    plot(trace, args.out, args.title)
    print(output.strip())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TraceError, subprocess.TimeoutExpired) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        sys.exit(1)
