# ==========================================================================
# model.py  behavioural model of the DORMS detector
# ==========================================================================

import json
import math
from dataclasses import asdict, dataclass

import numpy as np

FEEDBACK_UNITS  = 8
CARRIER_POINTS  = 32
BISECTIONS      = 60
NORMALISATION_V = 0.1
LONGEST_STEP_S  = 12.5e-9


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

@dataclass
class Table:
    """A quantity tabulated against Ib, interpolated in log Ib."""
    ib: tuple
    value: tuple

    def __post_init__(self):
        if len(self.ib) != len(self.value) or len(self.ib) < 2:
            raise ValueError("a table needs two or more (ib, value) pairs")
        if list(self.ib) != sorted(self.ib) or min(self.ib) <= 0:
            raise ValueError(f"table Ib must rise and be positive: {self.ib}")

    def __call__(self, ib):
        return np.interp(np.log(ib), np.log(self.ib), self.value)


@dataclass
class Parameters:
    corner:          str
    gm_siemens:      float    # short-circuit transconductance at 10 MHz
    gm_pole_hz:      float    # short-circuit transconductance's pole
    gm_response:     tuple    # (frequencies, short-circuit Gm over its 10 MHz value)
    delivered:       Table    # current into the squarer per input volt at 10 MHz
    sqin_charge:     float    # SQIN capacitance times n Ut, in A s
    compression:     tuple    # (differential volts, Isc / (Gm0 vd)) from the DC transfer
    offset_amps:     Table    # mean current left at SQIN by the servo
    specific:        Table    # squarer specific current Is against Ib
    replica_shift:   Table    # replica gate shift in units of n Ut against Ib
    subtract_ratio:  Table    # S16 sink over the replica current
    feedback_ratio:  Table    # IB8b over the diode current
    output_ratio:    Table    # IB8a over the diode current
    transimpedance:  Table    # VOUT over IB8a, mirror and load
    floor_amps:      Table    # floor current into ISA
    averaging_tau:   Table    # ISA node time constant against Ib
    output_tau_s:    float    # output filter time constant


def save(parameters, path):
    path.write_text(json.dumps(asdict(parameters), indent=1) + "\n")


def load(path):
    """Parameters written by save, as the model bench leaves them in its run folder."""
    data = json.loads(path.read_text())
    tables = {name: Table(tuple(value["ib"]), tuple(value["value"]))
              for name, value in data.items()
              if isinstance(value, dict) and set(value) == {"ib", "value"}}
    data.update(tables)
    data["compression"] = tuple(tuple(column) for column in data["compression"])
    data["gm_response"] = tuple(tuple(column) for column in data["gm_response"])
    return Parameters(**data)


# --------------------------------------------------------------------------
# Squarer law
# --------------------------------------------------------------------------

def inversion(v):
    """EKV drain current over the specific current, from (Vp - Vs)/Ut."""
    return np.logaddexp(0.0, np.asarray(v, dtype=float) / 2) ** 2


def inversion_slope(v):
    """Derivative of inversion(v)."""
    half = np.asarray(v, dtype=float) / 2
    return np.logaddexp(0.0, half) * np.exp(-np.logaddexp(0.0, -half))


def inversion_inverse(i):
    """(Vp - Vs)/Ut of a saturated device carrying i times the specific current."""
    root = np.sqrt(np.asarray(i, dtype=float))
    return 2 * (root + np.log(-np.expm1(-root)))


def stacked_pair(current, ib, specific):
    """Currents I1, I2 of the stacked pair with I1 - I2 = |current|.

    The gate drives of M1 and M2 add to twice that of the bias pair at Ib,
    so u(I1/Is) + u(I2/Is) = 2 u(Ib/Is) with u the inverse EKV law. In strong
    inversion this is sqrt(I1) + sqrt(I2) = 2 sqrt(Ib), and one device turns
    off beyond |current| = 4 Ib, where the output becomes |current|.
    """
    current = np.abs(np.asarray(current, dtype=float))
    ib = np.broadcast_to(np.asarray(ib, dtype=float), current.shape)
    specific = np.broadcast_to(np.asarray(specific, dtype=float), current.shape)
    target = 2 * inversion_inverse(ib / specific)

    low = np.log(ib * 1e-14)
    high = np.log(ib)
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        i2 = np.exp(middle)
        excess = (inversion_inverse((i2 + current) / specific)
                  + inversion_inverse(i2 / specific) - target)
        high = np.where(excess > 0, middle, high)
        low = np.where(excess > 0, low, middle)
    i2 = np.exp((low + high) / 2)
    return i2 + current, i2


def squarer_output(current, ib, specific):
    """Main squarer output I1 + I2, which is 2 Ib + current^2 / 8 Ib in strong inversion."""
    i1, i2 = stacked_pair(current, ib, specific)
    return i1 + i2


def replica_output(ib, specific, shift):
    """Replica pedestal, each of its gates driven shift (in n Ut) beyond the main pair."""
    ib = np.asarray(ib, dtype=float)
    drive = inversion_inverse(ib / specific) + shift
    return 2 * specific * inversion(drive)


# --------------------------------------------------------------------------
# Front end
# --------------------------------------------------------------------------

def front_end_gain(frequency, ib, parameters):
    """Magnitude of the current delivered to SQIN per input volt.

    At 10 MHz it is the current into the squarer, which the transconductor's
    output resistance lowers as the squarer's impedance rises at low Ib.
    Above that it follows the short-circuit Gm's own roll-off, and the SQIN
    node's lag is left to the node equation of the squarer.
    """
    frequencies, ratio = parameters.gm_response
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency:g} Hz is outside the transconductor's response")
    scale = np.interp(math.log(frequency), np.log(frequencies), ratio)
    return parameters.delivered(ib) * scale


def compressed(volts, parameters):
    """Normalised short-circuit current of the transconductor at differential volts."""
    points, factor = parameters.compression
    magnitude = np.interp(np.abs(volts), points, factor)
    return np.asarray(volts) * magnitude


# --------------------------------------------------------------------------
# Averaging loop
# --------------------------------------------------------------------------

NODE_CYCLES     = 2
NODE_ITERATIONS = 3


def node_output(current, ib, specific, charge, frequency):
    """Main squarer output averaged over the last carrier cycle, with SQIN's lag.

    current holds one cycle of the current delivered to SQIN in each row. With
    x the move of V(SQIN) in units of n Ut from its zero-input level, the
    stacked pair takes Is (F(v + x) - F(v - x)) and gives Is (F(v + x) +
    F(v - x)), v = u(Ib/Is), and the node's capacitance C makes
    C n Ut dx/dt = current - Is (F(v + x) - F(v - x)). Near zero signal this
    is a pole at the squarer's conductance over C, and the pair's conductance
    then moves over the cycle with the signal. A node without charge follows the
    current at once. The cycle is repeated until the
    node has forgotten its start, each step solved by the trapezoidal rule,
    because backward Euler's own damping read 1 % low at 10 MHz.
    """
    current = np.atleast_2d(np.asarray(current, dtype=float))
    rows, points = current.shape
    ib = np.broadcast_to(np.asarray(ib, dtype=float), (rows,))
    specific = np.broadcast_to(np.asarray(specific, dtype=float), (rows,))
    if charge == 0:
        return np.mean(squarer_output(current, ib[:, None], specific[:, None]), axis=1)
    drive = inversion_inverse(ib / specific)
    admittance = charge * frequency * points

    def taken(x):
        return specific * (inversion(drive + x) - inversion(drive - x))

    x = np.zeros(rows)
    net = current[:, -1] - taken(x)
    total = np.zeros(rows)
    for cycle in range(NODE_CYCLES):
        for index in range(points):
            previous, carried = x, net
            for _ in range(NODE_ITERATIONS):
                slope = specific * (inversion_slope(drive + x) + inversion_slope(drive - x))
                error = admittance * (x - previous) - (current[:, index] - taken(x) + carried) / 2
                x = x - error / (admittance + slope / 2)
            net = current[:, index] - taken(x)
            if cycle == NODE_CYCLES - 1:
                total += specific * (inversion(drive + x) + inversion(drive - x))
    return total / points


def residue(main, ib, parameters):
    """Current left for the averaging diode: main output less the subtracted replica."""
    p = parameters
    replica = replica_output(ib, p.specific(ib), p.replica_shift(ib))
    return main - p.subtract_ratio(ib) * replica


def carrier_shape(carrier):
    """One cycle of the carrier at unit peak: a sine, or the square wave of the test mode."""
    phases = (np.arange(CARRIER_POINTS) + 0.5) * 2 * math.pi / CARRIER_POINTS
    if carrier == "sine":
        return np.sin(phases)
    if carrier == "square":
        return np.sign(np.sin(phases))
    raise ValueError(f"unknown carrier {carrier!r}")


def cycle_residue(peak_volts, frequency, ib, parameters, carrier="sine"):
    """Residue over one carrier cycle of peak_volts differential, for arrays of peaks and Ib."""
    p = parameters
    ib = np.atleast_1d(np.asarray(ib, dtype=float))
    peaks = np.broadcast_to(np.asarray(peak_volts, dtype=float), ib.shape)
    gain = front_end_gain(frequency, ib, p)
    volts = np.multiply.outer(peaks, carrier_shape(carrier))
    current = gain[:, None] * compressed(volts, p) + p.offset_amps(ib)[:, None]
    main = node_output(current, ib, p.specific(ib), p.sqin_charge, frequency)
    return residue(main, ib, p)


def diode_inflow(peak_volts, frequency, diode, parameters, carrier="sine"):
    ib = parameters.feedback_ratio(diode * FEEDBACK_UNITS) * diode
    inflow = (cycle_residue(peak_volts, frequency, ib, parameters, carrier)
              + parameters.floor_amps(ib))
    return float(inflow[0]) if np.ndim(diode) == 0 else inflow


def settled_diode(peak_volts, frequency, parameters, carrier="sine"):
    """Diode current at which the inflow of a steady carrier equals the diode's own.

    The inflow falls as the diode current rises (through Ib in the divider),
    so the balance has one root, found by bisection in log current. An array
    of peaks gives an array of diode currents.
    """
    peaks = np.atleast_1d(np.asarray(peak_volts, dtype=float))
    low = np.full(peaks.shape, math.log(1e-12))
    high = np.full(peaks.shape, math.log(1e-2))
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        diode = np.exp(middle)
        rising = diode_inflow(peaks, frequency, diode, parameters, carrier) > diode
        low = np.where(rising, middle, low)
        high = np.where(rising, high, middle)
    diode = np.exp((low + high) / 2)
    return float(diode[0]) if np.ndim(peak_volts) == 0 else diode


def output_volts(diode, parameters):
    ib = np.asarray(diode, dtype=float) * FEEDBACK_UNITS
    volts = parameters.transimpedance(ib) * (parameters.output_ratio(ib) * np.asarray(diode))
    return float(volts) if np.ndim(diode) == 0 else volts


def reading(peak_volts, frequency, parameters, carrier="sine"):
    """Settled VOUT for a steady carrier of peak_volts differential at frequency."""
    return output_volts(settled_diode(peak_volts, frequency, parameters, carrier), parameters)


def conformance_errors(levels_volts, frequency, parameters, reference=None):
    """Error of each level in % of reading after normalisation at 100 mV, 10 MHz."""
    if reference is None:
        reference = reading(NORMALISATION_V, 10e6, parameters)
    gain = reference / NORMALISATION_V
    return {level: 100 * reading(level, frequency, parameters) / level / gain - 100
            for level in levels_volts}


# --------------------------------------------------------------------------
# Envelope transient
# --------------------------------------------------------------------------

def substeps_of(frequency):
    return max(1, math.ceil(1 / frequency / LONGEST_STEP_S - 1e-9))


class Loop:
    """The averaging loop and output filter of several runs, a row a run.

    Each carrier cycle is split into substeps of at most LONGEST_STEP_S, each
    with the cycle's peak. The averaging node relaxes towards the inflow with
    the Ib-dependent time constant of the ISA node, and the output follows
    through the output filter. The inflow falls as the diode current rises,
    so one relaxation a cycle at 10 MHz settles 15 to 34 % too fast against a
    fine integration.
    """

    def __init__(self, diodes, frequency, parameters, carrier="sine", substeps=None):
        self.diode = np.array(diodes, dtype=float, ndmin=1)
        self.frequency = frequency
        self.parameters = parameters
        self.carrier = carrier
        self.substeps = substeps_of(frequency) if substeps is None else substeps
        self.step_s = 1 / frequency / self.substeps
        self.vout = output_volts(self.diode, parameters)
        self.output_decay = math.exp(-self.step_s / parameters.output_tau_s)

    def step(self, peaks, rows=None):
        """One carrier cycle of the first rows; returns their VOUT at its end."""
        p = self.parameters
        rows = len(self.diode) if rows is None else rows
        peaks = np.broadcast_to(np.asarray(peaks, dtype=float), (rows,))
        diode = self.diode[:rows]
        vout = self.vout[:rows]
        for _ in range(self.substeps):
            inflow = diode_inflow(peaks, self.frequency, diode, p, self.carrier)
            decay = np.exp(-self.step_s / p.averaging_tau(diode * FEEDBACK_UNITS))
            diode = np.maximum(inflow + (diode - inflow) * decay, 1e-12)
            settled = output_volts(diode, p)
            vout = settled + (vout - settled) * self.output_decay
        self.diode[:rows] = diode
        self.vout[:rows] = vout
        return vout.copy()


def envelope_response(envelope, frequency, parameters, diode=None, carrier="sine",
                      substeps=None):
    """VOUT at the end of each carrier cycle for peaks envelope[k] (differential volts)."""
    envelope = np.asarray(envelope, dtype=float)
    if diode is None:
        diode = settled_diode(envelope[0], frequency, parameters, carrier)
    loop = Loop([diode], frequency, parameters, carrier, substeps)
    return np.array([loop.step(peak)[0] for peak in envelope])


def burst(cycles_on, cycles_period, periods):
    """Unit envelope of bursts of cycles_on cycles every cycles_period cycles."""
    one = np.zeros(cycles_period)
    one[:cycles_on] = 1.0
    return np.tile(one, periods)


def burst_envelope(crest_factor, cycles_on, periods):
    """Carrier bursts of cycles_on cycles whose duty gives the crest factor of a gated sine.

    A sine gated at duty D has a crest factor of sqrt(2 / D), so a burst of
    cycles_on cycles repeats every cycles_on * crest_factor^2 / 2 cycles.
    """
    cycles_period = cycles_on * crest_factor ** 2 / 2
    whole = round(cycles_period)
    if abs(whole - cycles_period) > 1e-9 or whole < cycles_on:
        raise ValueError(f"crest factor {crest_factor} with {cycles_on} cycles on "
                         f"needs {cycles_period} cycles a period, not a whole number")
    return burst(cycles_on, whole, periods)


def crest_factor_error(crest_factor, cycles_on, frequency, rms_volts, parameters, periods=40):
    """Error in % of a gated sine's mean reading against a steady sine of the same RMS.

    The last half of the record is averaged over whole envelope periods.
    """
    envelope = burst_envelope(crest_factor, cycles_on, periods)
    peak = rms_volts * crest_factor
    start = settled_diode(rms_volts * math.sqrt(2), frequency, parameters)
    trace = envelope_response(envelope * peak, frequency, parameters, diode=start)
    period_cycles = len(envelope) // periods
    tail = trace[(periods // 2) * period_cycles:]
    steady = output_volts(start, parameters)
    return 100 * (float(np.mean(tail)) / steady - 1)
