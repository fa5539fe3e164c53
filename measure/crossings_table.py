# ==================================================================================================
# crossings_table.py: tables of a crossings campaign for doc/crossings.md
# ==================================================================================================
"""Tables of a crossings campaign (`make crossings`) for doc/crossings.md.

    python3 -m measure.crossings_table build/crossings > table.md

Reads build/crossings/BENCH.CORNER.result (the verdict and row lines the Makefile wrote) and the figures
each run printed (run.log and post.log in BENCH.CORNER/spec/BENCH/CORNER, lines `name = value`), and prints one markdown
table per bench with its chosen figures. A run whose result or log is missing, or that lacks a figure
the table asks for, is printed as such: nothing is left out silently.
"""

from __future__ import annotations

import os
import re
import sys

CORNERS = ["ss_cold", "ff_hot_lowv", "ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot"]


def _worst_abs(prefix):
    def f(v):
        xs = [abs(x) for k, x in v.items() if k.startswith(prefix) and not k.endswith("*")]
        if not xs:
            raise KeyError(prefix)
        return max(xs)
    return f


def _span(prefix):
    def f(v):
        xs = [x for k, x in v.items() if k.startswith(prefix) and not k.endswith("*")]
        if not xs:
            raise KeyError(prefix)
        return f"{min(xs):.2f} to {max(xs):.2f}"
    return f


# bench: [(column heading, figure name or a function of the figures)]
COLUMNS = {
    "cfoa_loop": [("worst phase margin, deg", "phase_margin_deg")],
    "vb_loop": [("phase margin, deg", "phase_margin_deg"), ("Z_out at 2 MHz, ohm", "zout_2mhz_ohm")],
    "bias_char": [("NMOS cascode unit, uA", "in_casc_ua"), ("PMOS cascode unit, uA", "ip_casc_ua"),
                  ("VDS NMOS cascode, V", "vds_n_casc_v"), ("VDS PMOS cascode, V", "vds_p_casc_v"),
                  ("bias supply, uA", "idd_ua")],
    "pchsw": [("R_on mid, kOhm", "ron_kohm"), ("R_on high end, kOhm", "ron_hi_kohm"), ("leakage, pA", "leak_pa")],
    "cint": [("mains' lag, deg", _span("lag_")), ("cross terms' lag, deg", _span("xlag_")),
             ("worst cross-term gain error, %", _worst_abs("xgain_err_pct")),
             ("worst cross-term phase error, deg", _worst_abs("xphase_err_deg"))],
    "section": [("centre, MHz (I, Q)", lambda v: ", ".join(f"{x:.4g}" for x in v["centre_mhz*"])),
                ("cross-term gain error, %", "xgain_err_pct"), ("cross-term phase error, deg", "xphase_err_deg"),
                ("X-Y peaking, dB (MI, MQ, KI, KQ)",
                 lambda v: ", ".join(f"{v['xy_peak_db_' + n]:.2f}" for n in ("mi", "mq", "ki", "kq")))],
    "ac": [("centre, MHz", "centre_mhz"), ("width, MHz", "bandwidth_mhz"), ("peak gain, dB", "peak_gain_db"),
           ("image rejection I, Q, dB", lambda v: f"{v['image_rejection_db_i']:.2f}, {v['image_rejection_db_q']:.2f}"),
           ("7 MHz, dB", "atten_7mhz_db")],
    "thd": [("THD, dBc (worse output)", "thd_dbc")],
}

FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def figures(paths) -> dict:
    """name: value from the `name = value` lines of the files; a name printed more than once also
    keeps all its values, in order, under name*."""
    v = {}
    for path in paths:
        with open(path) as fh:
            for line in fh:
                m = FIG.match(line.strip())
                if m:
                    try:
                        x = float(m.group(2))
                    except ValueError:
                        continue
                    v[m.group(1)] = x
                    v.setdefault(m.group(1) + "*", []).append(x)
    return v


def cell(spec, v) -> str:
    try:
        x = spec(v) if callable(spec) else v[spec]
    except KeyError as e:
        return f"(no {e.args[0]})"
    return f"{x:.4g}" if isinstance(x, float) else str(x)


def table(folder: str, bench: str) -> str:
    cols = COLUMNS[bench]
    out = [f"### {bench}", "", "| corner | verdict | " + " | ".join(c for c, _ in cols) + " |",
           "|---|---|" + "---|" * len(cols)]
    for c in CORNERS:
        res = os.path.join(folder, f"{bench}.{c}.result")
        run = os.path.join(folder, f"{bench}.{c}", "spec", bench, c)
        logs = [os.path.join(run, n) for n in ("run.log", "post.log") if os.path.isfile(os.path.join(run, n))]
        if not os.path.isfile(res):
            out.append(f"| {c} | not run | " + " | ".join("" for _ in cols) + " |")
            continue
        with open(res) as fh:
            lines = fh.read().splitlines()
        verdict = lines[0].split(" ", 2)[2] if lines else "(empty result)"
        missed = [ln.strip() for ln in lines[1:] if ", missed" in ln]
        if missed:
            verdict += "; " + "; ".join(m[len("row "):].split(",")[0] + " missed" for m in missed)
        v = figures(logs)
        cells = [cell(s, v) for _, s in cols] if v else ["(no figures)"] + ["" for _ in cols[1:]]
        out.append(f"| {c} | {verdict} | " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"


def main(folder: str) -> int:
    for b in COLUMNS:
        print(table(folder, b))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings"))
