# ==================================================================================================
# plot_datasheet.py: the datasheet's plots from signoff's run folders
# ==================================================================================================
"""The datasheet's three plots (doc/datasheet-*.png) and the figures they show, from `signoff sim` runs.

    python3 -m measure.plot_datasheet response OUT.png RUN [RUN ...]   one ac run folder per corner
    python3 -m measure.plot_datasheet wake     OUT.png RUN             the wake run (wake_wave.txt)
    python3 -m measure.plot_datasheet thd      OUT.png RUN             the thd run (thd_out.txt)

A run folder is the one that signoff writes a bench's files to, build/<out>/spec/<bench>/<corner>; its
last part names the corner. The title says "section 1 extracted" where the run's cells.spice holds the
extracted cint1. A missing or garbled file, or a figure missing from a run's log, exits 1.

response  the wanted run at +f and the image run at -f (the image bench drives Q at +90 degrees, so
          its output is the filter's response at -f) on one linear axis, -10 to +10 MHz
wake      outI, outQ, VB_I, VB_Q, their distance from the final value (the last 1 us), pre, ready and
          en against time from en rising (en at half its high level), with the bench's own settle_us and
          ready_us from its log
thd       the FFT of outI over the last 8 whole periods of the 2 MHz tone, in dBc, as measure/thd.py
          takes it (no window: the tone and its harmonics fall on bins); outQ's harmonics marked beside
"""

from __future__ import annotations

import os
import re
import sys

import numpy as np

from measure import ac, thd
from measure.worst import worst_high
from measure.wrdata import MeasureError, read

# ---- plot size: 800 x 500 px
FIG_SIZE = (8.0, 5.0)
DPI = 100
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
                  "ff_cold": "tab:cyan", "ff_hot": "tab:red"}
F_SPAN = 10.0e6          # response axis: -10 to +10 MHz
IMAGE_MIN_DB = 28.0      # row image_rejection
STOP_MIN_DB = 30.0       # row attenuation_7mhz
WAKE_LIMIT_US = 4.0      # row wake_time
WAKE_FIGURES = ("settle_us", "vb_settle_us", "ready_us", "vb_release_mv")
WAKE_VECTORS = ("outI", "outQ", "vbi", "vbq", "pre", "ready", "en")
READY_MATCH_US = 0.02    # ready from the waveform against ready_us from the log
FINAL_SPAN = 1.0e-6      # the deck's final value: the average over the run's last 1 us
OUT_BAND_MV = 10.0       # the outputs' settling band


# ---- run folders
def corner_of(folder: str) -> str:
    """The corner a signoff run folder belongs to: its last part (spec/BENCH/CORNER)."""
    name = os.path.basename(os.path.normpath(folder))
    if not name:
        raise MeasureError(f"{folder}: no corner in the folder's name")
    return name


def extracted(folder: str) -> bool:
    """True where the run simulated section 1 from its layout (cells.spice: '* cint1, extracted ...')."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as fh:
        for line in fh:
            if re.match(r"\*\s*cint1, extracted", line):
                return True
    return False


def log_figures(folder: str, names) -> dict:
    """Figures `name = number` that the bench printed to its run.log; every name must be there once."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    got = {}
    with open(path) as fh:
        text = fh.read()
    for name in names:
        hits = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M)
        if len(hits) != 1:
            raise MeasureError(f"{path}: {name} printed {len(hits)} times, expected once")
        try:
            got[name] = float(hits[0])
        except ValueError:
            raise MeasureError(f"{path}: {name} = {hits[0]!r} is not a number") from None
        if not np.isfinite(got[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    return got


def _suffix(flags) -> str:
    """Title suffix: 'section 1 extracted' where every run had it, else 'schematic'."""
    return "section 1 extracted" if all(flags) else "schematic"


# ---- response
def two_sided(f, wanted, image):
    """One frequency axis for a complex filter: the image run at -f, the wanted run at +f.

    f rises and starts above 0; wanted and image are linear magnitudes on f. Returns (x, gain_db) with a
    nan between the halves, so that a plotted line does not bridge the unswept gap around 0 Hz.
    """
    f = np.asarray(f, dtype=float)
    gw, gi = ac.db(wanted), ac.db(image)
    if f.ndim != 1 or f.shape != gw.shape or f.shape != gi.shape or len(f) < 3:
        raise MeasureError("frequency and magnitudes must be equal 1-D arrays of 3 or more points")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must rise from above 0 Hz")
    x = np.concatenate([-f[::-1], [np.nan], f])
    g = np.concatenate([gi[::-1], [np.nan], gw])
    return x, g


def gain_at_signed(x, g, f0: float) -> float:
    """Gain in dB at the signed frequency f0 on a two_sided() curve (log-|f| interpolation per half)."""
    x = np.asarray(x, dtype=float)
    g = np.asarray(g, dtype=float)
    side = x < 0 if f0 < 0 else x > 0
    fa, ga = np.abs(x[side]), g[side]
    order = np.argsort(fa)
    return ac.gain_at(fa[order], ga[order], abs(f0))


def read_ac(folder: str):
    """(f, [wanted I, wanted Q], [image I, image Q]) of one ac run."""
    fw, wanted = read(os.path.join(folder, "ac_wanted.txt"), 2)
    fi, image = read(os.path.join(folder, "ac_image.txt"), 2)
    if len(fw) != len(fi) or not np.allclose(fw, fi):
        raise MeasureError(f"{folder}: the wanted and image sweeps differ")
    return fw, wanted, image


def response_figures(f, wanted, image) -> dict:
    """measure/ac.py's figures, the worse of I and Q under each name, as the rows take them."""
    per = [ac.figures(f, wanted[0], image[0]), ac.figures(f, wanted[1], image[1])]
    return ac.worst(per)


def plot_response(folders, out: str) -> list:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not folders:
        raise MeasureError("response: no run folder given")
    corners = [corner_of(folder) for folder in folders]
    for corner in corners:
        if corners.count(corner) > 1:
            raise MeasureError(f"response: corner {corner} given twice")
    runs = []
    for corner, folder in zip(corners, folders):
        f, wanted, image = read_ac(folder)
        runs.append((corner, f, wanted, image, response_figures(f, wanted, image), extracted(folder)))

    fig, ax = plt.subplots(figsize=FIG_SIZE, dpi=DPI)
    for corner, f, wanted, image, _, _ in runs:
        colour = CORNER_COLOURS.get(corner)
        xi, gi = two_sided(f, wanted[0], image[0])
        xq, gq = two_sided(f, wanted[1], image[1])
        ax.plot(xi / 1e6, gi, color=colour, lw=1.2, label=f"{corner}")
        ax.plot(xq / 1e6, gq, color=colour, lw=0.8, ls="--")
    # limits at tt (or the first run): the image 28 dB under the wanted gain at +2 MHz, 30 dB at 7 MHz
    ref = next((r for r in runs if r[0] == "tt"), runs[0])
    xr, gr = two_sided(ref[1], ref[2][0], ref[3][0])
    g2 = gain_at_signed(xr, gr, ac.F_IMAGE)
    ax.hlines(g2 - IMAGE_MIN_DB, -2.6, -1.4, colors="grey", lw=1.5)
    ax.annotate(f"image limit, {ref[0]}\n({IMAGE_MIN_DB:.0f} dB under +2 MHz)", (-2.0, g2 - IMAGE_MIN_DB),
                xytext=(-9.6, g2 - IMAGE_MIN_DB + 12), fontsize=7, color="grey",
                arrowprops=dict(arrowstyle="-", color="grey", lw=0.5))
    peak = ref[4]["peak_gain_db"]
    ax.hlines(peak - STOP_MIN_DB, ac.F_STOP / 1e6, F_SPAN / 1e6, colors="grey", lw=1.5)
    ax.axvline(ac.F_STOP / 1e6, color="grey", lw=0.5, ls=":")
    ax.annotate(f"7 MHz limit, {ref[0]}\n({STOP_MIN_DB:.0f} dB under peak)", (8.5, peak - STOP_MIN_DB),
                xytext=(6.2, peak - STOP_MIN_DB + 14), fontsize=7, color="grey",
                arrowprops=dict(arrowstyle="-", color="grey", lw=0.5))
    ax.axvline(0, color="grey", lw=0.5)
    ax.set_xlim(-F_SPAN / 1e6, F_SPAN / 1e6)
    ax.set_ylim(-80, 8)
    ax.set_xlabel("frequency (MHz): image run drawn at -f, wanted run at +f")
    ax.set_ylabel("gain (dB)")
    ax.set_title(f"godualiffilter response at {len(runs)} corners, {_suffix([r[5] for r in runs])}: "
                 "outI solid, outQ dashed", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="lower center", ncol=5, title="corner", title_fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"wrote {out}")
    lines = []
    for corner, _, _, _, fg, ext in runs:
        lines.append(f"response {corner:8s} centre {fg['centre_mhz']:.3f} MHz, bandwidth "
                     f"{fg['bandwidth_mhz']:.3f} MHz, peak gain {fg['peak_gain_db']:.2f} dB, image rejection "
                     f"{fg['image_rejection_db']:.2f} dB, 7 MHz attenuation {fg['atten_7mhz_db']:.1f} dB "
                     f"(worse of I and Q; {_suffix([ext])})")
    return lines


# ---- wake-up
def read_wake(folder: str) -> dict:
    """The wake waveform: time and each of WAKE_VECTORS, from wake_wave.txt."""
    t, vecs = read(os.path.join(folder, "wake_wave.txt"), len(WAKE_VECTORS))
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{folder}/wake_wave.txt: time does not rise")
    w = dict(zip(WAKE_VECTORS, vecs))
    w["time"] = t
    return w


def rise_time(t, v, level: float) -> float:
    """First time v rises through level (linear interpolation); an error if it never does."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    idx = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    if len(idx) == 0:
        raise MeasureError(f"the signal never rises through {level:g}")
    i = int(idx[0])
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def final_value(t, v, span: float = FINAL_SPAN) -> float:
    """Time average of v over the run's last `span` seconds, as the deck takes its final values."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t[-1] - t[0] <= span:
        raise MeasureError(f"the run is shorter than the {span:g} s the final value is taken over")
    tf = np.linspace(t[-1] - span, t[-1], 2001)
    return float(np.mean(np.interp(tf, t, v)))


def en_origin(w: dict) -> float:
    """t_en: en rising through half its final level, as the deck takes it (vdd / 2)."""
    high = float(w["en"][-1])
    if high <= 0:
        raise MeasureError("en is not high at the end of the run")
    return rise_time(w["time"], w["en"], high / 2)


def plot_wake(folder: str, out: str) -> list:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = corner_of(folder)
    w = read_wake(folder)
    fg = log_figures(folder, WAKE_FIGURES)
    ext = extracted(folder)
    t_en = en_origin(w)
    tu = (w["time"] - t_en) / 1e-6
    ready_wave = (rise_time(w["time"], w["ready"], float(w["en"][-1]) / 2) - t_en) / 1e-6
    if abs(ready_wave - fg["ready_us"]) > READY_MATCH_US:
        raise MeasureError(f"{folder}: ready rises at {ready_wave:.3f} us in wake_wave.txt but the log "
                           f"says {fg['ready_us']:.3f} us: the waveform is not this run's")

    fig, (a1, a3, a2) = plt.subplots(3, 1, figsize=FIG_SIZE, dpi=DPI, sharex=True,
                                     gridspec_kw={"height_ratios": [2, 2, 1.2]})
    styles = (("outI", "outI", "tab:blue", "-"), ("outQ", "outQ", "tab:orange", "--"),
              ("vbi", "VB_I", "tab:green", "-"), ("vbq", "VB_Q", "tab:olive", "--"))
    for key, label, colour, ls in styles:
        a1.plot(tu, w[key], color=colour, lw=1.0, ls=ls, label=label)
        a3.plot(tu, (w[key] - final_value(w["time"], w[key])) / 1e-3, color=colour, lw=1.0, ls=ls)
    a1.set_ylabel("voltage (V)")
    a1.grid(True, lw=0.3)
    a1.legend(fontsize=7, loc="center right")
    a3.axhspan(-OUT_BAND_MV, OUT_BAND_MV, color="grey", alpha=0.15, lw=0)
    a3.axvline(fg["settle_us"], color="black", lw=0.8, ls=":")
    a3.annotate(f"outputs within {OUT_BAND_MV:.0f} mV: {fg['settle_us']:.2f} us", (fg["settle_us"], 0.1),
                xycoords=("data", "axes fraction"), xytext=(4, 0), textcoords="offset points", fontsize=7)
    a3.set_ylim(-2.5 * OUT_BAND_MV, 2.5 * OUT_BAND_MV)
    a3.set_ylabel("from final (mV)")
    a3.grid(True, lw=0.3)
    a2.plot(tu, w["en"], color="black", lw=1.0, label="en")
    a2.plot(tu, w["pre"], color="tab:red", lw=1.0, label="pre")
    a2.plot(tu, w["ready"], color="tab:blue", lw=1.0, ls="--", label="ready")
    a2.axvline(fg["ready_us"], color="black", lw=0.8, ls=":")
    a2.annotate(f"ready: {fg['ready_us']:.2f} us", (fg["ready_us"], 0.5), xycoords=("data", "axes fraction"),
                xytext=(4, 0), textcoords="offset points", fontsize=7)
    a2.set_ylabel("logic (V)")
    a2.set_xlabel(f"time from en rising (us); the run ends {tu[-1]:.2f} us after en (limit {WAKE_LIMIT_US:g} us)")
    a2.set_xlim(tu[0], tu[-1])
    a2.grid(True, lw=0.3)
    a2.legend(fontsize=7, loc="center right")
    a1.set_title(f"godualiffilter wake-up at {corner}, {_suffix([ext])}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"wrote {out}")
    return [f"wake {corner}: outputs within 10 mV {fg['settle_us']:.3f} us, VB within 1 mV "
            f"{fg['vb_settle_us']:.3f} us, ready {fg['ready_us']:.3f} us after en; VB release kick "
            f"{fg['vb_release_mv']:.2f} mV ({_suffix([ext])})"]


# ---- THD spectrum
def spectrum_dbc(t, v, f0: float = thd.F0, periods: int = thd.PERIODS):
    """(frequency, level in dBc, harmonic amplitudes) over the last `periods` whole periods of f0.

    The bins are measure/thd.py's (its checks: uniform grid, whole periods); bin h * periods holds harmonic
    h. Bins that are exactly zero read -300 dBc.
    """
    freq, amp = thd.amplitudes(t, v, f0, periods)
    harm = thd.harmonics(amp, periods)
    if harm[1] <= 0:
        raise MeasureError("no fundamental")
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amp / harm[1])
    level[~np.isfinite(level)] = -300.0
    return freq, level, harm


def harmonic_dbc(harm: dict) -> dict:
    """Each harmonic 2..9 in dBc of the fundamental."""
    return {h: float(20 * np.log10(harm[h] / harm[1])) if harm[h] > 0 else -300.0
            for h in thd.HARMONICS}


def plot_thd(folder: str, out: str) -> list:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = corner_of(folder)
    t, (vi, vq) = read(os.path.join(folder, "thd_out.txt"), 2)
    ext = extracted(folder)
    freq, level, harm = spectrum_dbc(t, vi)
    hd = harmonic_dbc(harm)
    d_i = thd.thd_dbc(t, vi)
    d_q = thd.thd_dbc(t, vq)
    harm_q = thd.spectrum(t, vq)
    hd_q = harmonic_dbc(harm_q)
    fmax = (max(thd.HARMONICS) + 1) * thd.F0
    keep = freq <= fmax

    fig, ax = plt.subplots(figsize=FIG_SIZE, dpi=DPI)
    ax.vlines(freq[keep] / 1e6, -140, level[keep], color="tab:blue", lw=1.0)
    hs = [1] + list(thd.HARMONICS)
    ax.plot([h * thd.F0 / 1e6 for h in hs], [0.0] + [hd[h] for h in thd.HARMONICS], "o", ms=4,
            color="tab:red", label=f"outI harmonics (THD {d_i:.1f} dBc)")
    ax.plot([h * thd.F0 / 1e6 for h in thd.HARMONICS], [hd_q[h] for h in thd.HARMONICS], "x", ms=5,
            color="tab:green", label=f"outQ harmonics (THD {d_q:.1f} dBc)")
    for h in thd.HARMONICS:
        if hd[h] > -140:
            ax.annotate(f"H{h}\n{hd[h]:.1f}", (h * thd.F0 / 1e6, max(hd[h], hd_q[h])), xytext=(0, 5),
                        textcoords="offset points", ha="center", fontsize=7)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_xlim(0, fmax / 1e6)
    ax.set_ylim(-140, 10)
    ax.set_xlabel(f"frequency (MHz): FFT of outI over the last {thd.PERIODS} whole periods, no window")
    ax.set_ylabel("level (dBc)")
    ax.set_title(f"godualiffilter THD at {corner}, {_suffix([ext])}: outI {harm[1] * 1e3:.0f} mV at 2 MHz; "
                 f"THD outI {d_i:.1f}, outQ {d_q:.1f} dBc", fontsize=9)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"wrote {out}")
    return [f"thd {corner}: outI {harm[1] * 1e3:.1f} mV, THD {d_i:.2f} dBc (H2 {hd[2]:.1f}, H3 {hd[3]:.1f}, "
            f"H5 {hd[5]:.1f} dBc); outQ {harm_q[1] * 1e3:.1f} mV, THD {d_q:.2f} dBc (H2 {hd_q[2]:.1f}, "
            f"H3 {hd_q[3]:.1f}, H5 {hd_q[5]:.1f} dBc); worse "
            f"{worst_high([d_i, d_q]):.2f} dBc ({_suffix([ext])})"]


# ---- command line
USAGE = __doc__


def main(argv) -> int:
    if len(argv) < 3:
        raise SystemExit(USAGE)
    cmd, out, folders = argv[0], argv[1], argv[2:]
    if cmd == "response":
        lines = plot_response(folders, out)
    elif cmd in ("wake", "thd"):
        if len(folders) != 1:
            raise SystemExit(f"{cmd}: one run folder, {len(folders)} given\n{USAGE}")
        lines = (plot_wake if cmd == "wake" else plot_thd)(folders[0], out)
    else:
        raise SystemExit(f"unknown plot {cmd!r}\n{USAGE}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as e:
        print(f"measure.plot_datasheet: {e}", file=sys.stderr)
        sys.exit(1)
