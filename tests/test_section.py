# ==================================================================================================
# test_section.py: section 1's centre on a known band-pass
# ==================================================================================================
"""Section 1's centre (measure/section.py) against a complex one-pole band-pass with a known answer, edges
that must not swap, I and Q in their order, an image-shaped response and missing or garbled files."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import section  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

F = np.logspace(5, np.log10(2e7), 2601)


def one_pole(f, f_if=2e6, f_o=1e6, gain=2.0):
    """|2 / (1 + j (f - f_IF) / f_o)|: edges at f_IF -+ f_o, centre f_IF, peak 20 log10(gain)."""
    return gain / np.abs(1 + 1j * (f - f_if) / f_o)


def _write(folder, f, mi, mq):
    np.savetxt(Path(folder) / section.FILE, np.column_stack([f, mi, f, mq]))


def _printed(out):
    rows = [l.split(" = ") for l in out.strip().splitlines()]
    return [(k, float(v)) for k, v in rows]


def test_known_answer():
    fig = section.figures(F, one_pole(F))
    assert fig["centre_mhz"] == pytest.approx(2.0, rel=2e-3)
    assert fig["f_lo_mhz"] == pytest.approx(1.0, rel=2e-3)
    assert fig["f_hi_mhz"] == pytest.approx(3.0, rel=2e-3)
    assert fig["peak_gain_db"] == pytest.approx(20 * np.log10(2.0), abs=1e-3)


def test_edges_not_swapped():
    # an asymmetric pair of edges: 1.3 and 2.7 MHz; a swap would print f_lo above f_hi
    fig = section.figures(F, one_pole(F, f_if=2.0e6, f_o=0.7e6))
    assert fig["f_lo_mhz"] == pytest.approx(1.3, rel=2e-3)
    assert fig["f_hi_mhz"] == pytest.approx(2.7, rel=2e-3)
    assert fig["f_lo_mhz"] < fig["f_hi_mhz"]


def test_i_then_q_each_printed(tmp_path, capsys):
    # I at 1.8 MHz, Q at 2.3 MHz, in both orders: each node's centre is printed under centre_mhz, I first
    for ci, cq in ((1.8e6, 2.3e6), (2.3e6, 1.8e6)):
        _write(tmp_path, F, one_pole(F, f_if=ci), one_pole(F, f_if=cq, gain=1.5))
        assert section.main(str(tmp_path)) == 0
        got = _printed(capsys.readouterr().out)
        centres = [v for k, v in got if k == "centre_mhz"]
        assert centres == pytest.approx([ci / 1e6, cq / 1e6], rel=3e-3)
        d = dict(got)
        assert d["peak_gain_db_i"] == pytest.approx(20 * np.log10(2.0), abs=1e-3)
        assert d["peak_gain_db_q"] == pytest.approx(20 * np.log10(1.5), abs=1e-3)
        assert d["f_lo_mhz_q"] == pytest.approx(cq / 1e6 - 1, rel=3e-3)


def test_image_shaped_response_fails():
    # Q leading I: the band sits at -f_IF, and at positive frequencies the gain only falls
    with pytest.raises(MeasureError):
        section.figures(F, one_pole(F, f_if=-2e6))


def test_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        section.main(str(tmp_path))
    (tmp_path / section.FILE).write_text("1e5 0.9 1e5 0.9\n2e5 0.95 2e5 nan\n3e5 1.0 3e5 1.0\n")
    with pytest.raises(MeasureError):
        section.main(str(tmp_path))
    (tmp_path / section.FILE).write_text("1e5 0.9 1e5 0.9\nError: no such vector n1i\n3e5 1.0 3e5 1.0\n")
    with pytest.raises(MeasureError):
        section.main(str(tmp_path))
    (tmp_path / section.FILE).write_text("1e5 0.9\n2e5 0.95\n3e5 1.0\n")          # one node only
    with pytest.raises(MeasureError):
        section.main(str(tmp_path))
