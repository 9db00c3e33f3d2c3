# ==========================================================================
# noise.py  output noise estimates from ngspice .noise records
# ==========================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from dorms import measure
from dorms.figures import print_figures, run_folder

BOLTZMANN      = 1.380649e-23
KELVIN         = 273.15
BAND           = (1e3, 100e6)
SPOT           = 100e3
LEVELS_MV      = (20, 100, 200)
CARRIERS_MHZ   = (10, 100)
SQIN_LOW       = 1e3
SQIN_HIGH      = 1e9
GM             = 1e-3
RPPD_SPOT      = 10e6
RPPD_TOLERANCE = 0.10
TOTAL          = "onoise_total"
ENTRY          = re.compile(r"^(\S.*?)\s+=\s+(\S+)\s*$")


# --------------------------------------------------------------------------
# Spectra
# --------------------------------------------------------------------------

def read_spectrum(path, names):
    """Frequency and densities (per root hertz) from an ngspice wrdata table."""
    frequency, densities = measure.read_wrdata(path, names)
    if frequency[0] <= 0:
        raise ValueError(f"{path}: frequency {frequency[0]} is not positive")
    for name, density in densities.items():
        if np.any(density < 0):
            raise ValueError(f"{path}: negative density in {name}")
    return frequency, densities


def interpolate(frequency, density, at):
    """Density at the frequencies at, interpolated as a power law between points."""
    at = np.asarray(at, dtype=float)
    low, high = frequency[0], frequency[-1]
    if np.any(at < low * (1 - 1e-9)) or np.any(at > high * (1 + 1e-9)):
        raise ValueError(f"frequency outside the record from {low:g} to {high:g} Hz")
    power = np.maximum(density, 1e-300) ** 2
    logs = np.interp(np.log(np.clip(at, low, high)), np.log(frequency), np.log(power))
    return np.sqrt(np.exp(logs))


def density_at(frequency, density, at):
    return float(interpolate(frequency, density, [at])[0])


def _segment_powers(frequency, power):
    """Integral of a power density over each interval, exact for a power law."""
    f1, f2 = frequency[:-1], frequency[1:]
    p1, p2 = np.maximum(power[:-1], 1e-300), np.maximum(power[1:], 1e-300)
    ratio = f2 / f1
    slope = np.log(p2 / p1) / np.log(ratio)
    near = np.abs(slope + 1) < 1e-6
    exponent = np.where(near, 1.0, slope + 1)
    general = p1 * f1 / exponent * (ratio ** exponent - 1)
    return np.where(near, p1 * f1 * np.log(ratio), general)


def band_power(frequency, density, low, high):
    """Integral of density squared from low to high."""
    if not low < high:
        raise ValueError(f"empty band from {low:g} to {high:g} Hz")
    inside = frequency[(frequency > low) & (frequency < high)]
    grid = np.concatenate(([low], inside, [high]))
    values = interpolate(frequency, density, grid)
    return float(np.sum(_segment_powers(grid, values ** 2)))


def band_rms(frequency, density, low=BAND[0], high=BAND[1]):
    return math.sqrt(band_power(frequency, density, low, high))


def without(total, part):
    """Density of total with an uncorrelated part taken out."""
    rest = total ** 2 - part ** 2
    if np.any(rest < -1e-6 * total ** 2):
        raise ValueError("the part exceeds the total")
    return np.sqrt(np.maximum(rest, 0.0))


# --------------------------------------------------------------------------
# Folding to the output
# --------------------------------------------------------------------------

def folded_density(frequency, density, carrier, baseband):
    """Density beside a carrier folded to baseband, both sidebands.

    Ib follows the RMS of carrier plus noise. The in-phase part of the noise
    moves Ib, so each sideband at carrier +- f lands at f with 1/sqrt(2) of
    its density relative to the carrier's RMS, and the two sidebands add in
    power. A sideband below the record's lowest frequency takes the density
    there.
    """
    baseband = np.asarray(baseband, dtype=float)
    upper = interpolate(frequency, density, carrier + baseband)
    lower = interpolate(frequency, density, np.maximum(np.abs(carrier - baseband), frequency[0]))
    return np.sqrt((upper ** 2 + lower ** 2) / 2)


def fold_grid(frequency, carrier, low=BAND[0], high=BAND[1]):
    """Baseband grid that resolves the record near the carrier from both sides."""
    points = np.concatenate((frequency, carrier - frequency, frequency - carrier,
                             np.geomspace(low, high, 201)))
    points = points[(points >= low) & (points <= high)]
    return np.unique(np.concatenate(([low, high], points)))


def folded_output_rms(sqin, carrier, carrier_volts, transfer, reading_volts):
    """RMS at VOUT of the SQIN noise folded about the carrier, over BAND.

    sqin is (frequency, density of V(SQIN)), carrier_volts the carrier's RMS
    at SQIN, and transfer is (frequency, magnitude) of the loop and output
    filter, normalised to 1 at its lowest frequency.
    """
    frequency, density = sqin
    grid = fold_grid(frequency, carrier)
    relative = folded_density(frequency, density, carrier, grid) / carrier_volts
    gain = interpolate(transfer[0], transfer[1], grid)
    output = reading_volts * relative * gain
    return math.sqrt(float(np.sum(_segment_powers(grid, output ** 2))))


def bandwidth_3db(frequency, magnitude):
    """First frequency at which a low-pass magnitude falls to 1/sqrt(2) of its first value."""
    limit = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < limit)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point in the record")
    index = below[0]
    f1, f2 = math.log(frequency[index - 1]), math.log(frequency[index])
    m1, m2 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    return math.exp(f1 + (math.log(limit) - m1) * (f2 - f1) / (m2 - m1))


def rppd_ratio(density, resistance, temperature_c):
    """Noise power of a resistor over 4kTR."""
    if not (resistance > 0 and math.isfinite(resistance)):
        raise ValueError(f"bad resistance {resistance}")
    return density ** 2 / (4 * BOLTZMANN * (temperature_c + KELVIN) * resistance)


# --------------------------------------------------------------------------
# Noise summaries
# --------------------------------------------------------------------------

def read_totals(path):
    """Integrated noise of every generator, in the order of 'print all' of a noise2 plot."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = ENTRY.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        try:
            entries.append((match.group(1), float(match.group(2))))
        except ValueError:
            raise ValueError(f"{path}:{number}: not numeric: {line.strip()!r}") from None
    totals = [value for name, value in entries if name == TOTAL]
    if len(totals) != 1:
        raise ValueError(f"{path}: {len(totals)} lines of {TOTAL}")
    if not (totals[0] >= 0 and math.isfinite(totals[0])):
        raise ValueError(f"{path}: {TOTAL} is {totals[0]}")
    return entries


def total(entries):
    return next(value for name, value in entries if name == TOTAL)


def generators(entries, prefix=TOTAL + "_"):
    return [(name[len(prefix):], value) for name, value in entries if name.startswith(prefix)]


def device_powers(entries):
    """Noise power of each device, summed from its own generators.

    ngspice prints each device's total ahead of its generators. That total is
    not used, because for an rppd (r3_cmc) it can exceed the sum of the
    device's generators and even the circuit's total, while the generators
    add up to the circuit's total exactly. A device is told from its
    generators by the name that they extend with an underscore.
    """
    listed = generators(entries)
    powers = {}
    index = 0
    while index < len(listed):
        device, value = listed[index]
        index += 1
        power, own = 0.0, 0
        while index < len(listed) and listed[index][0].startswith(device + "_"):
            generator = listed[index][1]
            if generator >= 0:
                power += generator ** 2
            own += 1
            index += 1
        if own == 0 and value >= 0:
            power = value ** 2
        powers[device] = powers.get(device, 0.0) + power
    if not powers:
        raise ValueError("no device in the noise summary")
    return powers


def unphysical(entries):
    """Generators whose integrated noise is negative, infinite or not a number."""
    return sorted({name for name, value in generators(entries)
                   if not (value >= 0) or math.isinf(value)})


# --------------------------------------------------------------------------
# Contributors
# --------------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def parse_netlist(*texts):
    """Elements of each subcircuit and of the top level, as (model, nets, name) by lower-case name."""
    scopes = {"": {}}
    current = ""
    for text in texts:
        for line in _logical_lines(text):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1].lower()
                scopes[current] = {}
            elif keyword == ".ends":
                current = ""
            elif not keyword.startswith("."):
                nodes = [field for field in fields[1:] if "=" not in field]
                if keyword.startswith("x") and len(nodes) >= 2:
                    scopes[current][keyword] = (nodes[-1].lower(), nodes[:-1], fields[0])
                else:
                    scopes[current][keyword] = (keyword[0], nodes[:2], fields[0])
    return scopes


def describe(name, scopes):
    """Cell, group and instance of a generator's device name such as n.xsq.x12.nsg13_hv_pmos.

    MOS devices are grouped by gate and channel nets, so the fingers that an
    extraction splits, and repeated units, count as one. Other kit devices are
    grouped by model within their cell, and bench elements stand alone.
    """
    parts = name.lower().split(".")
    path = parts[1:-1] if len(parts) > 2 else []
    leaf = parts[-1]
    scope, cell, element = "", "bench", None
    for part in path:
        entry = scopes.get(scope, {}).get(part)
        if entry is None:
            return cell, name, name
        element = (part, *entry)
        if entry[0] in scopes:
            scope, cell = entry[0], entry[0]
    own = scopes.get(scope, {}).get(leaf)
    if own is not None:
        element = (leaf, *own)
    if element is None:
        return cell, leaf, leaf
    _, model, nets, instance = element
    if cell == "bench":
        return cell, instance, instance
    if "mos" in model and len(nets) >= 3:
        channel = "-".join(sorted(nets[index] for index in (0, 2)))
        return cell, f"{model} gate {nets[1]}, channel {channel}", instance
    return cell, model, instance


def contributors(entries, scopes, count=None):
    """Device groups, largest first, as (cell, label, rms, devices).

    A group from a schematic cell is labelled with its instance names. An
    extracted cell numbers its devices, so there the nets alone name it.
    """
    groups = {}
    for name, power in device_powers(entries).items():
        cell, group, instance = describe(name, scopes)
        summed, names = groups.get((cell, group), (0.0, []))
        groups[(cell, group)] = (summed + power, names + [instance])
    ranked = []
    for (cell, group), (power, names) in groups.items():
        label = group
        if cell != "bench" and not all(re.fullmatch(r"[xX]\d+", instance) for instance in names):
            shown = sorted(set(names))
            label += ": " + " ".join(shown[:4]) + (" ..." if len(shown) > 4 else "")
        ranked.append((cell, label, math.sqrt(power), len(names)))
    ranked.sort(key=lambda entry: -entry[2])
    return ranked[:count] if count else ranked


def output_stage(cell, group):
    """The output mirror with its loads, and the IB8a units that feed it."""
    return cell == "dorms_out" or (cell == "dorms_avg" and "IBO" in group.split("channel")[-1])


def selected_rms(entries, scopes, select):
    return math.sqrt(sum(rms ** 2 for cell, group, rms, _ in contributors(entries, scopes)
                         if select(cell, group)))


def run_netlist(folder):
    folder = Path(folder)
    texts = []
    for name in ("cells.spice", "run.sp"):
        path = folder / name
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
        texts.append(path.read_text())
    top = Path("cells/dorms.spice")
    if top.is_file():
        texts.insert(1, top.read_text())
    return parse_netlist(*texts)


# --------------------------------------------------------------------------
# Bench figures
# --------------------------------------------------------------------------

def logged(folder, name):
    """A figure that the deck printed as 'name = value' into run.log."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(), flags=re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: {name} printed {len(found)} times")
    return float(found[0])


def check_log(folder):
    """Fail a run whose operating point fell back to a transient or whose noise run stopped."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text()
    for sign in ("Transient op", "timestep too small", "aborted", "could not be simulated"):
        if sign in text:
            raise ValueError(f"{path}: '{sign}'")


def _header(folder, pattern, what):
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    # the header that signoff writes comes first
    found = re.findall(pattern, path.read_text(), flags=re.M | re.I)
    if not found:
        raise ValueError(f"{path}: no line of {what}")
    return float(found[0])


def run_temperature(folder):
    return _header(folder, r"^\.temp\s+(\S+)", ".temp")


def run_supply(folder):
    return _header(folder, r"^\.param\s+vdd\s*=\s*(\S+)", "vdd")


def zero_input_state(folder):
    """VOUT in mV at the operating point, which must hold the power-on kick off."""
    if logged(folder, "kick_gate_v") < 0.5 * run_supply(folder):
        raise ValueError(f"{folder}: the kick is on, so the operating point is not the zero-input state")
    return logged(folder, "vout_mv")


def rppd_figures(folder):
    check_log(folder)
    resistance = logged(folder, "r_ohm")
    temperature_c = run_temperature(folder)
    frequency, densities = read_spectrum(folder / "rppd_check.txt", ["onoise"])
    density = density_at(frequency, densities["onoise"], RPPD_SPOT)
    expected = math.sqrt(4 * BOLTZMANN * (temperature_c + KELVIN) * resistance)
    return {"resistance_ohm": resistance, "density_nv": 1e9 * density, "expected_nv": 1e9 * expected,
            "ratio": rppd_ratio(density, resistance, temperature_c)}


def macro_zero_figures(folder):
    check_log(folder)
    zero_input_state(folder)
    frequency, densities = read_spectrum(folder / "macro_zero.txt", ["onoise"])
    totals = read_totals(folder / "macro_zero_totals.txt")
    return {"total_uv": 1e6 * band_rms(frequency, densities["onoise"]),
            "summary_total_uv": 1e6 * total(totals),
            "density_100khz_nv": 1e9 * density_at(frequency, densities["onoise"], SPOT),
            "unphysical": len(unphysical(totals))}


def sqin_record(folder, level):
    frequency, densities = read_spectrum(folder / f"sqin_{level}.txt", ["onoise", "inoise"])
    return frequency, densities["onoise"], densities["inoise"]


def sqin_figures(folder):
    check_log(folder)
    figures = {}
    for level in LEVELS_MV:
        frequency, onoise, inoise = sqin_record(folder, level)
        for mhz in CARRIERS_MHZ:
            figures[f"in_{level}mv_{mhz}mhz_pa"] = 1e12 * density_at(frequency, inoise, mhz * 1e6)
        for mhz in CARRIERS_MHZ:
            totals = read_totals(folder / f"sqin_totals_{level}_{mhz}.txt")
            figures[f"unphysical_{level}mv_{mhz}mhz"] = len(unphysical(totals))
    return figures


def held_record(folder, level):
    """Frequency, VOUT density without the stand-in, and the loop transfer into VOUT."""
    frequency, densities = read_spectrum(folder / f"held_{level}.txt", ["onoise", "inoise", "stand"])
    output = without(densities["onoise"], densities["stand"])
    transfer = densities["onoise"] / np.maximum(densities["inoise"], 1e-300)
    return frequency, output, transfer


def held_current(folder, level):
    """Ib that the held run reached, which must be Gm Vpeak/sqrt(2) within 0.1 %."""
    target = GM * level * 1e-3 / math.sqrt(2)
    ib = 1e-6 * logged(folder, f"ib_ua_{level}")
    if abs(ib / target - 1) > 1e-3:
        raise ValueError(f"{folder}: Ib is {1e6 * ib:.3f} uA at {level} mV, not {1e6 * target:.3f} uA")
    return ib


def held_figures(folder):
    check_log(folder)
    figures = {}
    for level in LEVELS_MV:
        held_current(folder, level)
        frequency, output, transfer = held_record(folder, level)
        transfer = transfer / transfer[0]
        totals = read_totals(folder / f"held_totals_{level}.txt")
        figures[f"core_{level}mv_uv"] = 1e6 * band_rms(frequency, output)
        figures[f"loop_{level}mv_khz"] = 1e-3 * bandwidth_3db(frequency, transfer)
        figures[f"unphysical_{level}mv"] = len(unphysical(totals))
    return figures


def main(argv):
    benches = ("rppd_check", "macro_zero", "sqin", "held")
    if len(argv) < 2 or argv[1] not in benches:
        print(f"usage: python3 -m dorms.noise {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    folder = run_folder()
    figures = {"rppd_check": rppd_figures, "macro_zero": macro_zero_figures,
               "sqin": sqin_figures, "held": held_figures}[argv[1]](folder)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
