"""Waveform measurements."""

import math
import operator
import pathlib

import numpy


class MeasureError(ValueError):
    """A measurement that the data cannot give."""


def _vector(name, values, minimum=1, complex_values=False):
    """One-dimensional finite array of at least minimum points."""
    if values is None:
        raise MeasureError(f"{name} is missing")
    if numpy.iscomplexobj(values) and not complex_values:
        raise MeasureError(f"{name} is complex where real values are expected")

    try:
        array = numpy.asarray(values, dtype=complex if complex_values else float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, at least {minimum} needed")

    bad = numpy.flatnonzero(~numpy.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name} is not finite at index {bad[0]}")
    return array


def _axis(name, values, minimum=2, positive=True):
    """Strictly increasing axis, positive unless told otherwise."""
    axis = _vector(name, values, minimum)

    backward = numpy.flatnonzero(numpy.diff(axis) <= 0)
    if backward.size:
        index = backward[0]
        raise MeasureError(
            f"{name} is not strictly increasing at index {index + 1} "
            f"({axis[index]:g} then {axis[index + 1]:g})"
        )
    if positive and axis[0] <= 0:
        raise MeasureError(f"{name} must be positive, starts at {axis[0]:g}")
    return axis


def _paired(axis, name, values, complex_values=False):
    """Values matching an axis point for point."""
    array = _vector(name, values, 1, complex_values)
    if array.size != axis.size:
        raise MeasureError(f"{name} has {array.size} points, its axis has {axis.size}")
    return array


def _scalar(name, value):
    """Finite real number."""
    if value is None:
        raise MeasureError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a real number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _positive(name, value):
    """Finite number above zero."""
    number = _scalar(name, value)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {number:g}")
    return number


def _count(name, value, minimum):
    """Whole number of at least minimum."""
    try:
        number = operator.index(value)
    except TypeError:
        raise MeasureError(f"{name} must be a whole number, got {value!r}") from None
    if number < minimum:
        raise MeasureError(f"{name} must be at least {minimum}, got {number}")
    return number


def _within(name, value, frequency):
    """Frequency inside a sweep, clamped onto its ends."""
    number = _positive(name, value)

    # Allow a part in 1e9 at the ends, where a sweep's own rounding can leave an end point just short.
    slack = 1e-9 * number
    if number < frequency[0] - slack or number > frequency[-1] + slack:
        raise MeasureError(
            f"{name} = {number:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz"
        )
    return min(max(number, frequency[0]), frequency[-1])


def _unwrap(name, phase):
    """Unwrapped phase in radians, refused where a step is too large to trust."""
    unwrapped = numpy.unwrap(phase)

    # numpy.unwrap takes any step under pi as real, so a coarse sweep can hide a whole turn.
    jump = numpy.max(numpy.abs(numpy.diff(unwrapped)))
    if jump > numpy.pi / 2:
        raise MeasureError(
            f"{name} moves {numpy.degrees(jump):.0f} degrees between two points; "
            "the sweep is too coarse to unwrap the phase"
        )
    return unwrapped


def read_table(path, columns=None):
    """Rows of numbers from an ngspice wrdata file."""
    if path is None:
        raise MeasureError("table path is missing")
    if columns is not None:
        columns = _count("columns", columns, 1)

    # read the file
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None

    # parse rows
    rows = []
    width = columns
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue

        row = []
        for token in tokens:
            try:
                value = float(token)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {token!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: not finite: {token!r}")
            row.append(value)

        if width is None:
            width = len(row)
        if len(row) != width:
            raise MeasureError(f"{path}:{number}: {len(row)} columns where {width} expected")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: no data")
    return numpy.array(rows)


def gain_at(freq, mag_db, f):
    """Gain in dB at f, interpolated in log frequency."""
    frequency = _axis("freq", freq)
    gain = _paired(frequency, "mag_db", mag_db)
    target = _within("f", f, frequency)
    return float(numpy.interp(numpy.log(target), numpy.log(frequency), gain))


def corner_frequency(freq, mag_db, ref_freq=1e6, drop_db=3.01):
    """First frequency above ref_freq where the gain has fallen by drop_db."""
    frequency = _axis("freq", freq)
    gain = _paired(frequency, "mag_db", mag_db)
    reference = _within("ref_freq", ref_freq, frequency)
    drop = _positive("drop_db", drop_db)

    reference_gain = gain_at(frequency, gain, reference)
    target = reference_gain - drop

    # curve from the reference on
    above = frequency > reference
    log_frequency = numpy.concatenate(([numpy.log(reference)], numpy.log(frequency[above])))
    level = numpy.concatenate(([reference_gain], gain[above]))

    # first point at or below target
    fallen = numpy.flatnonzero(level <= target)
    if not fallen.size:
        raise MeasureError(
            f"gain never falls {drop:g} dB below its {reference_gain:.3f} dB at {reference:g} Hz; "
            f"lowest above it is {level.min():.3f} dB"
        )
    index = fallen[0]

    # interpolate in log frequency
    fraction = (level[index - 1] - target) / (level[index - 1] - level[index])
    crossing = log_frequency[index - 1] + fraction * (log_frequency[index] - log_frequency[index - 1])
    return float(numpy.exp(crossing))


def group_delay(freq, phase_rad):
    """Group delay in seconds, -d(phase)/d(omega) by central differences."""
    frequency = _axis("freq", freq, minimum=3)
    phase = _unwrap("phase_rad", _paired(frequency, "phase_rad", phase_rad))
    return -numpy.gradient(phase, 2 * numpy.pi * frequency)


def group_delay_ripple(freq, phase_rad, fc, low=0.3):
    """Group delay ripple (max - min)/(max + min) over low*fc to fc, as a fraction."""
    delay = group_delay(freq, phase_rad)
    frequency = _axis("freq", freq, minimum=3)
    corner = _positive("fc", fc)
    fraction = _scalar("low", low)
    if not 0 < fraction < 1:
        raise MeasureError(f"low must lie between 0 and 1, got {fraction:g}")

    # band edges, inclusive
    start = _within("low*fc", fraction * corner, frequency)
    stop = _within("fc", corner, frequency)
    band = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if numpy.count_nonzero(band) < 5:
        raise MeasureError(
            f"only {numpy.count_nonzero(band)} points between {start:g} and {stop:g} Hz, at least 5 needed"
        )

    # spread over the band
    largest = numpy.max(delay[band])
    smallest = numpy.min(delay[band])
    if smallest <= 0:
        raise MeasureError(f"group delay is not positive in the band: least {smallest:g} s")
    return float((largest - smallest) / (largest + smallest))


def tone(t, v, f):
    """Amplitude and phase (of a cosine at t = 0) of the component at f."""
    time = _axis("t", t, positive=False)
    signal = _paired(time, "v", v)
    frequency = _positive("f", f)
    count = time.size

    # uniform sampling
    step = (time[-1] - time[0]) / (count - 1)
    jitter = numpy.max(numpy.abs(numpy.diff(time) - step))
    if jitter > 1e-6 * step:
        raise MeasureError(f"t is not uniform: a step differs from the mean {step:g} s by {jitter:g} s")
    if frequency >= 0.5 / step:
        raise MeasureError(f"f = {frequency:g} Hz is at or above the Nyquist frequency {0.5 / step:g} Hz")

    # Without a window the record must hold whole periods, else the tone leaks into its neighbours.
    periods = frequency * count * step
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(
            f"the record holds {periods:.4f} periods of {frequency:g} Hz, not a whole number"
        )

    phasor = numpy.sum(signal * numpy.exp(-2j * numpy.pi * frequency * time))
    return float(2 * abs(phasor) / count), float(numpy.angle(phasor))


def harmonics_dbc(t, v, f0, orders=(2, 3)):
    """Harmonic levels in dBc, keyed by order."""
    if orders is None:
        raise MeasureError("orders is missing")
    orders = [_count("harmonic order", order, 2) for order in orders]
    if not orders:
        raise MeasureError("orders is empty")

    # refuse a vanishing fundamental
    fundamental, _ = tone(t, v, f0)
    if fundamental <= 1e-9 * numpy.max(numpy.abs(numpy.asarray(v, dtype=float))):
        raise MeasureError(f"no fundamental at {f0:g} Hz to refer the harmonics to")

    levels = {}
    for order in orders:
        amplitude, _ = tone(t, v, order * f0)
        if amplitude == 0:
            raise MeasureError(f"harmonic {order} is exactly zero, its level in dBc does not exist")
        levels[order] = 20 * math.log10(amplitude / fundamental)
    return levels


def resample_uniform(t, v, t_start, period_count, f0, points_per_period):
    """Uniform grid and values over whole periods of f0 from t_start, end point excluded."""
    time = _axis("t", t, positive=False)
    signal = _paired(time, "v", v)
    start = _scalar("t_start", t_start)
    periods = _count("period_count", period_count, 1)
    frequency = _positive("f0", f0)
    points = _count("points_per_period", points_per_period, 2)

    step = 1 / (frequency * points)
    stop = start + periods / frequency
    slack = 1e-6 * step
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"the record spans {time[0]:g} to {time[-1]:g} s and does not cover {start:g} to {stop:g} s"
        )

    grid = start + numpy.arange(periods * points) * step
    return grid, numpy.interp(grid, time, signal)


def phase_margin_deg(freq, loop_gain_complex):
    """Smallest phase margin in degrees at the unity-gain crossings of L, closed loop 1/(1 + L)."""
    frequency = _axis("freq", freq)
    loop = _paired(frequency, "loop_gain_complex", loop_gain_complex, complex_values=True)

    magnitude = numpy.abs(loop)
    zero = numpy.flatnonzero(magnitude == 0)
    if zero.size:
        raise MeasureError(f"loop gain is zero at {frequency[zero[0]]:g} Hz, where its phase is undefined")
    level = 20 * numpy.log10(magnitude)

    # The phase starts from its principal value at the lowest frequency, so the sweep
    # must begin before the loop's phase has passed -180 degrees.
    phase = numpy.degrees(_unwrap("loop_gain_complex", numpy.angle(loop)))

    # crossings on samples
    margins = [180 + phase[index] for index in numpy.flatnonzero(level == 0)]

    # crossings between samples
    for index in numpy.flatnonzero(level[:-1] * level[1:] < 0):
        fraction = level[index] / (level[index] - level[index + 1])
        margins.append(180 + phase[index] + fraction * (phase[index + 1] - phase[index]))

    if not margins:
        raise MeasureError(
            f"no unity-gain crossing: |L| stays between {magnitude.min():.3g} and {magnitude.max():.3g} "
            f"from {frequency[0]:g} to {frequency[-1]:g} Hz"
        )
    return float(min(margins))


def peak_magnitude(freq, gain_complex):
    """Largest |T| over the sweep."""
    frequency = _axis("freq", freq)
    gain = _paired(frequency, "gain_complex", gain_complex, complex_values=True)
    return float(numpy.max(numpy.abs(gain)))


def settling_time(t, v, final, tolerance):
    """Earliest time from which v stays within tolerance of final to the end of the record."""
    time = _axis("t", t, positive=False)
    error = _paired(time, "v", v) - _scalar("final", final)
    limit = _positive("tolerance", tolerance)

    outside = numpy.flatnonzero(numpy.abs(error) > limit)
    if not outside.size:
        return float(time[0])
    index = outside[-1]
    if index == time.size - 1:
        raise MeasureError(
            f"v has not settled: it ends {error[-1]:+g} from {final:g}, beyond the tolerance {limit:g}"
        )

    # interpolate the last exit
    edge = math.copysign(limit, error[index])
    fraction = (error[index] - edge) / (error[index] - error[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def nearest_code(codes, values, target):
    """Code whose value is nearest target, the lower code on a tie."""
    code_array = _vector("codes", codes)
    measured = _paired(code_array, "values", values)
    goal = _scalar("target", target)

    if numpy.any(code_array != numpy.round(code_array)):
        raise MeasureError("codes must be whole numbers")
    if numpy.unique(code_array).size != code_array.size:
        raise MeasureError("codes repeat")

    distance = numpy.abs(measured - goal)
    return int(numpy.min(code_array[distance == numpy.min(distance)]))


def worst(values, key=abs):
    """Value with the largest key, the first on a tie."""
    if values is None:
        raise MeasureError("values is missing")
    try:
        items = list(values)
    except TypeError:
        raise MeasureError(f"values is not a sequence: {values!r}") from None
    if not items:
        raise MeasureError("values is empty")

    scores = []
    for item in items:
        try:
            score = float(key(item))
        except (TypeError, ValueError):
            raise MeasureError(f"key gives no number for {item!r}") from None
        if not math.isfinite(score):
            raise MeasureError(f"key is not finite for {item!r}")
        scores.append(score)
    return items[scores.index(max(scores))]
