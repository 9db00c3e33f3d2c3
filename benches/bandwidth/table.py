# ==========================================================================
# table.py  frequency sweep of the level staircase and its table
# ==========================================================================

import argparse
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dorms import figures

CONFIG      = Path("benches/bandwidth/bandwidth.toml")
SIGNOFF     = Path("signoff/dorms.toml")
LIMITS      = Path("signoff/dorms.limits.toml")
OUTPUT      = Path("build/bandwidth")
CORNERS     = ("tt", "slow", "fast")
SWEPT_MHZ   = (20, 30, 50, 70)
HF_MHZ      = (10, 100)
LEVELS_MV   = figures.HF_LEVELS_MV
HF_FOLDERS  = (Path("build/signoff/dorms/spec/hf"), Path("build/signoff/dorms.sim.hf/spec/hf"))
HF_SOURCES  = ("cells/*.spice", "layout/*.py", "benches/hf.sp", "benches/common/*.inc")
RESULT      = re.compile(r"^bandwidth (\w+) freq=(\w+): (.*)$")


# --------------------------------------------------------------------------
# Limits
# --------------------------------------------------------------------------

def rows(path):
    return {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}


def level_limits():
    locked = rows(LIMITS)
    return {level: locked["conformance_20" if level == 20 else "conformance_40_200"]["max"]
            for level in LEVELS_MV}


def drift_limit():
    return rows(SIGNOFF)["hf_drift"]["max"]


# --------------------------------------------------------------------------
# Readings
# --------------------------------------------------------------------------

def drawn_cells():
    cells = tomllib.loads(SIGNOFF.read_text()).get("cell", [])
    return [cell["name"] for cell in cells if "layout" in cell]


def hf_run(corner):
    """10 and 100 MHz readings of an hf run at corner that is newer than its sources."""
    newest = max(path.stat().st_mtime for pattern in HF_SOURCES for path in Path().glob(pattern))
    for base in HF_FOLDERS:
        folder = base / corner
        records = [folder / "hf_10meg.txt", folder / "hf_100meg.txt"]
        netlist = folder / "cells.spice"
        if not all(path.is_file() for path in records + [netlist]):
            continue
        if min(path.stat().st_mtime for path in records) < newest:
            continue

        # only a run on the extracted core counts
        text = netlist.read_text()
        if not all(f"* {cell}, extracted" in text for cell in drawn_cells()):
            continue

        time, signals = figures.read_output(folder, "hf_10meg.txt")
        reference, reference_drift = figures.reading(time, signals["vout"], figures.IF_FREQUENCY,
                                                     figures.HF_REFERENCE_END)
        time, signals = figures.read_output(folder, "hf_100meg.txt")
        readings, drifts = figures.hf_staircase(time, signals["vout"], figures.HF_FREQUENCY)
        return folder, {
            10: ({100: 1e3 * reference}, {100: reference_drift}),
            100: ({level: 1e3 * value for level, value in readings.items()}, drifts),
        }
    return None, {}


def parse(log, corner, frequencies_mhz):
    """Readings and drifts of each run from the lines 'bandwidth CORNER freq=F: ...'."""
    results = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if not match or match.group(1) != corner:
            continue
        values = {}
        for item in match.group(3).split(","):
            name, _, value = item.strip().partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                values = None
                break
        if values is None:
            continue
        mhz = round(values.get("frequency_mhz", 0))
        if f"{mhz}meg" != match.group(2) or mhz not in frequencies_mhz:
            raise ValueError(f"run freq={match.group(2)} at {corner} read {mhz} MHz")
        try:
            results[mhz] = ({level: values[f"reading_{level}_mv"] for level in LEVELS_MV},
                            {level: values[f"drift_{level}_pct_us"] for level in LEVELS_MV})
        except KeyError as error:
            raise ValueError(f"no figure {error} at {corner}, {mhz} MHz") from None
    return results


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sweep(corner, frequencies_mhz, jobs):
    # longest runs first, so the two workers finish together
    values = ",".join(f"{mhz}meg" for mhz in sorted(frequencies_mhz, reverse=True))
    command = ["signoff", "sim", str(CONFIG), "bandwidth", "--corner", corner,
               "--at", f"freq={values}", "-j", str(jobs), "--out", str(OUTPUT / corner)]
    start = cpu_seconds()
    result = subprocess.run(command, capture_output=True, text=True)
    cpu = cpu_seconds() - start
    log = result.stdout + result.stderr
    (OUTPUT / f"{corner}.log").write_text(log)

    if result.returncode not in (0, 1):
        raise ValueError(f"signoff sim bandwidth --corner {corner} exited with {result.returncode}")
    return parse(log, corner, frequencies_mhz), cpu


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

def holds_to(entries, limit, settled):
    """Highest frequency up to which every measured frequency holds the limit."""
    highest = None
    for mhz, entry in entries:
        if entry is None:
            break
        error, drift = entry
        if abs(error) > limit or not settled(drift):
            break
        highest = mhz
    return f"{highest} MHz" if highest else "none"


def write_table(path, results, sources, cpu, limits, drift_max):
    frequencies = sorted({mhz for corner in results.values() for mhz in corner})

    def settled(drift):
        return abs(drift) <= drift_max

    errors = {}
    for corner, runs in results.items():
        reference = runs.get(10)
        for mhz, run in runs.items():
            if run is None or reference is None:
                continue
            readings, drifts = run
            reference_mv, reference_drift = reference[0][100], reference[1][100]
            for level, error in figures.errors_against(readings, reference_mv).items():
                drift = max(drifts[level], reference_drift, key=abs)
                errors[corner, level, mhz] = (error, drifts[level], drift)

    def cell(corner, level, mhz, index, digits):
        if mhz in results[corner] and results[corner][mhz] is None:
            return "failed"
        entry = errors.get((corner, level, mhz))
        if entry is None:
            return "-"
        mark = "" if settled(entry[1]) else "*"
        return f"{entry[index]:+.{digits}f}{mark}"

    columns = "".join(f"{f'{mhz} MHz':>11}" for mhz in frequencies)
    lines = [
        "DORMS conformance against IF frequency, extracted core, nominal (no mismatch)",
        "",
        "Error in % of reading, normalised at 100 mV peak and 10 MHz at the same corner.",
        f"An asterisk marks a reading that drifts by more than {drift_max} %/us. Such a reading,",
        "or an unsettled reference, does not count as holding its limit. Holds to is the",
        "highest frequency up to which every measured frequency holds the level's limit.",
        "",
        f"{'corner':<8}{'level':>8}{'limit':>8}{columns}{'holds to':>11}",
    ]
    for corner in results:
        for level in LEVELS_MV:

            # a failed run ends the climb, a level that a run did not read is passed over
            entries = []
            for mhz in frequencies:
                if mhz in results[corner] and results[corner][mhz] is None:
                    entries.append((mhz, None))
                elif (corner, level, mhz) in errors:
                    error, _, drift = errors[corner, level, mhz]
                    entries.append((mhz, (error, drift)))

            limit = limits[level]
            cells = "".join(f"{cell(corner, level, mhz, 0, 2):>11}" for mhz in frequencies)
            lines.append(f"{corner:<8}{f'{level} mV':>8}{f'{limit:g} %':>8}{cells}"
                         f"{holds_to(entries, limit, settled):>11}")

    lines += ["", "Drift of each reading over its window in %/us.", "",
              f"{'corner':<8}{'level':>8}{columns}"]
    for corner in results:
        for level in LEVELS_MV:
            cells = "".join(f"{cell(corner, level, mhz, 1, 3):>11}" for mhz in frequencies)
            lines.append(f"{corner:<8}{f'{level} mV':>8}{cells}")

    lines += ["", "Source of each corner's 10 and 100 MHz readings, and CPU time of its runs:", ""]
    for corner in results:
        lines.append(f"{corner:<8}{sources[corner]}, {cpu[corner]:.0f} s")
    lines.append(f"{'total':<8}{sum(cpu.values()):.0f} s")

    failed = [f"{corner}/{mhz} MHz" for corner, runs in results.items()
              for mhz, run in runs.items() if run is None]
    if failed:
        lines += ["", "failed runs: " + ", ".join(failed)]
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description="sweep the level staircase in IF frequency")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv[1:])

    limits = level_limits()
    drift_max = drift_limit()
    OUTPUT.mkdir(parents=True, exist_ok=True)

    results, sources, cpu = {}, {}, {}
    for corner in options.corners:
        folder, results[corner] = hf_run(corner)
        frequencies = list(SWEPT_MHZ)
        if folder is None:
            frequencies += HF_MHZ
            sources[corner] = "bandwidth deck"
        else:
            sources[corner] = f"hf run in {folder}"
        try:
            runs, cpu[corner] = sweep(corner, frequencies, options.jobs)
        except ValueError as error:
            print(error, file=sys.stderr)
            runs, cpu[corner] = {}, 0.0
        for mhz in frequencies:
            results[corner][mhz] = runs.get(mhz)
        print(f"{corner}: {len(runs)} of {len(frequencies)} runs done, {cpu[corner]:.0f} CPU s",
              flush=True)

    write_table(OUTPUT / "table.txt", results, sources, cpu, limits, drift_max)
    print((OUTPUT / "table.txt").read_text())
    return 1 if any(run is None for runs in results.values() for run in runs.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
