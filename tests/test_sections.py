"""Tests of the section fit and the bench helpers."""

import pathlib

import numpy
import pytest

from reefdelay import bench, measure, sections

CASES = pathlib.Path(__file__).parent / "cases"
FREQ = numpy.logspace(6, 9, 241)


def biquad(f0, q, gain, delay):
    s = 2j * numpy.pi * FREQ
    w0 = 2 * numpy.pi * f0
    return gain * w0**2 / (s**2 + s * w0 / q + w0**2) * numpy.exp(-s * delay)


def test_biquad_fit_recovers_design():
    response = biquad(180e6, 0.66, -1.1, 50e-12)
    fit = sections.fit(FREQ, response, 180.0, 0.66)
    assert fit["f0_mhz"] == pytest.approx(180.0, rel=1e-3)
    assert fit["q"] == pytest.approx(0.66, rel=1e-3)
    assert fit["gain_db"] == pytest.approx(20 * numpy.log10(1.1), abs=1e-3)
    assert fit["excess_deg"] == pytest.approx(360 * 180e6 * 50e-12, rel=1e-2)


def test_biquad_fit_starts_away_from_answer():
    # start the fit at the design table while the response is 10 % off in f0 and Q
    response = biquad(190e6, 1.0, 1.0, 0.0)
    fit = sections.fit(FREQ, response, 171.6, 1.126)
    assert fit["f0_mhz"] == pytest.approx(190.0, rel=1e-3)
    assert fit["q"] == pytest.approx(1.0, rel=1e-3)


def test_first_order_fit():
    s = 2j * numpy.pi * FREQ
    response = 0.9 / (1 + s / (2 * numpy.pi * 168.4e6))
    fit = sections.fit(FREQ, response, 168.4, None)
    assert fit["f0_mhz"] == pytest.approx(168.4, rel=1e-3)
    assert "q" not in fit
    assert fit["gain_db"] == pytest.approx(20 * numpy.log10(0.9), abs=1e-3)


def test_fit_all_chains_sections():
    # build the input and four section outputs, each section applied to the last
    vectors = [numpy.ones_like(FREQ, dtype=complex)]
    s = 2j * numpy.pi * FREQ
    vectors.append(vectors[-1] * -1 / (1 + s / (2 * numpy.pi * 168.4e6)))
    for name in ("s2", "s3", "s4"):
        f0, q = sections.DESIGN[name]
        vectors.append(vectors[-1] * biquad(f0 * 1e6, q, -1.0, 0.0))
    table = numpy.column_stack([c for v in vectors for c in (FREQ, v.real, v.imag)])
    fits = sections.fit_all(table)
    assert fits["s4"]["q"] == pytest.approx(1.126, rel=1e-3)
    assert fits["s2"]["f0_mhz"] == pytest.approx(171.6, rel=1e-3)


def test_fit_all_refuses_wrong_columns():
    with pytest.raises(measure.MeasureError):
        sections.fit_all(numpy.zeros((10, 12)))


def test_fit_refuses_short_data():
    with pytest.raises(measure.MeasureError):
        sections.fit(FREQ[:5], numpy.ones(5), 180.0, 0.66)


@pytest.mark.parametrize("name", ["garbled_ac.txt", "empty.txt", "short_row.txt"])
def test_bad_case_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name)


def test_code_sources_bits():
    text = bench.code_sources(0b011, 0b100, 1.2)
    assert "vctune0 ctune0 0 1.2" in text
    assert "vctune1 ctune1 0 1.2" in text
    assert "vctune2 ctune2 0 0.0" in text
    assert "vrtune0 rtune0 0 0.0" in text
    assert "vrtune2 rtune2 0 1.2" in text
    with pytest.raises(ValueError):
        bench.code_sources(8, 0, 1.2)


def test_environment_needs_signoff(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(bench.SimulationError):
        bench.Environment()
