# ==================================================================================================
# mismatch.py: table of a mismatch campaign of the ac bench (`make mismatch`)
# ==================================================================================================
"""Table of a mismatch campaign of the ac bench, for doc/mismatch.md.

    python3 -m measure.mismatch OUT --corners tt,ss_cold --samples 48 [--title T] [--run R]

OUT is the --out folder of `signoff sim signoff/godualiffilter.toml ac --corner tt,ss_cold --samples 48
--out OUT`. Each sample's figures are in OUT/spec/ac/CORNER_sample_N/post.log (measure/ac.py's lines
`name = value`): image_rejection_db_i and image_rejection_db_q. Per corner and per output (I, Q, and the
worse of the two for each sample) the table gives the number of samples, mean, sample standard deviation
(n - 1), the worst (lowest) with its sample, and how many fall under 28 dB (the row's limit) and 31 dB.
Samples under the limit stay in every figure.

Every sample 1..N of every corner must be there with both figures: a missing folder or figure, a line
that is not `name = number`, a figure printed twice, a sample beyond N, or a worse output that disagrees with
signoff's own record (OUT/spec/values.csv, row image_rejection_mismatch, a line per sample) stops the
table with an error.

With --unmeasured, a sample whose run gave no figure (no post.log, and a run.log whose guard or ngspice
says why: "operating point off: ..." or an "Error" line) is listed under the table with that reason, left
out of the figures (the table's samples column counts those with a figure), and the exit code is 1. A
run with neither a figure nor such a reason still stops the table. signoff writes the row's values only
when every run gave one; where it wrote none, the cross-check is skipped and the output says so.
"""

from __future__ import annotations

import argparse
import csv
import math
import os
import re
import sys

from measure.wrdata import MeasureError

BENCH = "ac"
ROW = "image_rejection_mismatch"
FIGS = {"I": "image_rejection_db_i", "Q": "image_rejection_db_q"}
LIMIT_DB = 28.0
MARGIN_DB = 31.0
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
SAMPLE_DIR = re.compile(r"^(.+)_sample_(\d+)$")


def read_figures(path: str) -> dict:
    """name: value from a post.log; every non-empty line must be `name = number`, each name once."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    out = {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            s = line.strip()
            if not s:
                continue
            m = LINE.match(s)
            if not m:
                raise MeasureError(f"{path}:{n}: not `name = number`: {s[:60]!r}")
            try:
                x = float(m.group(2))
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number: {s[:60]!r}") from None
            if not math.isfinite(x):
                raise MeasureError(f"{path}:{n}: not finite: {s[:60]!r}")
            if m.group(1) in out:
                raise MeasureError(f"{path}:{n}: {m.group(1)} printed twice")
            out[m.group(1)] = x
    return out


def why_no_figure(folder: str) -> str:
    """The reason a run gave no figure, from its run.log: the guard's line or the first ngspice error."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, errors="replace") as fh:
        lines = [l.strip() for l in fh]
    for mark in ("operating point off:", "operating point guard:", "Error", "ERROR"):
        for l in lines:
            if l.startswith(mark):
                return l
    raise MeasureError(f"{path}: no figure, and no guard or error line that says why")


def read_campaign(out: str, corners: list, samples: int, unmeasured: bool = False) -> dict:
    """{corner: {sample: {"I": dB, "Q": dB}}} for samples 1..samples of each corner; with unmeasured, a
    sample whose run gave no figure is {"why": its reason} (why_no_figure)."""
    if samples < 2:
        raise MeasureError("a campaign needs 2 or more samples")
    base = os.path.join(out, "spec", BENCH)
    if not os.path.isdir(base):
        raise MeasureError(f"{base}: missing")
    found = {}
    for d in os.listdir(base):
        m = SAMPLE_DIR.match(d)
        if m:
            found.setdefault(m.group(1), set()).add(int(m.group(2)))
    res = {}
    for c in corners:
        extra = sorted(k for k in found.get(c, ()) if not 1 <= k <= samples)
        if extra:
            raise MeasureError(f"{c}: samples {extra} beyond the {samples} asked for")
        res[c] = {}
        for k in range(1, samples + 1):
            path = os.path.join(base, f"{c}_sample_{k}", "post.log")
            if unmeasured and not os.path.exists(path) and os.path.isdir(os.path.dirname(path)):
                res[c][k] = {"why": why_no_figure(os.path.dirname(path))}
                continue
            fig = read_figures(path)
            row = {}
            for o, name in FIGS.items():
                if name not in fig:
                    raise MeasureError(f"{path}: no {name}")
                row[o] = fig[name]
            res[c][k] = row
    return res


def stats(values: dict) -> dict:
    """Figures of {sample: dB}: n, mean, sd (n - 1), worst (lowest; the lower sample on a tie) and its
    sample, and the counts under LIMIT_DB and MARGIN_DB."""
    if len(values) < 2:
        raise MeasureError("fewer than 2 samples")
    xs = list(values.values())
    n = len(xs)
    mean = sum(xs) / n
    sd = math.sqrt(sum((x - mean) ** 2 for x in xs) / (n - 1))
    wk = min(sorted(values), key=lambda k: values[k])
    return {"n": n, "mean": mean, "sd": sd, "worst": values[wk], "worst_sample": wk,
            "under_limit": sum(x < LIMIT_DB for x in xs), "under_margin": sum(x < MARGIN_DB for x in xs)}


def measured(samples: dict) -> dict:
    """The samples that gave both figures."""
    return {k: v for k, v in samples.items() if "why" not in v}


def per_output(samples: dict) -> dict:
    """{"I": {sample: dB}, "Q": ..., "worse": {sample: the lower of I and Q}}, samples with figures only."""
    samples = measured(samples)
    out = {o: {k: v[o] for k, v in samples.items()} for o in FIGS}
    out["worse"] = {k: min(v.values()) for k, v in samples.items()}
    return out


def no_figure(data: dict) -> str:
    """A line per sample that gave no figure, with its reason; "" where every sample gave one."""
    return "".join(f"- {c}, sample {k}: no figure ({v['why']})\n"
                   for c, samples in data.items() for k, v in samples.items() if "why" in v)


def check_values_csv(out: str, data: dict) -> str:
    """signoff's own record of the row (spec/values.csv, a line per sample, where = "CORNER sample N")
    must hold every sample of the table, and no other, with the worse output's figure. Where a sample gave
    no figure and signoff recorded no value of the row at all, nothing is compared and the returned
    sentence says so; otherwise it returns ""."""
    path = os.path.join(out, "spec", "values.csv")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise MeasureError(f"{path}: no row, where and value columns")
    seen = {}
    for r in rows:
        if r["row"] != ROW:
            continue
        m = re.match(r"^(\S+) sample (\d+)$", r["where"] or "")
        if not m:
            raise MeasureError(f"{path}: {ROW} at {r['where']!r}: not `CORNER sample N`")
        try:
            seen[(m.group(1), int(m.group(2)))] = float(r["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: {ROW} at {r['where']}: not a number: {r['value']!r}") from None
    want = {(c, k): min(v.values()) for c, samples in data.items() for k, v in measured(samples).items()}
    if not seen and any("why" in v for samples in data.values() for v in samples.values()):
        return (f"signoff recorded no value of {ROW} in {path} (a run gave none), so the figures were not "
                "compared with its record. ")
    for key, mine in want.items():
        if key not in seen:
            raise MeasureError(f"{path}: no {ROW} at {key[0]} sample {key[1]}")
        if abs(seen[key] - mine) > 1e-3:
            raise MeasureError(f"{path}: {ROW} at {key[0]} sample {key[1]} is {seen[key]:g}, "
                               f"the run's worse output {mine:g}")
    extra = sorted(set(seen) - set(want))
    if extra:
        raise MeasureError(f"{path}: {ROW} at {extra[0][0]} sample {extra[0][1]}, not in the table")
    return ""


def table(data: dict) -> str:
    """The markdown table of a campaign, a line per corner and output."""
    lines = ["| corner | output | samples | mean, dB | sd, dB | worst, dB (sample) "
             f"| under {LIMIT_DB:g} dB | under {MARGIN_DB:g} dB |",
             "|---|---|---|---|---|---|---|---|"]
    for c, samples in data.items():
        for o, values in per_output(samples).items():
            s = stats(values)
            lines.append(f"| {c} | {o} | {s['n']} | {s['mean']:.2f} | {s['sd']:.2f} | "
                         f"{s['worst']:.2f} ({s['worst_sample']}) | {s['under_limit']} | {s['under_margin']} |")
    return "\n".join(lines) + "\n"


def low_samples(data: dict) -> str:
    """A line per corner naming the samples whose worse output is under MARGIN_DB, lowest first."""
    lines = []
    for c, samples in data.items():
        worse = per_output(samples)["worse"]
        low = sorted((v, k) for k, v in worse.items() if v < MARGIN_DB)
        names = ", ".join(f"{k} ({v:.2f})" for v, k in low) or "none"
        lines.append(f"- {c}, worse output under {MARGIN_DB:g} dB: {names}")
    return "\n".join(lines) + "\n"


def report(out: str, corners: list, samples: int, title: str = "", run: str = "",
           unmeasured: bool = False) -> str:
    return report_and_misses(out, corners, samples, title, run, unmeasured)[0]


def report_and_misses(out: str, corners: list, samples: int, title: str = "", run: str = "",
                      unmeasured: bool = False) -> tuple:
    """report()'s text and the number of samples that gave no figure."""
    data = read_campaign(out, corners, samples, unmeasured)
    skipped = check_values_csv(out, data)
    missing = no_figure(data)
    head = f"### {title}\n\n" if title else ""
    src = f"Run: {run}. " if run else ""
    counted = ("every sample with a figure counted, those under the limit included; the samples that gave "
               "none are listed under the table" if missing else
               "every sample counted, those under the limit included")
    text = (head + "<!-- generated by measure/mismatch.py; edit the campaign, not this table -->\n"
            + f"{src}Generated by measure/mismatch.py from {out}: image rejection per sample "
            + "(image_rejection_db_i and _q of bench ac), worse = the lower of the two in each sample; "
            + f"sd with n - 1; {counted}. {skipped}".rstrip() + "\n\n"
            + table(data) + "\n" + low_samples(data) + missing)
    return text, sum("why" in v for c in data.values() for v in c.values())


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="measure.mismatch", description=__doc__.splitlines()[0])
    ap.add_argument("out", help="the --out folder of the campaign")
    ap.add_argument("--corners", required=True, help="corners, with commas between them")
    ap.add_argument("--samples", required=True, type=int, help="samples per corner")
    ap.add_argument("--title", default="", help="heading of the section")
    ap.add_argument("--run", default="", help="the command and date that made the campaign")
    ap.add_argument("--unmeasured", action="store_true",
                    help="list the samples whose run gave no figure, with the reason, and exit 1")
    a = ap.parse_args(argv)
    corners = [c for c in a.corners.split(",") if c]
    if not corners:
        raise MeasureError("no corners")
    text, misses = report_and_misses(a.out, corners, a.samples, a.title, a.run, a.unmeasured)
    sys.stdout.write(text)
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as e:
        print(f"measure.mismatch: {e}", file=sys.stderr)
        sys.exit(1)
