# ==================================================================================================
# ac.py: AC figures: centre, width, gain, image rejection, 7 MHz
# ==================================================================================================
"""AC figures of the filter from the wanted and image runs (benches/ac.sp).

The deck writes ac_wanted.txt and ac_image.txt, each with |v(outI)| and |v(outQ)| against frequency (wrdata,
linear magnitude). Per output:
  peak_gain_db       largest gain of the wanted response
  f_lo, f_hi         where the wanted response crosses peak - 3 dB below and above the peak (log-f interpolation)
  centre_mhz         (f_lo + f_hi) / 2;   bandwidth_mhz  f_hi - f_lo
  image_rejection_db wanted gain at +2 MHz less the image run's gain at +2 MHz (the -2 MHz response)
  atten_7mhz_db      peak gain less the wanted gain at 7 MHz
and the worse of the two outputs is printed under the row's name (worst.py).
"""

from __future__ import annotations

import os

import numpy as np

from measure.worst import worst_high, worst_low, worst_window
from measure.wrdata import MeasureError, cli, emit, read

F_IMAGE = 2.0e6
F_STOP = 7.0e6
HALF_POWER_DB = 10 * np.log10(2.0)   # the "-3 dB" edge is the half-power point, 3.0103 dB down


def db(x):
    x = np.asarray(x, dtype=float)
    if np.any(x <= 0):
        raise MeasureError("magnitude not positive")
    return 20 * np.log10(x)


def gain_at(f, g_db, f0: float) -> float:
    """Gain in dB at f0, interpolated linearly in log f; f0 must lie inside the sweep."""
    f = np.asarray(f, dtype=float)
    if not (f[0] <= f0 <= f[-1]):
        raise MeasureError(f"{f0:g} Hz lies outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    return float(np.interp(np.log(f0), np.log(f), g_db))


def _crossing(f, g, i0: int, i1: int, level: float) -> float:
    """Log-f interpolated frequency between samples i0 and i1 where g passes level."""
    g0, g1 = g[i0], g[i1]
    t = (level - g0) / (g1 - g0)
    return float(np.exp(np.log(f[i0]) + t * (np.log(f[i1]) - np.log(f[i0]))))


def band_edges(f, g_db, drop: float = HALF_POWER_DB) -> tuple:
    """(f_lo, f_hi, peak_db): the edges nearest the peak on each side where the gain is drop dB down."""
    f = np.asarray(f, dtype=float)
    g = np.asarray(g_db, dtype=float)
    if f.ndim != 1 or f.shape != g.shape or len(f) < 3:
        raise MeasureError("frequency and gain must be equal 1-D arrays of 3 or more points")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must rise")
    ip = int(np.argmax(g))
    peak = float(g[ip])
    level = peak - drop
    lo = None
    for i in range(ip, 0, -1):
        if g[i - 1] < level <= g[i]:
            lo = _crossing(f, g, i - 1, i, level)
            break
    hi = None
    for i in range(ip, len(f) - 1):
        if g[i + 1] < level <= g[i]:
            hi = _crossing(f, g, i, i + 1, level)
            break
    if lo is None or hi is None:
        raise MeasureError("the -3 dB band does not close inside the sweep")
    return lo, hi, peak


def figures(f, wanted, image) -> dict:
    """Figures of one output from linear magnitudes of the wanted and image runs."""
    gw, gi = db(wanted), db(image)
    lo, hi, peak = band_edges(f, gw)
    return {
        "peak_gain_db": peak,
        "centre_mhz": (lo + hi) / 2 / 1e6,
        "bandwidth_mhz": (hi - lo) / 1e6,
        "f_lo_mhz": lo / 1e6,
        "f_hi_mhz": hi / 1e6,
        "image_rejection_db": gain_at(f, gw, F_IMAGE) - gain_at(f, gi, F_IMAGE),
        "atten_7mhz_db": peak - gain_at(f, gw, F_STOP),
    }


# each row's window or direction, from signoff/godualiffilter.limits.toml
def worst(per_output: list) -> dict:
    pick = {
        "peak_gain_db": lambda v: worst_window(v, -3, 3),
        "centre_mhz": lambda v: worst_window(v, 1.5, 2.5),
        "bandwidth_mhz": lambda v: worst_window(v, 1.8, 2.2),
        "image_rejection_db": worst_low,
        "atten_7mhz_db": worst_low,
        "f_lo_mhz": worst_low,
        "f_hi_mhz": worst_high,
    }
    return {k: fn([p[k] for p in per_output]) for k, fn in pick.items()}


def main(folder: str) -> int:
    fw, (wi, wq) = read(os.path.join(folder, "ac_wanted.txt"), 2)
    fi, (ii, iq) = read(os.path.join(folder, "ac_image.txt"), 2)
    if len(fw) != len(fi) or not np.allclose(fw, fi):
        raise MeasureError("the wanted and image sweeps differ")
    per = [figures(fw, wi, ii), figures(fw, wq, iq)]
    for tag, p in zip(("i", "q"), per):
        for k in ("centre_mhz", "image_rejection_db", "peak_gain_db"):
            emit(f"{k}_{tag}", p[k])
    for k, v in worst(per).items():
        emit(k, v)
    return 0


if __name__ == "__main__":
    cli(main, "measure.ac")
