# ==================================================================================================
# fit_model.py: fits the Verilog-A model to the transistors, checks its centre
# ==================================================================================================
"""The model bench: one command, run by signoff once per corner and sample, in $SIGNOFF_DIR.

1. char_op.sp, char.sp: the three complex integrators and the feedback CCIIs F2, F3 (section 1 extracted, from
   $SIGNOFF_NETLIST; sections 2 and 3 from ip/), connected as the leapfrog and with all six integrating
   nodes held at VB by sources (the method of benches/cint.sp). One drive at a time (in, N1, N2, N3 of
   each path): the current into every held node and the outputs, AC from 0.8 to 3.2 MHz, and a DC sweep
   of +-150 mV for each CCII's cubic term. char_op.sp solves the operating point once; char.sp starts
   each of its analyses from it (.nodeset);
   each DC sweep runs outward from VB in two halves.
2. Fit (model/fit.py): per node, gn + s cn from its self admittance; per CCII, g (1 - s t) from its
   transfer (the W buffers a / (1 + s t)); per CCII, the cubic a of u + a u^3 from the DC sweep. Written to model_params.txt.
3. model_ac.sp: the model (build/model/godualiffilter.osdi, `make model`) with the drive of benches/ac.sp.
4. tr_ac.sp: the analog core on transistors, as benches/ac.sp (wanted run).
5. model_tones.sp: two tones, 1.9 and 2.1 MHz, 100 mV peak each, quadrature, on the model.
The noise density en is the transistors' input-referred figure at tt (bench noise, 215 uVrms over 1 to 3
MHz) spread over the band, the same at every corner (model/fit.py, noise_density).
Prints centre_error_pct (worse of I and Q, |f_model - f_tr| / f_tr in %), sfdr_db (worse output) and the
fitted parameters. Any failed simulation or figure that cannot be computed exits 1.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.ac import band_edges, db
from measure.worst import worst_low
from measure.wrdata import MeasureError, emit, read
from model import fit

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "godualiffilter.osdi"
VA = ROOT / "model" / "godualiffilter.va"

# ---- characterisation
F_CHAR = (0.8e6, 3.2e6, 13)        # ac lin: points, start, stop around the 1 to 3 MHz band
DC_SPAN = 0.15                     # V either side of VB for the cubic fits
DC_STEP = 0.01
# ---- whole filter, as benches/ac.sp
AC_SWEEP = "ac dec 100 200k 10Meg"
# ---- two tones on the model
F1, F2 = 1.9e6, 2.1e6
TONE_PK = 0.1
T_SETTLE = 10e-6
T_RECORD = 10e-6                   # 100 kHz bins: tones at bins 19 and 21, IM3 at 17 and 23
T_STEP = 2e-9
# ---- noise: the transistors' input-referred figure at tt (bench noise), over 1 to 3 MHz
NOISE_UVRMS_TT = 215.0
NOISE_BAND = 2.0e6

PATHS = ("I", "Q")
NODES = ("n1", "n2", "n3")
DRIVES = ("in", "n1", "n2", "n3")
HELD = [d + p for p in PATHS for d in DRIVES] + ["vdd", "vddr", "vbi", "vbq", "enl", "prel"]


class BenchError(RuntimeError):
    """A simulation failed or left no result."""


# --------------------------------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------------------------------
ERROR_LINE = re.compile(r"^\s*(error|fatal)|simulation interrupted|timestep too small|"
                        r"singular matrix|could not find|unknown (model|subckt)|no such",
                        re.IGNORECASE)


def spiceinit(folder: Path, header: Path) -> None:
    """The kit's compiled models (the OSDI files beside the header's model libraries), one thread."""
    libs = re.findall(r"^\.lib\s+(\S+)", header.read_text(), re.MULTILINE)
    if not libs:
        raise BenchError(f"{header}: no .lib line to find the kit's models")
    osdi_dir = Path(libs[0]).parents[1] / "osdi"
    files = sorted(osdi_dir.glob("*.osdi"))
    if not files:
        raise BenchError(f"{osdi_dir}: no OSDI files")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {f}" for f in files]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder: Path, deck: str, name: str, outputs) -> None:
    """Write deck NAME.sp, run ngspice in folder, fail on a non-zero exit, an error line or a missing output."""
    for o in outputs:
        (folder / o).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    # ROOT: benches/bench.inc includes benches/opguard.inc from $ROOT, which signoff fills in its own decks
    # and ngspice takes from the environment here
    with open(folder / f"{name}.log", "w") as log:
        p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                           stderr=subprocess.STDOUT, env={**os.environ, "ROOT": str(ROOT)})
    text = (folder / f"{name}.log").read_text(errors="replace")
    bad = [l for l in text.splitlines() if ERROR_LINE.search(l)]
    if p.returncode != 0 or bad:
        raise BenchError(f"{name}.sp: ngspice exit {p.returncode}" + (f": {bad[0].strip()}" if bad else ""))
    for o in outputs:
        if not (folder / o).is_file():
            raise BenchError(f"{name}.sp wrote no {o}")


# --------------------------------------------------------------------------------------------------
# decks
# --------------------------------------------------------------------------------------------------
def includes(env: dict, ip: tuple) -> str:
    lines = [f".include {env['header']}", f".include {env['netlist']}",
             f".include {ROOT / 'benches' / 'bench.inc'}"]
    lines += [f".include {ROOT / 'ip' / f}" for f in ip]
    return "\n".join(lines)


def feedback_lines(filter_sp: Path) -> str:
    """F2, F3 of each path with their Ro and the filter level's wire loads, as ip/filter.sp sizes them,
    connected as the leapfrog equations in its header say (F2 reads N2 into X of M1, F3 N3 into X of M2):
    the cells and sizes come from the file, the connections from here."""
    conn = {"XF2": "n2{p} xf2{p} x1{p} opF2{p} onF2{p} en enb vbn vbp vcn vcp vdd 0",
            "XF3": "n3{p} xf3{p} x2{p} opF3{p} onF3{p} en enb vbn vbp vcn vcp vdd 0",
            "XRF2": "xf2{p} vb{l} 0", "XRF3": "xf3{p} vb{l} 0"}
    nodes = {"XF": 13, "XRF": 3}
    found, out = set(), []
    for raw in filter_sp.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        m = re.fullmatch(r"(XRF|XF)([23])([IQ])", tok[0])
        if m:
            kind, k, p = m.groups()
            if len(tok) < 1 + nodes[kind] + 1:
                raise BenchError(f"{filter_sp}: {tok[0]} has too few fields")
            cell = " ".join(tok[1 + nodes[kind]:])
            out.append(f"{tok[0]} {conn[kind + k].format(p=p, l=p.lower())} {cell}")
            found.add(tok[0])
        elif re.fullmatch(r"Cw_\w+", tok[0]) and len(tok) == 4:
            out.append(f"{tok[0]} {tok[1]} {'0' if tok[2] == 'vss' else tok[2]} {tok[3]}")
    want = {f"{a}{k}{p}" for a in ("XF", "XRF") for k in "23" for p in PATHS}
    if found != want:
        raise BenchError(f"{filter_sp}: feedback CCIIs not found: {sorted(want - found)}")
    return "\n".join(out)


def nodesets(path: Path, held) -> str:
    """.nodeset lines from an operating point printed by `print all`: node voltages, less the nodes that
    sources hold (a nodeset there fights the source once a sweep moves it)."""
    held = {h.lower() for h in held}
    out = []
    for line in path.read_text().splitlines():
        m = re.fullmatch(r"\s*([^\s#]+)\s*=\s*(\S+)\s*", line)
        if m and "branch" not in m.group(1) and m.group(1).lower() not in held:
            try:
                out.append(f".nodeset v({m.group(1)})={float(m.group(2)):.10g}")
            except ValueError:
                raise BenchError(f"{path}: unreadable value in {line.strip()!r}") from None
    if len(out) < 10:
        raise BenchError(f"{path}: {len(out)} node voltages, too few")
    return "\n".join(out)


def char_deck(env: dict, nodeset: str = "") -> str:
    """The held-node deck. Without nodeset it solves the operating point and prints it (char_op); with the
    operating point as .nodeset lines it runs the analyses, each of which solves its own operating point
    (from the nodesets in a few iterations, where gmin stepping took seconds)."""
    vm = env["vdd"] / 2
    n, f0, f1 = F_CHAR[2], F_CHAR[0], F_CHAR[1]
    src = []
    for p in PATHS:
        for d in DRIVES:
            src.append(f"V{d}{p} {d}{p} 0 dc {vm:.6g} ac 0")
    probes = [f"i(V{n_}{p})" for p in PATHS for n_ in NODES] + ["v(outI)", "v(outQ)"]
    ac_vecs = " ".join(f"real({v}) imag({v})" for v in probes)
    ctl = []
    for p in PATHS:
        for d in DRIVES:
            s = f"V{d}{p}"
            ctl += [f"alter @{s}[acmag] = 1",
                    f"ac lin {n} {f0:.6g} {f1:.6g}",
                    f"wrdata ac_{d}{p}.txt {ac_vecs}",
                    f"alter @{s}[acmag] = 0"]
    dc_vecs = " ".join(probes)
    for p in PATHS:
        for d in DRIVES:
            # from VB outward, each half from the held operating point (a sweep from one end
            # fell into gmin stepping at its first points)
            ctl += [f"dc V{d}{p} {vm:.6g} {vm + DC_SPAN + DC_STEP / 2:.6g} {DC_STEP:.6g}",
                    f"wrdata dcu_{d}{p}.txt {dc_vecs}",
                    f"dc V{d}{p} {vm:.6g} {vm - DC_SPAN - DC_STEP / 2:.6g} {-DC_STEP:.6g}",
                    f"wrdata dcd_{d}{p}.txt {dc_vecs}"]
    if not nodeset:
        ctl = ["print all > char_op.txt"]
    return f"""model char: the integrators and feedback CCIIs with their six nodes held at VB
* In, N1, N2, N3 of each path driven in turn; every node's source takes the current that the circuit
* delivers into it (i(V) > 0 into the node). Bench VBs and the bias block from the bench reference.
{includes(env, ('cint2.sp', 'cint3.sp'))}
{nodeset}
.csparam opguard = 0
.csparam oppoint = 1
Venl enl 0 {{vdd}}
Vprel prel 0 0
XBIAS ibias en enb vbn vbp vcn vcp vdd 0 bias
Vvbi vbi 0 {{vdd/2}}
Vvbq vbq 0 {{vdd/2}}
* ---- drives and held nodes
{chr(10).join(src)}
* ---- the three sections
XS1 inI inQ x1I x1Q n1I n1Q           vbi vbq pre preb en enb vbn vbp vcn vcp vdd 0 cint1
XS2 n1I n1Q x2I x2Q n2I n2Q           vbi vbq pre preb en enb vbn vbp vcn vcp vdd 0 cint2
XS3 n2I n2Q x3I x3Q n3I n3Q outI outQ vbi vbq pre preb en enb vbn vbp vcn vcp vdd 0 cint3
* ---- feedback CCIIs and wire loads (ip/filter.sp)
{feedback_lines(ROOT / 'ip' / 'filter.sp')}
CLI outI 0 2p
CLQ outQ 0 2p
.control
{chr(10).join(ctl)}
.endc
.end
"""


def tr_ac_deck(env: dict) -> str:
    return f"""model tr_ac: wanted response of the analog core on transistors (as benches/ac.sp)
{includes(env, ('cint2.sp', 'cint3.sp', 'filter.sp', 'core.sp'))}
.csparam opguard = 2
.csparam oppoint = 1
Venl enl 0 {{vdd}}
Vprel prel 0 0
VinI sI 0 dc {{vdd/2}} ac 1 0
VinQ sQ 0 dc {{vdd/2}} ac 1 -90
RsI  sI inI 1k
RsQ  sQ inQ 1k
XDUT vdd 0 inI inQ outI outQ vbi vbq ibias en enb pre preb gdcore
CLI  outI 0 2p
CLQ  outQ 0 2p
.control
save v(outI) v(outQ)
{AC_SWEEP}
wrdata tr_ac.txt mag(v(outI)) mag(v(outQ))
.endc
.end
"""


def instance(params: dict) -> str:
    body = " ".join(f"{k}={v:.9g}" for k, v in params.items())
    lines, cur = [], "NF inI inQ outI outQ vb godualiffilter"
    for tok in body.split():
        if len(cur) + len(tok) > 100:
            lines.append(cur)
            cur = "+"
        cur += " " + tok
    lines.append(cur)
    return "\n".join(lines)


def model_head(env: dict, params: dict) -> str:
    return f""".include {env['header']}
.include {env['netlist']}
Vvb vb 0 {{vdd/2}}
{instance(params)}
.model godualiffilter godualiffilter
CLI outI 0 2p
CLQ outQ 0 2p
.control
pre_osdi {OSDI}
.endc"""


def model_ac_deck(env: dict, params: dict) -> str:
    return f"""model model_ac: the Verilog-A model, wanted and image responses (drive of benches/ac.sp)
{model_head(env, params)}
VinI sI 0 dc {{vdd/2}} ac 1 0
VinQ sQ 0 dc {{vdd/2}} ac 1 -90
RsI  sI inI 1k
RsQ  sQ inQ 1k
.control
op
{AC_SWEEP}
wrdata model_ac.txt mag(v(outI)) mag(v(outQ))
alter @VinQ[acphase] = 90
{AC_SWEEP}
wrdata model_image.txt mag(v(outI)) mag(v(outQ))
.endc
.end
"""


def model_tones_deck(env: dict, params: dict) -> str:
    a = TONE_PK
    t_end = T_SETTLE + T_RECORD
    return f"""model model_tones: two in-band tones, Q lagging I, on the Verilog-A model
{model_head(env, params)}
* gear: with abstol 1e-14 and vntol 1e-8 the first step failed at ss_hot (timestep too small)
.options reltol=1e-6 method=gear
VinI1 sI  aI dc {{vdd/2}} sin({{vdd/2}} {a} {F1:.6g} 0 0 90)
VinI2 aI  0  dc 0 sin(0 {a} {F2:.6g} 0 0 90)
VinQ1 sQ  aQ dc {{vdd/2}} sin({{vdd/2}} {a} {F1:.6g} 0 0 0)
VinQ2 aQ  0  dc 0 sin(0 {a} {F2:.6g} 0 0 0)
RsI  sI inI 1k
RsQ  sQ inQ 1k
.control
save v(outI) v(outQ)
tran {T_STEP:.6g} {t_end:.6g} 0 {T_STEP:.6g}
linearize v(outI) v(outQ)
wrdata model_tones.txt v(outI) v(outQ)
.endc
.end
"""


# --------------------------------------------------------------------------------------------------
# reading the characterisation
# --------------------------------------------------------------------------------------------------
def read_ac(folder: Path, drive: str):
    """(f, {probe: complex array}) of one AC drive; probes n1I..n3Q currents and outI, outQ voltages."""
    f, cols = read(str(folder / f"ac_{drive}.txt"), 16)
    names = [f"{n}{p}" for p in PATHS for n in NODES] + ["outI", "outQ"]
    return f, {nm: cols[2 * k] + 1j * cols[2 * k + 1] for k, nm in enumerate(names)}


def read_dc(folder: Path, drive: str, vm: float):
    """(u, {probe: array}) of one drive's DC sweep, its falling half (written from VB down) reversed and
    joined to its rising half at VB."""
    vu, cu = read(str(folder / f"dcu_{drive}.txt"), 8)
    vd, cd = read(str(folder / f"dcd_{drive}.txt"), 8)
    if not (abs(vu[0] - vm) < 1e-9 and abs(vd[0] - vm) < 1e-9 and vu[-1] > vm > vd[-1]):
        raise BenchError(f"DC sweep of {drive} does not run outward from {vm:g} V")
    names = [f"{n}{p}" for p in PATHS for n in NODES] + ["outI", "outQ"]
    v = np.concatenate([vd[::-1], vu[1:]])
    return v - vm, {nm: np.concatenate([d[::-1], u[1:]]) for nm, d, u in zip(names, cd, cu)}


def characterise(folder: Path, vm: float) -> tuple:
    ac, dc = {}, {}
    for p in PATHS:
        for d in DRIVES:
            ac[d + p] = read_ac(folder, d + p)
            dc[d + p] = read_dc(folder, d + p, vm)
    return ac, dc


# --------------------------------------------------------------------------------------------------
# main
# --------------------------------------------------------------------------------------------------
def environment() -> dict:
    need = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    miss = [k for k in need if not os.environ.get(k)]
    if miss:
        raise BenchError(f"not set: {', '.join(miss)} (the bench runs under signoff)")
    env = {"dir": Path(os.environ["SIGNOFF_DIR"]).resolve(),
           "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
           "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
           "vdd": float(os.environ["SIGNOFF_VDD"]),
           "corner": os.environ["SIGNOFF_CORNER"]}
    for k in ("header", "netlist"):
        if not env[k].is_file():
            raise BenchError(f"{env[k]}: missing")
    text = env["netlist"].read_text()
    for cell in ("cint1", "ccii", "doccii", "cfoa", "pchsw", "bias", "vbref", "vbbuf",
                 "sg13g2_buf_2", "sg13g2_inv_2"):
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"{env['netlist']}: no subcircuit {cell} (list it in the bench's cell)")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI}: missing (make model)")
    if OSDI.stat().st_mtime < VA.stat().st_mtime:
        raise BenchError(f"{OSDI} is older than {VA} (make model)")
    return env


def main() -> int:
    env = environment()
    d = env["dir"]
    spiceinit(d, env["header"])
    vm = env["vdd"] / 2

    # ---- 1, 2: characterise and fit
    outs = [f"ac_{x}{p}.txt" for p in PATHS for x in DRIVES] + [f"dc{h}_{x}{p}.txt" for h in "ud" for p in PATHS for x in DRIVES]
    run(d, char_deck(env), "char_op", ["char_op.txt"])
    run(d, char_deck(env, nodesets(d / "char_op.txt", HELD)), "char", outs)
    ac, dc = characterise(d, vm)
    params, info = fit.fit_all(ac, dc)

    params["en"] = fit.noise_density(NOISE_UVRMS_TT * 1e-6, NOISE_BAND)
    (d / "model_params.txt").write_text(
        f"* model parameters at {env['corner']}: model/fit_model.py\n" + instance(params) + "\n")

    # ---- 3: the model's AC
    run(d, model_ac_deck(env, params), "model_ac", ["model_ac.txt", "model_image.txt"])
    fm, (mi, mq) = read(str(d / "model_ac.txt"), 2)
    _, (ii, iq) = read(str(d / "model_image.txt"), 2)

    # ---- 4: the transistors
    run(d, tr_ac_deck(env), "tr_ac", ["tr_ac.txt"])
    ft, (ti, tq) = read(str(d / "tr_ac.txt"), 2)

    # ---- 5: two tones on the model
    run(d, model_tones_deck(env, params), "model_tones", ["model_tones.txt"])
    t, (oi, oq) = read(str(d / "model_tones.txt"), 2)

    # ---- figures
    cm = [fit.centre(fm, mi), fit.centre(fm, mq)]
    ct = [fit.centre(ft, ti), fit.centre(ft, tq)]
    errs = [fit.centre_error_pct(a, b) for a, b in zip(cm, ct)]
    sf = [fit.sfdr_db(t, v, F1, F2, T_RECORD) for v in (oi, oq)]
    for tag, a, b, e in zip("iq", cm, ct, errs):
        emit(f"centre_model_mhz_{tag}", a / 1e6)
        emit(f"centre_tr_mhz_{tag}", b / 1e6)
        emit(f"centre_error_pct_{tag}", e)
    for tag, s in zip("iq", sf):
        emit(f"sfdr_db_{tag}", s)
    for tag, w, im in (("i", mi, ii), ("q", mq, iq)):
        emit(f"model_image_rejection_db_{tag}", fit.gain_db_at(fm, w, 2e6) - fit.gain_db_at(fm, im, 2e6))
    for k, v in info.items():
        emit(k, v)
    for k, v in params.items():
        emit(f"p_{k}", v)
    emit("centre_error_pct", fit.worst_centre_error(cm, ct))
    emit("sfdr_db", worst_low(sf))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as e:
        print(f"model.fit_model: {e}", file=sys.stderr)
        sys.exit(1)
