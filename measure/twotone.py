# ==================================================================================================
# twotone.py: in-band two-tone figures: IM3, IIP3 and SFDR as the original defines them
# ==================================================================================================
"""In-band two-tone figures from transients at two or more tone levels.

Two tones of equal peak amplitude a per tone, f1 = 1.9 MHz and f2 = 2.1 MHz, Q lagging I, drive both
inputs; each output is recorded over a whole number of periods of the 100 kHz grid (T_RECORD = 10 us:
the tones in bins 19 and 21, IM3 at 2 f1 - f2 = 1.7 MHz and 2 f2 - f1 = 2.3 MHz in bins 17 and 23, all
in band). At each level:
    fund   the smaller of the two fundamentals at the output (V peak)
    im3    the larger of the two IM3 products (V peak)
    im3_dbc = 20 log10(im3 / fund)
Levels in dBV are the input per tone as an rms voltage, 20 log10(a / sqrt 2), and noise is in Vrms, so that
both sides of the SFDR are in the same unit.
    IIP3 = P_in + (fund_dB - im3_dB) / 2            input-referred third-order intercept, dBV
taken at the lowest level, whose IM3 must still rise 3 dB per dB: the IM3 slope between the two lowest
levels must lie within 3 +- SLOPE_TOL, else the level is not in the cubic region and no IIP3 is given.
    SFDR = 2/3 (IIP3 - N_in)                          dB
with N_in the input-referred noise over 1 to 3 MHz in dBV ("Low-Voltage Complex Filters Using Current
Feedback Operational Amplifiers", section 3).
"""

from __future__ import annotations

import math

import numpy as np

from measure.thd import uniform_record
from measure.wrdata import MeasureError

F1, F2 = 1.9e6, 2.1e6
T_RECORD = 10e-6
SLOPE_TOL = 0.5


def tone_amplitudes(t, v, freqs, t_record: float = T_RECORD) -> list:
    """Peak amplitudes at freqs over the last t_record of a uniform record; each frequency a whole bin."""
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


def fund_im3(t, v, f1: float = F1, f2: float = F2, t_record: float = T_RECORD) -> tuple:
    """(smaller fundamental, larger IM3 product), V peak, of one output's record."""
    a1, a2, i1, i2 = tone_amplitudes(t, v, (f1, f2, 2 * f1 - f2, 2 * f2 - f1), t_record)
    fund, im3 = min(a1, a2), max(i1, i2)
    if fund <= 0:
        raise MeasureError("no fundamental")
    if im3 <= 0:
        raise MeasureError("IM3 exactly zero: the record is not a simulation")
    return fund, im3


def dbv_rms(a_peak: float) -> float:
    """A tone's peak amplitude as an rms level in dBV."""
    if a_peak <= 0:
        raise MeasureError("a level must be positive")
    return 20 * math.log10(a_peak / math.sqrt(2))


def im3_dbc(fund: float, im3: float) -> float:
    return 20 * math.log10(im3 / fund)


def im3_slope(levels: list) -> float:
    """dB of IM3 per dB of input between the two lowest levels; levels: (a_peak, fund, im3) per run."""
    if len(levels) < 2:
        raise MeasureError("the IM3 slope needs two levels")
    (a0, _, i0), (a1, _, i1) = sorted(levels)[:2]
    if a1 <= a0:
        raise MeasureError("two levels must differ")
    return (20 * math.log10(i1 / i0)) / (20 * math.log10(a1 / a0))


def iip3_dbv(levels: list) -> tuple:
    """(IIP3 in dBV, the IM3 slope) from the lowest level; MeasureError where the slope is not 3 +- SLOPE_TOL."""
    s = im3_slope(levels)
    if abs(s - 3) > SLOPE_TOL:
        raise MeasureError(f"IM3 rises {s:.2f} dB per dB between the two lowest levels: not in the cubic region")
    a, fund, im3 = sorted(levels)[0]
    return dbv_rms(a) - im3_dbc(fund, im3) / 2, s


def sfdr_db(iip3: float, nin_vrms: float) -> float:
    """2/3 (IIP3 - N_in), IIP3 in dBV and N_in in Vrms."""
    if nin_vrms <= 0:
        raise MeasureError("input noise must be positive")
    return 2.0 / 3.0 * (iip3 - 20 * math.log10(nin_vrms))
