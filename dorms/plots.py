# ==========================================================================
# plots.py  datasheet curves from a sign-off run's bench logs
# ==========================================================================

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from dorms.figures import CONFORMANCE_LEVELS_MV, HF_LEVELS_MV  # noqa: E402

FIGURE_LINE    = re.compile(r"^(\w+) = (\S+)$")
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
MADE_BY        = "made by make plots from build/signoff/dorms of signoff run signoff/dorms.toml"


def read_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def law_plot(run, bench, names, levels, limits, title):
    """Conformance error against level, one line a run, coloured by corner."""
    runs = sorted((run / "spec" / bench).glob("*/post.log"))
    if not runs:
        raise ValueError(f"no {bench} runs under {run}")

    figure, axes = plt.subplots(figsize=(5.5, 3.9), dpi=110)
    labelled = set()
    for log in runs:
        corner = log.parent.name.split("_")[0]
        figures = read_figures(log)
        missing = [names.format(level=level) for level in levels
                   if names.format(level=level) not in figures]
        if missing:
            raise ValueError(f"{log}: no {', '.join(missing)}")
        errors = [figures[names.format(level=level)] for level in levels]
        label = None if corner in labelled else corner
        labelled.add(corner)
        axes.plot(levels, errors, marker="o", markersize=3, linewidth=0.8,
                  color=CORNER_COLOURS[corner], label=label)

    # specification limits
    for low, high, limit in limits:
        axes.plot([low, high], [limit, limit], "k--", linewidth=0.8)
        axes.plot([low, high], [-limit, -limit], "k--", linewidth=0.8)

    axes.set_xscale("log")
    axes.set_xticks(levels, [str(level) for level in levels])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_ylabel("conformance error, % of reading")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, MADE_BY, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure, axes


def source(run):
    """The drawn blocks extracted for the run, or the schematic when none was."""
    drawn = sorted(folder.name for folder in (run / "cells").glob("*") if folder.is_dir())
    return "extracted core" if drawn else "schematic"


def conformance_plot(run, output):
    figure, axes = law_plot(run, "conformance", "law_error_{level}_pct", CONFORMANCE_LEVELS_MV,
                            [(40, 200, 5), (20, 20, 10)],
                            f"Law conformance at 10 MHz, {source(run)}, ten seeds a corner")
    axes.plot([20], [10], "kv")
    axes.plot([20], [-10], "k^")
    axes.set_xlabel("input, mV peak at 10 MHz")
    figure.savefig(output)
    plt.close(figure)


def hf_plot(run, output):
    figure, axes = law_plot(run, "hf", "law_error_100mhz_{level}_pct", HF_LEVELS_MV,
                            [(40, 200, 5), (20, 20, 10)],
                            f"Law conformance at 100 MHz against 100 mV at 10 MHz, {source(run)}")
    axes.plot([20], [10], "kv")
    axes.plot([20], [-10], "k^")
    axes.set_xlabel("input, mV peak at 100 MHz")
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m dorms.plots RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    run, output = Path(argv[1]), Path(argv[2])
    output.mkdir(parents=True, exist_ok=True)
    conformance_plot(run, output / "conformance.png")
    hf_plot(run, output / "conformance_100mhz.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
