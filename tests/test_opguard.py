# ==================================================================================================
# test_opguard.py: the operating-point guard of benches/bench.inc on a stand-in core
# ==================================================================================================
"""The operating point and its guard (the .control block of benches/bench.inc and benches/opguard.inc, which
it includes), run by ngspice on a stand-in of the analog core made of DC sources: the references refi and
refq inside instance xdut, the filter's nodes inside xdut.xflt and the outputs outi and outq, each placed at
a known offset from its path's VB. No kit is needed, so each run takes a fraction of a second.

Known answers: offsets under the bound pass and are echoed with their values and signs; an offset over it,
of either sign, in either path, fails and names the node; each node is read against its own path's VB;
a reference off VDD/2 fails; a node or reference that is not there fails (an `if` on a vector that ngspice
could not read is false, which would pass silently); opguard 1 and 0 leave the nodes out. With oppoint = 2
the guard reads the operating point that the deck's first analysis kept, fails a vector left out of the
deck's save list, and returns to the analysis's plot when it passes."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
INC = ROOT / "benches" / "bench.inc"
VDD = 1.2
NODES_I = ("n1i", "n2i", "n3i")
NODES_Q = ("n1q", "n2q", "n3q")


def guard_block() -> str:
    """The .control ... .endc block of bench.inc, as the decks include it ($ROOT filled in)."""
    text = INC.read_text()
    m = re.search(r"^\.control\n.*?^\.endc\n", text, flags=re.M | re.S)
    assert m, "bench.inc has no .control block"
    assert "$ROOT/benches/opguard.inc" in m.group(0)
    return m.group(0).replace("$ROOT", str(ROOT))


def deck_control(oppoint: int, save: str, print_op: bool) -> list:
    """The deck's own .control block: for oppoint = 2 its first analysis, then the guard; print_op prints
    the operating-point plot whole afterwards."""
    lines = []
    if oppoint == 2:
        lines += [*([f"save {save}"] if save else []), "ac lin 2 1k 2k",
                  f".include {ROOT}/benches/opguard.inc", 'echo "after the guard: $curplot"']
    if print_op:
        lines += ["setplot op1", "print all"]
    return [".control", *lines, ".endc"] if lines else []


def deck(offsets=None, vbi=0.60, vbq=0.60, refi=None, refq=None, opguard=2, rename=None, oppoint=1,
         save="", print_op=False) -> str:
    """Stand-in core: offsets (mV) of n1i .. n3q, outi, outq from their path's VB; references in V
    (VDD/2 unless given); rename = {node: new name} takes a node away from where the guard looks."""
    off = {n: 0.0 for n in NODES_I + NODES_Q + ("outi", "outq")}
    off.update(offsets or {})
    name = {n: n for n in list(off) + ["refi", "refq"]}
    name.update(rename or {})
    refi = VDD / 2 if refi is None else refi
    refq = VDD / 2 if refq is None else refq
    flt = [f"V{n} {name[n]} {'vbi' if n.endswith('i') else 'vbq'} {off[n] * 1e-3:.6g}"
           for n in NODES_I + NODES_Q]
    return "\n".join([
        "opguard stand-in",
        f".csparam opguard = {opguard}",
        f".csparam oppoint = {oppoint}",
        f"vdd vdd 0 {VDD}",
        f"Vvbi vbi 0 {vbi}",
        f"Vvbq vbq 0 {vbq}",
        ".subckt flt vbi vbq",
        *flt,
        *[f"R{n} {name[n]} 0 1meg" for n in NODES_I + NODES_Q],
        ".ends flt",
        ".subckt core vbi vbq",
        f"Vrefi {name['refi']} 0 {refi}",
        f"Vrefq {name['refq']} 0 {refq}",
        "Xflt vbi vbq flt",
        ".ends core",
        "Xdut vbi vbq core",
        f"Voi {name['outi']} vbi {off['outi'] * 1e-3:.6g}",
        f"Voq {name['outq']} vbq {off['outq'] * 1e-3:.6g}",
        f"Roi {name['outi']} 0 1meg",
        f"Roq {name['outq']} 0 1meg",
        guard_block(),
        *deck_control(oppoint, save, print_op),
        ".end",
        ""])


def run(tmp_path, **kw):
    ng = shutil.which("ngspice")
    assert ng, "ngspice is not on PATH: the guard cannot be tested"
    p = tmp_path / "guard.sp"
    p.write_text(deck(**kw))
    r = subprocess.run([ng, "-b", str(p)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return r.returncode, r.stdout + r.stderr


def echoed(out: str) -> dict:
    """{node: mV} from the guard's lines `operating point: NODE - VB = X mV`."""
    return {m.group(1).split(".")[-1]: float(m.group(2))
            for m in re.finditer(r"^operating point: (\S+) - vb[iq] = (\S+) mV$", out, flags=re.M)}


def test_healthy_offsets_pass_and_are_echoed(tmp_path):
    offs = {"n1i": 10, "n2i": -8, "n3i": 3, "outi": -2.5, "n1q": -6.4, "n2q": 9.8, "n3q": 0.5, "outq": -3}
    rc, out = run(tmp_path, offsets=offs)
    assert rc == 0, out
    got = echoed(out)
    assert set(got) == set(offs)
    for n, v in offs.items():
        assert got[n] == pytest.approx(v, abs=1e-3), n           # value and sign
    assert "operating point off" not in out
    assert not re.search(r"^Error", out, flags=re.M), out


@pytest.mark.parametrize("node,mv", [("n1q", 60), ("n1q", -60), ("n2i", 60), ("outi", -60), ("outq", 60),
                                     ("n3i", -60)])
def test_over_the_bound_fails_and_names_the_node(tmp_path, node, mv):
    rc, out = run(tmp_path, offsets={node: mv})
    assert rc != 0, out
    assert re.search(rf"operating point off: \S*{node} is 60(\.\d*)? mV from its VB \(bound 50 mV\)", out), out


def test_bound_between_45_and_60_mv(tmp_path):
    rc, out = run(tmp_path, offsets={"n2q": 45, "outi": -45})
    assert rc == 0, out
    rc, out = run(tmp_path, offsets={"n2q": 45, "outi": -55})
    assert rc != 0, out
    assert "outi is 55" in out


@pytest.mark.parametrize("vbi,vbq", [(0.60, 0.66), (0.66, 0.60)])
def test_each_path_against_its_own_vb(tmp_path, vbi, vbq):
    # the two VBs 60 mV apart, every node 5 mV from its own: read against the other VB, each would be
    # 55 or 65 mV off and fail
    offs = {n: 5 for n in NODES_I + NODES_Q + ("outi", "outq")}
    rc, out = run(tmp_path, offsets=offs, vbi=vbi, vbq=vbq)
    assert rc == 0, out
    assert all(v == pytest.approx(5, abs=1e-3) for v in echoed(out).values())


@pytest.mark.parametrize("refi,refq", [(0.63, 0.60), (0.60, 0.57)])
def test_reference_off_fails(tmp_path, refi, refq):
    rc, out = run(tmp_path, refi=refi, refq=refq)
    assert rc != 0, out
    assert "operating point off: ref" in out
    rc, out = run(tmp_path, refi=0.61, refq=0.59)                 # 10 mV: within 20
    assert rc == 0, out


@pytest.mark.parametrize("node", ["n3i", "n2q", "outq", "refi"])
def test_missing_node_fails(tmp_path, node):
    rc, out = run(tmp_path, rename={node: node + "x"})
    assert rc != 0, out
    assert "not found" in out


def test_opguard_1_reads_references_only_and_0_nothing(tmp_path):
    rc, out = run(tmp_path, offsets={"n1q": 120}, opguard=1)
    assert rc == 0, out
    assert echoed(out) == {}
    assert "refi - vdd/2" in out
    rc, out = run(tmp_path, refi=0.5, offsets={"n1q": 120}, opguard=0)
    assert rc == 0, out
    assert "operating point" not in out


def test_everything_read_is_echoed_before_the_stop(tmp_path):
    # a reference 40 mV low and N1Q 120 mV off: both named, and all eight nodes echoed first
    rc, out = run(tmp_path, refi=0.56, offsets={"n1q": 120})
    assert rc != 0, out
    assert "operating point off: refi" in out
    assert "n1q is 120" in out
    assert len(echoed(out)) == 8


ALL_NODES = ("v(vdd) v(vbi) v(vbq) v(xdut.refi) v(xdut.refq) v(outi) v(outq) "
             + " ".join(f"v(xdut.xflt.{n})" for n in NODES_I + NODES_Q))


def test_oppoint_2_reads_the_analysis_point_and_returns_to_its_plot(tmp_path):
    offs = {"n1i": 12, "outq": -7}
    rc, out = run(tmp_path, offsets=offs, oppoint=2, save=ALL_NODES)
    assert rc == 0, out
    got = echoed(out)
    assert got["n1i"] == pytest.approx(12, abs=1e-3) and got["outq"] == pytest.approx(-7, abs=1e-3)
    assert "after the guard: ac1" in out
    rc, out = run(tmp_path, offsets={"n3q": -70}, oppoint=2, save=ALL_NODES)
    assert rc != 0, out
    assert "n3q is 70" in out and "after the guard" not in out


def test_oppoint_2_fails_a_node_left_out_of_the_save_list(tmp_path):
    rc, out = run(tmp_path, oppoint=2, save=ALL_NODES.replace(" v(xdut.xflt.n2i)", ""))
    assert rc != 0, out
    assert "xdut.xflt.n2i or vbi not found" in out
    assert "after the guard" not in out


@pytest.mark.parametrize("opguard", [0, 1, 2])
def test_a_passing_guard_leaves_the_operating_point_plot_as_ngspice_wrote_it(tmp_path, opguard):
    # decks print the operating point whole (the model bench makes .nodeset lines of it)
    rc, out = run(tmp_path, opguard=opguard, print_op=True)
    assert rc == 0, out
    assert "xflt.n1i" in out                                      # the plot was printed
    for name in ("op_bad", "vmid_op", "vrefi_op", "dv_op", "opnode_worst"):
        assert name not in out, name
    assert not re.search(r"^Error", out, flags=re.M), out
