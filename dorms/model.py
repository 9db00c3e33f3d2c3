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
class Surface:
    """A quantity tabulated against frequency and Ib, interpolated in log of both."""
    frequency: tuple
    ib: tuple
    value: tuple     # one row of len(ib) values for each frequency

    def __post_init__(self):
        grid = np.asarray(self.value, dtype=float)
        if grid.shape != (len(self.frequency), len(self.ib)):
            raise ValueError(f"surface values {grid.shape} do not match "
                             f"{len(self.frequency)} frequencies by {len(self.ib)} Ib")
        for axis in (self.frequency, self.ib):
            if list(axis) != sorted(axis) or min(axis) <= 0 or len(axis) < 2:
                raise ValueError(f"surface axis must rise and be positive: {axis}")

    def __call__(self, frequency, ib):
        grid = np.asarray(self.value, dtype=float)
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise ValueError(f"{frequency:g} Hz is outside the surface")
        column = [np.interp(math.log(frequency), np.log(self.frequency), grid[:, index])
                  for index in range(len(self.ib))]
        return np.interp(np.log(ib), np.log(self.ib), column)


@dataclass
class Parameters:
    corner:          str
    gm_siemens:      float    # short-circuit transconductance at 10 MHz
    gm_pole_hz:      float    # short-circuit transconductance's pole
    delivered:       Surface  # current into the squarer per input volt, against f and Ib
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
    surface = data["delivered"]
    data.update(tables)
    data["delivered"] = Surface(tuple(surface["frequency"]), tuple(surface["ib"]),
                                tuple(tuple(row) for row in surface["value"]))
    data["compression"] = tuple(tuple(column) for column in data["compression"])
    return Parameters(**data)


# --------------------------------------------------------------------------
# Squarer law
# --------------------------------------------------------------------------

def inversion(v):
    """EKV drain current over the specific current, from (Vp - Vs)/Ut."""
    return np.logaddexp(0.0, np.asarray(v, dtype=float) / 2) ** 2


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
    """Magnitude of the current reaching the squarer per input volt.

    The transconductor's output resistance takes a share of its current
    that grows as the squarer's impedance rises at low Ib, and the SQIN node
    adds its own roll-off (and some peaking) above 10 MHz. Both move with Ib,
    so the surface holds them as the front-end runs measured them: the
    current into the squarer at 10 MHz, scaled by V(SQIN) against 10 MHz.
    """
    return parameters.delivered(frequency, ib)


def compressed(volts, parameters):
    """Normalised short-circuit current of the transconductor at differential volts."""
    points, factor = parameters.compression
    magnitude = np.interp(np.abs(volts), points, factor)
    return np.asarray(volts) * magnitude


# --------------------------------------------------------------------------
# Averaging loop
# --------------------------------------------------------------------------

def residue(current, ib, parameters):
    """Current left for the averaging diode: main output less the subtracted replica."""
    p = parameters
    specific = p.specific(ib)
    main = squarer_output(current, ib, specific)
    replica = replica_output(ib, specific, p.replica_shift(ib))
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
    """Residue averaged over one carrier cycle of peak_volts differential."""
    gain = front_end_gain(frequency, ib, parameters)
    volts = peak_volts * carrier_shape(carrier)
    current = gain * compressed(volts, parameters) + parameters.offset_amps(ib)
    return float(np.mean(residue(current, ib, parameters)))


def diode_inflow(peak_volts, frequency, diode, parameters, carrier="sine"):
    ib = parameters.feedback_ratio(diode * FEEDBACK_UNITS) * diode
    return (cycle_residue(peak_volts, frequency, ib, parameters, carrier)
            + parameters.floor_amps(ib))


def settled_diode(peak_volts, frequency, parameters, carrier="sine"):
    """Diode current at which the inflow of a steady sine equals the diode's own.

    The inflow falls as the diode current rises (through Ib in the divider),
    so the balance has one root, found by bisection in log current.
    """
    low, high = math.log(1e-12), math.log(1e-2)
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        diode = math.exp(middle)
        if diode_inflow(peak_volts, frequency, diode, parameters, carrier) > diode:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def output_volts(diode, parameters):
    ib = diode * FEEDBACK_UNITS
    current = parameters.output_ratio(ib) * diode
    return float(parameters.transimpedance(ib) * current)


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


def envelope_response(envelope, frequency, parameters, diode=None, carrier="sine",
                      substeps=None):
    """VOUT at the end of each carrier cycle for peaks envelope[k] (differential volts).

    The averaging node relaxes towards the cycle's inflow with the
    Ib-dependent time constant of the ISA node, and the output follows
    through the output filter. The inflow falls as the diode current rises,
    so one relaxation a cycle at 10 MHz settles 15 to 34 % too fast against a
    fine integration. Each cycle is therefore split into substeps of at most
    LONGEST_STEP_S, each with the cycle's peak.
    """
    p = parameters
    substeps = substeps_of(frequency) if substeps is None else substeps
    step = 1 / frequency / substeps
    envelope = np.asarray(envelope, dtype=float)
    if diode is None:
        diode = settled_diode(envelope[0], frequency, p, carrier)
    vout = output_volts(diode, p)
    trace = np.empty(len(envelope))
    output_decay = math.exp(-step / p.output_tau_s)
    for index, peak in enumerate(envelope):
        for _ in range(substeps):
            inflow = diode_inflow(peak, frequency, diode, p, carrier)
            ib = diode * FEEDBACK_UNITS
            decay = math.exp(-step / float(p.averaging_tau(ib)))
            diode = max(inflow + (diode - inflow) * decay, 1e-12)
            vout = output_volts(diode, p) + (vout - output_volts(diode, p)) * output_decay
        trace[index] = vout
    return trace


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
    one = np.zeros(whole)
    one[:cycles_on] = 1.0
    return np.tile(one, periods)


def crest_factor_error(crest_factor, cycles_on, frequency, rms_volts, parameters, periods=40):
    """Error in % of a gated sine's mean reading against a steady sine of the same RMS.

    The last half of the record is averaged over whole envelope periods.
    """
    envelope = burst_envelope(crest_factor, cycles_on, periods)
    peak = rms_volts * crest_factor
    trace = envelope_response(envelope * peak, frequency, parameters,
                              diode=settled_diode(rms_volts * math.sqrt(2), frequency, parameters))
    period_cycles = len(envelope) // periods
    tail = trace[(periods // 2) * period_cycles:]
    steady = reading(rms_volts * math.sqrt(2), frequency, parameters)
    return 100 * (float(np.mean(tail)) / steady - 1)
