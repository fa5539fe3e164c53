# ==================================================================================================
# test_model.py: the model bench's fits and figures on known answers
# ==================================================================================================
"""model/fit.py and model/fit_model.py against signals with known answers: transfers with a lag and a
lead, a node admittance, a cubic, the whole held-node fit of an ideal leapfrog, a complex band-pass of known
centre, a known cubic's IM3; the worse centre error in both orders; swapped, missing and garbled inputs."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.wrdata import MeasureError  # noqa: E402
from model import fit, fit_model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F = np.linspace(0.8e6, 3.2e6, 13)
W = 2 * np.pi * F


# ---------- transfers and admittances
@pytest.mark.parametrize("tau", [3e-9, -4e-9])
def test_transfer_lag_and_lead(tau):
    g, t = fit.fit_transfer(F, 66.7e-6 * (1 - 1j * W * tau))
    assert g == pytest.approx(66.7e-6, rel=1e-9)
    assert t == pytest.approx(tau, rel=1e-9)           # the sign survives: lag > 0, lead < 0


def test_transfer_one_pole_lag():
    tau = 2e-9                                          # 1.4 degrees at 2 MHz
    g, t = fit.fit_transfer(F, -135e-6 / (1 + 1j * W * tau))
    assert g == pytest.approx(-135e-6, rel=1e-3)
    assert t == pytest.approx(tau, rel=2e-3)


def test_lag():
    a, t = fit.fit_lag(F, 1.04 / (1 + 1j * W * 15e-9))
    assert a == pytest.approx(1.04, rel=1e-9)
    assert t == pytest.approx(15e-9, rel=1e-9)
    with pytest.raises(fit.FitError, match="lead"):
        fit.fit_lag(F, 1.0 * (1 + 1j * W * 5e-9))


def test_admittance():
    gn, cn = fit.fit_admittance(F, 66.7e-6 + 1j * W * 11.2e-12)
    assert gn == pytest.approx(66.7e-6, rel=1e-9)
    assert cn == pytest.approx(11.2e-12, rel=1e-9)


def test_cubic():
    u = np.linspace(-0.15, 0.15, 31)
    i = 1e-7 + 1.3e-4 * (u + 0.02 * u ** 2 + 0.4 * u ** 3)
    c1, a = fit.fit_cubic(u, i)
    assert c1 == pytest.approx(1.3e-4, rel=1e-6)
    assert a == pytest.approx(0.4, rel=1e-6)
    _, a = fit.fit_cubic(u, -1.3e-4 * (u - 0.25 * u ** 3))
    assert a == pytest.approx(-0.25, rel=1e-6)
    _, a = fit.fit_cubic(u, 1e-4 * (u + 0.3 * u ** 3 - 5.0 * u ** 5))   # a fifth-order term left out of a
    assert a == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("bad", [
    lambda: fit.fit_transfer(F, np.ones(3)),
    lambda: fit.fit_transfer(F, np.full(len(F), np.nan)),
    lambda: fit.fit_transfer(-F, np.ones(len(F))),
    lambda: fit.fit_cubic(np.linspace(0, 0.1, 11), np.linspace(0, 1, 11)),      # no negative side
    lambda: fit.fit_cubic(np.linspace(0.1, -0.1, 11), np.linspace(0, 1, 11)),   # falling sweep
    lambda: fit.fit_cubic(np.linspace(-0.1, 0.1, 9), np.linspace(0, 1, 9)),     # too few points
])
def test_fit_rejects_bad_input(bad):
    with pytest.raises(MeasureError):
        bad()


# ---------- the whole held-node fit on an ideal leapfrog
TRUE = {"g": 1 / 15e3, "c": (11.2e-12, 22.3e-12, 11.2e-12), "tau": 2e-9, "a": 0.3}


def synthetic(swap_coupler=False):
    """Held-node data of the ideal leapfrog: mains +G (M1 2G), couplers -+ w_IF C_k, feedback -G."""
    g, tau, a = TRUE["g"], TRUE["tau"], TRUE["a"]
    w_if = 2 * np.pi * 1.92e6
    u = np.linspace(-0.15, 0.15, 31)
    ac = {d + p: (F, {n + q: np.zeros(len(F), complex) for q in "IQ" for n in ("n1", "n2", "n3", "out")})
          for p in "IQ" for d in ("in", "n1", "n2", "n3")}
    dc = {d + p: (u, {n + q: np.zeros(len(u)) for q in "IQ" for n in ("n1", "n2", "n3", "out")})
          for p in "IQ" for d in ("in", "n1", "n2", "n3")}
    tf = lambda g0: g0 * (1 - 1j * W * tau)

    def put(drive, probe, g0, self_y=None):
        ac[drive][1][probe] = -self_y if self_y is not None else tf(g0)
        dc[drive][1][probe] = g0 * (u + a * u ** 3) if self_y is None else -g0 * u

    for p, o in (("I", "Q"), ("Q", "I")):
        ks = -1 if p == "I" else 1
        if swap_coupler:
            ks = -ks
        put(f"in{p}", f"n1{p}", 2 * g)
        put(f"n1{p}", f"n2{p}", g)
        put(f"n2{p}", f"n3{p}", g)
        put(f"n2{p}", f"n1{p}", -g)
        put(f"n3{p}", f"n2{p}", -g)
        ac[f"n3{p}"][1][f"out{p}"] = 0.95 / (1 + 1j * W * 15e-9)
        dc[f"n3{p}"][1][f"out{p}"] = 0.95 * (u - 0.02 * u ** 3)
        for k, c in enumerate(TRUE["c"], 1):
            put(f"n{k}{o}", f"n{k}{p}", ks * w_if * c)
            gl = g if k != 2 else 0.0
            put(f"n{k}{p}", f"n{k}{p}", gl, self_y=gl + 1j * W * c)
    return ac, dc


def test_fit_all_ideal_leapfrog():
    ac, dc = synthetic()
    p, info = fit.fit_all(ac, dc)
    g = TRUE["g"]
    assert p["gm1_i"] == pytest.approx(2 * g, rel=1e-9)
    assert p["gm2_q"] == pytest.approx(g, rel=1e-9)
    assert p["gf2_i"] == pytest.approx(-g, rel=1e-9)
    assert p["gk2_i"] == pytest.approx(-2 * np.pi * 1.92e6 * 22.3e-12, rel=1e-9)
    assert p["gk2_q"] == pytest.approx(+2 * np.pi * 1.92e6 * 22.3e-12, rel=1e-9)
    assert p["cn2_i"] == pytest.approx(22.3e-12, rel=1e-9)
    assert p["gn1_q"] == pytest.approx(g, rel=1e-9)
    assert p["tm3_i"] == pytest.approx(TRUE["tau"], rel=1e-9)
    assert p["af3_q"] == pytest.approx(TRUE["a"], rel=1e-6)
    assert p["aw_i"] == pytest.approx(0.95, rel=1e-9)
    assert p["tw_q"] == pytest.approx(15e-9, rel=1e-9)
    assert p["a3w_i"] == pytest.approx(-0.02, rel=1e-6)
    assert len(p) == 66
    assert info["fit_residual_pct"] < 1e-6
    assert info["unmodelled_coupling_pct"] == 0


def test_fit_all_swapped_coupler_fails():
    ac, dc = synthetic(swap_coupler=True)
    with pytest.raises(fit.FitError, match="wrong sign"):
        fit.fit_all(ac, dc)


def test_fit_all_swapped_drive_fails():
    ac, dc = synthetic()
    ac["n2I"], ac["n2Q"] = ac["n2Q"], ac["n2I"]
    with pytest.raises(fit.FitError):
        fit.fit_all(ac, dc)


def test_fit_all_missing_drive_fails():
    ac, dc = synthetic()
    del ac["n3Q"]
    with pytest.raises(fit.FitError, match="no AC data"):
        fit.fit_all(ac, dc)


def test_unmodelled_coupling_reported():
    ac, dc = synthetic()
    ac["n1I"][1]["n3Q"] = np.full(len(F), 0.01 * TRUE["g"], complex)
    _, info = fit.fit_all(ac, dc)
    assert info["unmodelled_coupling_pct"] == pytest.approx(100 * 0.01 / (4 / 3), rel=1e-6)


# ---------- centre and its error
FC = np.logspace(np.log10(2e5), 7, 2001)


def complex_one_pole(f, f_if=2e6, f_o=1e6):
    return 2 / np.abs(1 + 1j * (f - f_if) / f_o)


def test_centre_known():
    assert fit.centre(FC, complex_one_pole(FC)) == pytest.approx(2e6, rel=2e-4)
    assert fit.centre(FC, complex_one_pole(FC, 1.8e6, 0.9e6)) == pytest.approx(1.8e6, rel=2e-4)


def test_centre_image_shaped_fails():
    with pytest.raises(MeasureError):
        fit.centre(FC, complex_one_pole(FC, -2e6))


def test_centre_error_both_orders():
    assert fit.centre_error_pct(2.02e6, 2.0e6) == pytest.approx(1.0)
    assert fit.centre_error_pct(1.98e6, 2.0e6) == pytest.approx(1.0)      # sign of the miss does not count
    assert fit.worst_centre_error([2.02e6, 2.0e6], [2.0e6, 2.0e6]) == pytest.approx(1.0)   # I worse
    assert fit.worst_centre_error([2.0e6, 2.06e6], [2.0e6, 2.0e6]) == pytest.approx(3.0)   # Q worse
    with pytest.raises(MeasureError):
        fit.worst_centre_error([2e6], [2e6, 2e6])
    with pytest.raises(MeasureError):
        fit.centre_error_pct(2e6, 0.0)


# ---------- two-tone SFDR of a known cubic
def two_tone(a3, amp=0.1, step=2e-9, t_end=20e-6):
    t = np.arange(0, t_end + step / 2, step)
    x = amp * np.cos(2 * np.pi * 1.9e6 * t) + amp * np.cos(2 * np.pi * 2.1e6 * t)
    return t, 0.6 + x + a3 * x ** 3


def test_sfdr_known_cubic():
    amp, a3 = 0.1, 0.5
    t, v = two_tone(a3, amp)
    # y = x + a x^3: IM3 3/4 a A^3, fundamental A + 9/4 a A^3
    want = 20 * math.log10((amp + 2.25 * a3 * amp ** 3) / (0.75 * a3 * amp ** 3))
    assert fit.sfdr_db(t, v, 1.9e6, 2.1e6, 10e-6) == pytest.approx(want, abs=1e-6)
    t, v = two_tone(2 * a3, amp)
    assert fit.sfdr_db(t, v, 1.9e6, 2.1e6, 10e-6) == pytest.approx(want - 6.02, abs=0.1)


def test_sfdr_bad_records():
    t, v = two_tone(0.5)
    with pytest.raises(MeasureError, match="uniform"):
        fit.sfdr_db(np.r_[t[:-1], t[-1] + 1e-9], v, 1.9e6, 2.1e6, 10e-6)
    with pytest.raises(MeasureError, match="whole steps"):
        fit.sfdr_db(t[:1000], v[:1000], 1.9e6, 2.1e6, 10e-6)
    with pytest.raises(MeasureError, match="whole bin"):
        fit.sfdr_db(t, v, 1.95e6, 2.1e6, 10e-6)
    with pytest.raises(MeasureError, match="fundamental"):
        fit.sfdr_db(t, 0 * v, 1.9e6, 2.1e6, 10e-6)


def test_noise_density():
    assert fit.noise_density(215e-6, 2e6) == pytest.approx(152.0e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        fit.noise_density(0.0, 2e6)


# ---------- the bench's readers and deck pieces
def test_feedback_lines_from_filter():
    text = fit_model.feedback_lines(fit_model.ROOT / "ip" / "filter.sp")
    lines = {l.split()[0]: l for l in text.splitlines()}
    assert lines["XF2I"].split()[1:4] == ["n2I", "xf2I", "x1I"]
    assert lines["XF3Q"].split()[1:4] == ["n3Q", "xf3Q", "x2Q"]
    assert lines["XRF2Q"].split()[1:4] == ["xf2Q", "vbq", "0"]
    assert "ccii" in lines["XF2I"] and "rppd" in lines["XRF3I"]


def test_feedback_lines_missing_fails(tmp_path):
    src = (fit_model.ROOT / "ip" / "filter.sp").read_text()
    bad = tmp_path / "filter.sp"
    bad.write_text("\n".join(l for l in src.splitlines() if not l.startswith("XF3Q")))
    with pytest.raises(fit_model.BenchError, match="XF3Q"):
        fit_model.feedback_lines(bad)


def test_nodesets(tmp_path):
    op = tmp_path / "op.txt"
    op.write_text("n1i = 6.0e-01\nxs1.net_1 = 3.2e-01\nvdd = 1.2e+00\nvdd#branch = -1e-3\n"
                  + "".join(f"x.n{k} = 0.5\n" for k in range(10)))
    text = fit_model.nodesets(op, ["n1I", "vdd"])
    assert ".nodeset v(xs1.net_1)=0.32" in text
    assert "n1i" not in text and "vdd" not in text and "branch" not in text
    op.write_text("n1i = 6.0e-01\n")
    with pytest.raises(fit_model.BenchError, match="too few"):
        fit_model.nodesets(op, [])


def test_read_ac_garbled_fails():
    with pytest.raises(MeasureError):
        fit_model.read_ac(CASES / "model_garbled", "inI")


def test_read_dc_halves(tmp_path):
    vm = 0.6
    up = np.linspace(vm, vm + 0.15, 16)
    dn = np.linspace(vm, vm - 0.15, 16)
    for name, v in (("dcu", up), ("dcd", dn)):
        np.savetxt(tmp_path / f"{name}_n1I.txt", np.column_stack([c for _ in range(8) for c in (v, 2 * (v - vm))]))
    u, cur = fit_model.read_dc(tmp_path, "n1I", vm)
    assert np.all(np.diff(u) > 0) and len(u) == 31
    assert u[0] == pytest.approx(-0.15) and u[-1] == pytest.approx(0.15)
    assert np.allclose(cur["n2Q"], 2 * u)
    np.savetxt(tmp_path / "dcd_n1I.txt", np.column_stack([c for _ in range(8) for c in (dn[::-1], dn)]))
    with pytest.raises(fit_model.BenchError, match="outward"):
        fit_model.read_dc(tmp_path, "n1I", vm)


def test_environment_outside_signoff_fails(monkeypatch):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(fit_model.BenchError, match="not set"):
        fit_model.environment()
