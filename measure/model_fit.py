# ==============================================================================
# model_fit.py   model parameters from .ac, .noise and two-tone runs
# ==============================================================================

import math
from pathlib import Path

import numpy

from measure import MeasureError
from measure.nf import BOLTZMANN, T_REFERENCE
from measure.twotone import FLOOR_MARGIN_DB, amplitude, read_waveform, take_window

TANK_SPAN_DB   = 10.0     # fit points within this of the tank's peak
MIN_POINTS     = 5
MISFIT_DB      = 1.0      # largest error of a fitted response over its points
SIGN_TOLERANCE = 0.1      # least |cos| of the IM3 phase against 0 or 180 deg

REFERENCE_OHM   = 50.0    # output power of the differential voltage
IM3_SLOPE       = 3.0     # dB/dB, where the intercept is read
SLOPE_TOLERANCE = 0.3
COMPRESSION_DB  = 1.0


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_ac(path, vectors):
    """Frequency and complex vectors of one wrdata file of an .ac run."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path.name} is not a table of numbers: {error}") from None

    if data.shape[1] != 3 * vectors:
        raise MeasureError(f"{path.name} has {data.shape[1]} columns, {3 * vectors} expected for {vectors} vectors")
    if len(data) < MIN_POINTS:
        raise MeasureError(f"{path.name} holds {len(data)} points, fewer than {MIN_POINTS}")
    if not numpy.isfinite(data).all():
        raise MeasureError(f"{path.name} holds a value that is not finite")
    freq = data[:, 0]
    if any(not numpy.array_equal(freq, data[:, 3 * index]) for index in range(vectors)):
        raise MeasureError(f"{path.name} has columns at different frequencies")
    if not (numpy.diff(freq) > 0).all():
        raise MeasureError(f"{path.name} is not in rising frequency")
    return freq, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(vectors)]


def decibels(ratio):
    return 20 * numpy.log10(numpy.abs(ratio))


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

def peak(freq, response, low, high):
    """Frequency and gain in dB of the largest |response| from low to high."""
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if not inside.any():
        raise MeasureError(f"no point between {low / 1e6:g} and {high / 1e6:g} MHz")
    index = numpy.flatnonzero(inside)[numpy.argmax(numpy.abs(response[inside]))]
    return freq[index], float(decibels(response[index]))


def low_pass_response(freq, gain, f_n, q):
    return gain / (1 + 1j * freq / (f_n * q) - (freq / f_n) ** 2)


def fit_tank(freq, response):
    """DC gain, natural frequency and Q of a second-order low pass.

    1/H = (1 + j f/(f0 Q) - f^2/f0^2)/k is linear in its three terms, so
    they are fitted by least squares, each point weighted by |H| so that the
    error is relative and the points near the peak count most.
    """
    f_peak, gain_db = peak(freq, response, freq[0], freq[-1])
    near = decibels(response) > gain_db - TANK_SPAN_DB
    if near.sum() < MIN_POINTS:
        raise MeasureError(f"fewer than {MIN_POINTS} points within {TANK_SPAN_DB:g} dB of the tank's peak")

    x = freq[near] / f_peak
    inverse = 1 / response[near]
    weight = numpy.abs(response[near])
    zero = numpy.zeros_like(x)
    rows = numpy.vstack([numpy.column_stack([numpy.ones_like(x), zero, -x ** 2]),
                         numpy.column_stack([zero, x, zero])])
    values = numpy.concatenate([inverse.real, inverse.imag])
    weights = numpy.concatenate([weight, weight])
    (a, b, c), *_ = numpy.linalg.lstsq(rows * weights[:, None], values * weights, rcond=None)
    if not (a > 0 and b > 0 and c > 0):
        raise MeasureError("the tank's response is not that of a second-order low pass")

    fit = {"gain": 1 / a, "f0_hz": f_peak * math.sqrt(a / c), "q": math.sqrt(a * c) / b}
    check_misfit(freq[near], response[near], fit, "tank")
    return fit


def fit_low_pass(freq, response, weight):
    """Low-frequency gain, natural frequency and Q of a second-order low pass, by |H| alone.

    1/|H|^2 = (1 + (1/q^2 - 2) f^2/fn^2 + f^4/fn^4)/g^2 is linear in its three
    terms. Each point is weighted by |H|^2, so that the error is relative,
    times the given weight. Two real poles come out as q below 0.5.
    """
    if len(freq) < MIN_POINTS or len(weight) != len(freq):
        raise MeasureError(f"fewer than {MIN_POINTS} points, or not one weight a point, to fit the low pass")
    x = freq / freq.max()
    magnitude = numpy.abs(response) ** 2
    scale = weight * magnitude
    rows = numpy.column_stack([numpy.ones_like(x), x ** 2, x ** 4])
    (u, v, w), *_ = numpy.linalg.lstsq(rows * scale[:, None], scale / magnitude, rcond=None)
    if not (u > 0 and w > 0):
        raise MeasureError("the gain does not fall with frequency as a second-order low pass does")
    f_n = (u / w) ** 0.25
    inverse_q2 = v / u * f_n ** 2 + 2
    if not inverse_q2 > 0:
        raise MeasureError("the gain does not fall with frequency as a second-order low pass does")
    fit = {"gain": 1 / math.sqrt(u), "f0_hz": freq.max() * f_n, "q": 1 / math.sqrt(inverse_q2)}
    check_misfit(freq, response, fit, "LNA")
    return fit


def check_misfit(freq, response, fit, name):
    misfit = numpy.abs(decibels(low_pass_response(freq, fit["gain"], fit["f0_hz"], fit["q"]) / response)).max()
    if not misfit <= MISFIT_DB:
        raise MeasureError(f"the {name} fit is off by {misfit:.2f} dB, "
                           f"so the {name} does not follow a second-order low pass")


def balun_error(outp, outn):
    """Amplitude in dB and phase in degrees of OUTP against -OUTN."""
    ratio = outp / -outn
    return float(decibels(ratio)), math.degrees(numpy.angle(ratio))


def noise_density(nf_db, rs_ohm):
    """Source-referred density in V/sqrt(Hz) that the front end adds to the source's own."""
    if not rs_ohm > 0:
        raise MeasureError("the source resistance must be positive")
    factor = 10 ** (nf_db / 10)
    if not factor > 1:
        raise MeasureError(f"a noise figure of {nf_db:g} dB leaves no excess noise")
    return math.sqrt((factor - 1) * 4 * BOLTZMANN * T_REFERENCE * rs_ohm)


# ------------------------------------------------------------------------------
# Third and fifth order
# ------------------------------------------------------------------------------

def odd_products(near, far):
    """Terms of a3 and a5 in the IM3 product at 2 f_near - f_far and in the near fundamental.

    For x = near cos(w1 t) + far cos(w2 t), the amplitude at 2 w1 - w2 is
    a3 P3 + a5 P5 and that at w1 is near + a3 F3 + a5 F5.
    """
    return {"p3": 0.75 * near ** 2 * far,
            "p5": 1.25 * near ** 4 * far + 1.875 * near ** 2 * far ** 3,
            "f3": 0.75 * near ** 3 + 1.5 * near * far ** 2,
            "f5": 0.625 * near ** 5 + 3.75 * near ** 3 * far ** 2 + 1.875 * near * far ** 4}


def check_point(point):
    if not (point["near"] > 0 and point["far"] > 0 and math.isfinite(point["ratio"]) and point["ratio"] != 0):
        raise MeasureError(f"two-tone point {point} is not usable")


def fit_odd_terms(points):
    """a3 and a5 of y = x + a3 x^3 + a5 x^5 from two two-tone points.

    Each point holds the tone amplitudes at x (near, far) and the signed ratio
    of the IM3 product to the near fundamental at y. A memoryless polynomial
    matches magnitudes only, so both ratios are expected with the sign of the
    lower level, where the cubic term dominates. This rules out a null of IM3
    between the two levels, which the phases alone cannot settle.
    """
    if len(points) != 2:
        raise MeasureError(f"a3 and a5 need two two-tone points, {len(points)} given")
    rows, values = [], []
    for point in points:
        check_point(point)
        terms = odd_products(point["near"], point["far"])
        rows.append([terms["p3"] - point["ratio"] * terms["f3"], terms["p5"] - point["ratio"] * terms["f5"]])
        values.append(point["ratio"] * point["near"])

    # Columns are scaled to one so that the determinant test does not depend on units.
    rows = numpy.array(rows)
    scale = numpy.abs(rows).max(axis=0)
    if not (scale > 0).all():
        raise MeasureError("the two-tone points carry no IM3")
    scaled = rows / scale
    if abs(numpy.linalg.det(scaled)) < 1e-6:
        raise MeasureError("the two tone levels are too close to set a3 and a5 apart")
    a3, a5 = numpy.linalg.solve(scaled, values) / scale
    return float(a3), float(a5)


def fit_cubic(point):
    """a3 of y = x + a3 x^3 from one two-tone point, as fit_odd_terms with a5 = 0.

    The ratio r = a3 P3/(near + a3 F3) gives a3 = r near/(P3 - r F3). A ratio
    of P3/F3 or more would need an infinite or a negative a3, and is refused.
    """
    check_point(point)
    terms = odd_products(point["near"], point["far"])
    ratio = point["ratio"]
    if not ratio < terms["p3"] / terms["f3"]:
        raise MeasureError(f"an IM3 ratio of {ratio:g} at these tones is beyond any cubic term")
    return float(ratio * point["near"] / (terms["p3"] - ratio * terms["f3"]))


def phasor(samples, step, frequency):
    phase = 2 * numpy.pi * frequency * step * numpy.arange(len(samples))
    return 2 * numpy.dot(samples, numpy.exp(-1j * phase)) / len(samples)


def worse_side(figures):
    """The IM3 side of the lower IIP3, and its IM3 in dBc."""
    side = "low" if figures["iip3_low_dbm"] <= figures["iip3_high_dbm"] else "high"
    return side, 2 * (figures["pin_dbm"] - figures[f"iip3_{side}_dbm"])


def im3_phase(folder, par, side):
    """Phase of the IM3 product against 2 phi(near) - phi(far), in degrees.

    The difference does not depend on where the window starts. It is near 0
    when IM3 adds to the fundamental's sign and near 180 deg when it opposes.
    """
    f1, f2 = par["f1_hz"], par["f2_hz"]
    low, high = min(f1, f2), max(f1, f2)
    near, far = (low, high) if side == "low" else (high, low)
    time, values = read_waveform(Path(folder) / "twotone.dat")
    samples, step = take_window(time, values, par, 2 * high - low)
    angle = (numpy.angle(phasor(samples, step, 2 * near - far))
             - 2 * numpy.angle(phasor(samples, step, near)) + numpy.angle(phasor(samples, step, far)))
    return near, far, math.degrees(math.remainder(angle, 2 * math.pi))


def im3_sign(phase_deg):
    """+1 when the IM3 product adds to the fundamental's sign, -1 when it opposes."""
    cosine = math.cos(math.radians(phase_deg))
    if abs(cosine) < SIGN_TOLERANCE:
        raise MeasureError(f"the IM3 product lies at {phase_deg:.0f} deg, so its sign is undefined")
    return 1 if cosine > 0 else -1


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def largest_error(model_db, transistor_db):
    """Largest |model - transistor| over matched figures, and its index."""
    if len(model_db) != len(transistor_db) or not len(model_db):
        raise MeasureError(f"{len(model_db)} model figures against {len(transistor_db)} transistor figures")
    errors = [abs(model - transistor) for model, transistor in zip(model_db, transistor_db)]
    if not all(math.isfinite(error) for error in errors):
        raise MeasureError("a peak gain is not finite")
    index = max(range(len(errors)), key=errors.__getitem__)
    return errors[index], index


def impulse_response(response, height, sample_hz):
    """Frequencies and complex gain from the output of an impulse of the given height."""
    if len(response) < 2 or not numpy.isfinite(response).all():
        raise MeasureError("the impulse response is empty or not finite")
    if abs(response[-1]) > 1e-9 * numpy.abs(response).max():
        raise MeasureError("the impulse response has not died out by the end of its run")
    gain = numpy.fft.rfft(response) / height
    return numpy.fft.rfftfreq(len(response), 1 / sample_hz), gain


def output_density(samples, impulse, height, sample_hz):
    """Input-referred white density in V/sqrt(Hz) from an output noise record.

    White noise of one-sided density e^2 filtered by h[n] has the variance
    e^2 fs/2 sum(h^2), so the record's variance gives e back.
    """
    if len(samples) < 1000 or not numpy.isfinite(samples).all():
        raise MeasureError("the noise record is too short or not finite")
    energy = numpy.sum((numpy.asarray(impulse) / height) ** 2)
    if not energy > 0:
        raise MeasureError("the impulse response carries no energy")
    return math.sqrt(numpy.var(samples) / (energy * sample_hz / 2))


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def output_dbm(peak):
    """Power in dBm of a differential peak amplitude into REFERENCE_OHM."""
    if not peak > 0:
        raise MeasureError(f"an output amplitude of {peak:g} V has no power in dBm")
    return 10 * math.log10(peak ** 2 / (2 * REFERENCE_OHM) / 1e-3)


def available_dbm(emf, rs_ohm):
    return 10 * math.log10(emf ** 2 / (8 * rs_ohm) / 1e-3)


def tone_powers(time, values, par, side="low"):
    """Output power in dBm of the IM3 product on one side (low or high) and of the tone next to it.

    The product must stand FLOOR_MARGIN_DB above the floor bins that the
    two-tone bench uses, or the point is refused.
    """
    f1, f2 = par["f1_hz"], par["f2_hz"]
    low, high = min(f1, f2), max(f1, f2)
    if side not in ("low", "high"):
        raise MeasureError(f"side '{side}' is neither low nor high")
    near, product = (low, 2 * low - high) if side == "low" else (high, 2 * high - low)
    samples, step = take_window(time, values, par, 2 * high - low)
    grid = 1 / (par["window_ns"] * 1e-9)
    floor = max(amplitude(samples, step, round(frequency / grid) * grid) for frequency in (low / 2, 1.5 * high))
    level = amplitude(samples, step, product)
    if not level > 0 or (floor > 0 and not 20 * math.log10(level / floor) >= FLOOR_MARGIN_DB):
        raise MeasureError(f"IM3 at {product / 1e6:g} MHz is less than {FLOOR_MARGIN_DB:g} dB above the floor")
    return output_dbm(amplitude(samples, step, near)), output_dbm(level)


def rising_points(pin, *curves):
    pin = numpy.asarray(pin, dtype=float)
    curves = [numpy.asarray(curve, dtype=float) for curve in curves]
    if len(pin) < 2 or any(len(curve) != len(pin) for curve in curves):
        raise MeasureError(f"{len(pin)} input levels against curves of {[len(curve) for curve in curves]} points")
    if not all(numpy.isfinite(values).all() for values in (pin, *curves)):
        raise MeasureError("a level or output power is not finite")
    if not (numpy.diff(pin) > 0).all():
        raise MeasureError("the input levels do not rise")
    return pin, curves


def im3_slopes(pin, im3):
    """Slope in dB/dB of IM3 between each pair of neighbouring points."""
    pin, (im3,) = rising_points(pin, im3)
    return numpy.diff(im3) / numpy.diff(pin)


def slope_run(pin, im3):
    """First and last index of the longest run of points whose every slope is IM3_SLOPE within SLOPE_TOLERANCE.

    A tie goes to the run at the lower level, where the cubic term rules.
    None when no neighbouring pair meets the slope.
    """
    slopes = im3_slopes(pin, im3)
    best, start = None, None
    for index, slope in enumerate(numpy.append(slopes, numpy.nan)):
        if abs(slope - IM3_SLOPE) <= SLOPE_TOLERANCE:
            start = index if start is None else start
            continue
        if start is not None and (best is None or index - start > best[1] - best[0]):
            best = (start, index)
        start = None
    return best


def intercept_dbm(pin, fund, im3):
    """IIP3 of lines of slope 1 and 3 fitted by least squares through the given points.

    With both slopes fixed, the fit is the mean of the single-point
    intercepts P_in + (P_fund - P_IM3)/2.
    """
    pin, (fund, im3) = rising_points(pin, fund, im3)
    return float(numpy.mean(pin + (fund - im3) / 2))


def compression_point(pin, gain_db):
    """Input level and sign of the first change of gain by COMPRESSION_DB from the lowest level's.

    The sign is -1 for compression and +1 for expansion, and the level is
    interpolated between the two points around the crossing. None when the
    gain stays within COMPRESSION_DB over the sweep.
    """
    pin, (gain_db,) = rising_points(pin, gain_db)
    change = gain_db - gain_db[0]
    for index in range(1, len(pin)):
        if abs(change[index]) >= COMPRESSION_DB:
            sign = 1 if change[index] > 0 else -1
            before, after = sign * change[index - 1], sign * change[index]
            share = (COMPRESSION_DB - before) / (after - before)
            return float(pin[index - 1] + share * (pin[index] - pin[index - 1])), sign
    return None
