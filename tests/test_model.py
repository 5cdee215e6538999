"""Tests of the model's fitting code."""

import numpy
import pytest
from scipy import signal

from reefdelay import model, sections
from reefdelay.measure import MeasureError

F0 = 25e6
POINTS = 256


def biquad_h(f, f0=180e6, q=0.66, gain=-1.1):
    """A biquad's response at f, built with scipy."""
    w0 = 2 * numpy.pi * f0
    _, h = signal.freqs([gain * w0**2], [1, w0 / q, w0**2], worN=2 * numpy.pi * numpy.atleast_1d(f))
    return h


def record(amplitude, a2, a3, phase=0.3, input_h2=0.0, periods=4):
    """Input x and output y of u = x + a2 x^2 + a3 x^3 through the biquad, over whole periods."""
    t = numpy.arange(periods * POINTS) / (F0 * POINTS)
    w = 2 * numpy.pi * F0
    x = amplitude * numpy.cos(w * t + phase) + input_h2 * numpy.cos(2 * w * t + 1.0)
    u = x + a2 * x**2 + a3 * x**3
    # each harmonic of u through H
    spectrum = numpy.fft.rfft(u)
    bins = numpy.fft.rfftfreq(u.size, t[1] - t[0])
    y = numpy.fft.irfft(spectrum * biquad_h(bins), n=u.size)
    return t, x, y


@pytest.mark.parametrize("a2, a3", [(0.05, -0.4), (-0.2, 0.3), (0.0, -1.0)])
def test_polynomial_terms_recover_known_values(a2, a3):
    records = [record(amp, a2, a3) for amp in (0.1, 0.2, 0.3)]
    h2, h3 = biquad_h(2 * F0)[0], biquad_h(3 * F0)[0]
    fit2, fit3, each = model.polynomial_terms(records, h2, h3, F0)
    assert fit2 == pytest.approx(a2, abs=1e-6 + 1e-3 * abs(a2))
    assert fit3 == pytest.approx(a3, abs=1e-6 + 1e-3 * abs(a3))
    assert len(each) == 3


def test_polynomial_terms_do_not_count_an_input_harmonic():
    # a linear block fed a tone with a second harmonic: the output's harmonic is the input's
    records = [record(0.2, 0.0, 0.0, input_h2=0.01)]
    h2, h3 = biquad_h(2 * F0)[0], biquad_h(3 * F0)[0]
    fit2, fit3, _ = model.polynomial_terms(records, h2, h3, F0)
    assert abs(fit2) < 1e-6
    assert abs(fit3) < 1e-6


def test_polynomial_terms_refuse_missing_inputs():
    h2, h3 = biquad_h(2 * F0)[0], biquad_h(3 * F0)[0]
    with pytest.raises(MeasureError):
        model.polynomial_terms([], h2, h3, F0)
    with pytest.raises(MeasureError):
        model.polynomial_terms([record(0.2, 0.1, -0.3)], 0.0, h3, F0)
    t, x, y = record(0.2, 0.1, -0.3)
    with pytest.raises(MeasureError):
        model.polynomial_terms([(t, x, y[:-5])], h2, h3, F0)
    garbled = y.copy()
    garbled[10] = numpy.nan
    with pytest.raises(MeasureError):
        model.polynomial_terms([(t, x, garbled)], h2, h3, F0)


@pytest.mark.parametrize("rate, fp", [(-2e5, 1.3e6), (3e5, 4e6)])
def test_servo_fit_recovers_integrator_and_pole(rate, fp):
    # block of low-pass L with a servo G = rate / s / (1 + s / wp): H = L / (1 - L G)
    freq = numpy.logspace(2, 9, 281)
    s = 2j * numpy.pi * freq
    lowpass = 0.8 / (1 + s / (2 * numpy.pi * 170e6))
    servo = rate / s / (1 + s / (2 * numpy.pi * fp))
    response = lowpass / (1 - lowpass * servo)
    fit_rate, fit_fp = model.servo_fit(freq, response, lowpass)
    assert fit_rate == pytest.approx(rate, rel=1e-6)
    assert fit_fp == pytest.approx(fp, rel=1e-6)


def test_servo_fit_refuses_bad_input():
    freq = numpy.logspace(6, 9, 31)
    ones = numpy.ones(31, dtype=complex)
    with pytest.raises(MeasureError):
        model.servo_fit(freq, ones, ones)
    freq = numpy.logspace(2, 9, 71)
    ones = numpy.ones(71, dtype=complex)
    with pytest.raises(MeasureError):
        model.servo_fit(freq, ones, ones)
    with pytest.raises(MeasureError):
        model.servo_fit(freq, ones[:-1], ones)


def test_section_fit_keeps_the_sign_of_the_gain():
    freq = numpy.logspace(6, 9, 241)
    for gain in (-1.1, 0.9):
        fitted = sections.fit(freq, biquad_h(freq, 180e6, 0.66, gain), 180.0, 0.66)
        assert fitted["gain"] == pytest.approx(gain, rel=1e-4)


def test_interpolate_reads_a_known_response():
    freq = numpy.logspace(6, 9, 481)
    h = biquad_h(freq)
    assert model.interpolate(freq, h, 75e6) == pytest.approx(biquad_h(75e6)[0], rel=2e-4)
    with pytest.raises(MeasureError):
        model.interpolate(freq, h, 2e9)


def test_stepped_wave_levels_follow_whole_periods():
    wave = model.stepped_wave(0.1)
    assert wave.count("?") == len(model.LEVELS) - 1
    assert model.level_windows()[0] == pytest.approx((model.LEAD + model.PERIODS - model.MEASURED) / model.TONE)


@pytest.mark.parametrize("f0, q, gain", [(180e6, 0.66, -1.1), (160e6, 1.13, 0.95)])
def test_magnitude_fit_recovers_a_biquad(f0, q, gain):
    freq = numpy.logspace(6, 9, 241)
    # a delay moves the phase only, and the magnitude fit ignores it
    response = biquad_h(freq, f0, q, gain) * numpy.exp(-2j * numpy.pi * freq * 40e-12)
    fit_gain, fit_f0, fit_q = model.magnitude_fit(freq, response, 170.0, 0.7)
    assert fit_gain == pytest.approx(gain, rel=1e-4)
    assert fit_f0 == pytest.approx(f0, rel=1e-4)
    assert fit_q == pytest.approx(q, rel=1e-4)


def test_magnitude_fit_first_order_and_bad_input():
    freq = numpy.logspace(6, 9, 241)
    s = 2j * numpy.pi * freq
    gain, f0, q = model.magnitude_fit(freq, 0.93 / (1 + s / (2 * numpy.pi * 500e6)), 600.0, None)
    assert (gain, q) == (pytest.approx(0.93, rel=1e-4), None)
    assert f0 == pytest.approx(500e6, rel=1e-4)
    with pytest.raises(MeasureError):
        model.magnitude_fit(freq[:5], numpy.ones(5, dtype=complex), 600.0, None)
    with pytest.raises(MeasureError):
        model.magnitude_fit(freq, numpy.zeros(241, dtype=complex), 600.0, None)
