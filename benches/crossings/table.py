# ==========================================================================
# table.py  crossing runs and their table of figures
# ==========================================================================

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG   = Path("benches/crossings/crossings.toml")
BENCHES  = ("gm", "sq", "tsrc", "ls", "cmp", "servo", "zero_input", "conformance")
OUTPUT   = Path("build/crossings")
FIGURES  = re.compile(r"^(\w+) (\w+): (.*)$")
MISSED   = re.compile(r"^row (\w+), (missed|not measured)")


def crossings(config):
    corners = tomllib.loads(config.read_text()).get("corner", [])
    names = [corner["name"] for corner in corners]
    if not names:
        raise ValueError(f"{config} holds no crossing")
    return names


def parse(log, bench, corner):
    """Figures of one run from the line 'BENCH CORNER: name=value, ...'."""
    for line in log.splitlines():
        match = FIGURES.match(line.strip())
        if match and match.group(1) == bench and match.group(2) == corner:
            figures = {}
            for item in match.group(3).split(","):
                name, _, value = item.strip().partition("=")
                if not name or not value:
                    raise ValueError(f"garbled figure {item!r} of {bench} at {corner}")
                figures[name] = value
            if figures:
                return figures
    raise ValueError(f"no figures of {bench} at {corner}")


def missed(log):
    return [match.group(1) for match in map(MISSED.match, log.splitlines()) if match]


def run(bench, corner):
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "0"]
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    folder = OUTPUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{bench}.log").write_text(log)

    # A missed row makes signoff sim exit 1, and its figures still count.
    if result.returncode not in (0, 1):
        raise ValueError(f"signoff sim {bench} --corner {corner} exited with {result.returncode}")
    return parse(log, bench, corner), missed(log)


def write_table(path, names, results, rows_missed):
    rows = sorted({(bench, figure) for corner in names for bench, figures in results[corner].items()
                   if figures is not None for figure in figures})
    width = max([len(f"{bench}.{figure}") for bench, figure in rows] + [12])
    lines = ["".join([f"{'figure':<{width}}"] + [f"  {name:>18}" for name in names])]
    for bench, figure in rows:
        cells = []
        for name in names:
            figures = results[name].get(bench)
            if figures is None:
                cells.append("failed")
            elif figure in figures:
                cells.append(figures[figure])
            else:
                cells.append("-")
        lines.append("".join([f"{bench + '.' + figure:<{width}}"] + [f"  {cell:>18}" for cell in cells]))
    failed = [f"{name}/{bench}" for name in names for bench, figures in results[name].items()
              if figures is None]
    if failed:
        lines.append("")
        lines.append("failed runs: " + ", ".join(failed))
    if rows_missed:
        lines.append("")
        lines.append("rows missed: " + ", ".join(rows_missed))
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description="run the benches at the corner crossings")
    parser.add_argument("--corners", nargs="*", help="crossings to run, all when omitted")
    parser.add_argument("--benches", nargs="*", default=list(BENCHES))
    options = parser.parse_args(argv[1:])

    names = crossings(CONFIG)
    chosen = options.corners or names
    unknown = [name for name in chosen if name not in names]
    if unknown:
        print(f"unknown crossings: {unknown}", file=sys.stderr)
        return 2

    results = {}
    rows_missed = []
    for name in chosen:
        results[name] = {}
        for bench in options.benches:
            try:
                results[name][bench], rows = run(bench, name)
                rows_missed += [f"{name}/{row}" for row in rows]
            except ValueError as error:
                print(error, file=sys.stderr)
                results[name][bench] = None
            print(f"{name} {bench}: {'failed' if results[name][bench] is None else 'done'}", flush=True)

    OUTPUT.mkdir(parents=True, exist_ok=True)
    write_table(OUTPUT / "table.txt", chosen, results, rows_missed)
    print((OUTPUT / "table.txt").read_text())
    return 1 if any(figures is None for bench_results in results.values()
                    for figures in bench_results.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
