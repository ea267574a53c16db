#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$")


class WidthsError(RuntimeError):
    pass


def read_widths(path):
    """UI widths before and after correction (ps) from a clocks run's printed figures."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        found = FIGURE.match(line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise WidthsError(f"{path}: {line!r} is not a number") from None
    before, after = [], []
    for k in range(4):
        for name, out in ((f"ui_w{k}_uncorrected_ps", before), (f"ui_w{k}_ps", after)):
            if name not in figures:
                raise WidthsError(f"{path}: no {name}")
            out.append(figures[name])
    if any(not 20.0 < w < 60.0 for w in before + after):
        raise WidthsError(f"{path}: a UI width outside 20 to 60 ps")
    return before, after


def plot(cases, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(cases), figsize=(2.2 * len(cases) + 1, 3.2), dpi=110, sharey=True,
                                squeeze=False)
    for axis, (label, (before, after)) in zip(axes[0], cases):
        slots = range(4)
        axis.plot(slots, before, "o--", color="tab:red", label="code 32")
        axis.plot(slots, after, "o-", color="tab:blue", label="logic's codes")
        axis.axhline(40.0, color="grey", linewidth=0.8)
        axis.set_xticks(list(slots), [f"w{k}" for k in slots])
        axis.set_title(label, fontsize=8)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("UI width at the mux gates (ps)")
    axes[0][0].legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="LABEL=FILE, a clocks run's printed figures")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "ui_widths.png"))
    args = parser.parse_args()
    cases = []
    for run in args.runs:
        label, _, path = run.partition("=")
        if not path:
            raise WidthsError(f"{run!r} is not LABEL=FILE")
        cases.append((label, read_widths(path)))
    plot(cases, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WidthsError, OSError) as error:
        print(f"plot_ui_widths: {error}", file=sys.stderr)
        sys.exit(1)
