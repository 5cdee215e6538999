"""Tests of the waveform measurements."""

import math

import numpy
import pytest
from scipy import optimize, signal

from reefdelay.measure import (
    MeasureError,
    corner_frequency,
    gain_at,
    group_delay,
    group_delay_ripple,
    harmonics_dbc,
    nearest_code,
    peak_magnitude,
    phase_margin_deg,
    read_table,
    resample_uniform,
    settling_time,
    tone,
    worst,
)

CORNER = 100e6
TONE = 25e6


def bessel():
    """Seventh-order Bessel low-pass, -3 dB at 100 MHz."""
    return signal.bessel(7, 2 * math.pi * CORNER, btype="low", analog=True, norm="mag")


def bessel_sweep(scale_db=0.0):
    """Bessel response on a log grid from 1 MHz to 1 GHz."""
    freq = numpy.logspace(6, 9, 2001)
    numerator, denominator = bessel()
    _, response = signal.freqs(numerator, denominator, worN=2 * math.pi * freq)
    return freq, response * 10 ** (scale_db / 20)


def bessel_delay(freq):
    """Analytic Bessel group delay, Re(A'(jw) / A(jw))."""
    _, denominator = bessel()
    laplace = 2j * math.pi * freq
    return numpy.real(numpy.polyval(numpy.polyder(denominator), laplace) / numpy.polyval(denominator, laplace))


def decibels(response):
    return 20 * numpy.log10(numpy.abs(response))


def ripple(delay):
    return (delay.max() - delay.min()) / (delay.max() + delay.min())


def distorted(time, hd2_dbc, hd3_dbc, seed=7):
    """0.2 V tone at 25 MHz on a 0.6 V level with given HD2 and HD3."""
    phases = numpy.random.default_rng(seed).uniform(-math.pi, math.pi, 3)
    omega = 2 * math.pi * TONE
    wave = 0.6 + 0.2 * numpy.cos(omega * time + phases[0])
    wave += 0.2 * 10 ** (hd2_dbc / 20) * numpy.cos(2 * omega * time + phases[1])
    wave += 0.2 * 10 ** (hd3_dbc / 20) * numpy.cos(3 * omega * time + phases[2])
    return wave, phases


def coherent_time(periods=8, points_per_period=64):
    return numpy.arange(periods * points_per_period) / (TONE * points_per_period)


def first_order_loop(freq, margin_deg):
    """K/(s (1 + s/p)) with the given analytic phase margin."""
    pole = 2 * math.pi * CORNER
    crossing = pole * math.tan(math.radians(90 - margin_deg))
    gain = crossing * math.hypot(1, crossing / pole)
    laplace = 2j * math.pi * freq
    return gain / (laplace * (1 + laplace / pole))


def resonant_loop(resonance_hz, q_zero, q_pole):
    """60 degree first-order loop times a biquad, as a function of omega, with its analytic phase."""
    pole = 2 * math.pi * CORNER
    crossing = pole * math.tan(math.radians(30))
    gain = crossing * math.hypot(1, crossing / pole)
    resonance = 2 * math.pi * resonance_hz

    def response(omega):
        laplace = 1j * omega
        biquad = (laplace**2 + laplace * resonance / q_zero + resonance**2) / (
            laplace**2 + laplace * resonance / q_pole + resonance**2
        )
        return gain / (laplace * (1 + laplace / pole)) * biquad

    def phase_deg(omega):
        real = resonance**2 - omega**2
        lead = numpy.arctan2(omega * resonance / q_zero, real) - numpy.arctan2(omega * resonance / q_pole, real)
        return -90 - numpy.degrees(numpy.arctan(omega / pole)) + numpy.degrees(lead)

    return response, phase_deg


def analytic_margins(response, phase_deg):
    """Margins at every unity crossing, found by root search on the analytic loop."""
    omega = 2 * math.pi * numpy.logspace(3, 11, 100001)
    excess = numpy.abs(response(omega)) - 1
    margins = []
    for index in numpy.flatnonzero(numpy.sign(excess[:-1]) != numpy.sign(excess[1:])):
        root = optimize.brentq(lambda value: abs(response(value)) - 1, omega[index], omega[index + 1])
        margins.append(180 + phase_deg(root))
    return margins


# read_table

def test_read_table_pairs(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" 0.000000e+00  1.0  0.000000e+00 -1.0\n 1.0e-09  1.5  1.0e-09  -2.5e-03\n")
    table = read_table(path, columns=4)
    assert table.shape == (2, 4)
    assert table[1, 0] == 1e-9
    assert table[1, 3] == -2.5e-3
    assert read_table(str(path)).shape == (2, 4)


def test_read_table_complex_and_blank_lines(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e6 0.5 -0.25\n\n2e6 0.4 -0.3\n")
    table = read_table(path, columns=3)
    assert table[:, 2].tolist() == [-0.25, -0.3]


@pytest.mark.parametrize(
    "text",
    ["", "\n  \n", "0 1\n1 x\n", "0 1 2\n1 2\n", "0 1\n1 nan\n"],
    ids=["empty", "blank", "token", "ragged", "nan"],
)
def test_read_table_bad_file(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)


def test_read_table_missing_and_wrong_width(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "absent.txt")
    path = tmp_path / "good.txt"
    path.write_text("0 1 0 2\n")
    with pytest.raises(MeasureError):
        read_table(path, columns=3)
    with pytest.raises(MeasureError):
        read_table(path, columns=0)
    with pytest.raises(MeasureError):
        read_table(None)


# gain_at and corner_frequency

def test_bessel_corner():
    freq, response = bessel_sweep()
    assert corner_frequency(freq, decibels(response)) == pytest.approx(CORNER, rel=2e-3)


def test_scaled_gain_and_unchanged_corner():
    freq, response = bessel_sweep(-0.5)
    assert gain_at(freq, decibels(response), 1e6) == pytest.approx(-0.5, abs=0.01)
    assert corner_frequency(freq, decibels(response)) == pytest.approx(CORNER, rel=2e-3)


def test_gain_interpolates_in_log_frequency():
    assert gain_at([1e6, 1e8], [0.0, -20.0], 1e7) == pytest.approx(-10.0, abs=1e-12)


def test_corner_is_first_fall_above_reference():
    freq = [1e6, 1e7, 1e8, 1e9]
    gain = [0.0, -6.0, 0.0, -6.0]
    assert corner_frequency(freq, gain, drop_db=3.0) == pytest.approx(10**6.5, rel=1e-12)
    assert corner_frequency(freq, gain, ref_freq=1e8, drop_db=3.0) == pytest.approx(10**8.5, rel=1e-12)


def test_corner_never_reached():
    freq = numpy.logspace(6, 9, 11)
    with pytest.raises(MeasureError, match="never falls"):
        corner_frequency(freq, numpy.linspace(0, -2, 11))


@pytest.mark.parametrize(
    "freq, gain",
    [
        ([], []),
        ([1e6], [0.0]),
        ([1e6, 1e7, 1e8], [0.0, -1.0]),
        ([1e6, 1e8, 1e7], [0.0, -1.0, -6.0]),
        ([1e6, 1e7, 1e8], [0.0, math.nan, -6.0]),
        ([0.0, 1e7, 1e8], [0.0, -1.0, -6.0]),
        (None, [0.0, -1.0, -6.0]),
    ],
    ids=["empty", "short", "lengths", "order", "nan", "zero", "missing"],
)
def test_gain_and_corner_bad_input(freq, gain):
    with pytest.raises(MeasureError):
        gain_at(freq, gain, 5e6)
    with pytest.raises(MeasureError):
        corner_frequency(freq, gain)


def test_gain_outside_sweep():
    with pytest.raises(MeasureError, match="outside"):
        gain_at([1e6, 1e8], [0.0, -20.0], 2e8)
    with pytest.raises(MeasureError, match="outside"):
        corner_frequency([1e6, 1e8], [0.0, -20.0], ref_freq=1e5)


# group delay

def test_bessel_group_delay():
    freq, response = bessel_sweep()
    delay = group_delay(freq, numpy.angle(response))
    _, denominator = bessel()
    assert delay[0] == pytest.approx(denominator[-2] / denominator[-1], rel=1e-4)
    assert delay[1:-1] == pytest.approx(bessel_delay(freq[1:-1]), rel=1e-4)


def test_pure_delay_sign_and_unwrap():
    freq = numpy.logspace(6, 9, 2001)
    delay = group_delay(freq, numpy.angle(numpy.exp(-2j * math.pi * freq * 5e-9)))
    assert delay == pytest.approx(5e-9, rel=1e-9)


def test_bessel_ripple_is_flat():
    freq, response = bessel_sweep()
    assert group_delay_ripple(freq, numpy.angle(response), CORNER) < 1e-3


def test_known_ripple():
    freq, response = bessel_sweep()
    omega = 2 * math.pi * freq
    scale = 1e8
    depth = 0.013
    phase = numpy.angle(response) + depth * numpy.sin(omega / scale)

    band = (freq >= 0.3 * CORNER * (1 - 1e-9)) & (freq <= CORNER * (1 + 1e-9))
    delay = bessel_delay(freq) - depth / scale * numpy.cos(omega / scale)
    expected = ripple(delay[band])
    assert 0.02 < expected < 0.04

    assert group_delay_ripple(freq, phase, CORNER) == pytest.approx(expected, abs=1e-3)


def test_ripple_band_follows_low():
    freq, response = bessel_sweep()
    omega = 2 * math.pi * freq
    phase = numpy.angle(response) + 0.013 * numpy.sin(omega / 1e8)

    band = (freq >= 0.5 * CORNER * (1 - 1e-9)) & (freq <= CORNER * (1 + 1e-9))
    delay = bessel_delay(freq) - 0.013 / 1e8 * numpy.cos(omega / 1e8)
    assert group_delay_ripple(freq, phase, CORNER, low=0.5) == pytest.approx(ripple(delay[band]), abs=1e-3)


def test_group_delay_bad_input():
    freq = numpy.logspace(6, 9, 101)
    with pytest.raises(MeasureError):
        group_delay(freq[:2], [0.0, -0.1])
    with pytest.raises(MeasureError):
        group_delay(freq, numpy.zeros(100))
    with pytest.raises(MeasureError):
        group_delay(freq[::-1], numpy.zeros(101))
    with pytest.raises(MeasureError, match="too coarse"):
        group_delay([1e6, 2e6, 3e6], [0.0, -3.0, 0.0])


def test_ripple_bad_band():
    freq, response = bessel_sweep()
    phase = numpy.angle(response)
    with pytest.raises(MeasureError, match="outside"):
        group_delay_ripple(freq, phase, 2e9)
    coarse = numpy.logspace(6, 9, 21)
    with pytest.raises(MeasureError, match="at least 5"):
        group_delay_ripple(coarse, -2 * math.pi * coarse * 1e-10, CORNER)
    with pytest.raises(MeasureError):
        group_delay_ripple(freq, phase, CORNER, low=1.5)
    with pytest.raises(MeasureError):
        group_delay_ripple(freq, phase, math.nan)


# tone and harmonics

def test_tone_amplitude_and_phase():
    time = coherent_time()
    wave, phases = distorted(time, -50, -42)
    amplitude, phase = tone(time, wave, TONE)
    assert amplitude == pytest.approx(0.2, rel=1e-9)
    assert phase == pytest.approx(phases[0], abs=1e-9)


def test_harmonics():
    time = coherent_time()
    wave, _ = distorted(time, -50, -42)
    levels = harmonics_dbc(time, wave, TONE)
    assert set(levels) == {2, 3}
    assert levels[2] == pytest.approx(-50, abs=0.05)
    assert levels[3] == pytest.approx(-42, abs=0.05)


def test_harmonics_swapped():
    time = coherent_time()
    wave, _ = distorted(time, -42, -50)
    levels = harmonics_dbc(time, wave, TONE)
    assert levels[2] == pytest.approx(-42, abs=0.05)
    assert levels[3] == pytest.approx(-50, abs=0.05)


def test_harmonics_noncoherent_record():
    time = numpy.arange(8 * 64 + 32) / (TONE * 64)
    wave, _ = distorted(time, -50, -42)
    with pytest.raises(MeasureError, match="whole number"):
        harmonics_dbc(time, wave, TONE)
    with pytest.raises(MeasureError, match="whole number"):
        tone(time, wave, TONE)


def test_tone_bad_input():
    time = coherent_time()
    wave, _ = distorted(time, -50, -42)
    uneven = time.copy()
    uneven[10] += 1e-3 * (time[1] - time[0])
    with pytest.raises(MeasureError, match="not uniform"):
        tone(uneven, wave, TONE)
    with pytest.raises(MeasureError, match="Nyquist"):
        tone(time, wave, 32 * TONE)
    with pytest.raises(MeasureError):
        tone(time, wave[:-1], TONE)
    with pytest.raises(MeasureError):
        tone([], [], TONE)
    with pytest.raises(MeasureError):
        tone(time, wave, 0.0)


def test_harmonics_without_fundamental():
    time = coherent_time()
    with pytest.raises(MeasureError, match="no fundamental"):
        harmonics_dbc(time, numpy.zeros(time.size), TONE)
    with pytest.raises(MeasureError, match="no fundamental"):
        harmonics_dbc(time, 0.6 + 0.01 * numpy.cos(4 * math.pi * TONE * time), TONE)
    with pytest.raises(MeasureError):
        harmonics_dbc(time, distorted(time, -50, -42)[0], TONE, orders=())


def test_resampled_harmonics():
    steps = numpy.random.default_rng(3).uniform(0.5, 1.5, 6000) / (TONE * 400)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    assert time[-1] > 10 / TONE
    wave, _ = distorted(time, -50, -42)

    grid, values = resample_uniform(time, wave, 1 / TONE, 8, TONE, 64)
    assert grid.size == 8 * 64
    assert grid[0] == 1 / TONE
    assert grid[-1] + 1 / (64 * TONE) == pytest.approx(9 / TONE, rel=1e-12)

    levels = harmonics_dbc(grid, values, TONE)
    assert levels[2] == pytest.approx(-50, abs=0.5)
    assert levels[3] == pytest.approx(-42, abs=0.5)


def test_resample_not_covered():
    time = numpy.linspace(0, 5 / TONE, 1001)
    wave = numpy.cos(2 * math.pi * TONE * time)
    with pytest.raises(MeasureError, match="does not cover"):
        resample_uniform(time, wave, 1 / TONE, 8, TONE, 64)
    with pytest.raises(MeasureError, match="does not cover"):
        resample_uniform(time, wave, -1e-9, 2, TONE, 64)
    with pytest.raises(MeasureError):
        resample_uniform(time[::-1], wave, 0.0, 2, TONE, 64)
    with pytest.raises(MeasureError):
        resample_uniform(time, wave, 0.0, 2.5, TONE, 64)


# loops

@pytest.mark.parametrize("margin", [60.0, 45.0])
def test_phase_margin(margin):
    freq = numpy.logspace(3, 10, 4001)
    assert phase_margin_deg(freq, first_order_loop(freq, margin)) == pytest.approx(margin, abs=0.2)


@pytest.mark.parametrize(
    "resonance_hz, q_zero, q_pole, worst_index",
    [(300e6, 0.5, 10.0, -1), (10e6, 8.0, 0.5, 0)],
    ids=["peak-worst-last", "notch-worst-first"],
)
def test_phase_margin_three_crossings(resonance_hz, q_zero, q_pole, worst_index):
    response, phase_deg = resonant_loop(resonance_hz, q_zero, q_pole)
    margins = analytic_margins(response, phase_deg)
    assert len(margins) == 3
    assert min(margins) == margins[worst_index]
    assert sorted(margins)[1] - min(margins) > 20

    freq = numpy.logspace(3, 11, 20001)
    assert phase_margin_deg(freq, response(2 * math.pi * freq)) == pytest.approx(min(margins), abs=0.2)


def test_phase_margin_no_crossing():
    freq = numpy.logspace(3, 10, 401)
    with pytest.raises(MeasureError, match="no unity-gain crossing"):
        phase_margin_deg(freq, 0.1 * first_order_loop(freq, 60) / first_order_loop(freq, 60)[0])
    with pytest.raises(MeasureError):
        phase_margin_deg(freq, numpy.zeros(401))
    with pytest.raises(MeasureError):
        phase_margin_deg(freq, first_order_loop(freq, 60)[:-1])


def test_peak_magnitude():
    quality = 5.0
    resonance = 2 * math.pi * CORNER
    freq = numpy.logspace(7, 9, 20001)
    _, response = signal.freqs([resonance**2], [1, resonance / quality, resonance**2], worN=2 * math.pi * freq)
    expected = quality / math.sqrt(1 - 1 / (4 * quality**2))
    assert peak_magnitude(freq, response) == pytest.approx(expected, rel=1e-3)


def test_peak_magnitude_bad_input():
    with pytest.raises(MeasureError):
        peak_magnitude([], [])
    with pytest.raises(MeasureError):
        peak_magnitude([1e6, 2e6], [1.0, complex(math.nan, 0)])


def test_worst_loop():
    assert worst([1.0, -3.0, 2.0]) == -3.0
    assert worst([-1.0, 3.0, -2.0]) == 3.0
    assert worst([2.0, -3.0, 1.0]) == -3.0
    assert worst([55.0, 61.0, 48.0], key=lambda margin: -margin) == 48.0
    assert worst([48.0, 61.0, 55.0], key=lambda margin: -margin) == 48.0
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, math.nan])
    with pytest.raises(MeasureError):
        worst(None)


# settling

def test_settling_exponential():
    tau = 1e-6
    time = numpy.linspace(0, 10 * tau, 10001)
    wave = 1 - numpy.exp(-time / tau)
    assert settling_time(time, wave, 1.0, 5e-3) == pytest.approx(tau * math.log(1 / 5e-3), rel=1e-2)


def test_settling_falling_from_above():
    tau = 1e-6
    time = numpy.linspace(0, 10 * tau, 10001)
    wave = 1 + numpy.exp(-time / tau)
    assert settling_time(time, wave, 1.0, 5e-3) == pytest.approx(tau * math.log(1 / 5e-3), rel=1e-2)


def test_settling_not_reached():
    tau = 1e-6
    time = numpy.linspace(0, 3 * tau, 3001)
    with pytest.raises(MeasureError, match="not settled"):
        settling_time(time, 1 - numpy.exp(-time / tau), 1.0, 5e-3)


def test_settling_counts_last_excursion():
    tau = 1e-6
    omega = 2 * math.pi * 2e6
    time = numpy.linspace(0, 8e-6, 100001)
    wave = 1 - numpy.exp(-time / tau) * numpy.cos(omega * time)

    # last peak above tolerance at 5.25 us, next zero of the cosine at 5.375 us
    def excess(moment):
        return math.exp(-moment / tau) * abs(math.cos(omega * moment)) - 5e-3

    assert excess(5.25e-6) > 0
    expected = optimize.brentq(excess, 5.25e-6, 5.375e-6)

    settled = settling_time(time, wave, 1.0, 5e-3)
    assert settled == pytest.approx(expected, abs=1e-9)
    assert settled > 5e-6


def test_settling_bad_input():
    time = numpy.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        settling_time(time, numpy.ones(10), 1.0, 5e-3)
    with pytest.raises(MeasureError):
        settling_time(time, numpy.ones(11), 1.0, 0.0)
    with pytest.raises(MeasureError):
        settling_time([], [], 1.0, 5e-3)
    with pytest.raises(MeasureError):
        settling_time(time, numpy.ones(11), math.inf, 5e-3)


def test_settling_already_settled():
    time = numpy.linspace(1e-6, 2e-6, 11)
    assert settling_time(time, numpy.ones(11), 1.0, 5e-3) == 1e-6


# trim codes

def test_nearest_code():
    codes = [0, 1, 2, 3]
    assert nearest_code(codes, [90.0, 95.0, 101.0, 107.0], 100.0) == 2
    assert nearest_code(codes, [107.0, 101.0, 95.0, 90.0], 100.0) == 1
    assert nearest_code([3, 2, 1, 0], [90.0, 95.0, 101.0, 107.0], 100.0) == 1


def test_nearest_code_tie_goes_low():
    assert nearest_code([4, 5], [98.0, 102.0], 100.0) == 4
    assert nearest_code([4, 5], [102.0, 98.0], 100.0) == 4
    assert nearest_code([5, 4], [98.0, 102.0], 100.0) == 4


def test_nearest_code_bad_input():
    with pytest.raises(MeasureError):
        nearest_code([], [], 100.0)
    with pytest.raises(MeasureError):
        nearest_code([0, 1], [90.0], 100.0)
    with pytest.raises(MeasureError):
        nearest_code([0, 1], [90.0, math.nan], 100.0)
    with pytest.raises(MeasureError):
        nearest_code([0, 1], [90.0, 95.0], None)
    with pytest.raises(MeasureError):
        nearest_code([0, 0.5], [90.0, 95.0], 100.0)
