# ==================================================================================================
# thd.py: THD of the outputs from a transient
# ==================================================================================================
"""THD of the filter's outputs from a transient (benches/thd.sp).

The deck writes thd_out.txt: v(outI) and v(outQ) against time on a uniform grid (ngspice `linearize`). The
last `PERIODS` whole periods of the 2 MHz tone are taken, their mean removed, and an FFT over exactly that
span puts the fundamental in bin PERIODS and harmonic h in bin h * PERIODS, so no window is needed.
    THD = 20 log10( sqrt(sum over h = 2..9 of A_h^2) / A_1 )   dBc
The worse (higher) of the two outputs is printed as thd_dbc.
"""

from __future__ import annotations

import os

import numpy as np

from measure.worst import worst_high
from measure.wrdata import MeasureError, cli, emit, read

F0 = 2.0e6
PERIODS = 8
HARMONICS = range(2, 10)


def uniform_record(t, v) -> tuple:
    """(v as an array, the time step) of a record on a uniform grid of 16 or more points; else an error."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or len(t) < 16:
        raise MeasureError("time and signal must be equal arrays of 16 or more points")
    dt = np.diff(t)
    step = float(np.median(dt))
    if step <= 0 or np.max(np.abs(dt - step)) > 1e-6 * step + 1e-18:
        raise MeasureError("the record is not on a uniform time grid")
    return v, step


def amplitudes(t, v, f0: float = F0, periods: int = PERIODS):
    """(frequency, peak amplitude) of every bin over the last whole `periods` of f0 in a uniform record;
    bin h * periods holds harmonic h."""
    v, step = uniform_record(t, v)
    n = int(round(periods / f0 / step))
    if abs(n * step * f0 - periods) > 1e-6 * periods:
        raise MeasureError(f"step {step:g} s does not divide {periods} periods of {f0:g} Hz")
    if n > len(v):
        raise MeasureError(f"record holds {len(v)} points, {n} needed for {periods} periods")
    if max(HARMONICS) * periods >= n // 2:
        raise MeasureError("too few points per period for the 9th harmonic")
    seg = v[-n:] - np.mean(v[-n:])
    amp = np.abs(np.fft.rfft(seg)) * 2 / n
    return np.arange(len(amp)) / (n * step), amp


def harmonics(amp, periods: int = PERIODS) -> dict:
    """Amplitudes of the harmonics 1..9 from the bins of amplitudes()."""
    return {h: float(amp[h * periods]) for h in range(1, max(HARMONICS) + 1)}


def spectrum(t, v, f0: float = F0, periods: int = PERIODS):
    """Amplitudes of the harmonics 1..9 over the last whole `periods` of f0 in a uniform record."""
    return harmonics(amplitudes(t, v, f0, periods)[1], periods)


def thd_dbc(t, v, f0: float = F0, periods: int = PERIODS) -> float:
    a = spectrum(t, v, f0, periods)
    if a[1] <= 0:
        raise MeasureError("no fundamental")
    harm = np.sqrt(sum(a[h] ** 2 for h in HARMONICS))
    if harm <= 0:
        raise MeasureError("harmonics are exactly zero: the record is not a simulation")
    return float(20 * np.log10(harm / a[1]))


def main(folder: str) -> int:
    t, (vi, vq) = read(os.path.join(folder, "thd_out.txt"), 2)
    per = []
    for tag, v in (("i", vi), ("q", vq)):
        a = spectrum(t, v)
        d = thd_dbc(t, v)
        emit(f"out_amp_mv_{tag}", a[1] * 1e3)
        emit(f"thd_dbc_{tag}", d)
        per.append(d)
    emit("thd_dbc", worst_high(per))
    return 0


if __name__ == "__main__":
    cli(main, "measure.thd")
