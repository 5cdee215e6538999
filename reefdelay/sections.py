"""Section fits."""

import numpy as np
from scipy.optimize import least_squares

from .measure import MeasureError

# design table of the architecture (Transfer function): f0 in MHz, Q
DESIGN = {
    "s1": (168.4, None),
    "s2": (171.6, 0.532),
    "s3": (182.2, 0.661),
    "s4": (205.0, 1.126),
}


def model(params, s, order):
    gain, w0, q, tau = params
    if order == 1:
        h = gain / (1 + s / w0)
    else:
        h = gain * w0**2 / (s**2 + s * w0 / q + w0**2)
    return h * np.exp(-s * tau)


def fit(freq, response, f0_design, q_design):
    """Fit one section; returns f0_mhz, q, gain (signed), gain_db, excess_deg."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.size < 8 or response.shape != freq.shape:
        raise MeasureError("section fit needs at least 8 complex points")
    band = (freq >= 1e6) & (freq <= 1.5 * f0_design * 1e6)
    if band.sum() < 8:
        raise MeasureError("too few points between 1 MHz and 1.5 f0")
    s = 2j * np.pi * freq[band]
    data = response[band]
    order = 1 if q_design is None else 2
    sign = np.sign(data[0].real) or 1.0

    def residual(p):
        h = model((sign * np.exp(p[0]), np.exp(p[1]), np.exp(p[2]), p[3] * 1e-12), s, order)
        r = np.log(h / data)
        r = np.concatenate([r.real, np.angle(h / data)])
        return r

    w0 = 2 * np.pi * f0_design * 1e6
    start = [np.log(abs(data[0])), np.log(w0), np.log(q_design or 1.0), 0.0]
    sol = least_squares(residual, start)
    if not sol.success:
        raise MeasureError("section fit did not converge")
    gain, w0, q, tau = sign * np.exp(sol.x[0]), np.exp(sol.x[1]), np.exp(sol.x[2]), sol.x[3] * 1e-12
    out = {"f0_mhz": w0 / 2 / np.pi / 1e6, "gain": float(gain), "gain_db": 20 * np.log10(abs(gain)),
           "excess_deg": np.degrees(w0 * tau)}
    if order == 2:
        out["q"] = q
    return out


def fit_all(table):
    """table: wrdata columns (f, re, im) for d0 (input) then d1..d4 (section outputs)."""
    table = np.atleast_2d(table)
    if table.shape[1] != 15:
        raise MeasureError(f"expected 15 columns (5 complex vectors), found {table.shape[1]}")
    freq = table[:, 0]
    vec = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(5)]
    result = {}
    for k, name in enumerate(["s1", "s2", "s3", "s4"]):
        f0, q = DESIGN[name]
        fitted = fit(freq, vec[k + 1] / vec[k], f0, q)
        fitted["f0_design_mhz"] = f0
        if q is not None:
            fitted["q_design"] = q
        result[name] = fitted
    return result
