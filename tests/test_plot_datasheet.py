# ==================================================================================================
# test_plot_datasheet.py: the datasheet plots' computing functions
# ==================================================================================================
"""measure/plot_datasheet.py: the image run at -f, a spectrum with known harmonics, the wake origin and its
figures, the worse of I and Q in both orders, and missing or garbled runs, which must fail."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import plot_datasheet as pd  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F = np.logspace(np.log10(2e5), 7, 401)


def one_pole(f, f_if=2e6, f_o=1e6, gain=1.0):
    """|gain / (1 + j (f - f_IF) / f_o)|: a complex one-pole band-pass; at -f it is the image."""
    return gain / np.abs(1 + 1j * (np.asarray(f) - f_if) / f_o)


# ---- response: the image run at -f
def test_image_run_at_negative_f():
    f = np.array([1e6, 2e6, 3e6])
    wanted = np.array([0.5, 1.0, 0.5])
    image = np.array([0.1, 0.01, 0.001])
    x, g = pd.two_sided(f, wanted, image)
    assert np.isnan(g[3]) and np.isnan(x[3])
    assert list(x[:3]) == [-3e6, -2e6, -1e6]
    assert list(x[4:]) == [1e6, 2e6, 3e6]
    # -3 MHz carries the image run's 3 MHz value (-60 dB), +1 MHz the wanted run's (-6.02 dB)
    assert g[0] == pytest.approx(-60.0, abs=1e-9)
    assert g[1] == pytest.approx(-40.0, abs=1e-9)
    assert g[4] == pytest.approx(20 * np.log10(0.5), abs=1e-9)
    assert pd.gain_at_signed(x, g, -2e6) == pytest.approx(-40.0, abs=1e-9)
    assert pd.gain_at_signed(x, g, 2e6) == pytest.approx(0.0, abs=1e-9)


def test_two_sided_one_pole_reads_its_image():
    # wanted: pass band at +2 MHz; image run: the same filter at -f, |1 / (1 + j (-f - 2 MHz) / 1 MHz)|
    x, g = pd.two_sided(F, one_pole(F), one_pole(-F))
    assert pd.gain_at_signed(x, g, 2e6) == pytest.approx(0.0, abs=1e-3)
    assert pd.gain_at_signed(x, g, -2e6) == pytest.approx(-20 * np.log10(np.sqrt(17)), abs=1e-2)
    # the curve at -f is the one-pole's response at -f, at every point
    neg = x < 0
    assert np.allclose(g[neg], 20 * np.log10(one_pole(x[neg])), atol=1e-9)


def test_two_sided_rejects_bad_axes():
    with pytest.raises(MeasureError):
        pd.two_sided([3e6, 2e6, 1e6], [1, 1, 1], [1, 1, 1])
    with pytest.raises(MeasureError):
        pd.two_sided([0.0, 1e6, 2e6], [1, 1, 1], [1, 1, 1])
    with pytest.raises(MeasureError):
        pd.two_sided([1e6, 2e6, 3e6], [1, 1, 1], [1, 1])


def test_response_figures_worse_of_i_and_q_both_orders():
    # image rejection of a one-pole: 20 log10(sqrt 17) = 12.30 dB; an image half as large adds 6.02 dB
    w = one_pole(F)
    lo, hi = one_pole(-F), 0.5 * one_pole(-F)
    for first, second in ((lo, hi), (hi, lo)):
        fg = pd.response_figures(F, [w, w], [first, second])
        assert fg["image_rejection_db"] == pytest.approx(20 * np.log10(np.sqrt(17)), abs=2e-2)
        assert fg["centre_mhz"] == pytest.approx(2.0, rel=3e-3)


# ---- THD spectrum
def _tone(h_dbc: dict, amp=0.1, f0=2e6, step=1e-9, tend=10e-6, offset=0.6):
    t = np.arange(int(round(tend / step)) + 1) * step
    v = offset + amp * np.sin(2 * np.pi * f0 * t + 0.3)
    for h, dbc in h_dbc.items():
        v = v + amp * 10 ** (dbc / 20) * np.sin(2 * np.pi * h * f0 * t + 0.7 * h)
    return t, v


def test_spectrum_reads_known_harmonics():
    t, v = _tone({3: -40.0, 2: -55.0})
    freq, level, harm = pd.spectrum_dbc(t, v)
    hd = pd.harmonic_dbc(harm)
    assert harm[1] == pytest.approx(0.1, rel=1e-3)
    assert hd[3] == pytest.approx(-40.0, abs=0.1)
    assert hd[2] == pytest.approx(-55.0, abs=0.1)
    # bin 24 (3 x 8 periods) is 6 MHz and holds H3; the fundamental's bin reads 0 dBc
    assert freq[24] == pytest.approx(6e6, rel=1e-6)
    assert level[24] == pytest.approx(-40.0, abs=0.1)
    assert level[8] == pytest.approx(0.0, abs=1e-6)
    assert level[3 * 8 + 4] < -100


def test_spectrum_rejects_uneven_grid():
    t, v = _tone({3: -40.0})
    t = t.copy()
    t[5000] += 0.3e-9
    with pytest.raises(MeasureError):
        pd.spectrum_dbc(t, v)


# ---- wake
def test_rise_time_and_origin():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert pd.rise_time(t, np.array([0.0, 0.0, 1.0, 1.0]), 0.25) == pytest.approx(1.25)
    with pytest.raises(MeasureError):
        pd.rise_time(t, np.array([1.0, 0.5, 0.2, 0.0]), 0.5)
    w = pd.read_wake(str(CASES / "sheet_wake" / "tt"))
    assert pd.en_origin(w) == pytest.approx(202.5e-9, abs=1e-12)


def test_wake_plot_and_figures(tmp_path, capsys):
    out = tmp_path / "wake.png"
    lines = pd.plot_wake(str(CASES / "sheet_wake" / "tt"), str(out))
    assert out.stat().st_size > 1000
    assert "ready 1.502 us" in lines[0] and "10 mV 2.100 us" in lines[0]
    assert "section 1 extracted" in lines[0]


def test_wake_log_not_this_run(tmp_path):
    run = tmp_path / "tt"
    shutil.copytree(CASES / "sheet_wake" / "tt", run)
    log = (run / "run.log").read_text().replace("ready_us = 1.5025", "ready_us = 3.0050")
    (run / "run.log").write_text(log)
    with pytest.raises(MeasureError, match="not this run"):
        pd.plot_wake(str(run), str(tmp_path / "w.png"))


@pytest.mark.parametrize("edit", [
    lambda s: s.replace("settle_us = 2.1\n", ""),                     # figure missing
    lambda s: s.replace("ready_us = 1.5025", "ready_us = 1.5o25"),     # garbled
    lambda s: s + "settle_us = 2.2\n",                                 # printed twice
    lambda s: s.replace("settle_us = 2.1", "settle_us = nan"),         # not finite
])
def test_wake_log_bad(tmp_path, edit):
    run = tmp_path / "tt"
    shutil.copytree(CASES / "sheet_wake" / "tt", run)
    (run / "run.log").write_text(edit((run / "run.log").read_text()))
    with pytest.raises(MeasureError):
        pd.plot_wake(str(run), str(tmp_path / "w.png"))


# ---- missing or garbled runs
def test_garbled_ac_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="columns"):
        pd.plot_response([str(CASES / "sheet_garbled" / "tt")], str(tmp_path / "r.png"))
    assert not (tmp_path / "r.png").exists()


def test_missing_runs_fail(tmp_path):
    empty = tmp_path / "tt"
    empty.mkdir()
    with pytest.raises(MeasureError, match="missing"):
        pd.plot_response([str(empty)], str(tmp_path / "r.png"))
    with pytest.raises(MeasureError, match="missing"):
        pd.plot_wake(str(empty), str(tmp_path / "w.png"))
    with pytest.raises(MeasureError, match="missing"):
        pd.plot_thd(str(empty), str(tmp_path / "t.png"))
    with pytest.raises(MeasureError, match="missing"):
        pd.extracted(str(empty))


def test_corner_given_twice_fails(tmp_path):
    run = str(CASES / "sheet_garbled" / "tt")
    with pytest.raises(MeasureError, match="twice"):
        pd.plot_response([run, run], str(tmp_path / "r.png"))


def test_extracted_flag(tmp_path):
    assert pd.extracted(str(CASES / "sheet_wake" / "tt"))
    (tmp_path / "cells.spice").write_text("* cint1: schematic\n.subckt cint1 a b\n.ends\n")
    assert not pd.extracted(str(tmp_path))


def test_final_value_is_the_last_microsecond():
    # 0 V up to 7.2 us, then 1 V: the last 1 us (7.2 to 8.2 us) averages 1 V; a step at 7.7 us gives 0.5,
    # and one at 7.95 us 0.25 (a last 0.5 us would read 1.0 and 0.5)
    t = np.linspace(0, 8.2e-6, 8201)
    assert pd.final_value(t, (t >= 7.2e-6).astype(float)) == pytest.approx(1.0, abs=2e-3)
    assert pd.final_value(t, (t >= 7.7e-6).astype(float)) == pytest.approx(0.5, abs=2e-3)
    assert pd.final_value(t, (t >= 7.95e-6).astype(float)) == pytest.approx(0.25, abs=2e-3)
    with pytest.raises(MeasureError):
        pd.final_value(t[:1000], t[:1000])
