# ==================================================================================================
# noise.py: input-referred noise and block shares from .noise
# ==================================================================================================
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
import re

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


# Instance names of ip/core.sp, ip/filter.sp and ip/cint1.sp to ip/cint3.sp, by the block they are in:
#   core     XBIAS (bias), XREFI XREFQ (VB references), XVBI XVBQ (VB buffers), XFLT (the filter)
#   filter   XS1 XS2 XS3 (sections), XF2I XF2Q XF3I XF3Q (feedback CCIIs), XRF2I ... (their Ro)
#   section  XMI XMQ (mains: CCIIs, CFOAs in section 3), XKI XKQ (couplers), XRMI XRMQ (R_X), XRKI XRKQ
#            (R_IF), XLI XLQ (loss Ro), XC1I ... (MIM units), XSI XSQ (precharge switches)
# Anything outside the core (the bench's sources and the kit cells that make its logic levels and
# reference) is "bench"; a name inside the core that none of these patterns knows is "other".
CORE_BLOCKS = {
    "xbias": "bias",
    "xrefi": "vb_reference",
    "xrefq": "vb_reference",
    "xvbi": "vb_buffers",
    "xvbq": "vb_buffers",
}
FILTER_BLOCKS = (
    (re.compile(r"xf[23][iq]$"), "feedback"),
    (re.compile(r"xrf[23][iq]$"), "resistors"),
)
SECTION_BLOCKS = (
    (re.compile(r"xm[iq]$"), "mains"),
    (re.compile(r"xk[iq]$"), "couplers"),
    (re.compile(r"x(rm|rk|l)[iq]$"), "resistors"),
    (re.compile(r"xc\d+[iq]$"), "capacitors"),
    (re.compile(r"xs[iq]$"), "switches"),
)
# the amplifiers' shares together (the CCIIs and the output CFOAs)
CONVEYORS = ("mains", "couplers", "feedback")

# A drawn section is simulated from its extraction (the run folder's cells.spice), whose devices are renumbered
# (X0, X1, ...) while its nets keep the schematic's hierarchy (xmi_xc_xp: net xp of the ccii in XMI). Such a
# device goes to the block of the first inner net it touches; failing that, an rppd is a resistor (a segment
# of R_X, R_IF or Ro), a MIM a capacitor, a MOS gated by pre or preb a switch, one on the mains' own gate
# nets (opMI, onMI, ...) a main.
SECTION_CELLS = {"xs1": "cint1", "xs2": "cint2", "xs3": "cint3"}
NET_PREFIX = {"xmi": "mains", "xmq": "mains", "xki": "couplers", "xkq": "couplers",
              "xsi": "switches", "xsq": "switches"}
MAIN_NETS = ("opmi", "onmi", "opmq", "onmq")


def _device_block(nets: list, model: str) -> str:
    for n in nets:
        head, sep, _ = n.partition("_")
        if sep and head in NET_PREFIX:
            return NET_PREFIX[head]
    if any(n in MAIN_NETS for n in nets):
        return "mains"
    if model == "rppd":
        return "resistors"
    if model == "cap_cmim":
        return "capacitors"
    if model.startswith("sg13_lv_") and len(nets) == 4 and nets[1] in ("pre", "preb"):
        return "switches"
    return "other"


def extracted_blocks(path: str) -> dict:
    """{section instance: {device: block}} for each section whose subcircuit in path (the run's cells.spice)
    is an extraction; {} where there is no such file or section."""
    if not os.path.isfile(path):
        return {}
    cells = {v: k for k, v in SECTION_CELLS.items()}
    out: dict = {}
    with open(path) as fh:
        lines = []
        for raw in fh:
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    inst = None
    for line in lines:
        tok = line.lower().split()
        if not tok:
            continue
        if tok[0] == ".subckt":
            inst = cells.get(tok[1]) if len(tok) > 1 else None
            if inst:
                out[inst] = {}
            continue
        if tok[0].startswith(".ends"):
            inst = None
            continue
        if inst is None or not tok[0].startswith("x"):
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        if len(pos) < 2:
            continue
        out[inst][tok[0]] = _device_block(pos[:-1], pos[-1])
    # a schematic copy names its devices as the schematic does: only numbered devices mark an extraction
    return {k: v for k, v in out.items() if any(re.match(r"x\d+$", d) for d in v)}


def _match(table, inst: str) -> str:
    for rx, block in table:
        if rx.match(inst):
            return block
    return "other"


def block_of(gen: str, extracted: dict | None = None) -> str:
    """The block of one noise generator, from its name (element letter first, then the instance path);
    extracted (from extracted_blocks) places the renumbered devices of a drawn section."""
    segs = gen.split(" ")[0].split(".")
    if "xdut" not in segs:
        return "bench"
    i = segs.index("xdut")
    top = segs[i + 1] if i + 1 < len(segs) else ""
    if top in CORE_BLOCKS:
        return CORE_BLOCKS[top]
    if top != "xflt":
        return "other"
    inst = segs[i + 2] if i + 2 < len(segs) else ""
    if re.match(r"xs[123]$", inst):
        sub = segs[i + 3] if i + 3 < len(segs) else ""
        block = _match(SECTION_BLOCKS, sub)
        if block == "other" and extracted:
            block = extracted.get(inst, {}).get(sub, "other")
        return block
    return _match(FILTER_BLOCKS, inst)


def shares(gens: dict, extracted: dict | None = None) -> dict:
    """Share of the integrated output noise power of each block, as a fraction."""
    tot = sum(v * v for v in gens.values())
    if tot <= 0:
        raise MeasureError("no noise in the summary")
    out: dict = {}
    for k, v in gens.items():
        b = block_of(k, extracted)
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
    extracted = extracted_blocks(os.path.join(folder, "cells.spice"))
    sh = shares(read_summary(os.path.join(folder, f"shares_{tag}.txt")), extracted)
    for b, frac in sorted(sh.items()):
        emit(f"share_uvrms_{b}", worst * math.sqrt(frac))
    emit("share_uvrms_conveyors", worst * math.sqrt(sum(sh.get(b, 0.0) for b in CONVEYORS)))
    emit("in_noise_uvrms", worst)
    return 0


if __name__ == "__main__":
    cli(main, "measure.noise")
