# ==============================================================================
# test_model_fit.py   model fits on synthetic responses and tones
# ==============================================================================

import math

import numpy
import pytest

from measure import MeasureError
from measure import model_fit
from measure.twotone import measure

FREQ  = numpy.arange(150e6, 1e9 + 1, 1e6)
TANK  = {"gain": 0.998, "f0_hz": 406e6, "q": 3.9}
STEP  = 50e-12
STOP  = 300e-9
RS    = 50.0


def write_ac(path, freq, vectors, fmt="% .8e"):
    columns = []
    for vector in vectors:
        columns += [freq, vector.real, vector.imag]
    numpy.savetxt(path, numpy.column_stack(columns), fmt=fmt)


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

def test_read_ac_round_trip(tmp_path):
    path = tmp_path / "ac.txt"
    first = model_fit.low_pass_response(FREQ, **{"gain": 1.0, "f_n": 400e6, "q": 4.0})
    write_ac(path, FREQ, [first, 2 * first])
    freq, (read_first, read_second) = model_fit.read_ac(path, 2)
    assert numpy.allclose(freq, FREQ)
    assert numpy.allclose(read_second / read_first, 2.0, rtol=1e-7)


@pytest.mark.parametrize("damage, match", [
    (lambda text: text.replace(text.splitlines()[5], text.splitlines()[5][:-20] + " abc"), "numbers"),
    (lambda text: "\n".join(line.rsplit(None, 3)[0] for line in text.splitlines()), "columns"),
    (lambda text: "\n".join(text.splitlines()[:3]), "points"),
    (lambda text: "\n".join(reversed(text.splitlines())), "rising"),
    (lambda text: text.replace(text.split()[1], "nan", 1), "finite"),
])
def test_read_ac_damaged(tmp_path, damage, match):
    path = tmp_path / "ac.txt"
    write_ac(path, FREQ, [numpy.ones_like(FREQ) * (1 + 1j)] * 3)
    path.write_text(damage(path.read_text()))
    with pytest.raises(MeasureError, match=match):
        model_fit.read_ac(path, 3)


def test_read_ac_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        model_fit.read_ac(tmp_path / "ac.txt", 3)


def test_peak_known():
    response = model_fit.low_pass_response(FREQ, 1.0, 400e6, 10.0)
    f_peak, gain_db = model_fit.peak(FREQ, response, 150e6, 1e9)
    assert f_peak == pytest.approx(399e6)
    assert gain_db == pytest.approx(20 * math.log10(10 / math.sqrt(1 - 1 / 400)), abs=1e-4)
    with pytest.raises(MeasureError, match="no point"):
        model_fit.peak(FREQ, response, 2e9, 3e9)


def test_tank_known():
    response = model_fit.low_pass_response(FREQ, TANK["gain"], TANK["f0_hz"], TANK["q"])
    fit = model_fit.fit_tank(FREQ, response)
    assert fit["gain"] == pytest.approx(TANK["gain"], rel=1e-6)
    assert fit["f0_hz"] == pytest.approx(TANK["f0_hz"], rel=1e-6)
    assert fit["q"] == pytest.approx(TANK["q"], rel=1e-6)


def test_tank_not_low_pass():
    with pytest.raises(MeasureError, match="second-order"):
        model_fit.fit_tank(FREQ, 1 / model_fit.low_pass_response(FREQ, 1.0, 400e6, 4.0))


@pytest.mark.parametrize("poles", [(795e6, 1.68e9), (1.2e9, 1.2e9)])
def test_two_real_poles(poles):
    first, second = poles
    gain = 6.5
    response = gain / ((1 + 1j * FREQ / first) * (1 + 1j * FREQ / second))
    fit = model_fit.fit_low_pass(FREQ, response, numpy.ones_like(FREQ))
    assert fit["gain"] == pytest.approx(gain, rel=1e-6)
    assert fit["f0_hz"] == pytest.approx(math.sqrt(first * second), rel=1e-6)
    assert fit["q"] == pytest.approx(math.sqrt(first * second) / (first + second), rel=1e-6)


def test_complex_poles():
    response = model_fit.low_pass_response(FREQ, 5.0, 900e6, 0.8)
    fit = model_fit.fit_low_pass(FREQ, response, numpy.ones_like(FREQ))
    assert (fit["gain"], fit["f0_hz"], fit["q"]) == pytest.approx((5.0, 900e6, 0.8), rel=1e-6)


def test_high_pass_fails():
    high_pass = -(FREQ / 500e6) ** 2 * model_fit.low_pass_response(FREQ, 1.0, 500e6, 0.7)
    with pytest.raises(MeasureError, match="low pass"):
        model_fit.fit_low_pass(FREQ, high_pass, numpy.ones_like(FREQ))


def test_balun_known():
    outn = -numpy.exp(1j * 0.3)
    outp = 10 ** (0.5 / 20) * numpy.exp(1j * (0.3 + math.radians(2.0)))
    assert model_fit.balun_error(outp, outn) == pytest.approx((0.5, 2.0), abs=1e-9)
    assert model_fit.balun_error(-outn, -outp) == pytest.approx((-0.5, -2.0), abs=1e-9)


def test_noise_density_known():
    reference = math.sqrt(4 * 1.380649e-23 * 290 * RS)
    assert model_fit.noise_density(10 * math.log10(2), RS) == pytest.approx(reference, rel=1e-9)
    assert model_fit.noise_density(10 * math.log10(5), RS) == pytest.approx(2 * reference, rel=1e-9)
    with pytest.raises(MeasureError, match="excess"):
        model_fit.noise_density(0.0, RS)


# ------------------------------------------------------------------------------
# Third and fifth order
# ------------------------------------------------------------------------------

def polynomial_case(folder, emf, a3, a5, f1=400e6, f2=410e6, scale=(20.0, 18.0)):
    """Tones through fixed gains into y = x + a3 x^3 + a5 x^5, as the two-tone deck writes them."""
    time = numpy.arange(round(STOP / STEP) + 1) * STEP
    gains = dict(zip(sorted((f1, f2)), scale))
    x = emf * (gains[f1] * numpy.cos(2 * numpy.pi * f1 * time) + gains[f2] * numpy.cos(2 * numpy.pi * f2 * time + 0.4))
    y = x + a3 * x ** 3 + a5 * x ** 5
    par = {"f1_hz": f1, "f2_hz": f2, "emf_v": emf, "rs_ohm": RS, "lead_ns": 200.0, "window_ns": 100.0,
           "ac_gain1_db": 20 * math.log10(gains[f1]), "ac_gain2_db": 20 * math.log10(gains[f2])}
    folder.mkdir()
    (folder / "twotone.par").write_text("".join(f"{key} = {value!r}\n" for key, value in par.items()))
    numpy.savetxt(folder / "twotone.dat", numpy.column_stack([time, y]), fmt="% .15e")
    return par, gains


def fitted_terms(tmp_path, a3, a5, order=(400e6, 410e6)):
    points, sign = [], None
    for level, emf in (("low", 3.5e-3), ("high", 11e-3)):
        folder = tmp_path / f"{level}_{order[0]:.0f}"
        par, gains = polynomial_case(folder, emf, a3, a5, *order)
        side, im3_dbc = model_fit.worse_side(measure(folder))
        near, far, phase = model_fit.im3_phase(folder, par, side)
        sign = sign or model_fit.im3_sign(phase)
        points.append({"near": emf * gains[near], "far": emf * gains[far], "ratio": sign * 10 ** (im3_dbc / 20)})
    return model_fit.fit_odd_terms(points)


@pytest.mark.parametrize("a3, a5", [(-0.1, -0.5), (-0.1, 0.3), (0.05, -0.2)])
def test_odd_terms_known(tmp_path, a3, a5):
    assert fitted_terms(tmp_path, a3, a5) == pytest.approx((a3, a5), rel=1e-3)


def test_odd_terms_tone_order(tmp_path):
    forward = fitted_terms(tmp_path, -0.1, -0.5, (400e6, 410e6))
    backward = fitted_terms(tmp_path, -0.1, -0.5, (410e6, 400e6))
    assert backward == pytest.approx(forward, rel=1e-9)


def test_odd_terms_cubic_alone(tmp_path):
    a3, a5 = fitted_terms(tmp_path, -0.1, 0.0)
    assert a3 == pytest.approx(-0.1, rel=1e-3)
    assert abs(a5) < 1e-3 * 0.1 / (11e-3 * 20) ** 2


def cubic_term(tmp_path, a3, order=(650e6, 660e6)):
    """a3 fitted alone at one level, as the high band does."""
    folder = tmp_path / f"cubic_{order[0]:.0f}"
    par, gains = polynomial_case(folder, 3.5e-3, a3, 0.0, *order)
    side, im3_dbc = model_fit.worse_side(measure(folder))
    near, far, phase = model_fit.im3_phase(folder, par, side)
    ratio = model_fit.im3_sign(phase) * 10 ** (im3_dbc / 20)
    return model_fit.fit_cubic({"near": 3.5e-3 * gains[near], "far": 3.5e-3 * gains[far], "ratio": ratio})


@pytest.mark.parametrize("a3", [-0.75, -0.1, 0.05])
def test_cubic_known(tmp_path, a3):
    assert cubic_term(tmp_path, a3) == pytest.approx(a3, rel=1e-3)


def test_cubic_tone_order(tmp_path):
    forward = cubic_term(tmp_path, -0.75, order=(650e6, 660e6))
    backward = cubic_term(tmp_path, -0.75, order=(660e6, 650e6))
    assert backward == pytest.approx(forward, rel=1e-9)


def test_cubic_matches_odd_terms_without_fifth():
    points = []
    for near, far in ((0.07, 0.063), (0.2, 0.18)):
        terms = model_fit.odd_products(near, far)
        points.append({"near": near, "far": far, "ratio": -0.3 * terms["p3"] / (near - 0.3 * terms["f3"])})
    assert model_fit.fit_cubic(points[0]) == pytest.approx(-0.3, rel=1e-9)
    assert model_fit.fit_odd_terms(points) == pytest.approx((-0.3, 0.0), abs=1e-9)


@pytest.mark.parametrize("point, match", [
    ({"near": 0.0, "far": 0.1, "ratio": -1e-3}, "usable"),
    ({"near": 0.1, "far": 0.1, "ratio": math.inf}, "usable"),
    ({"near": 0.1, "far": 0.1, "ratio": 0.0}, "usable"),
    ({"near": 0.1, "far": 0.1, "ratio": 0.5}, "beyond"),
])
def test_cubic_bad_point(point, match):
    with pytest.raises(MeasureError, match=match):
        model_fit.fit_cubic(point)


def test_odd_products_match_expansion():
    time = numpy.arange(4000) / 4000
    near, far = 0.7, 0.4
    x = near * numpy.cos(2 * numpy.pi * 101 * time) + far * numpy.cos(2 * numpy.pi * 97 * time)
    spectrum = 2 * numpy.fft.rfft(numpy.stack([x ** 3, x ** 5])) / len(time)
    terms = model_fit.odd_products(near, far)
    assert spectrum[0, 105].real == pytest.approx(terms["p3"], rel=1e-9)
    assert spectrum[1, 105].real == pytest.approx(terms["p5"], rel=1e-9)
    assert spectrum[0, 101].real == pytest.approx(terms["f3"], rel=1e-9)
    assert spectrum[1, 101].real == pytest.approx(terms["f5"], rel=1e-9)


@pytest.mark.parametrize("low, high, side", [(-10.0, -8.0, "low"), (-8.0, -10.0, "high")])
def test_worse_side_both_orders(low, high, side):
    figures = {"pin_dbm": -40.0, "iip3_low_dbm": low, "iip3_high_dbm": high}
    assert model_fit.worse_side(figures) == (side, pytest.approx(-60.0))


@pytest.mark.parametrize("phase, sign", [(178.0, -1), (-179.0, -1), (-3.0, 1), (60.0, 1)])
def test_im3_sign(phase, sign):
    assert model_fit.im3_sign(phase) == sign


def test_im3_sign_undefined():
    with pytest.raises(MeasureError, match="sign"):
        model_fit.im3_sign(88.0)


@pytest.mark.parametrize("points, match", [
    ([{"near": 0.1, "far": 0.1, "ratio": -1e-3}], "two"),
    ([{"near": 0.1, "far": 0.1, "ratio": -1e-3}, {"near": 0.1, "far": 0.1, "ratio": -1e-3}], "too close"),
    ([{"near": 0.1, "far": 0.1, "ratio": -1e-3}, {"near": 0.2, "far": 0.2, "ratio": math.nan}], "usable"),
])
def test_odd_terms_bad_points(points, match):
    with pytest.raises(MeasureError, match=match):
        model_fit.fit_odd_terms(points)


def test_truncated_two_tone(tmp_path):
    folder = tmp_path / "case"
    par, _ = polynomial_case(folder, 3.5e-3, -0.1, -0.5)
    path = folder / "twotone.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:5000]) + "\n")
    with pytest.raises(MeasureError, match="ends"):
        model_fit.im3_phase(folder, par, "low")


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model, transistor, error, index", [
    ([27.0, 26.5], [27.2, 26.0], 0.5, 1),
    ([26.5, 27.0], [26.0, 27.2], 0.5, 0),
    ([25.0, 26.0], [25.0, 27.0], 1.0, 1),
])
def test_largest_error_both_orders(model, transistor, error, index):
    assert model_fit.largest_error(model, transistor) == (pytest.approx(error), index)


@pytest.mark.parametrize("model, transistor", [([27.0], [27.0, 26.0]), ([], []), ([math.nan], [27.0])])
def test_largest_error_bad_input(model, transistor):
    with pytest.raises(MeasureError):
        model_fit.largest_error(model, transistor)


def test_impulse_response_known():
    decay = 0.9
    response = 2e-3 * decay ** numpy.arange(2000)
    freq, gain = model_fit.impulse_response(response, 1e-3, 1e9)
    assert freq[1] == pytest.approx(0.5e6)
    assert gain[0].real == pytest.approx(2 / (1 - decay), rel=1e-6)
    nyquist = 2 / (1 + decay)
    assert gain[-1].real == pytest.approx(nyquist, rel=1e-6)
    with pytest.raises(MeasureError, match="died out"):
        model_fit.impulse_response(response[:50], 1e-3, 1e9)


def test_output_density_known():
    sample_hz, density = 20e9, 1e-9
    taps = numpy.array([0.5, 1.0, -0.3])
    white = numpy.random.default_rng(3).normal(0.0, density * math.sqrt(sample_hz / 2), 2 ** 18)
    record = numpy.convolve(white, taps)[:len(white)]
    assert model_fit.output_density(record, 1e-3 * taps, 1e-3, sample_hz) == pytest.approx(density, rel=0.01)
    with pytest.raises(MeasureError, match="short"):
        model_fit.output_density(record[:10], taps, 1.0, sample_hz)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

LEVELS = numpy.arange(-50.0, -24.5, 1.0)


def from_slopes(slopes, first=-90.0):
    """IM3 at 1 dB steps from the slope of each step."""
    return first + numpy.concatenate([[0.0], numpy.cumsum(slopes)])


def test_slope_run_and_intercept_known():
    gain, iip3 = 30.0, -6.0
    fund = LEVELS + gain
    im3 = 3 * LEVELS + gain - 2 * iip3
    im3[7:] += 1.7 * (LEVELS[7:] - LEVELS[6])
    assert model_fit.slope_run(LEVELS, im3) == (0, 6)
    assert model_fit.intercept_dbm(LEVELS[:7], fund[:7], im3[:7]) == pytest.approx(iip3)


def test_slope_tolerance_edges():
    im3 = from_slopes([3.25, 2.75, 3.0, 3.35, 3.0, 3.0, 3.0, 3.0])
    assert model_fit.slope_run(LEVELS[:9], im3) == (4, 8)
    im3 = from_slopes([3.25, 2.75, 3.0, 3.31, 3.0])
    assert model_fit.slope_run(LEVELS[:6], im3) == (0, 3)


def test_slope_run_tie_goes_to_the_lower_run():
    im3 = from_slopes([3.0, 3.0, 4.7, 3.0, 3.0, 4.7])
    assert model_fit.slope_run(LEVELS[:7], im3) == (0, 2)


def test_slope_run_none():
    assert model_fit.slope_run(LEVELS, 5 * LEVELS) is None


@pytest.mark.parametrize("levels, curve, match", [
    (LEVELS[::-1], LEVELS, "rise"),
    (LEVELS, LEVELS[:-1], "points"),
    (LEVELS[:1], LEVELS[:1], "points"),
    (LEVELS, numpy.where(LEVELS == -30, numpy.nan, LEVELS), "finite"),
])
def test_linearity_bad_input(levels, curve, match):
    with pytest.raises(MeasureError, match=match):
        model_fit.slope_run(levels, curve)
    with pytest.raises(MeasureError, match=match):
        model_fit.compression_point(levels, curve)


def test_compression_point_of_a_cubic():
    a3, tank = -0.7, 4.0
    pin = numpy.arange(-50.0, -10.0, 0.05)
    emf = numpy.sqrt(8 * RS * 1e-3 * 10 ** (pin / 10))
    gain = 20 * numpy.log10(tank * numpy.abs(1 + 0.75 * a3 * (tank * emf) ** 2))
    peak = math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * -a3)) / tank
    expected = 10 * math.log10(peak ** 2 / (8 * RS) / 1e-3)
    level, sign = model_fit.compression_point(pin, gain)
    assert sign == -1
    assert level == pytest.approx(expected, abs=0.01)


def test_compression_point_expansion_and_none():
    pin = numpy.arange(-50.0, -20.0, 1.0)
    assert model_fit.compression_point(pin, 20 + 0.1 * (pin + 50)) == (pytest.approx(-40.0), 1)
    assert model_fit.compression_point(pin, 20 + 0.01 * (pin + 50)) is None


def dbm(peak):
    return 10 * math.log10(peak ** 2 / 100 / 1e-3)


def test_tone_powers_known():
    time = numpy.arange(round(STOP / STEP) + 1) * STEP
    fund, product = 0.2, 2e-4
    values = (fund * numpy.cos(2 * numpy.pi * 400e6 * time) + 0.19 * numpy.cos(2 * numpy.pi * 410e6 * time)
              + product * numpy.cos(2 * numpy.pi * 390e6 * time + 1.0)
              + 3e-4 * numpy.cos(2 * numpy.pi * 420e6 * time))
    par = {"f1_hz": 410e6, "f2_hz": 400e6, "lead_ns": 200.0, "window_ns": 100.0}
    assert model_fit.tone_powers(time, values, par) == (pytest.approx(dbm(fund)), pytest.approx(dbm(product)))
    assert model_fit.tone_powers(time, values, par, "high") == (pytest.approx(dbm(0.19)), pytest.approx(dbm(3e-4)))
    values += 1e-5 * numpy.cos(2 * numpy.pi * 200e6 * time)
    with pytest.raises(MeasureError, match="floor"):
        model_fit.tone_powers(time, values, par)
