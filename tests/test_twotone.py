"""measure/twotone.py: IM3, IIP3 and SFDR on records of a known cubic."""

import math

import numpy as np
import pytest

from measure import twotone
from measure.wrdata import MeasureError

C3 = 0.5          # y = x + C3 x^3: IM3 = 3/4 C3 a^3, input intercept a = sqrt(4 / (3 C3)) peak


def record(a, c3=C3, c5=0.0):
    t = np.arange(0, 20e-6, 1e-9)
    x = a * (np.cos(2 * np.pi * twotone.F1 * t) + np.cos(2 * np.pi * twotone.F2 * t))
    return t, x + c3 * x ** 3 + c5 * x ** 5


def levels(amps, **kw):
    return [(a, *twotone.fund_im3(*record(a, **kw))) for a in amps]


def test_iip3_of_a_cubic():
    iip3, slope = twotone.iip3_dbv(levels([0.01, 0.02]))
    want = 20 * math.log10(math.sqrt(4 / (3 * C3)) / math.sqrt(2))
    assert slope == pytest.approx(3.0, abs=0.01)
    assert iip3 == pytest.approx(want, abs=0.05)


def test_sfdr_definition():
    # 2/3 (IIP3 - N_in): 0 dBV against 1 mVrms (-60 dBV) is 40 dB
    assert twotone.sfdr_db(0.0, 1e-3) == pytest.approx(40.0)
    with pytest.raises(MeasureError):
        twotone.sfdr_db(0.0, 0.0)


def test_level_outside_the_cubic_region_gives_no_iip3():
    # a strong fifth-order term: IM3 no longer rises 3 dB per dB
    with pytest.raises(MeasureError, match="cubic region"):
        twotone.iip3_dbv(levels([0.3, 0.6], c3=0.0, c5=2.0))


def test_one_level_or_equal_levels_fail():
    with pytest.raises(MeasureError):
        twotone.im3_slope(levels([0.01]))
    with pytest.raises(MeasureError):
        twotone.im3_slope(levels([0.01, 0.01]))


def test_records_that_are_not_simulations_fail():
    t, v = record(0.01)
    with pytest.raises(MeasureError):
        twotone.fund_im3(t, 0 * v)
    with pytest.raises(MeasureError):
        twotone.fund_im3(t[:5000], v[:5000])
