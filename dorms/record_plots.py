# ==========================================================================
# record_plots.py  figures of the model records
# ==========================================================================

import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from dorms.records import LIMITS_PCT  # noqa: E402

CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
LEVEL_STYLES   = ("-", "--", ":", "-.")
CREST_COLOURS  = {1: "black", 1.5: "tab:purple", 2: "tab:blue", 3: "tab:orange", 4: "tab:red"}
DPI            = 100
MADE_BY        = "made by make record_plots from build/records (make records)"


def read(folder, name):
    path = folder / f"{name}.json"
    if not path.is_file():
        raise FileNotFoundError(f"no {path}: run make records first")
    return json.loads(path.read_text())


def corners_of(data):
    return [corner for corner in CORNER_COLOURS if corner in data]


def finish(figure, output, made_by=MADE_BY):
    figure.text(0.01, 0.01, made_by, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def crest_factor_plot(data, output, corner="tt"):
    entries = data[corner]["entries"]
    panels = (("square", 10e6), ("sine", 10e6), ("sine", 100e6))
    figure, axes = plt.subplots(1, 3, figsize=(8.5, 3.1), sharey=True)
    for axis, (carrier, frequency) in zip(axes, panels):
        for crest, colour in CREST_COLOURS.items():
            points = sorted((entry["envelope_hz"] / 1e6, entry["error_pct"]) for entry in entries
                            if entry["carrier"] == carrier and entry["frequency"] == frequency
                            and entry["crest"] == crest and entry["on"] != entry["period"])
            if points:
                axis.plot(*zip(*points), marker="o", markersize=3, linewidth=0.8,
                          color=colour, label=f"CF {crest:g}")
        axis.set_xscale("log")
        axis.set_title(f"gated {carrier}, {frequency / 1e6:g} MHz", fontsize=8)
        axis.set_xlabel("envelope frequency, MHz", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("error against a steady sine, %", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Crest-factor error at 70.7 mV rms, model, {corner} corner", fontsize=9)
    finish(figure, output)


def conformance_plot(data, output):
    levels = [level * 1e3 for level in data["levels_v"]]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, frequency in zip(axes, (10e6, 100e6)):
        for corner in corners_of(data["corners"]):
            axis.plot(levels, data["corners"][corner][str(frequency)], marker="o", markersize=3,
                      linewidth=0.8, color=CORNER_COLOURS[corner], label=corner)
        for low, high, limit in LIMITS_PCT:
            if low == high:
                axis.plot([low * 1e3], [limit], "kv")
                axis.plot([low * 1e3], [-limit], "k^")
                continue
            for sign in (1, -1):
                axis.plot([low * 1e3, high * 1e3], [sign * limit] * 2, "k--", linewidth=0.8)
        axis.set_xscale("log")
        axis.set_xticks(levels, [f"{level:g}" for level in levels])
        axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axis.set_ylim(-25, 15)
        axis.set_title(f"{frequency / 1e6:g} MHz", fontsize=8)
        axis.set_xlabel("input, mV peak", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("conformance error, % of reading", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.suptitle("Conformance against 100 mV at 10 MHz, model, tt, slow and fast corners",
                    fontsize=9)
    finish(figure, output)


def frequency_plot(data, output):
    frequencies = [frequency / 1e6 for frequency in data["frequencies_hz"]]
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for corner in corners_of(data["corners"]):
        for style, (level, values) in zip(LEVEL_STYLES, data["corners"][corner].items()):
            axis.plot(frequencies, values, style, linewidth=0.9, color=CORNER_COLOURS[corner],
                      label=f"{corner}, {float(level) * 1e3:g} mV")
    axis.set_xscale("log")
    axis.set_ylim(-40, 15)
    axis.set_xlabel("carrier frequency, MHz", fontsize=8)
    axis.set_ylabel("reading against 10 MHz, %", fontsize=8)
    axis.set_title("Frequency response, model, tt, slow and fast corners", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6, ncol=3)
    finish(figure, output)


def am_plot(data, output, level_v=0.1):
    row = data["levels_v"].index(level_v)
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for corner in corners_of(data["corners"]):
        values = data["corners"][corner]
        axis.plot([hz / 1e3 for hz in data["if_hz"]], values["am_if_db"][row], "-",
                  linewidth=0.9, color=CORNER_COLOURS[corner], label=f"{corner}, 10 MHz carrier")
        axis.plot([hz / 1e3 for hz in data["hf_hz"]], values["am_hf_db"][row], "--",
                  linewidth=0.9, color=CORNER_COLOURS[corner], label=f"{corner}, 100 MHz carrier")
    axis.axhline(-3, color="k", linestyle=":", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_xlabel("modulation frequency, kHz", fontsize=8)
    axis.set_ylabel("VOUT over input modulation, dB", fontsize=8)
    axis.set_title(f"AM response at {level_v * 1e3:g} mV peak, model, tt, slow and fast corners",
                   fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6)
    finish(figure, output)


def agc_plot(data, output, corner="tt"):
    traces = data["corners"][corner]["errors_db"]
    step = data["trace_step_s"] * 1e6
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for offset, (axis, title) in enumerate(zip(axes, ("input up 6 dB", "input down 6 dB"))):
        for style, (index, level) in zip(LEVEL_STYLES, enumerate(data["levels_v"])):
            trace = traces[2 * index + offset]
            axis.plot([sample * step for sample in range(len(trace))], trace, style,
                      linewidth=0.9, color="tab:blue", label=f"{level * 1e3:g} mV")
        for band in (1, -1):
            axis.axhline(band, color="0.5", linewidth=0.6)
        axis.set_xlim(0, 30)
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("time after the step, us", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("level at the detector against its setpoint, dB", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"AGC loop step response, tau_i {data['integrator_s'] * 1e6:.3g} us, "
                    f"model, {corner} corner", fontsize=9)
    finish(figure, output)


def noise_plot(folder, output):
    """VOUT noise density of make noise at each corner, zero input and 20, 100, 200 mV."""
    figure, axes = plt.subplots(1, 3, figsize=(8.5, 3.1), sharey=True)
    for axis, corner in zip(axes, CORNER_COLOURS):
        path = folder / corner / "output_density.txt"
        if not path.is_file():
            raise FileNotFoundError(f"no {path}: run make noise with NOISE_CORNERS=\"tt slow fast\"")
        names = path.read_text().splitlines()[1].lstrip("# ").split()
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != len(names):
            raise ValueError(f"{path}: {data.shape[1]} columns under {len(names)} names")
        for column, name in enumerate(names[1:], start=1):
            if name.endswith("100mhz"):
                continue
            label = "zero input" if name == "zero_input" else name.replace("mv_10mhz", " mV")
            axis.loglog(data[:, 0], data[:, column] * 1e9, linewidth=0.9, label=label)
        axis.set_title(f"{corner}, estimate from .noise", fontsize=8)
        axis.set_xlabel("frequency, Hz", fontsize=8)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("VOUT noise, nV/rtHz", fontsize=8)
    axes[0].legend(fontsize=7)
    finish(figure, output, "made by make record_plots from build/noise (make noise), "
                           "extracted core, 10 MHz carrier")


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: python3 -m dorms.record_plots RECORD_FOLDER OUTPUT_FOLDER [NOISE_FOLDER]",
              file=sys.stderr)
        return 2
    folder, output = Path(argv[1]), Path(argv[2])
    output.mkdir(parents=True, exist_ok=True)
    try:
        crest_factor_plot(read(folder, "crest_factor"), output / "record_crest_factor.png")
        conformance_plot(read(folder, "conformance"), output / "record_conformance.png")
        frequency_plot(read(folder, "frequency"), output / "record_frequency.png")
        am_plot(read(folder, "settling"), output / "record_am.png")
        agc_plot(read(folder, "agc"), output / "record_agc_step.png")
        if len(argv) == 4:
            noise_plot(Path(argv[3]), output / "noise.png")
    except (OSError, KeyError, ValueError) as error:
        print(f"record plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
