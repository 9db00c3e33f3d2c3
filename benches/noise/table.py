# ==========================================================================
# table.py  output noise record at each corner and its table
# ==========================================================================

import argparse
import math
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dorms import noise

CONFIG       = Path("benches/noise/noise.toml")
OUTPUT       = Path("build/noise")
BENCHES      = ("rppd_check", "macro_zero", "sqin", "held")
CONTRIBUTORS = 5


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(corner, bench):
    """Run one bench at one corner and return its run folder."""
    out = OUTPUT / corner / bench
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "-j", "1", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (OUTPUT / corner / f"{bench}.log").write_text(log)
    if result.returncode != 0:
        first = log.strip().splitlines()[0] if log.strip() else "no output"
        raise ValueError(f"signoff sim {bench} --corner {corner} exited with "
                         f"{result.returncode}: {first}")
    return out / "spec" / bench / corner


# --------------------------------------------------------------------------
# Figures of one corner
# --------------------------------------------------------------------------

def reading_figures(sqin_folder, held_folder):
    """Noise at VOUT at each level and carrier, and the output density curves."""
    held_entries = {level: noise.read_totals(held_folder / f"held_totals_{level}.txt")
                    for level in noise.LEVELS_MV}
    scopes = noise.run_netlist(held_folder)
    rows, curves = [], {}
    for level in noise.LEVELS_MV:
        frequency, onoise, inoise = noise.sqin_record(sqin_folder, level)
        held_frequency, core, transimpedance = noise.held_record(held_folder, level)
        transfer = transimpedance / transimpedance[0]
        reading = 1e-3 * noise.logged(held_folder, f"vout_mv_{level}")
        irms = noise.GM * level * 1e-3 / math.sqrt(2)
        ib = noise.held_current(held_folder, level)
        loop_gain = transimpedance[0] * ib / reading
        core_rms = noise.band_rms(held_frequency, core)
        stage_rms = noise.selected_rms(held_entries[level], scopes, noise.output_stage)
        loop_hz = noise.bandwidth_3db(held_frequency, transfer)

        for mhz in noise.CARRIERS_MHZ:
            carrier = mhz * 1e6
            impedance = (noise.density_at(frequency, onoise, carrier)
                         / noise.density_at(frequency, inoise, carrier))
            carrier_volts = irms * impedance
            folded = noise.folded_output_rms((frequency, onoise), carrier, carrier_volts,
                                             (held_frequency, transfer), reading)
            total = math.hypot(folded, core_rms)
            shift = noise.band_power(frequency, onoise, noise.SQIN_LOW, noise.SQIN_HIGH) \
                / (2 * carrier_volts ** 2)
            rows.append({
                "level": level, "mhz": mhz, "reading_mv": 1e3 * reading,
                "in_pa": 1e12 * noise.density_at(frequency, inoise, carrier),
                "folded_uv": 1e6 * folded, "core_uv": 1e6 * core_rms,
                "stage_uv": 1e6 * stage_rms, "total_uv": 1e6 * total,
                "total_pct": 100 * total / reading, "loop_khz": 1e-3 * loop_hz,
                "loop_gain": loop_gain,
                "shift_pct": 100 * shift,
            })

            # density curve at VOUT on the held record's grid
            relative = noise.folded_density(frequency, onoise, carrier, held_frequency) / carrier_volts
            curves[level, mhz] = np.sqrt(core ** 2 + (reading * relative * transfer) ** 2)
            rows[-1]["density_nv"] = 1e9 * noise.density_at(held_frequency, curves[level, mhz], noise.SPOT)
        curves["frequency"] = held_frequency
    return rows, curves


def corner_figures(folders, rppd):
    for folder in folders.values():
        noise.check_log(folder)
    zero_folder = folders["macro_zero"]
    zero_entries = noise.read_totals(zero_folder / "macro_zero_totals.txt")
    zero_scopes = noise.run_netlist(zero_folder)
    frequency, densities = noise.read_spectrum(zero_folder / "macro_zero.txt", ["onoise"])
    zero = {
        "vout_mv": noise.zero_input_state(zero_folder),
        "total_uv": 1e6 * noise.band_rms(frequency, densities["onoise"]),
        "density_nv": 1e9 * noise.density_at(frequency, densities["onoise"], noise.SPOT),
        "stage_uv": 1e6 * noise.selected_rms(zero_entries, zero_scopes, noise.output_stage),
        "contributors": noise.contributors(zero_entries, zero_scopes, CONTRIBUTORS),
        "total_summary_uv": 1e6 * noise.total(zero_entries),
        "frequency": frequency, "density": densities["onoise"],
    }
    rows, curves = reading_figures(folders["sqin"], folders["held"])

    # unphysical generators in every summary
    summaries = [zero_folder / "macro_zero_totals.txt"]
    summaries += [folders["held"] / f"held_totals_{level}.txt" for level in noise.LEVELS_MV]
    summaries += [folders["sqin"] / f"sqin_totals_{level}_{mhz}.txt"
                  for level in noise.LEVELS_MV for mhz in noise.CARRIERS_MHZ]
    unphysical = sorted({f"{path.name}: {name}" for path in summaries
                         for name in noise.unphysical(noise.read_totals(path))})

    # largest contributors at each level, the loop core and the input
    held_scopes = noise.run_netlist(folders["held"])
    sqin_scopes = noise.run_netlist(folders["sqin"])
    ranked = {}
    for level in noise.LEVELS_MV:
        entries = noise.read_totals(folders["held"] / f"held_totals_{level}.txt")
        ranked["held", level] = (noise.total(entries),
                                 noise.contributors(entries, held_scopes, CONTRIBUTORS))
        entries = noise.read_totals(folders["sqin"] / f"sqin_totals_{level}_10.txt")
        ranked["sqin", level] = (noise.total(entries),
                                 noise.contributors(entries, sqin_scopes, CONTRIBUTORS))
    return {"rppd": rppd, "zero": zero, "rows": rows, "curves": curves,
            "unphysical": unphysical, "ranked": ranked}


def write_curves(path, figures):
    curves = figures["curves"]
    zero = figures["zero"]
    frequency = curves["frequency"]
    columns = [frequency, noise.interpolate(zero["frequency"], zero["density"], frequency)]
    names = ["frequency_hz", "zero_input"]
    for level in noise.LEVELS_MV:
        for mhz in noise.CARRIERS_MHZ:
            columns.append(curves[level, mhz])
            names.append(f"{level}mv_{mhz}mhz")
    header = "VOUT noise density in V/rtHz, estimate from .noise\n" + " ".join(names)
    np.savetxt(path, np.column_stack(columns), fmt="%.6e", header=header)


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

def share(rms, total):
    return f"{100 * (rms / total) ** 2:5.1f} %"


def write_table(path, results, failures, timing):
    lines = [
        "DORMS output noise, estimate from .noise",
        "",
        "ngspice has no periodic noise analysis and its devices are silent in transient, so",
        "every figure below is an estimate from .noise at a DC operating point. The drawn",
        "core is simulated from its extracted layout and the other blocks from their",
        "schematics, at nominal (no mismatch). Noise is integrated from 1 kHz to 100 MHz.",
        "",
        "1. rppd in .noise",
        "",
        f"One output load unit (rppd w=3.2u l=9.43u) carries 100 uA. Its density at "
        f"{noise.RPPD_SPOT / 1e6:g} MHz is",
        f"compared with 4kTR of its own resistance, and the record fails beyond "
        f"{100 * noise.RPPD_TOLERANCE:g} %.",
        "",
        f"{'corner':<8}{'R ohm':>10}{'nV/rtHz':>10}{'4kTR':>10}{'ratio':>9}  verdict",
    ]
    for corner, figures in results.items():
        rppd = figures["rppd"]
        verdict = "pass" if abs(rppd["ratio"] - 1) <= noise.RPPD_TOLERANCE else "FAILED"
        lines.append(f"{corner:<8}{rppd['resistance_ohm']:>10.1f}{rppd['density_nv']:>10.3f}"
                     f"{rppd['expected_nv']:>10.3f}{rppd['ratio']:>9.4f}  {verdict}")

    complete = {corner: figures for corner, figures in results.items() if "zero" in figures}
    lines += [
        "",
        "2. Zero input",
        "",
        "The whole macro (test pins idle) at its DC operating point, which is its",
        "zero-input state. The output stage is the output mirror, its loads and the",
        "IB8a units.",
        "",
        f"{'corner':<8}{'VOUT mV':>9}{'uV rms':>9}{'nV/rtHz':>9}{'stage uV':>10}",
        f"{'':<8}{'':>9}{'':>9}{'100 kHz':>9}",
    ]
    for corner, figures in complete.items():
        zero = figures["zero"]
        lines.append(f"{corner:<8}{zero['vout_mv']:>9.3f}{zero['total_uv']:>9.2f}"
                     f"{zero['density_nv']:>9.2f}{zero['stage_uv']:>10.2f}")
    for corner, figures in complete.items():
        zero = figures["zero"]
        lines += ["", f"Largest contributors at zero input, {corner}, share of the noise power:", ""]
        for cell, group, rms, devices in zero["contributors"]:
            lines.append(f"  {share(rms, 1e-6 * zero['total_summary_uv'])}  {cell:<12}{group} ({devices})")

    lines += [
        "",
        "3. At a reading",
        "",
        "A reading has no DC operating point, so its noise is estimated in two parts. The",
        "folded part is the noise of V(SQIN) beside the carrier, from the transconductor,",
        "servo and squarer with Ib held at Gm·Vpeak/sqrt(2) (Gm = 1 mS) and V1 held still.",
        "Ib follows the RMS of carrier and noise, so each sideband moves Ib by 1/sqrt(2) of",
        "its density relative to the carrier, and the two sidebands add in power. The loop",
        "core part is .noise at VOUT of the core with Ib held by a DC current into ISA and a",
        "diode unit standing in for the squared signal, so the loop keeps its gain of 4 from",
        "ISA to Ib and its time constant. The stand-in's own noise is taken out. The same run",
        "gives the loop's transfer into VOUT, which filters the folded part.",
        "",
        "The columns are the input noise current density at the carrier (in), the folded",
        "and core parts at VOUT, the share of the core part from the output mirror, its",
        "loads and IB8a (stage), their sum in uV rms and in % of the reading, the density",
        "at 100 kHz, the loop's -3 dB frequency and gain from ISA to Ib, and the reading's",
        "rise from the noise power at SQIN from 1 kHz to 1 GHz (shift).",
        "",
        f"{'corner':<8}{'level':>6}{'carrier':>8}{'reading':>8}{'in':>8}{'folded':>8}"
        f"{'core':>7}{'stage':>7}{'total':>7}{'total':>8}{'density':>8}{'loop':>6}{'gain':>6}{'shift':>8}",
        f"{'':<8}{'mV':>6}{'MHz':>8}{'mV':>8}{'pA/rtHz':>8}{'uV':>8}"
        f"{'uV':>7}{'uV':>7}{'uV':>7}{'%':>8}{'nV/rtHz':>8}{'kHz':>6}{'':>6}{'%':>8}",
    ]
    for corner, figures in complete.items():
        for row in figures["rows"]:
            lines.append(
                f"{corner:<8}{row['level']:>6}{row['mhz']:>8}{row['reading_mv']:>8.1f}"
                f"{row['in_pa']:>8.2f}{row['folded_uv']:>8.1f}{row['core_uv']:>7.1f}"
                f"{row['stage_uv']:>7.1f}{row['total_uv']:>7.1f}{row['total_pct']:>8.4f}"
                f"{row['density_nv']:>8.0f}{row['loop_khz']:>6.0f}{row['loop_gain']:>6.2f}"
                f"{row['shift_pct']:>8.4f}")
    for corner, figures in complete.items():
        for level in noise.LEVELS_MV:
            total, ranked = figures["ranked"]["held", level]
            lines += ["", f"Largest contributors to the loop core at {level} mV, {corner}:", ""]
            for cell, group, rms, devices in ranked:
                lines.append(f"  {share(rms, total)}  {cell:<12}{group} ({devices})")
            total, ranked = figures["ranked"]["sqin", level]
            lines += ["", f"Largest contributors to V(SQIN) at 10 MHz, {level} mV, {corner}:", ""]
            for cell, group, rms, devices in ranked:
                lines.append(f"  {share(rms, total)}  {cell:<12}{group} ({devices})")

    lines += ["", "4. Checks and run time", ""]
    for corner, figures in complete.items():
        found = figures["unphysical"]
        lines.append(f"{corner}: {len(found)} negative or NaN generators in the noise summaries")
        lines += [f"  {name}" for name in found]
    lines.append("")
    for corner, (wall, cpu) in timing.items():
        lines.append(f"{corner:<8}{wall:.0f} s wall, {cpu:.0f} s CPU for {len(BENCHES)} benches")
    if failures:
        lines += ["", "FAILED:"] + [f"  {failure}" for failure in failures]
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description="output noise record, estimate from .noise")
    parser.add_argument("--corners", nargs="*", default=["tt"])
    options = parser.parse_args(argv[1:])

    results, failures, timing = {}, [], {}
    for corner in options.corners:
        (OUTPUT / corner).mkdir(parents=True, exist_ok=True)
        start_wall, start_cpu = time.monotonic(), cpu_seconds()
        try:
            # a silent resistor voids every other figure, so the corner stops there
            rppd = noise.rppd_figures(simulate(corner, "rppd_check"))
            if abs(rppd["ratio"] - 1) > noise.RPPD_TOLERANCE:
                results[corner] = {"rppd": rppd}
                raise ValueError(f"rppd noise is {rppd['ratio']:.3f} of 4kTR, so the "
                                 "other benches were not run")
            folders = {bench: simulate(corner, bench) for bench in BENCHES[1:]}
            results[corner] = corner_figures(folders, rppd)
            write_curves(OUTPUT / corner / "output_density.txt", results[corner])
        except ValueError as error:
            failures.append(f"{corner}: {error}")
        timing[corner] = (time.monotonic() - start_wall, cpu_seconds() - start_cpu)
        print(f"{corner}: {timing[corner][0]:.0f} s wall, {timing[corner][1]:.0f} s CPU", flush=True)

    write_table(OUTPUT / "table.txt", results, failures, timing)
    print((OUTPUT / "table.txt").read_text())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
