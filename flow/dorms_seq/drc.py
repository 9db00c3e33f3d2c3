# ==========================================================================
# drc.py  kit KLayout DRC on the final sequencer layout
# ==========================================================================

import collections
import os
import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

MINUTES = 10

# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------
# Both decks run flat on one thread, with the recommended rules. The main
# deck's tables all go in one run, which took 7 CPU s here against 10 s for a
# deep front-end run and a flat back-end run. The density and antenna decks
# are left out, and antennas are counted by OpenROAD in route.tcl instead.

SWITCHES = {"run_mode": "flat", "threads": "1", "no_recommended": "false",
            "log": os.devnull}

RUNS = [
    ("main",    "ihp-sg13g2.drc",                r"tables 'main' completed",
     {"NW.b", "LU.b", "M1.b", "TM2.a", "Pin.a", "cont_drw_Offgrid",
      "metal1_drw_Angle45", "forbidden.nodrc"}),
    ("maximal", "rule_decks/sg13g2_maximal.drc", r"maximum ruleSet completed",
     {"NW.a", "LU.a", "M1.c", "V1.b1", "LBE.f"}),
]


def stop(message):
    sys.exit(f"drc.py: {message}")


# --------------------------------------------------------------------------
# One deck
# --------------------------------------------------------------------------

def run(name, deck, finished, expected, gds, top, folder):
    report, log = folder / f"{name}.lyrdb", folder / f"{name}.log"
    report.unlink(missing_ok=True)
    values = SWITCHES | {"input": gds, "topcell": top, "report": report}
    argv = ["klayout", "-b", "-r", str(deck)]
    for key, value in values.items():
        argv += ["-rd", f"{key}={value}"]

    try:
        with open(log, "w") as handle:
            done = subprocess.run(argv, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        stop(f"the {name} deck ran past {MINUTES} minutes, see {log}")
    except OSError as error:
        stop(f"klayout did not start: {error}")
    text = log.read_text(errors="replace")
    if done.returncode != 0 or not re.search(finished, text):
        stop(f"the {name} deck stopped early (exit {done.returncode}), see {log}")

    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        stop(f"the {name} deck left no readable report: {error}")
    if root.findtext("top-cell") != top or root.find("items") is None:
        stop(f"{report} is no report on {top}")

    rules = {entry.findtext("name"): " ".join((entry.findtext("description") or "").split())
             for entry in root.iterfind("categories/category")}
    if missing := expected - set(rules):
        stop(f"the {name} deck did not run {', '.join(sorted(missing))}")

    found = collections.Counter()
    for item in root.iterfind("items/item"):
        rule = (item.findtext("category") or "").strip("'\"")
        if rule not in rules:
            stop(f"{report} holds a marker of an undeclared rule '{rule}'")
        found[rule] += 1
    return rules, found


# --------------------------------------------------------------------------
# Both decks and the figure
# --------------------------------------------------------------------------

def main():
    if len(sys.argv) != 4:
        stop("usage: drc.py GDS TOP FOLDER")
    gds, top, folder = Path(sys.argv[1]).resolve(), sys.argv[2], Path(sys.argv[3])
    folder.mkdir(parents=True, exist_ok=True)
    figure = folder / "drc_violations.txt"
    figure.unlink(missing_ok=True)

    if "PDK_ROOT" not in os.environ:
        stop("PDK_ROOT is not set")
    decks = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
    if not gds.is_file() or gds.stat().st_size == 0:
        stop(f"no layout at {gds}")

    lines, total, declared = [], 0, 0
    for name, deck, finished, expected in RUNS:
        if not (decks / deck).is_file():
            stop(f"no deck at {decks / deck}")
        rules, found = run(name, decks / deck, finished, expected, gds, top, folder)
        declared += len(rules)
        total += sum(found.values())
        lines += [f"{name:8s} {rule:24s} {count:6d}  {rules[rule]}"
                  for rule, count in sorted(found.items())]

    summary = f"{declared} rules run, {total} violations"
    (folder / "drc.rpt").write_text("\n".join(lines + [summary]) + "\n")
    print("\n".join(lines + [summary]))
    figure.write_text(f"drc_violations = {total}\n")


if __name__ == "__main__":
    main()
