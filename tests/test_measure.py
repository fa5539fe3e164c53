# ==================================================================================================
# test_measure.py: measurement code on known answers
# ==================================================================================================
"""Measurement code against signals with known answers, in both orders where a worst is picked, and on
missing or garbled input, which must fail."""

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import ac, noise, thd, worst  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ---------- AC: a second-order band-pass with known edges
def bandpass(f, f0=2e6, q=1.0):
    return 1 / np.abs(1 + 1j * q * (f / f0 - f0 / f))


def known_edges(f0=2e6, q=1.0):
    a = math.sqrt(1 + 1 / (4 * q * q))
    return f0 * (a - 1 / (2 * q)), f0 * (a + 1 / (2 * q))


F = np.logspace(5, np.log10(2e7), 2001)


def test_band_edges_known():
    lo, hi = known_edges()
    glo, ghi, peak = ac.band_edges(F, 20 * np.log10(bandpass(F)))
    assert glo == pytest.approx(lo, rel=1e-3)
    assert ghi == pytest.approx(hi, rel=1e-3)
    assert glo < ghi                      # edges not swapped
    assert peak == pytest.approx(0, abs=1e-3)


def test_figures_known_and_image_sign():
    w = bandpass(F) * 2.0                 # +6.02 dB peak
    im = w / 100                          # image 40 dB down
    fig = ac.figures(F, w, im)
    lo, hi = known_edges()
    assert fig["centre_mhz"] == pytest.approx((lo + hi) / 2e6, rel=1e-3)
    assert fig["bandwidth_mhz"] == pytest.approx((hi - lo) / 1e6, rel=1e-3)   # f0 / Q = 2 MHz
    assert fig["peak_gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert fig["image_rejection_db"] == pytest.approx(40, abs=1e-6)
    att = -20 * math.log10(bandpass(np.array([7e6]))[0])
    assert fig["atten_7mhz_db"] == pytest.approx(att, abs=1e-3)
    # the image run swapped for the wanted one gives a negative rejection, not the same figure
    assert ac.figures(F, im, w)["image_rejection_db"] == pytest.approx(-40, abs=1e-6)


def test_band_must_close():
    with pytest.raises(MeasureError):
        ac.band_edges(F, np.zeros_like(F))
    with pytest.raises(MeasureError):
        ac.band_edges(F[::-1], 20 * np.log10(bandpass(F[::-1])))


def test_ac_worst_both_orders():
    a = {"peak_gain_db": 0.5, "centre_mhz": 1.93, "bandwidth_mhz": 1.91, "image_rejection_db": 36.0,
         "atten_7mhz_db": 44.0, "f_lo_mhz": 0.98, "f_hi_mhz": 2.88}
    b = {"peak_gain_db": -1.0, "centre_mhz": 2.20, "bandwidth_mhz": 1.85, "image_rejection_db": 31.0,
         "atten_7mhz_db": 47.0, "f_lo_mhz": 1.30, "f_hi_mhz": 3.10}
    for pair in ([a, b], [b, a]):
        w = ac.worst(pair)
        assert w["image_rejection_db"] == 31.0
        assert w["atten_7mhz_db"] == 44.0
        assert w["centre_mhz"] == 2.20
        assert w["peak_gain_db"] == -1.0
        assert w["bandwidth_mhz"] == 1.85


def test_worst_window_and_limits():
    for v in ([1.6, 2.1], [2.1, 1.6]):
        assert worst.worst_window(v, 1.5, 2.5) == 1.6
    for v in ([-40.0, -55.0], [-55.0, -40.0]):
        assert worst.worst_high(v) == -40.0
    with pytest.raises(ValueError):
        worst.worst_low([])
    with pytest.raises(ValueError):
        worst.worst_window([1.0], 2.0, 1.0)


def _write_ac(folder, f, wi, wq, ii, iq):
    np.savetxt(os.path.join(folder, "ac_wanted.txt"), np.column_stack([f, wi, f, wq]))
    np.savetxt(os.path.join(folder, "ac_image.txt"), np.column_stack([f, ii, f, iq]))


def test_ac_main_reads_files(tmp_path, capsys):
    w = bandpass(F)
    _write_ac(tmp_path, F, w, w * 0.9, w / 100, w / 30)
    assert ac.main(str(tmp_path)) == 0
    out = dict(l.split(" = ") for l in capsys.readouterr().out.strip().splitlines())
    # Q output: 0.9 / (1/30) = 27 -> 28.6 dB, the worse of the two
    assert float(out["image_rejection_db"]) == pytest.approx(20 * math.log10(27), abs=1e-3)


def test_ac_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        ac.main(str(tmp_path))
    (tmp_path / "ac_wanted.txt").write_text("1 2 3 4\n5 six 7 8\n")
    (tmp_path / "ac_image.txt").write_text("")
    with pytest.raises(MeasureError):
        ac.main(str(tmp_path))


def test_wrdata_garbled_case():
    # tests/cases/garbled_wrdata.txt: an ngspice error line inside the columns
    with pytest.raises(MeasureError):
        read(str(CASES / "garbled_wrdata.txt"), 2)


def test_wrdata_x_columns_must_agree(tmp_path):
    p = tmp_path / "x.txt"
    np.savetxt(p, np.column_stack([F[:5], F[:5], F[:5] * 2, F[:5]]))
    with pytest.raises(MeasureError):
        read(str(p), 2)


# ---------- THD: a tone with known harmonics
def tone(a1=0.1, a2=0.0, a3=0.0, periods=10, step=1e-9, dc=0.6):
    t = np.arange(0, periods / thd.F0, step)
    w = 2 * math.pi * thd.F0
    return t, dc + a1 * np.sin(w * t) + a2 * np.sin(2 * w * t + 0.3) + a3 * np.sin(3 * w * t)


def test_thd_known():
    t, v = tone(a3=0.001)
    assert thd.thd_dbc(t, v) == pytest.approx(-40.0, abs=0.01)
    t, v = tone(a2=0.0005, a3=0.001)
    assert thd.thd_dbc(t, v) == pytest.approx(20 * math.log10(math.sqrt(1.25e-6) / 0.1), abs=0.01)
    a = thd.spectrum(*tone(a1=0.1))
    assert a[1] == pytest.approx(0.1, rel=1e-4)      # amplitude, not twice it


def test_thd_rejects_bad_records():
    t, v = tone(a3=0.001)
    with pytest.raises(MeasureError):
        thd.thd_dbc(t[::-1], v)                       # not rising
    tt = t.copy()
    tt[100] += 3e-10
    with pytest.raises(MeasureError):
        thd.thd_dbc(tt, v)
    with pytest.raises(MeasureError):
        thd.thd_dbc(t[:300], v[:300])                 # fewer than 8 periods
    t2, v2 = tone(a1=0.1)
    with pytest.raises(MeasureError):
        thd.thd_dbc(t2, v2 * 0 + 0.6)                 # no fundamental


def test_thd_worst_both_orders(tmp_path, capsys):
    t, good = tone(a3=0.0001)
    _, bad = tone(a3=0.001)
    for a, b in ((good, bad), (bad, good)):
        np.savetxt(tmp_path / "thd_out.txt", np.column_stack([t, a, t, b]))
        assert thd.main(str(tmp_path)) == 0
        out = dict(l.split(" = ") for l in capsys.readouterr().out.strip().splitlines())
        assert float(out["thd_dbc"]) == pytest.approx(-40.0, abs=0.01)


# ---------- noise referral
def test_noise_flat_known():
    f = np.linspace(1e6, 3e6, 41)
    s = np.full_like(f, 10e-9)
    h = np.full_like(f, 0.5)
    # sqrt(2 * (10 nV)^2 / 0.25 * 2 MHz) = 40 uV
    assert noise.referred_uvrms(f, s, h) == pytest.approx(40.0, rel=1e-9)


def test_noise_divides_at_each_frequency():
    f = np.linspace(1e6, 3e6, 2001)
    s = np.full_like(f, 10e-9)
    h = f / 2e6
    exact = math.sqrt(2 * (10e-9) ** 2 * (2e6) ** 2 * (1 / 1e6 - 1 / 3e6)) * 1e6
    got = noise.referred_uvrms(f, s, h)
    assert got == pytest.approx(exact, rel=1e-3)
    # dividing the integrated noise by the peak gain instead gives a different (lower) figure
    by_peak = math.sqrt(2 * (10e-9) ** 2 * 2e6) / h.max() * 1e6
    assert by_peak < 0.9 * got


def test_noise_band_and_inputs():
    f = np.linspace(1.5e6, 3e6, 11)
    with pytest.raises(MeasureError):
        noise.referred_uvrms(f, f * 0 + 1e-8, f * 0 + 1)
    f = np.linspace(1e6, 3e6, 11)
    with pytest.raises(MeasureError):
        noise.referred_uvrms(f, f * 0 + 1e-8, f * 0)


def test_noise_worst_both_orders(tmp_path, capsys):
    f = np.linspace(1e6, 3e6, 21)
    summary = (CASES / "noise_summary.txt").read_text()
    for si, sq in ((10e-9, 20e-9), (20e-9, 10e-9)):
        np.savetxt(tmp_path / "noise_i.txt", np.column_stack([f, f * 0 + si]))
        np.savetxt(tmp_path / "noise_q.txt", np.column_stack([f, f * 0 + sq]))
        for p in "iq":
            np.savetxt(tmp_path / f"gain_{p}.txt", np.column_stack([f, f * 0 + 1]))
            (tmp_path / f"shares_{p}.txt").write_text(summary)
        assert noise.main(str(tmp_path)) == 0
        out = dict(l.split(" = ") for l in capsys.readouterr().out.strip().splitlines())
        assert float(out["in_noise_uvrms"]) == pytest.approx(math.sqrt(2 * 4e-16 * 2e6) * 1e6, rel=1e-9)


def test_noise_shares_case():
    g = noise.read_summary(str(CASES / "noise_summary.txt"))
    sh = noise.shares(g)
    # the case: resistor 3e-6, main's transistor 4e-6 (two generators), VB buffer 12e-6 of a 13.34e-6 total
    assert sh["vb_buffers"] == pytest.approx(144 / 178, rel=1e-6)
    assert sh["resistors"] == pytest.approx(9 / 178, rel=1e-6)
    assert sh["mains"] == pytest.approx(25 / 178, rel=1e-6)
    assert sum(sh.values()) == pytest.approx(1.0)


def test_noise_block_names():
    # the instance names of ip/core.sp, ip/filter.sp and ip/cint1.sp to ip/cint3.sp, as ngspice prints them
    known = {
        "n.xdut.xflt.xs1.xmi.xc.xm1.nsg13_lv_nmos_idid": "mains",
        "n.xdut.xflt.xs3.xmq.xw.xw1.nsg13_lv_nmos_idid": "mains",
        "n.xdut.xflt.xs2.xki.xzn.xmnd.nsg13_lv_nmos_idid": "couplers",
        "n.xdut.xflt.xs1.xkq.xc.xc.xm2.nsg13_lv_nmos_idid": "couplers",
        "n.xdut.xflt.xf2i.xc.xm1.nsg13_lv_nmos_idid": "feedback",
        "n.xdut.xflt.xf3q.xc.xm2.nsg13_lv_nmos_idid": "feedback",
        "n.xdut.xflt.xrf2i.nr1_body thermal": "resistors",
        "n.xdut.xflt.xs1.xrmi.nr1_body thermal": "resistors",
        "n.xdut.xflt.xs2.xrkq.nr1_body thermal": "resistors",
        "n.xdut.xflt.xs3.xli.nr1_body thermal": "resistors",
        "r.xdut.xflt.xs2.xc4q.r1_thermal": "capacitors",
        "n.xdut.xflt.xs1.xsi.xn.nsg13_lv_nmos_idid": "switches",
        "n.xdut.xrefi.xrf1.nr1_body thermal": "vb_reference",
        "n.xdut.xrefq.xbn.nsg13_lv_nmos_idid": "vb_reference",
        "n.xdut.xvbi.xc.xma1.nsg13_lv_nmos_idid": "vb_buffers",
        "n.xdut.xvbq.xc.xmp2.nsg13_lv_pmos_idid": "vb_buffers",
        "n.xdut.xbias.xmn0.nsg13_lv_nmos_idid": "bias",
        "n.xprs.nsg13_lv_pmos_idid": "bench",
        "rsi_thermal": "bench",
        "n.xdut.xref.xrf1.nr1_body thermal": "other",          # the single reference before the split
        "n.xdut.xflt.xs1.xq.xm1.nsg13_lv_nmos_idid": "other",
    }
    for gen, block in known.items():
        assert noise.block_of(gen) == block, gen


def test_noise_conveyors_printed(tmp_path, capsys):
    f = np.linspace(1e6, 3e6, 21)
    # two equal generators: a main and a feedback CCII; the conveyors' share is the whole figure
    summary = ("onoise_total = 5.0e-06\n"
               "onoise_total_n.xdut.xflt.xs1.xmi.xc.xm1.nsg13_lv_nmos_idid = 4.0e-06\n"
               "onoise_total_n.xdut.xflt.xf2i.xc.xm1.nsg13_lv_nmos_idid = 3.0e-06\n")
    for p in "iq":
        np.savetxt(tmp_path / f"noise_{p}.txt", np.column_stack([f, f * 0 + 10e-9]))
        np.savetxt(tmp_path / f"gain_{p}.txt", np.column_stack([f, f * 0 + 1]))
        (tmp_path / f"shares_{p}.txt").write_text(summary)
    assert noise.main(str(tmp_path)) == 0
    out = dict(l.split(" = ") for l in capsys.readouterr().out.strip().splitlines())
    total = float(out["in_noise_uvrms"])
    assert float(out["share_uvrms_mains"]) == pytest.approx(total * 0.8, rel=1e-5)
    assert float(out["share_uvrms_feedback"]) == pytest.approx(total * 0.6, rel=1e-5)
    assert float(out["share_uvrms_conveyors"]) == pytest.approx(total, rel=1e-5)


def test_noise_summary_garbled(tmp_path):
    p = tmp_path / "s.txt"
    p.write_text("onoise_total = 1e-5\nonoise_total_n.xdut.xvbi.xm1.nsg13_lv_nmos_idid = 5e-6\n")
    with pytest.raises(MeasureError):        # generators do not add up to the total
        noise.read_summary(str(p))
    p.write_text("onoise_total = 1e-5\nonoise_total_n.a.b = x\n")
    with pytest.raises(MeasureError):
        noise.read_summary(str(p))
    with pytest.raises(MeasureError):
        noise.read_summary(str(tmp_path / "none.txt"))


EXTRACTED = """* cint1, extracted
.subckt cint1 yI yQ xI xQ nI nQ vbi vbq pre preb en enb vbn vbp vcn vcp vdd vss
X0 xmi_xc_xn vcn xI vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X1 xkq_xzn_nos vcn vbq vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X2 onmq xmq_xc_f1 vss vss sg13_lv_nmos w=1u l=0.5u
X3 onmi enb vss vss sg13_lv_nmos w=0.3u l=0.13u
X4 nI pre vbi vss sg13_lv_nmos w=5u l=1u
X5 nI preb vbi vdd sg13_lv_pmos w=5u
+ l=1u
X54 net_212_47 net_203_47 vss rppd l=29.035u w=2u b=0
X91 opmi xmi_xc_xc cap_cmim l=10u w=10u
X279 nQ vss cap_cmim l=58.59u w=58.59u
X283 xmi_xc_xc xI vss rppd l=15u w=2u b=0
X7 en enb vss vss sg13_lv_nmos w=1u l=1u
Rfloat0 net_0_7 0 1e15
Cw0 en enb 1.3e-13
.ends cint1
.subckt cint2 yI yQ xI xQ nI nQ vbi vbq pre preb en enb vbn vbp vcn vcp vdd vss
XMI yI xI nI opMI onMI en enb vbn vbp vcn vcp vdd vss ccii k=4.5
.ends cint2
"""


def test_noise_extracted_section(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(EXTRACTED)
    ex = noise.extracted_blocks(str(p))
    assert set(ex) == {"xs1"}                 # cint2 is a schematic copy: its devices keep their names
    want = {"x0": "mains", "x1": "couplers", "x2": "mains", "x3": "mains", "x4": "switches",
            "x5": "switches", "x54": "resistors", "x91": "mains", "x279": "capacitors", "x283": "mains",
            "x7": "other"}
    assert ex["xs1"] == want
    assert noise.block_of("n.xdut.xflt.xs1.x1.nsg13_lv_nmos_idid", ex) == "couplers"
    assert noise.block_of("n.xdut.xflt.xs1.x54.nr1_body thermal", ex) == "resistors"
    assert noise.block_of("r.xdut.xflt.xs1.rfloat0_thermal", ex) == "other"
    assert noise.block_of("n.xdut.xflt.xs1.x1.nsg13_lv_nmos_idid") == "other"     # no map: not guessed
    assert noise.block_of("n.xdut.xflt.xs2.xki.xzn.xmnd.nsg13_lv_nmos_idid", ex) == "couplers"
    assert noise.extracted_blocks(str(tmp_path / "none.spice")) == {}
