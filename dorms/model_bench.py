# ==========================================================================
# model_bench.py  model parameters from block runs, and its agreement
# ==========================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from dorms import figures, measure, model

# foreach values as the decks spell them, which name their output files
IB_NAMES         = ("3.5e-6", "7e-6", "14e-6", "28e-6", "56e-6", "100e-6", "141e-6", "200e-6")
STEP_NAMES       = ("7e-6", "14e-6", "28e-6", "70e-6", "141e-6")
TRANSFER_NAMES   = ("0.01", "0.05", "0.1", "0.15", "0.2", "0.25", "0.3", "0.35", "0.4")
IB_GRID          = tuple(float(name) for name in IB_NAMES)
STEP_GRID        = tuple(float(name) for name in STEP_NAMES)
TRANSFER_VOLTS   = tuple(float(name) for name in TRANSFER_NAMES)
GRID_NAMES       = {float(name): name for name in IB_NAMES + STEP_NAMES + TRANSFER_NAMES}
LAW_FIT_SPAN     = 3.0
STEP_SIZE        = 0.02
STEP_TIME        = 1e-6
LEVELS_V         = (0.02, 0.04, 0.07, 0.1, 0.14, 0.2)
CREST_FACTOR     = 3
CREST_CYCLES_ON  = 2
CREST_FREQUENCY  = 10e6
CREST_RMS_V      = 0.1 / math.sqrt(2)
NGSPICE_MINUTES  = 20
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


# --------------------------------------------------------------------------
# Running ngspice
# --------------------------------------------------------------------------

def write_spiceinit(folder):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {models / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(deck, folder, root):
    """Deck with the sign-off header and netlist, and its own includes made absolute."""
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {root / match.group(1)}"
        body.append(line)
    text = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            *body]
    path = folder / Path(deck).name
    path.write_text("\n".join(text) + "\n")
    return path


def run_deck(deck, folder, root):
    path = compose(deck, folder, root)
    log = folder / (path.stem + ".log")
    result = subprocess.run(["ngspice", "-b", "-o", str(log), path.name], cwd=folder,
                            capture_output=True, text=True, timeout=NGSPICE_MINUTES * 60)
    text = log.read_text() if log.exists() else ""
    failed = [line for line in text.splitlines()
              if re.match(r"\s*(error|.*aborted|.*timestep too small)", line, re.IGNORECASE)]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"{path.name} failed (exit {result.returncode}): "
                           f"{failed[:3] or result.stderr[-400:]}")
    return text


def echoed(text, name):
    """Numbers of the log line 'name = a b ...'."""
    match = re.search(rf"^{re.escape(name)} = (.+)$", text, re.MULTILINE)
    if not match:
        raise ValueError(f"no line '{name} = ...' in the log")
    return [float(value) for value in match.group(1).split()]


def read_columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < count or data.shape[0] < 2:
        raise ValueError(f"{path} holds {data.shape}, not {count} columns")
    return data


def grid_name(value):
    return GRID_NAMES[value]


# --------------------------------------------------------------------------
# Squarer law
# --------------------------------------------------------------------------

def fit_specific(current, signal, ib):
    """Specific current whose stacked-pair law best matches the measured signal part."""
    inside = np.abs(current) <= LAW_FIT_SPAN * ib
    x, y = current[inside], signal[inside]

    def cost(log_specific):
        specific = math.exp(log_specific)
        law = model.squarer_output(x, ib, specific) - 2 * ib
        return float(np.sum((law - y) ** 2))

    low, high = math.log(ib / 1e4), math.log(ib * 1e3)
    for _ in range(80):
        first = low + (high - low) * 0.382
        second = low + (high - low) * 0.618
        if cost(first) < cost(second):
            high = second
        else:
            low = first
    return math.exp((low + high) / 2)


def squarer_tables(folder):
    """Specific current and replica shift against the Ib that the squarer carried.

    The bench's 8:1 sink is a mirror of its own, whose ratio drifts with
    level, so the Ib of each run is taken from the main pedestal, 2 Ib.
    """
    carried, specific, shift = [], [], []
    for ib in IB_GRID:
        data = read_columns(folder / f"sq_law_{grid_name(ib)}", 4)
        current, main, replica = data[:, 0], data[:, 1], data[:, 3]
        pedestal = float(np.interp(0.0, current, main))
        replica_zero = float(np.interp(0.0, current, replica))
        true_ib = pedestal / 2
        fitted = fit_specific(current, main - pedestal, true_ib)
        shifted = (model.inversion_inverse(replica_zero / 2 / fitted)
                   - model.inversion_inverse(true_ib / fitted))
        carried.append(true_ib)
        specific.append(fitted)
        shift.append(float(shifted))
    carried = tuple(carried)
    return (model.Table(carried, tuple(specific)), model.Table(carried, tuple(shift)),
            dict(zip(IB_GRID, carried)))


# --------------------------------------------------------------------------
# Front end
# --------------------------------------------------------------------------

def at_frequency(data, frequency, column):
    """Complex value of an AC wrdata column pair (real, imaginary) at frequency."""
    freq = data[:, 0]
    real = np.interp(frequency, freq, data[:, column])
    imag = np.interp(frequency, freq, data[:, column + 1])
    return complex(real, imag)


def single_pole(ratio, low, high):
    """Pole frequency of a first-order roll-off that gives |H(high)/H(low)| = ratio."""
    if ratio >= 1:
        return 1e15
    return math.sqrt((high ** 2 * ratio ** 2 - low ** 2) / (1 - ratio ** 2))


def front_end_figures(folder, text, carried=None):
    """Front-end tables against the Ib carried, which the squarer runs give for the same sink.

    The SQIN node's pole is read at the lowest Ib, where the squarer's
    conductance is smallest and the pole lies well inside the AC run, as the
    roll-off of V(SQIN) from 10 to 100 MHz beyond that of the short-circuit Gm.
    """
    carried = carried or {ib: ib for ib in IB_GRID}
    delivered, offsets = [], []
    for ib in IB_GRID:
        # wrdata of three complex vectors: (freq re im) for V(SQIN), I(VSC), I(VSQ)
        data = read_columns(folder / f"frontend_{grid_name(ib)}", 9)
        delivered.append(abs(at_frequency(data, 10e6, 7)))
        offsets.append(echoed(text, f"offset_{grid_name(ib)}")[0])
        if ib == IB_GRID[0]:
            node = abs(at_frequency(data, 100e6, 1)) / abs(at_frequency(data, 10e6, 1))
            short = abs(at_frequency(data, 100e6, 4)) / abs(at_frequency(data, 10e6, 4))
            node_pole = single_pole(node / short, 10e6, 100e6)
    frequencies = data[:, 0]
    short = np.abs(data[:, 4] + 1j * data[:, 5])
    response = short / abs(at_frequency(data, 10e6, 4))
    short10 = abs(at_frequency(data, 10e6, 4))
    short100 = abs(at_frequency(data, 100e6, 4))

    volts, factors = [0.0], [1.0]
    small = None
    for vd in TRANSFER_VOLTS:
        positive, negative = echoed(text, f"transfer_{grid_name(vd)}")
        slope = (positive - negative) / (2 * vd)
        if small is None:
            small = slope
        volts.append(vd)
        factors.append(slope / small)
    axis = tuple(carried[ib] for ib in IB_GRID)
    return {"gm": short10, "gm_pole": single_pole(short100 / short10, 10e6, 100e6),
            "gm_response": (tuple(frequencies), tuple(response)),
            "compression": (tuple(volts), tuple(factors)),
            "offset": model.Table(axis, tuple(offsets)),
            "delivered": model.Table(axis, tuple(delivered)),
            "node_pole": node_pole, "node_ib": axis[0]}


def node_charge(pole, ib, specific):
    """C n Ut of SQIN from its small-signal pole at Ib: the pair's conductance is
    2 Is F'(v) / (n Ut), v = u(Ib/Is), so C n Ut = 2 Is F'(v) / (2 pi pole)."""
    drive = model.inversion_inverse(ib / specific)
    return float(2 * specific * model.inversion_slope(drive) / (2 * math.pi * pole))


# --------------------------------------------------------------------------
# Averaging array and output
# --------------------------------------------------------------------------

def first_order_tau(time, value, start):
    """Time constant of a step response from its 63% crossing after start."""
    before = value[time < start]
    after = value[time > time[-1] - 0.1 * (time[-1] - start)]
    if len(before) < 2 or len(after) < 2:
        raise ValueError("step record too short")
    initial, final = float(np.mean(before[-10:])), float(np.mean(after))
    if abs(final - initial) < 1e-6 * abs(initial):
        raise ValueError("step response has no step")
    level = initial + 0.632 * (final - initial)
    crossing = measure.first_crossing(time[time > start], value[time > start], level)
    return crossing - start


def filter_tau(time, source, target, start):
    """Time constant of the first-order filter that turns source into target."""
    source = (source - source[0]) / (source[-1] - source[0])
    target = (target - target[0]) / (target[-1] - target[0])
    best, best_cost = None, math.inf
    for tau in np.geomspace(5e-9, 2e-6, 300):
        filtered = np.empty_like(source)
        filtered[0] = source[0]
        for index in range(1, len(source)):
            decay = math.exp(-(time[index] - time[index - 1]) / tau)
            filtered[index] = source[index] + (filtered[index - 1] - source[index]) * decay
        cost = float(np.sum((filtered - target)[time > start] ** 2))
        if cost < best_cost:
            best, best_cost = tau, cost
    return best


def averaging_tables(folder, text):
    feedback, output, subtract, transimpedance, floor = [], [], [], [], []
    for ib in IB_GRID:
        # replica idle: the diode carries the input and the floor, so the ratios are large-signal
        into, floor_in, v1, ibo, _, _ = echoed(text, f"idle_{grid_name(ib)}")
        ratio_out = -ibo / (into + floor_in)
        ratio_back = -v1 / (into + floor_in)
        into, floor_in, _, ibo, vout, _ = echoed(text, f"dc_{grid_name(ib)}")
        diode = -ibo / ratio_out
        sink = into + floor_in - diode
        feedback.append(ratio_back)
        output.append(ratio_out)
        subtract.append(sink / (2 * ib))
        transimpedance.append(vout / -ibo)
        floor.append(floor_in)

    taus = []
    for ib in STEP_GRID:
        data = read_columns(folder / f"avg_step_{grid_name(ib)}", 4)
        taus.append(first_order_tau(data[:, 0], -data[:, 1], STEP_TIME))
    middle = read_columns(folder / f"avg_step_{grid_name(70e-6)}", 4)
    output_tau = filter_tau(middle[:, 0], -middle[:, 1], middle[:, 3], STEP_TIME)
    return {"feedback": model.Table(IB_GRID, tuple(feedback)),
            "output": model.Table(IB_GRID, tuple(output)),
            "subtract": model.Table(IB_GRID, tuple(subtract)),
            "transimpedance": model.Table(IB_GRID, tuple(transimpedance)),
            "floor": model.Table(IB_GRID, tuple(floor)),
            "tau": model.Table(STEP_GRID, tuple(taus)), "output_tau": output_tau}


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

def fit(folder, root):
    run_deck(root / "benches/model/sq_law.sp", folder, root)
    specific, shift, carried = squarer_tables(folder)
    front = front_end_figures(folder, run_deck(root / "benches/model/frontend.sp", folder, root),
                              carried)
    array = averaging_tables(folder, run_deck(root / "benches/model/avg.sp", folder, root))
    return model.Parameters(
        corner=os.environ.get("SIGNOFF_CORNER", "unknown"),
        gm_siemens=front["gm"], gm_pole_hz=front["gm_pole"],
        gm_response=front["gm_response"], delivered=front["delivered"],
        sqin_charge=node_charge(front["node_pole"], front["node_ib"],
                                float(specific(front["node_ib"]))),
        compression=front["compression"],
        offset_amps=front["offset"], specific=specific, replica_shift=shift,
        subtract_ratio=array["subtract"],
        feedback_ratio=array["feedback"], output_ratio=array["output"],
        transimpedance=array["transimpedance"], floor_amps=array["floor"],
        averaging_tau=array["tau"], output_tau_s=array["output_tau"])


def transistors(folder, root):
    """Conformance errors of the macro at 10 MHz, and its 100 MHz reading at 100 mV."""
    run_deck(root / "benches/conformance.sp", folder, root)
    staircase = figures.conformance(folder)
    run_deck(root / "benches/model/hf_100.sp", folder, root)
    time, signals = figures.read_output(folder, "hf_100.txt")
    high, high_drift = figures.reading(time, signals["vout"], figures.HF_FREQUENCY, 5e-6)
    time, signals = figures.read_output(folder, "conformance.txt")
    levels = [level for level, _ in figures.CONFORMANCE_STAIRCASE]
    readings, _ = figures.staircase_readings(time, signals["vout"], figures.IF_FREQUENCY,
                                             figures.CONFORMANCE_STAIRCASE)
    reference = readings[levels.index(100)]
    return staircase, 100 * (high / reference - 1), high_drift


def main():
    folder = figures.run_folder()
    root = Path.cwd()
    write_spiceinit(folder)
    parameters = fit(folder, root)
    model.save(parameters, folder / "parameters.json")

    reference = model.reading(model.NORMALISATION_V, 10e6, parameters)
    errors = model.conformance_errors(LEVELS_V, 10e6, parameters, reference)
    added = 100 * (model.reading(0.1, 100e6, parameters) / reference - 1)
    crest = model.crest_factor_error(CREST_FACTOR, CREST_CYCLES_ON, CREST_FREQUENCY,
                                     CREST_RMS_V, parameters)
    staircase, added_transistors, high_drift = transistors(folder, root)

    out = {}
    for level in LEVELS_V:
        mv = round(level * 1000)
        out[f"model_error_{mv}_pct"] = errors[level]
        out[f"transistor_error_{mv}_pct"] = staircase[f"law_error_{mv}_pct"]
    out["agreement_pct"] = abs(errors[0.2] - staircase["law_error_200_pct"])
    out["agreement_20mv_pct"] = abs(errors[0.02] - staircase["law_error_20_pct"])
    out["model_added_100mhz_pct"] = added
    out["transistor_added_100mhz_pct"] = added_transistors
    out["agreement_100mhz_pct"] = abs(added - added_transistors)
    out["crest3_error_pct"] = abs(crest)
    out["crest3_signed_pct"] = crest
    out["drift_pct_us"] = max(staircase["drift_pct_us"], abs(high_drift))
    out["gm_ms"] = parameters.gm_siemens * 1e3
    out["gm_pole_mhz"] = parameters.gm_pole_hz / 1e6
    for ib, name in ((14e-6, "14u"), (141e-6, "141u")):
        out[f"delivered_10mhz_{name}_ms"] = float(parameters.delivered(ib)) * 1e3
        specific = float(parameters.specific(ib))
        pole = node_charge(1.0, ib, specific) / parameters.sqin_charge
        out[f"sqin_pole_{name}_mhz"] = pole / 1e6
    out["offset_na"] = float(parameters.offset_amps(70e-6)) * 1e9
    out["floor_na"] = float(parameters.floor_amps(3.5e-6)) * 1e9
    out["tau_isa_70u_us"] = float(parameters.averaging_tau(70e-6)) * 1e6
    out["output_tau_ns"] = parameters.output_tau_s * 1e9
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    print(f"crest3_signal: {CREST_FREQUENCY / 1e6:g} MHz sine in bursts of {CREST_CYCLES_ON} "
          f"cycles at crest factor {CREST_FACTOR}, envelope "
          f"{CREST_FREQUENCY * 2 / (CREST_CYCLES_ON * CREST_FACTOR ** 2) / 1e6:.4g} MHz, "
          f"{CREST_RMS_V * 1000:.1f} mV rms")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
