# ==================================================================================================
# test_sizing.py: sizing: the published design and this one
# ==================================================================================================
"""Sizing of the leapfrog: the published design and this design's own values."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import sizing  # noqa: E402

# "Low-Voltage Complex Filters Using Current Feedback Operational Amplifiers", section 3, Table 1 (ZigBee):
# Ro = 15 kOhm; R_IF of 14.9, 5.36 and 3.92 kOhm for 5.34, 14.55 and 19.9 pF, at w_IF = 2 pi 2 MHz.
PUBLISHED = [(5.34e-12, 14.9e3), (14.55e-12, 5.36e3), (19.9e-12, 3.92e3)]


@pytest.mark.parametrize("c, r_pub", PUBLISHED)
def test_published_r_if_within_3_percent(c, r_pub):
    r = sizing.r_if_for(c, 2e6)
    assert abs(r / r_pub - 1) <= 0.03


def test_published_check_catches_a_factor_of_two():
    # the 3 % test must fail on an IF that is off by 2 (a slip between f and w would be far larger)
    c, r_pub = PUBLISHED[0]
    assert abs(sizing.r_if_for(c, 1e6) / r_pub - 1) > 0.03


def test_own_values():
    s = sizing.size()
    assert s.ro == 15e3 and s.r_in == 7.5e3
    assert s.c[0] == pytest.approx(11.17e-12, rel=2e-3)
    assert s.c[1] == pytest.approx(22.34e-12, rel=2e-3)
    assert s.c[2] == pytest.approx(s.c[0])
    assert s.r_if[0] == pytest.approx(7.42e3, rel=2e-3)
    assert s.r_if[1] == pytest.approx(3.71e3, rel=2e-3)
    # w_IF = 1 / (R_IF C) for every section
    for c, r in zip(s.c, s.r_if):
        assert 1 / (r * c) == pytest.approx(2 * math.pi * 1.92e6, rel=1e-9)


def test_ideal_response_matches_architecture():
    # architecture section 1: ideal centre 1.92 MHz, image rejection 36.9 dB, 7 MHz attenuation 43.7 dB at tt
    s = sizing.size()
    gain = lambda f: abs(sizing.node_voltages(s, f)[2])
    assert 20 * math.log10(gain(2e6) / gain(-2e6)) == pytest.approx(36.9, abs=0.1)
    assert -20 * math.log10(gain(7e6)) == pytest.approx(43.7, abs=0.1)
    assert gain(1.92e6) == pytest.approx(1.0, abs=1e-9)   # 0 dB at the centre, from the 2G input weight


def test_mim_is_node_total_less_parasitics():
    s = sizing.size()
    for k, (c, mim) in enumerate(zip(s.c, sizing.mim_values(s, c_trim=1.0))):
        assert c - mim == pytest.approx(sizing.parasitic_f(k + 1))
        assert 0 < c - mim < 0.05 * c
    for c, mim, mim1 in zip(s.c, sizing.mim_values(s), sizing.mim_values(s, c_trim=1.0)):
        assert mim1 - mim == pytest.approx(c * (1 - sizing.C_TRIM))
    for n, side, cu in sizing.mim_units(s):
        assert 7e-6 <= side <= 75e-6
        assert sizing.CMIM_CA * side ** 2 + 4 * sizing.CMIM_CP * side == pytest.approx(cu, rel=1e-9)


def test_rppd_round_trip():
    for r in (3.711e3, 7.5e3, 15e3):
        assert sizing.rppd_ohm(sizing.rppd_length(r)) == pytest.approx(r, rel=1e-12)
    # fitted to ngspice at tt: w 1 um, l 57.42 um gave 14.822 kOhm
    assert sizing.rppd_ohm(57.42e-6, w=1e-6) == pytest.approx(14.822e3, rel=2e-3)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        sizing.size(ro=0)
    with pytest.raises(ValueError):
        sizing.r_if_for(-1e-12, 2e6)
    with pytest.raises(ValueError):
        sizing.rppd_length(30.0)


def test_peak_currents_order():
    # the coupler of N2 carries the largest X current, F3 the smallest (the CCII scales k follow them)
    p = sizing.peak_x_currents(sizing.size())
    assert max(p, key=p.get) == "K2"
    assert min(p, key=p.get) == "F3"
    assert p["F3"] == pytest.approx(6.7e-6, rel=0.05)   # 100 mV / 15 kOhm at the passband
    # the mains carry their own term only: the couplers inject at the node
    assert p["M1"] < p["K1"] and p["M2"] < p["K2"]


def _section_errors(text: str, k: int) -> list:
    """What section k's netlist text (ip/cint{k+1}.sp) draws differently from sizing.py: MIM sides, unit count,
    rppd lengths of R_X, R_IF and the loss Ro."""
    import re
    s = sizing.size()
    n, side, _ = sizing.mim_units(s)[k]
    errors = []
    sides = {float(v) for v in re.findall(r"cap_cmim w=([0-9.]+)u", text)}
    if sides != {round(side * 1e6, 2)}:
        errors.append(f"MIM sides {sorted(sides)}")
    if len(re.findall(r"cap_cmim", text)) != 2 * n:
        errors.append("MIM unit count")
    r_x = (s.r_in, s.ro, s.ro)[k]
    want = {round(sizing.rppd_length(r) * 1e6, 2) for r in (r_x, sizing.drawn_r_if(s)[k])}
    if k != 1:
        want.add(round(sizing.rppd_length(s.ro) * 1e6, 2))   # loss Ro of the terminations
    if k == 0:                                                # section 1 as re-set by simulation
        want = {round(v * 1e6, 2) for v in sizing.SECTION1_DRAWN.values()}
    got = {float(v) for v in re.findall(r"rppd w=2u l=([0-9.]+)u", text)}
    if got != want:
        errors.append(f"rppd lengths {sorted(got)} against {sorted(want)}")
    return errors


@pytest.mark.parametrize("k", [0, 1, 2])
def test_section_netlists_match_sizing(k):
    # the sections are written by hand from sizing.py's figures
    text = (Path(__file__).resolve().parents[1] / "ip" / f"cint{k + 1}.sp").read_text()
    assert _section_errors(text, k) == []


def test_section_check_catches_a_wrong_length():
    # R_IF1 drawn 1 % long, and one MIM unit left out: both must be seen
    text = (Path(__file__).resolve().parents[1] / "ip" / "cint1.sp").read_text()
    good = f"l={sizing.SECTION1_DRAWN['r_if'] * 1e6:.2f}u"
    assert good in text
    assert _section_errors(text.replace(good, "l=62.62u"), 0)
    first_mim = next(line for line in text.splitlines() if "cap_cmim" in line)
    assert _section_errors(text.replace(first_mim + "\n", ""), 0)


def test_section1_reset_stays_near_the_model():
    # section 1's lengths re-set by simulation stand within their stated fractions of the model's
    s = sizing.size()
    model = {"r_x": sizing.rppd_length(s.r_in), "r_if": sizing.rppd_length(sizing.drawn_r_if(s)[0]),
             "loss": sizing.rppd_length(s.ro)}
    for name, drawn in sizing.SECTION1_DRAWN.items():
        lo, hi = sizing.SECTION1_RESET[name]
        assert model[name] * (1 + lo) <= drawn <= model[name] * (1 + hi), name
