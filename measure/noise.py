"""Input-referred noise of the filter from .noise (benches/noise.sp).

Definition (architecture section 4, corrected for the frequency dependence of the gain): per path,
    v_in = sqrt( integral from 1 to 3 MHz of 2 S_out(f)^2 / |H_w(f)|^2 df )
where S_out is the output noise density (V/rtHz) of that path's output with every noise source on, and H_w
the wanted (complex-input) gain to that output at the same frequency. The factor 2 stands for an independent
input noise of that density on each of I and Q giving the same output noise. Dividing the density at each
frequency, not the integrated noise by the peak gain, keeps the band edges' lower gain in the figure.

The deck writes, per path, noise_<p>.txt (frequency, output density in V/rtHz) and gain_<p>.txt (frequency,
wanted gain magnitude) on the same grid (wrdata).
The worse path is printed as in_noise_uvrms.
"""

from __future__ import annotations

import math
import os

import numpy as np

from measure.worst import worst_high
from measure.wrdata import MeasureError, cli, emit, read

F_LO, F_HI = 1.0e6, 3.0e6


def referred_uvrms(f, s_out, gain, f_lo: float = F_LO, f_hi: float = F_HI) -> float:
    """sqrt(integral of 2 S_out^2 / |H|^2 over f_lo..f_hi), in uV rms (trapezoids on the given grid)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s_out, dtype=float)
    h = np.asarray(gain, dtype=float)
    if not (f.shape == s.shape == h.shape) or len(f) < 3:
        raise MeasureError("frequency, density and gain must be equal arrays of 3 or more points")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must rise")
    if f[0] > f_lo * (1 + 1e-6) or f[-1] < f_hi * (1 - 1e-6):
        raise MeasureError(f"the sweep {f[0]:g} to {f[-1]:g} Hz does not cover {f_lo:g} to {f_hi:g} Hz")
    if np.any(h <= 0) or np.any(s < 0):
        raise MeasureError("gain must be positive and density not negative")
    m = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    y = 2 * s[m] ** 2 / h[m] ** 2
    x = f[m]
    return float(np.sqrt(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x))) * 1e6)


def read_summary(path: str) -> dict:
    """Integrated output noise of each noise generator from ngspice's `print all` of the summary plot.

    Returns {generator name: V rms}. Only generator lines are kept: a name that is also the start of another
    name followed by '_' is a device's whole line, which ngspice prints unreliably, and is dropped; the
    generators' squares add up to onoise_total."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    vals = {}
    total = None
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            if not line.startswith("onoise_total"):
                continue
            name, sep, val = line.rstrip("\n").partition(" = ")
            if not sep:
                raise MeasureError(f"{path}:{n}: garbled line {line[:60]!r}")
            try:
                v = float(val)
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number: {val[:30]!r}") from None
            if name == "onoise_total":
                total = v
            else:
                vals[name[len("onoise_total_"):]] = v
    if total is None or not vals:
        raise MeasureError(f"{path}: no onoise_total summary")
    names = sorted(vals)
    gens = {}
    for i, k in enumerate(names):
        whole = i + 1 < len(names) and names[i + 1].startswith(k + "_")
        if not whole:
            gens[k] = vals[k]
    got = math.sqrt(sum(v * v for v in gens.values()))
    if abs(got - total) > 0.05 * total:
        raise MeasureError(f"{path}: generators add to {got:.4g} V, onoise_total is {total:.4g} V")
    return gens


# the instance names of ip/cint.sp, ip/filter.sp, ip/core.sp and the benches, by the block they are in
def block_of(gen: str) -> str:
    segs = gen.split(" ")[0].split(".")
    if "xdut" not in segs:
        return "bench"            # source resistors and the kit cells that give the logic levels
    i = segs.index("xdut")
    top = segs[i + 1] if i + 1 < len(segs) else ""
    if top in ("xvbi", "xvbq"):
        return "vb_buffers"
    if top == "xref":
        return "vb_reference"
    if top == "xbias":
        return "bias"
    if top != "xflt":
        return "other"
    rest = segs[i + 2:]
    if rest and rest[0] in ("xs1", "xs2", "xs3"):
        rest = rest[1:]
    inst = rest[0] if rest else ""
    if inst.startswith(("xm", "xk", "xf")):
        return "cfoas"
    if inst.startswith(("xr", "xl")):
        return "resistors"
    if inst.startswith("xs"):
        return "switches"
    if inst.startswith("xc"):
        return "capacitors"
    return "other"


def shares(gens: dict) -> dict:
    """Share of the integrated output noise power of each block, as a fraction."""
    tot = sum(v * v for v in gens.values())
    if tot <= 0:
        raise MeasureError("no noise in the summary")
    out: dict = {}
    for k, v in gens.items():
        b = block_of(k)
        out[b] = out.get(b, 0.0) + v * v / tot
    return out


def main(folder: str) -> int:
    per = []
    for tag in ("i", "q"):
        f, (s,) = read(os.path.join(folder, f"noise_{tag}.txt"), 1)
        fg, (h,) = read(os.path.join(folder, f"gain_{tag}.txt"), 1)
        if len(f) != len(fg) or not np.allclose(f, fg, rtol=1e-9):
            raise MeasureError(f"noise and gain grids of path {tag} differ")
        v = referred_uvrms(f, s, h)
        emit(f"in_noise_uvrms_{tag}", v)
        per.append(v)
    worst = worst_high(per)
    tag = "iq"[per.index(worst)]
    # each block's share of the worse path, printed as its part of the referred figure (power shares of the
    # integrated output noise; the referral's weighting by 1/|H|^2 is taken as common to all blocks)
    for b, frac in sorted(shares(read_summary(os.path.join(folder, f"shares_{tag}.txt"))).items()):
        emit(f"share_uvrms_{b}", worst * math.sqrt(frac))
    emit("in_noise_uvrms", worst)
    return 0


if __name__ == "__main__":
    cli(main, "measure.noise")
