# ==================================================================================================
# fit.py: fits and figures of the model bench (model/fit_model.py)
# ==================================================================================================
"""Fitting the model's parameters to the held-node characterisation, and the bench's figures.

Forms (model/godualiffilter.va):
    CCII transfer       y(f) = g (1 - j w t)           g, t by linear least squares over the frequencies
    W buffer            y(f) = a / (1 + j w t)         the same on 1 / y (its lag on 2 pF: 5 to 18 degrees
                                                       over the band, with a 4 % fall in gain, which the
                                                       zero form g (1 - j w t) cannot follow)
    node admittance     Y(f) = gn + j w cn             from the current that the held node gives up
    cubic               i(u) = c0 + c1 u + ... + c5 u^5 over the DC sweep,  a = c3 / c1
Signs are checked against the topology (mains and W positive, feedback negative, the I coupler negative
and the Q coupler positive, node capacitance positive): a swapped probe fails.
"""

from __future__ import annotations

import numpy as np

from measure.ac import band_edges, db, gain_at
from measure.thd import uniform_record
from measure.worst import worst_high
from measure.wrdata import MeasureError


class FitError(MeasureError):
    """The characterisation does not fit the model's form or topology."""


PATHS = ("I", "Q")


def _check(f, y):
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.ndim != 1 or f.shape != y.shape or len(f) < 2:
        raise FitError("frequency and response must be equal 1-D arrays of 2 or more points")
    if np.any(f <= 0) or not np.all(np.isfinite(f)) or not np.all(np.isfinite(y)):
        raise FitError("frequencies must be positive and every value finite")
    return f, y


def fit_transfer(f, y) -> tuple:
    """(g, t) of y = g (1 - j w t): g the mean real part, g t from the imaginary part by least squares.
    t > 0 is a lag, t < 0 a lead."""
    f, y = _check(f, y)
    w = 2 * np.pi * f
    g = float(np.mean(y.real))
    if g == 0:
        raise FitError("transfer with no real part")
    gt = -float(np.sum(w * y.imag) / np.sum(w * w))
    return g, gt / g


def fit_admittance(f, y) -> tuple:
    """(gn, cn) of Y = gn + j w cn."""
    f, y = _check(f, y)
    w = 2 * np.pi * f
    return float(np.mean(y.real)), float(np.sum(w * y.imag) / np.sum(w * w))


def fit_lag(f, y) -> tuple:
    """(a, t) of y = a / (1 + j w t), from 1 / y = (1 + j w t) / a; t must come out a lag (t >= 0)."""
    f, y = _check(f, y)
    if np.any(y == 0):
        raise FitError("transfer with a zero")
    inv_a, t_over_a = fit_admittance(f, 1 / y)
    if inv_a <= 0:
        raise FitError("lag with a gain that is not positive")
    t = t_over_a / inv_a
    if t < 0:
        raise FitError(f"one-pole fit gave a lead ({t:g} s)")
    return 1 / inv_a, t


def residual(f, y, g, t, lag: bool = False) -> float:
    """Largest |y - g (1 - j w t)| (or |y - g / (1 + j w t)| for a lag) over the frequencies, relative to |g|."""
    f, y = _check(f, y)
    jwt = 2j * np.pi * f * t
    fitted = g / (1 + jwt) if lag else g * (1 - jwt)
    return float(np.max(np.abs(y - fitted)) / abs(g))


def fit_cubic(u, i) -> tuple:
    """(c1, a) of i(u) = c0 + c1 u + ... + c5 u^5 with a = c3 / c1 (1/V^2); u spans both signs. The fifth
    order keeps the sweep's ends from inflating c3 (a third-order fit over +-150 mV read c3 up to 30 %
    high against its small-signal value on the CCIIs)."""
    u = np.asarray(u, dtype=float)
    i = np.asarray(i, dtype=float)
    if u.ndim != 1 or u.shape != i.shape or len(u) < 11:
        raise FitError("sweep and response must be equal 1-D arrays of 11 or more points")
    if not (np.min(u) < 0 < np.max(u)) or np.any(np.diff(u) <= 0):
        raise FitError("the sweep must rise through zero")
    if not np.all(np.isfinite(i)):
        raise FitError("sweep holds nan or inf")
    c = np.polyfit(u, i, 5)[::-1]
    c1, c3 = c[1], c[3]
    if c1 == 0:
        raise FitError("no slope at the operating point")
    return float(c1), float(c3 / c1)


# --------------------------------------------------------------------------------------------------
# the model's terms: (drive, probe) of the held-node characterisation for each parameter
# --------------------------------------------------------------------------------------------------
def terms() -> dict:
    """{parameter stem: (drive, probe, kind, sign)}; kind 'g' a transfer, 'lag' a one-pole transfer (the W
    buffer), 'y' a node's self admittance;
    sign the sign the topology gives the transfer's real part."""
    out = {}
    for p in PATHS:
        o = "Q" if p == "I" else "I"
        s = p.lower()
        ks = -1 if p == "I" else +1          # I coupler by Z- (negative), Q coupler by Z+ (positive)
        out[f"m1_{s}"] = (f"in{p}", f"n1{p}", "g", +1)
        out[f"m2_{s}"] = (f"n1{p}", f"n2{p}", "g", +1)
        out[f"m3_{s}"] = (f"n2{p}", f"n3{p}", "g", +1)
        out[f"k1_{s}"] = (f"n1{o}", f"n1{p}", "g", ks)
        out[f"k2_{s}"] = (f"n2{o}", f"n2{p}", "g", ks)
        out[f"k3_{s}"] = (f"n3{o}", f"n3{p}", "g", ks)
        out[f"f2_{s}"] = (f"n2{p}", f"n1{p}", "g", -1)
        out[f"f3_{s}"] = (f"n3{p}", f"n2{p}", "g", -1)
        out[f"w_{s}"] = (f"n3{p}", f"out{p}", "lag", +1)
        for k in (1, 2, 3):
            out[f"n{k}_{s}"] = (f"n{k}{p}", f"n{k}{p}", "y", +1)
    return out


def param_names(stem: str) -> tuple:
    """Verilog-A names of (gain, time, cubic) for a transfer stem, or (loss, capacitance) for a node."""
    kind, s = stem.split("_")
    if kind == "w":
        return f"aw_{s}", f"tw_{s}", f"a3w_{s}"
    if kind.startswith("n"):
        return f"gn{kind[1]}_{s}", f"cn{kind[1]}_{s}"
    return f"g{kind}_{s}", f"t{kind}_{s}", f"a{kind}_{s}"


def fit_all(ac: dict, dc: dict) -> tuple:
    """Parameters of the model from ac[drive] = (f, {probe: complex}) and dc[drive] = (u, {probe: real}).

    Returns (params, info): info holds the worst fit residual and the largest held-node transfer that the
    model leaves out, both relative to the mean main transconductance, in %."""
    params, used, resid = {}, set(), 0.0
    for stem, (drive, probe, kind, sign) in terms().items():
        if drive not in ac or probe not in ac[drive][1]:
            raise FitError(f"{stem}: no AC data for drive {drive}, probe {probe}")
        f, ys = ac[drive]
        y = ys[probe]
        used.add((drive, probe))
        if kind == "y":
            gn, cn = fit_admittance(f, -y)           # the held node gives up (gn + s cn) v
            if cn <= 0:
                raise FitError(f"{stem}: node capacitance {cn:g} F is not positive")
            n_g, n_c = param_names(stem)
            params[n_g], params[n_c] = gn, cn
            continue
        lag = kind == "lag"
        if lag and np.mean(y.real) <= 0:
            raise FitError(f"{stem}: gain has the wrong sign for the topology")
        g, t = fit_lag(f, y) if lag else fit_transfer(f, y)
        if np.sign(g) != sign:
            raise FitError(f"{stem}: gain {g:g} has the wrong sign for the topology")
        resid = max(resid, residual(f, y, g, t, lag))
        if drive not in dc or probe not in dc[drive][1]:
            raise FitError(f"{stem}: no DC sweep for drive {drive}, probe {probe}")
        u, cur = dc[drive]
        c1, a = fit_cubic(u, cur[probe])
        if np.sign(c1) != sign:
            raise FitError(f"{stem}: DC slope {c1:g} disagrees in sign with the AC gain {g:g}")
        n_g, n_t, n_a = param_names(stem)
        params[n_g], params[n_t], params[n_a] = g, t, a
    gref = np.mean([abs(params[f"gm{k}_{s}"]) for k in (1, 2, 3) for s in ("i", "q")])
    left = 0.0
    for drive, (f, ys) in ac.items():
        for probe, y in ys.items():
            if (drive, probe) in used or probe.startswith("out"):
                continue
            left = max(left, float(np.max(np.abs(y))) / gref)
    return params, {"fit_residual_pct": 100 * resid, "unmodelled_coupling_pct": 100 * left}


# --------------------------------------------------------------------------------------------------
# figures
# --------------------------------------------------------------------------------------------------
def centre(f, mag) -> float:
    """(f_lo + f_hi) / 2 of the -3.0103 dB band (measure.ac.band_edges), Hz."""
    lo, hi, _ = band_edges(f, db(mag))
    if not lo < hi:
        raise MeasureError("band edges out of order")
    return (lo + hi) / 2


def centre_error_pct(f_model: float, f_tr: float) -> float:
    """|f_model - f_tr| / f_tr in %."""
    if not (f_tr > 0 and f_model > 0):
        raise MeasureError("centre frequencies must be positive")
    return 100 * abs(f_model - f_tr) / f_tr


def worst_centre_error(f_model, f_tr) -> float:
    """The worse (larger) of the outputs' centre errors, %; f_model and f_tr list the outputs in one order."""
    f_model, f_tr = list(f_model), list(f_tr)
    if not f_model or len(f_model) != len(f_tr):
        raise MeasureError("model and transistor centres must list the same outputs")
    return worst_high(centre_error_pct(a, b) for a, b in zip(f_model, f_tr))


def gain_db_at(f, mag, f0: float) -> float:
    return gain_at(f, db(mag), f0)


def tone_amplitudes(t, v, freqs, t_record: float) -> list:
    """Peak amplitudes at freqs over the last t_record of a uniform record that spans whole periods."""
    v, step = uniform_record(t, v)
    n = int(round(t_record / step))
    if abs(n * step - t_record) > 1e-6 * t_record or n > len(v):
        raise MeasureError(f"the record does not hold {t_record:g} s in whole steps")
    spec = np.abs(np.fft.rfft(v[-n:] - np.mean(v[-n:]))) * 2 / n
    out = []
    for fx in freqs:
        b = fx * t_record
        if abs(b - round(b)) > 1e-6 or not 0 < round(b) < len(spec):
            raise MeasureError(f"{fx:g} Hz is not a whole bin of a {t_record:g} s record")
        out.append(float(spec[int(round(b))]))
    return out


def sfdr_db(t, v, f1: float, f2: float, t_record: float) -> float:
    """The smaller fundamental less the larger IM3 product (2 f1 - f2, 2 f2 - f1), dB."""
    a1, a2, i1, i2 = tone_amplitudes(t, v, (f1, f2, 2 * f1 - f2, 2 * f2 - f1), t_record)
    fund, im3 = min(a1, a2), max(i1, i2)
    if fund <= 0:
        raise MeasureError("no fundamental")
    if im3 <= 0:
        raise MeasureError("IM3 exactly zero: the record is not a simulation")
    return float(20 * np.log10(fund / im3))


def noise_density(vrms: float, band: float) -> float:
    """Input-referred white density (V/rtHz) per path that gives vrms over band as benches/noise.sp refers
    it: independent densities on I and Q, each reaching an output at half the wanted gain, so
    v_in^2 = integral of 2 (e_n^2 |H|^2 / 2) / |H|^2 df = e_n^2 band."""
    if vrms <= 0 or band <= 0:
        raise MeasureError("noise and band must be positive")
    return vrms / np.sqrt(band)
