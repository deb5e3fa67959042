# ----------------------------------------------------------------------------
# rodotra_model.py   behavioural model of the OTRA low-pass filter
# ----------------------------------------------------------------------------
import json
import math
import numbers
from dataclasses import asdict, dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# nodes of the half circuit
PIN, X, N, O = range(4)
NODE_NAMES = ("pin", "x", "n", "o")

# cutoff code: each of C1 and C2 is FIXED_UNITS units plus the segments
# whose FC bit is 0, so the cutoff rises with the code. Both arrays hang on
# x, and every open unit loads x through its floating bottom node.
CODES = range(16)
DEFAULT_CODE = 8
FIXED_UNITS = 14
SEGMENT_UNITS = (1, 2, 4, 8)
ARRAY_UNITS = FIXED_UNITS + sum(SEGMENT_UNITS)
X_ARRAYS = 2
TARGET_HZ = 2.0e6


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Simulator tables
# ----------------------------------------------------------------------------
def read_table(path_or_text, names):
    """Columns NAMES of an ngspice wrdata table (wr_singlescale, wr_vecnames).

    A complex vector takes two columns under the same name, so it comes back
    complex. The scale is returned under its own header name as well.
    """
    text = path_or_text if "\n" in str(path_or_text) else open(path_or_text).read()
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ModelError("table has no data rows")
    header = [name.lower() for name in lines[0]]
    if any(len(line) != len(header) for line in lines[1:]):
        raise ModelError(f"table rows do not match its {len(header)} header columns")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise ModelError(f"table holds a value that is not a number ({error})") from None
    if not np.all(np.isfinite(rows)):
        raise ModelError("table holds a value that is not finite")

    columns = {}
    position = 0
    while position < len(header):
        name = header[position]
        if position + 1 < len(header) and header[position + 1] == name:
            columns[name] = rows[:, position] + 1j * rows[:, position + 1]
            position += 2
        else:
            columns[name] = rows[:, position]
            position += 1
    table = {"scale": columns[header[0]]}
    for name in names:
        if name.lower() not in columns:
            raise ModelError(f"table has no column {name}")
        table[name] = columns[name.lower()]
    return table


# ----------------------------------------------------------------------------
# Cutoff search
# ----------------------------------------------------------------------------
def cutoff(frequency, gain, reference_hz=100.0):
    """First frequency where |GAIN| falls 3 dB below its value at REFERENCE_HZ.

    GAIN is complex or a magnitude, on an increasing frequency grid. The
    crossing is interpolated in dB against log frequency.
    """
    frequency = np.asarray(frequency, float)
    level = 20 * np.log10(np.abs(np.asarray(gain)))
    if frequency.size < 2 or frequency.size != level.size:
        raise ModelError("cutoff needs a gain at two frequencies or more")
    if not np.all(np.diff(frequency) > 0):
        raise ModelError("cutoff needs an increasing frequency grid")
    if not np.all(np.isfinite(level)):
        raise ModelError("cutoff: the gain is zero or not finite")
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise ModelError(f"cutoff: the grid does not hold the {reference_hz} Hz reference")

    log_frequency = np.log10(frequency)
    target = np.interp(math.log10(reference_hz), log_frequency, level) - 3.0
    start = np.searchsorted(frequency, reference_hz)
    below = np.nonzero(level[start:] < target)[0]
    if below.size == 0:
        raise ModelError("cutoff: the gain never falls 3 dB")
    index = start + below[0]
    if index == 0:
        raise ModelError("cutoff: the gain is already 3 dB down at the reference")
    share = (level[index - 1] - target) / (level[index - 1] - level[index])
    return 10 ** (log_frequency[index - 1] + share * (log_frequency[index] - log_frequency[index - 1]))


def band_centre(frequency, gain):
    """Centre, centre gain in dB, and -3 dB band of a band-pass response.

    The centre is the geometric mean of the two points 3 dB below the peak,
    and the centre gain is the gain there.
    """
    frequency = np.asarray(frequency, float)
    level = 20 * np.log10(np.abs(np.asarray(gain)))
    if frequency.size < 3 or frequency.size != level.size or not np.all(np.isfinite(level)):
        raise ModelError("band centre needs a finite gain at three frequencies or more")
    if not np.all(np.diff(frequency) > 0):
        raise ModelError("band centre needs an increasing frequency grid")
    peak = int(np.argmax(level))
    target = level[peak] - 3.0
    log_frequency = np.log10(frequency)

    below = np.nonzero(level[:peak] < target)[0]
    above = np.nonzero(level[peak:] < target)[0]
    if below.size == 0 or above.size == 0:
        raise ModelError("band centre: the gain does not fall 3 dB on both sides of its peak")
    low = below[-1]
    share = (target - level[low]) / (level[low + 1] - level[low])
    low_hz = 10 ** (log_frequency[low] + share * (log_frequency[low + 1] - log_frequency[low]))
    high = peak + above[0]
    share = (level[high - 1] - target) / (level[high - 1] - level[high])
    high_hz = 10 ** (log_frequency[high - 1] + share * (log_frequency[high] - log_frequency[high - 1]))

    centre = math.sqrt(low_hz * high_hz)
    centre_db = float(np.interp(math.log10(centre), log_frequency, level))
    return centre, centre_db, low_hz, high_hz


def connected_units(code):
    """Units of each filter capacitor that are connected at CODE."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code not in CODES:
        raise ModelError(f"code {code!r} is not a whole number from 0 to {CODES[-1]}")
    return FIXED_UNITS + sum(units for bit, units in enumerate(SEGMENT_UNITS) if not (code >> bit) & 1)


def open_units(code):
    """Units of each filter capacitor that are open at CODE."""
    return ARRAY_UNITS - connected_units(code)


def best_code(cutoffs_hz, target_hz=TARGET_HZ):
    """The code whose cutoff lies nearest TARGET_HZ, and its error in percent."""
    cutoffs = dict(cutoffs_hz)
    if not cutoffs:
        raise ModelError("no cutoff to search")
    code = min(cutoffs, key=lambda key: (abs(cutoffs[key] / target_hz - 1), key))
    return code, 100 * (cutoffs[code] / target_hz - 1)


# ----------------------------------------------------------------------------
# Noise integration
# ----------------------------------------------------------------------------
def integrate_noise(frequency, density, start=None, stop=None):
    """RMS value of a noise density (unit per root hertz) over the grid.

    Each interval is taken as a power law between its end points, which is
    how ngspice integrates its own noise spectra.
    """
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    if frequency.size < 2 or frequency.size != power.size:
        raise ModelError("noise integration needs a density at two frequencies or more")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise ModelError("noise integration needs an increasing, positive frequency grid")
    if not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise ModelError("noise density is zero, negative or not finite")
    start = frequency[0] if start is None else start
    stop = frequency[-1] if stop is None else stop
    if start < frequency[0] * (1 - 1e-9) or stop > frequency[-1] * (1 + 1e-9) or start >= stop:
        raise ModelError(f"noise band {start:g} to {stop:g} Hz lies outside the grid")

    total = 0.0
    for low, high, power_low, power_high in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        low_edge, high_edge = max(low, start), min(high, stop)
        if high_edge <= low_edge:
            continue
        slope = math.log(power_high / power_low) / math.log(high / low)
        level = power_low * (low_edge / low) ** slope
        if abs(slope + 1) < 1e-9:
            total += level * low_edge * math.log(high_edge / low_edge)
        else:
            total += level * low_edge / (slope + 1) * ((high_edge / low_edge) ** (slope + 1) - 1)
    return math.sqrt(total)


# ----------------------------------------------------------------------------
# Harmonic read-out
# ----------------------------------------------------------------------------
def harmonics(samples, periods, count=5):
    """Amplitudes of the first COUNT harmonics of a waveform.

    SAMPLES are equally spaced and span exactly PERIODS whole periods of the
    fundamental, with no end point repeated, so no window is needed.
    """
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ModelError("harmonics need a finite one-dimensional waveform")
    if periods < 1 or int(periods) != periods:
        raise ModelError("harmonics need a whole number of periods")
    if samples.size < 2 * periods * (count + 1):
        raise ModelError(f"{samples.size} samples cannot resolve {count} harmonics over {periods} periods")
    spectrum = np.fft.rfft(samples - samples.mean()) * 2 / samples.size
    return np.abs(spectrum[[int(periods) * order for order in range(1, count + 1)]])


def hd3_dbc(samples, periods):
    """Third harmonic against the fundamental of a waveform, in dBc."""
    amplitude = harmonics(samples, periods, 3)
    if amplitude[0] <= 0:
        raise ModelError("the waveform has no fundamental")
    if amplitude[2] <= 0:
        return -math.inf
    return 20 * math.log10(amplitude[2] / amplitude[0])


def resample_periods(time, value, frequency, periods, points_per_period, end=None):
    """The last PERIODS whole periods of a waveform, resampled on a uniform grid."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.size != value.size or time.size < 2 or not np.all(np.diff(time) >= 0):
        raise ModelError("waveform time is not increasing or does not match its values")
    end = time[-1] if end is None else end
    start = end - periods / frequency
    if start < time[0]:
        raise ModelError(f"the waveform holds fewer than {periods} periods")
    grid = start + np.arange(periods * points_per_period) / (frequency * points_per_period)
    return np.interp(grid, time, value)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def fit_dominant_pole(frequency, response, low_hz, high_hz):
    """DC value and dominant pole of a transfer that falls at 20 dB a decade.

    The pole comes from the gain-bandwidth product between LOW_HZ and
    HIGH_HZ, well above the pole, so a pole-zero doublet near it does not
    bias the response above. The DC value is the first point's magnitude
    with that pole taken out.
    """
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(response))
    band = (frequency >= low_hz) & (frequency <= high_hz)
    if np.count_nonzero(band) < 3:
        raise ModelError(f"dominant pole: fewer than three points between {low_hz:g} and {high_hz:g} Hz")
    dc = magnitude[0]
    for _ in range(20):
        ratio = (dc / magnitude[band]) ** 2 - 1
        if np.any(ratio <= 0):
            raise ModelError("dominant pole: the response does not fall above its first point")
        pole = float(np.median(frequency[band] / np.sqrt(ratio)))
        dc = magnitude[0] * math.sqrt(1 + (frequency[0] / pole) ** 2)
    if not low_hz > 3 * pole:
        raise ModelError(f"dominant pole at {pole:g} Hz lies too close to the {low_hz:g} Hz band")
    return float(dc), pole


def fit_pole_zero(frequency, response, zeros, poles, scale_hz=1e7, iterations=40):
    """Zeros and poles (Hz, complex) of a transfer whose DC value is 1.

    Sanathanan-Koerner iteration on N(s)/D(s) with N(0) = D(0) = 1, weighted
    for relative error. Returns the roots and the worst relative error of
    the fit over the band.
    """
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.size < 2 * (zeros + poles):
        raise ModelError("pole-zero fit: too few points for its order")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ModelError("pole-zero fit: the response is zero or not finite")
    s = 1j * frequency / scale_hz
    weight = 1 / np.abs(response)
    denominator = np.zeros(poles)
    for _ in range(iterations):
        d = 1 + sum(coefficient * s ** (order + 1) for order, coefficient in enumerate(denominator))
        row_weight = weight / np.abs(d)
        columns = [s ** (order + 1) for order in range(zeros)]
        columns += [-response * s ** (order + 1) for order in range(poles)]
        matrix = np.array(columns).T * row_weight[:, None]
        target = (response - 1) * row_weight
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        numerator, denominator = solution[:zeros], solution[zeros:]

    zero_roots = np.polynomial.polynomial.polyroots(np.concatenate([[1], numerator])) if zeros else np.array([])
    pole_roots = np.polynomial.polynomial.polyroots(np.concatenate([[1], denominator]))
    zero_hz = np.asarray(zero_roots, complex) * scale_hz
    pole_hz = np.asarray(pole_roots, complex) * scale_hz
    if np.any(pole_hz.real >= 0):
        raise ModelError("pole-zero fit: a fitted pole lies in the right half plane")
    fitted = pole_zero_response(frequency, 1.0, zero_hz, pole_hz)
    error = float(np.max(np.abs(fitted / response - 1)))
    return zero_hz, pole_hz, error


def fit_pole_zero_stable(frequency, response, orders):
    """The fit of least error among ORDERS, (zeros, poles) pairs, whose poles
    all lie in the left half plane.

    One order can put a pole in the right half plane at one corner and fit
    well at the next, so each order is tried.
    """
    best = None
    refused = []
    for zeros, poles in orders:
        try:
            fit = fit_pole_zero(frequency, response, zeros, poles)
        except ModelError as error:
            refused.append(f"{zeros} zeros over {poles} poles: {error}")
            continue
        if best is None or fit[2] < best[2]:
            best = fit
    if best is None:
        raise ModelError("pole-zero fit: no order gave a stable fit (" + "; ".join(refused) + ")")
    return best


def pole_zero_response(frequency, dc, zeros_hz, poles_hz):
    """DC * prod(1 - s/z) / prod(1 - s/p), roots given as s/(2 pi) in Hz."""
    s_hz = 1j * np.asarray(frequency, float)
    response = np.full(s_hz.shape, complex(dc))
    for zero in zeros_hz:
        response = response * (1 - s_hz / zero)
    for pole in poles_hz:
        response = response / (1 - s_hz / pole)
    return response


def fit_shunt(frequency, impedance, low_hz, high_hz):
    """Resistance and capacitance of R parallel C fitted to an impedance."""
    frequency = np.asarray(frequency, float)
    band = (frequency >= low_hz) & (frequency <= high_hz)
    if np.count_nonzero(band) < 2:
        raise ModelError(f"shunt fit: fewer than two points between {low_hz:g} and {high_hz:g} Hz")
    admittance = 1 / np.asarray(impedance, complex)[band]
    omega = 2 * math.pi * frequency[band]
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))
    if conductance <= 0:
        raise ModelError("shunt fit: the resistance is not positive")
    return 1 / conductance, capacitance


def fit_polynomial(x, y, degree=5):
    """Coefficients c0, c1, ... of y = c0 + c1 x + c2 x^2 + ... up to DEGREE.

    Every term is fitted, so that an offset or an asymmetric sweep does not
    leak into the terms that a caller keeps.
    """
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size != y.size or x.size < degree + 3:
        raise ModelError("polynomial fit: too few points or unequal lengths")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("polynomial fit: a point is not finite")
    span = float(np.max(np.abs(x)))
    if span == 0:
        raise ModelError("polynomial fit: the sweep does not move")
    scaled = np.polynomial.polynomial.polyfit(x / span, y, degree)
    return scaled / span ** np.arange(degree + 1)


def fit_capacitance(frequency, admittance, low_hz, high_hz):
    """Capacitance of an admittance from its imaginary part over a band."""
    frequency = np.asarray(frequency, float)
    band = (frequency >= low_hz) & (frequency <= high_hz)
    if np.count_nonzero(band) < 2:
        raise ModelError(f"capacitance fit: fewer than two points between {low_hz:g} and {high_hz:g} Hz")
    omega = 2 * math.pi * frequency[band]
    return float(np.sum(np.asarray(admittance).imag[band] * omega) / np.sum(omega ** 2))


def fit_transfer_curve(current, output, input_voltage, feedback_ohm, span_v=0.3):
    """Offset current, DC transresistance and odd terms of the OTRA.

    The sweep drives antiphase currents into the inputs with feedback
    resistors from each output to its input, and gives the half-circuit
    output and input voltages. The OTRA's own input current is the driven
    one plus the feedback current. Around the point where the output
    balances, output = c1 w + c3 w^3 + c5 w^5 of that current w; with
    u = c1 w the open-circuit output is u + (c3/c1^3) u^3 + (c5/c1^5) u^5.
    Returns the differential offset current (into n less into p), -c1, and
    the two normalised odd terms.
    """
    current = np.asarray(current, float)
    output = np.asarray(output, float)
    own = current + (output - np.asarray(input_voltage, float)) / feedback_ohm
    keep = np.abs(output) <= span_v
    if np.count_nonzero(keep) < 9:
        raise ModelError(f"OTRA sweep: fewer than nine points within {span_v} V of balance")
    if np.any(np.diff(output[keep]) == 0) or len(set(np.sign(np.diff(output[keep])))) != 1:
        raise ModelError("OTRA sweep: the output is not monotonic")
    coefficients = fit_polynomial(own[keep], output[keep], 5)
    roots = np.polynomial.polynomial.polyroots(coefficients)
    real = roots[np.abs(roots.imag) < 1e-12 * np.max(np.abs(roots)) + 1e-30].real
    inside = real[(real >= own[keep].min()) & (real <= own[keep].max())]
    if inside.size != 1:
        raise ModelError("OTRA sweep: the output does not balance once within the sweep")
    balance = float(inside[0])
    centred = fit_polynomial(own[keep] - balance, output[keep], 5)
    c1, c3, c5 = centred[1], centred[3], centred[5]
    if c1 >= 0:
        raise ModelError("OTRA sweep: the output rises with the current into n")
    return 2 * balance, float(-c1), [float(c3 / c1 ** 3), float(c5 / c1 ** 5)]


def split_input_noise(open_density, shunted_density, shunt_admittance, input_admittance):
    """Node and stage parts of the OTRA's input noise current.

    The input cells' noise is a current into the input node, which a shunt
    on that node divides with the input admittance. The gain stages' noise
    acts on the transresistance directly, as a current that the node never
    carries, so a shunt does not divide it. Densities referred to the
    driven input current with the input open and with a noiseless shunt
    then give both parts, taken as uncorrelated. Returns the two densities.
    """
    open_power = np.asarray(open_density, float) ** 2
    shunted_power = np.asarray(shunted_density, float) ** 2
    gain = np.abs(1 + np.asarray(shunt_admittance) / np.asarray(input_admittance)) ** 2 - 1
    if np.any(gain <= 0.05):
        raise ModelError("noise split: the shunt hardly loads the input")
    stage = (shunted_power - open_power) / gain
    node = open_power - stage
    floor = 1e-6 * open_power
    if np.any(stage < -0.05 * open_power) or np.any(node < -0.05 * open_power):
        raise ModelError("noise split: the shunted and open runs do not fit one model")
    return np.sqrt(np.maximum(node, floor)), np.sqrt(np.maximum(stage, floor))


def fit_odd_terms(x, y):
    """Linear gain and normalised third and fifth terms of a DC sweep."""
    coefficients = fit_polynomial(x, y, 5)
    c1, c3, c5 = coefficients[1], coefficients[3], coefficients[5]
    if c1 == 0:
        raise ModelError("DC sweep has no linear term")
    return float(c1), [float(c3 / c1), float(c5 / c1)]


def fit_even_terms(x, y, degree=6):
    """Value at zero and normalised even terms (x^2, x^4, ...) of a sweep.

    In the differential signal the two halves sit at +x and -x, so only the
    even part of a level-dependent quantity reaches the difference.
    """
    coefficients = fit_polynomial(x, y, degree)
    if coefficients[0] == 0:
        raise ModelError("sweep is zero at its centre")
    return float(coefficients[0]), [float(value / coefficients[0]) for value in coefficients[2::2]]


def network_elements(frequency, admittance, tolerance=0.02):
    """R1, R2, C1, C2 and the node shunts of one half's passive network.

    ADMITTANCE[k] is the 4 x 4 nodal admittance matrix (pin, x, n, o) at
    FREQUENCY[k]; the first frequency is low and the last is near the
    cutoff. A coupling that the half circuit does not hold, larger than
    TOLERANCE of the couplings that it holds, is refused.
    """
    admittance = np.asarray(admittance, complex)
    if admittance.shape != (len(frequency), 4, 4):
        raise ModelError("network admittance must be 4 x 4 at each frequency")
    low, high = admittance[0], admittance[-1]
    omega = 2 * math.pi * frequency[-1]
    elements = {
        "r2_ohm": -1 / low[PIN, X].real,
        "r1_ohm": -1 / low[O, N].real,
        "c1_f": -high[X, N].imag / omega,
        "c2_f": -high[X, O].imag / omega,
        "x_shunt_f": high[X].sum().imag / omega,
        "n_shunt_f": high[N].sum().imag / omega,
        "o_shunt_f": high[O].sum().imag / omega,
    }
    for name, value in elements.items():
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"network: {name} is {value:g}")
    held = {(PIN, X), (X, PIN), (X, N), (N, X), (X, O), (O, X), (N, O), (O, N)}
    scale = min(abs(high[a, b]) for a, b in held)
    for a in range(4):
        for b in range(4):
            if a != b and (a, b) not in held and abs(high[a, b]) > tolerance * scale:
                raise ModelError(f"network: nodes {NODE_NAMES[a]} and {NODE_NAMES[b]} are coupled")
    return elements


def shared_slope(counts, series):
    """Intercepts and common slope of lines through several series.

    Each of SERIES holds one value at each of COUNTS; the lines share one
    slope and have their own intercepts, fitted by least squares.
    """
    counts = np.asarray(counts, float)
    series = np.asarray(series, float)
    if len(set(counts)) < 2:
        raise ModelError("code network: fewer than two distinct unit counts")
    if series.ndim != 2 or series.shape[1] != counts.size or not np.all(np.isfinite(series)):
        raise ModelError("code network: a value is missing or not finite")
    rows = []
    for index in range(series.shape[0]):
        offsets = np.zeros((counts.size, series.shape[0]))
        offsets[:, index] = 1
        rows.append(np.column_stack([offsets, counts]))
    solution = np.linalg.lstsq(np.vstack(rows), series.ravel(), rcond=None)[0]
    return [float(value) for value in solution[:-1]], float(solution[-1])


def fit_code_network(elements):
    """Fixed parts, unit and per-unit loads from the half network at several codes.

    ELEMENTS maps a code to network_elements at that code. C1 and C2 are
    lines in the connected switched units with one slope, the unit, and so
    are the n and o shunts, whose slope is the bottom-plate load that each
    connected unit brings. The x shunt is a line in the open units of both
    arrays. Returns the fitted values and the worst relative error of the
    lines at the measured codes.
    """
    codes = sorted(elements)
    for code in codes:
        connected_units(code)
    switched = [connected_units(code) - FIXED_UNITS for code in codes]
    opened = [X_ARRAYS * open_units(code) for code in codes]

    def values(name):
        try:
            return [elements[code][name] for code in codes]
        except KeyError:
            raise ModelError(f"code network: no {name} at every code") from None

    (c1_fixed, c2_fixed), unit = shared_slope(switched, [values("c1_f"), values("c2_f")])
    (n_shunt, o_shunt), bottom = shared_slope(switched, [values("n_shunt_f"), values("o_shunt_f")])
    (x_shunt,), open_unit = shared_slope(opened, [values("x_shunt_f")])
    fitted = {"c1_fixed_f": c1_fixed, "c2_fixed_f": c2_fixed, "unit_f": unit,
              "x_shunt_f": x_shunt, "open_unit_f": open_unit,
              "n_shunt_f": n_shunt, "o_shunt_f": o_shunt, "bottom_unit_f": bottom}
    if not unit > 0:
        raise ModelError(f"code network: the unit is {unit:g} F, not positive")
    for name in ("open_unit_f", "bottom_unit_f"):
        if fitted[name] < 0:
            raise ModelError(f"code network: {name} is {fitted[name]:g}, negative")

    error = 0.0
    for code in codes:
        lines = network_at(Parameters(**fitted), code)
        for name, value in lines.items():
            error = max(error, abs(value / elements[code][name] - 1))
    return fitted, error


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
@dataclass
class Parameters:
    corner: str = ""
    temperature_c: float = 27.0

    # passive network of one half, from the netlist of the top cell; the
    # capacitors and shunts follow the code through network_at
    source_ohm: float = 100.0
    r1_ohm: float = 0.0
    r2_ohm: float = 0.0
    c1_fixed_f: float = 0.0
    c2_fixed_f: float = 0.0
    unit_f: float = 0.0
    x_shunt_f: float = 0.0
    open_unit_f: float = 0.0
    n_shunt_f: float = 0.0
    o_shunt_f: float = 0.0
    bottom_unit_f: float = 0.0

    # OTRA, half-circuit differential
    rm_ohm: float = 0.0
    rm_zeros_hz: list = field(default_factory=list)
    rm_poles_hz: list = field(default_factory=list)
    rin_ohm: float = 0.0
    cin_f: float = 0.0
    ro_ohm: float = 0.0
    co_f: float = 0.0
    offset_current_a: float = 0.0
    otra_cubic: list = field(default_factory=lambda: [0.0, 0.0])

    # buffers, differential
    buffer_gain: float = 1.0
    buffer_zeros_hz: list = field(default_factory=list)
    buffer_poles_hz: list = field(default_factory=list)
    buffer_x_f: float = 0.0
    buffer_cubic: list = field(default_factory=lambda: [0.0, 0.0])
    buffer_delay_s: float = 0.0
    buffer_delay_even: list = field(default_factory=list)
    buffer_x_even: list = field(default_factory=list)

    # resistor unit
    unit_ohm: float = 0.0
    unit_cubic: list = field(default_factory=lambda: [0.0, 0.0])

    # noise densities on one grid, per root hertz
    noise_hz: list = field(default_factory=list)
    unit_noise_v: list = field(default_factory=list)
    otra_noise_a: list = field(default_factory=list)
    otra_stage_noise_a: list = field(default_factory=list)
    buffer_noise_v: list = field(default_factory=list)

    def to_json(self):
        data = asdict(self)
        for name in ("rm_zeros_hz", "rm_poles_hz", "buffer_zeros_hz", "buffer_poles_hz"):
            data[name] = [[complex(root).real, complex(root).imag] for root in data[name]]
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        unknown = set(data) - set(cls.__dataclass_fields__)
        if unknown:
            raise ModelError("parameters hold unknown names: " + ", ".join(sorted(unknown)))
        for name in ("rm_zeros_hz", "rm_poles_hz", "buffer_zeros_hz", "buffer_poles_hz"):
            data[name] = [complex(real, imag) for real, imag in data.get(name, [])]
        return cls(**data)

    def check(self):
        for name in ("r1_ohm", "r2_ohm", "c1_fixed_f", "c2_fixed_f", "rm_ohm", "rin_ohm", "ro_ohm",
                     "unit_ohm"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"parameter {name} is {value}")
        for name in ("unit_f", "x_shunt_f", "open_unit_f", "n_shunt_f", "o_shunt_f", "bottom_unit_f"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"parameter {name} is {value}")
        lengths = {len(self.noise_hz), len(self.unit_noise_v), len(self.otra_noise_a),
                   len(self.otra_stage_noise_a), len(self.buffer_noise_v)}
        if len(lengths) != 1:
            raise ModelError("noise tables differ in length")


# ----------------------------------------------------------------------------
# Half circuit
# ----------------------------------------------------------------------------
# One half of the differential filter for a differential signal. Nodes:
# pin (after the 100 Ohm source), x, n (OTRA input) and o (OTRA output).
# The OTRA takes i_n = Vn/Zin into n and drives o from -Rm(s) i_n through
# Zout. A unit current into a node, or a source voltage, sets up the right
# side; each solution holds the four node voltages.


def network_at(parameters, code=DEFAULT_CODE):
    """C1, C2 and the node shunts of the half at CODE, in farads."""
    p = parameters
    switched = connected_units(code) - FIXED_UNITS
    opened = X_ARRAYS * open_units(code)
    return {
        "c1_f": p.c1_fixed_f + p.unit_f * switched,
        "c2_f": p.c2_fixed_f + p.unit_f * switched,
        "x_shunt_f": p.x_shunt_f + p.open_unit_f * opened,
        "n_shunt_f": p.n_shunt_f + p.bottom_unit_f * switched,
        "o_shunt_f": p.o_shunt_f + p.bottom_unit_f * switched,
    }


def otra_transresistance(parameters, frequency):
    return pole_zero_response(frequency, parameters.rm_ohm, parameters.rm_zeros_hz, parameters.rm_poles_hz)


def buffer_response(parameters, frequency):
    return pole_zero_response(frequency, parameters.buffer_gain, parameters.buffer_zeros_hz,
                              parameters.buffer_poles_hz)


def node_matrix(parameters, frequency, code=DEFAULT_CODE):
    """Nodal matrix of the half circuit, one 4 x 4 matrix a frequency."""
    p = parameters
    network = network_at(p, code)
    s = 2j * math.pi * np.asarray(frequency, float)
    gs, g1, g2 = 1 / p.source_ohm, 1 / p.r1_ohm, 1 / p.r2_ohm
    yc1, yc2 = s * network["c1_f"], s * network["c2_f"]
    yin = 1 / p.rin_ohm + s * p.cin_f
    yout = 1 / p.ro_ohm + s * p.co_f
    rm = otra_transresistance(p, frequency)

    matrix = np.zeros(s.shape + (4, 4), complex)
    matrix[..., PIN, PIN] = gs + g2
    matrix[..., PIN, X] = -g2

    matrix[..., X, PIN] = -g2
    matrix[..., X, X] = g2 + s * (network["x_shunt_f"] + p.buffer_x_f) + yc1 + yc2
    matrix[..., X, N] = -yc1
    matrix[..., X, O] = -yc2

    matrix[..., N, X] = -yc1
    matrix[..., N, N] = yin + s * network["n_shunt_f"] + yc1 + g1
    matrix[..., N, O] = -g1

    # OTRA output: (-Rm i_n - Vo) Yout flows into o, with i_n = Yin Vn
    matrix[..., O, X] = -yc2
    matrix[..., O, N] = -g1 + yout * rm * yin
    matrix[..., O, O] = s * network["o_shunt_f"] + yc2 + g1 + yout
    return matrix


def solve_half(parameters, frequency, currents, code=DEFAULT_CODE):
    """Node voltages for CURRENTS (..., 4) injected into the nodes."""
    matrix = node_matrix(parameters, frequency, code)
    currents = np.broadcast_to(np.asarray(currents, complex), matrix.shape[:-1])
    return np.linalg.solve(matrix, currents[..., None])[..., 0]


def source_vector(parameters, volts=1.0):
    """Injected currents for a source voltage behind the 100 Ohm resistor."""
    return np.array([volts / parameters.source_ohm, 0, 0, 0], complex)


def response(parameters, frequency, code=DEFAULT_CODE):
    """Differential transfer from the input pins to the outputs."""
    frequency = np.atleast_1d(np.asarray(frequency, float))
    nodes = solve_half(parameters, frequency, source_vector(parameters), code)
    return buffer_response(parameters, frequency) * nodes[:, X] / nodes[:, PIN]


def model_cutoff(parameters, code=DEFAULT_CODE, points_per_decade=200):
    frequency = np.logspace(2, 8, 6 * points_per_decade + 1)
    return cutoff(frequency, response(parameters, frequency, code))


def model_cutoffs(parameters):
    """Cutoff at every code."""
    return {code: model_cutoff(parameters, code) for code in CODES}


def dc_gain_db(parameters):
    return 20 * math.log10(abs(response(parameters, [100.0])[0]))


def offset_v(parameters):
    """VOA - VOB from the OTRA's input offset current through R1."""
    return parameters.offset_current_a * parameters.r1_ohm


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def noise_sources(parameters, frequency):
    """Differential output noise power density (V^2/Hz) of each source."""
    p = parameters
    frequency = np.atleast_1d(np.asarray(frequency, float))
    grid = np.asarray(p.noise_hz, float)
    if grid.size < 2:
        raise ModelError("the parameters hold no noise tables")
    if frequency.min() < grid[0] * (1 - 1e-9) or frequency.max() > grid[-1] * (1 + 1e-9):
        raise ModelError("noise is tabulated from {:g} to {:g} Hz only".format(grid[0], grid[-1]))

    def table(values):
        return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(np.asarray(values, float) ** 2)))

    kelvin = p.temperature_c + KELVIN
    buffer = buffer_response(p, frequency)

    def to_output(into, out_of=None):
        injection = np.zeros(4, complex)
        injection[into] = 1.0
        if out_of is not None:
            injection[out_of] = -1.0
        return np.abs(buffer * solve_half(p, frequency, injection)[:, X]) ** 2

    # the gain stages' noise drives o through Rm and Zout, never n itself
    s = 2j * math.pi * frequency
    stage = np.zeros(frequency.shape + (4,), complex)
    stage[:, O] = (1 / p.ro_ohm + s * p.co_f) * otra_transresistance(p, frequency)
    to_output_stage = np.abs(buffer * solve_half(p, frequency, stage)[:, X]) ** 2

    # Norton equivalents: a series noise voltage e in a conductance G is a
    # current G e across it. Each half has its own resistors, so their power
    # counts twice; the OTRA and buffer tables are differential already.
    unit = table(p.unit_noise_v)
    r2_power = unit * p.r2_ohm / p.unit_ohm
    r1_power = unit * p.r1_ohm / p.unit_ohm
    return {
        "source": 2 * to_output(PIN) * 4 * BOLTZMANN * kelvin / p.source_ohm,
        "r2": 2 * to_output(X, PIN) * r2_power / p.r2_ohm ** 2,
        "r1": 2 * to_output(N, O) * r1_power / p.r1_ohm ** 2,
        "otra_cells": to_output(N) * table(p.otra_noise_a),
        "otra_stages": to_output_stage * table(p.otra_stage_noise_a),
        "buffers": table(p.buffer_noise_v),
    }


def noise_density(parameters, frequency):
    """Differential output noise density in V per root hertz."""
    return np.sqrt(sum(noise_sources(parameters, frequency).values()))


def output_noise_v(parameters, start=1e3, stop=2e6):
    """Integrated output noise over the grid points from START to STOP.

    The grid is that of the block runs, as in the noise bench, whose last
    point of a 20-a-decade sweep to 2 MHz is 1.995 MHz.
    """
    grid = np.asarray(parameters.noise_hz, float)
    frequency = grid[(grid >= start * (1 - 1e-9)) & (grid <= stop * (1 + 1e-9))]
    return integrate_noise(frequency, noise_density(parameters, frequency))


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------
# Harmonic balance on the half circuit. Every nonlinear element is its
# linear part plus an excess: resistor current, OTRA open-circuit output,
# buffer output and the charge of the buffer input on x, each a polynomial
# of its own control voltage or current. The buffers' delay also varies
# with the level of x, which adds -delay (d2 x^2 + d4 x^4 + ...) dx/dt to
# their output. The excesses of one pass become sources at each harmonic for the
# next, until the waveforms stop moving.
def _excess(cubic, value):
    third, fifth = cubic
    return third * value ** 3 + fifth * value ** 5


def _waveform(phasors, samples):
    spectrum = np.zeros(samples // 2 + 1, complex)
    spectrum[1:phasors.size + 1] = phasors * samples / 2
    return np.fft.irfft(spectrum, samples)


def _phasors(waveform, count):
    return np.fft.rfft(waveform)[1:count + 1] * 2 / waveform.size


def harmonic_balance(parameters, amplitude_v, frequency_hz, orders=9, samples=128,
                     tolerance=1e-12, passes=200):
    """Output harmonics (volts, differential) for a differential sine input.

    AMPLITUDE_V is the differential peak at the pins' sources. Returns the
    complex phasors of harmonics 1 to ORDERS at the outputs.
    """
    p = parameters
    harmonic_hz = frequency_hz * np.arange(1, orders + 1)
    matrix = node_matrix(p, harmonic_hz)
    s = 2j * math.pi * harmonic_hz
    yin = 1 / p.rin_ohm + s * p.cin_f
    yout = 1 / p.ro_ohm + s * p.co_f
    rm = otra_transresistance(p, harmonic_hz)
    buffer = buffer_response(p, harmonic_hz)

    drive = np.zeros((orders, 4), complex)
    drive[0] = source_vector(p, amplitude_v / 2)
    units_r2 = p.r2_ohm / p.unit_ohm
    units_r1 = p.r1_ohm / p.unit_ohm

    nodes = np.linalg.solve(matrix, drive[..., None])[..., 0]
    for _ in range(passes):
        wave = {node: _waveform(nodes[:, node], samples) for node in (PIN, X, N, O)}

        # resistor excess currents, pin to x through R2 and o to n through R1
        r2_excess = _excess(p.unit_cubic, (wave[PIN] - wave[X]) / units_r2) / p.unit_ohm
        r1_excess = _excess(p.unit_cubic, (wave[O] - wave[N]) / units_r1) / p.unit_ohm

        # OTRA: ideal output u = -Rm(s) Yin Vn, open-circuit output F(u)
        ideal = _waveform(-rm * yin * nodes[:, N], samples)
        otra_excess = _excess(p.otra_cubic, ideal)

        sources = drive.copy()
        sources[:, PIN] -= _phasors(r2_excess, orders)
        sources[:, X] += _phasors(r2_excess, orders)
        sources[:, O] -= _phasors(r1_excess, orders)
        sources[:, N] += _phasors(r1_excess, orders)
        sources[:, O] += yout * _phasors(otra_excess, orders)

        # buffer input on x, C(x) = C0 (1 + k2 x^2 + k4 x^4 + ...)
        charge = p.buffer_x_f * sum((term * wave[X] ** (2 * order + 3) / (2 * order + 3)
                                     for order, term in enumerate(p.buffer_x_even)), np.zeros(samples))
        sources[:, X] -= s * _phasors(charge, orders)
        updated = np.linalg.solve(matrix, sources[..., None])[..., 0]
        change = np.max(np.abs(updated - nodes))
        nodes = updated
        if change <= tolerance * abs(amplitude_v):
            break
    else:
        raise ModelError("harmonic balance did not settle")

    x = _waveform(nodes[:, X], samples)
    slope = _waveform(s * nodes[:, X], samples)
    late = p.buffer_delay_s * slope * sum((term * x ** (2 * order + 2)
                                           for order, term in enumerate(p.buffer_delay_even)), np.zeros(samples))
    buffered = x + _excess(p.buffer_cubic, x) - late
    return 2 * buffer * _phasors(buffered, orders)


def hd3(parameters, amplitude_vpp=0.4, frequency_hz=200e3):
    """HD3 in dBc at the outputs for a differential peak-to-peak input."""
    output = harmonic_balance(parameters, amplitude_vpp / 2, frequency_hz)
    if abs(output[2]) == 0:
        return -math.inf
    return 20 * math.log10(abs(output[2]) / abs(output[0]))
