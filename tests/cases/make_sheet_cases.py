# ==================================================================================================
# make_sheet_cases.py: writes the synthetic run folders of tests/test_plot_datasheet.py
# ==================================================================================================
"""Generator of tests/cases/sheet_wake/tt and tests/cases/sheet_garbled/tt (committed with its output).

    python3 tests/cases/make_sheet_cases.py [OUT_FOLDER]     (default: tests/cases)

sheet_wake/tt: a wake run in the bench's format (wake_wave.txt as wrdata writes it: time, outI, outQ, VB_I,
VB_Q, pre, ready, en), en rising at 202.5 ns, each voltage 0.6 V (1 - exp(-(t - 200 ns) / tau)) with tau of
400, 450, 200 and 220 ns, pre high from 250 ns to 1.69 us, ready from 1.7075 us; its run.log prints figures
that the test checks against the waveform. sheet_garbled/tt: an AC run of a complex one-pole band-pass
(centre 2 MHz, 1 MHz half-width; the image run a quarter of it at -f) whose wanted file has one row cut short.
"""

import os
import sys

import numpy as np


def row(values) -> str:
    return " ".join(f"{v: .10e}" for v in values)


def wrdata_line(x, ys) -> str:
    return row([v for y in ys for v in (x, y)])


def wake(folder: str) -> None:
    os.makedirs(folder, exist_ok=True)
    t = np.round(np.arange(0, 4.2e-6 + 1e-12, 50e-9), 12)
    t = np.unique(np.concatenate([t, [205e-9, 1.69e-6, 1.695e-6, 1.7025e-6, 1.7075e-6]]))
    lines = []
    for ti in t:
        v = [0.0 if ti <= 200e-9 else 0.6 * (1 - np.exp(-(ti - 200e-9) / tau))
             for tau in (400e-9, 450e-9, 200e-9, 220e-9)]
        pre = 1.2 if 250e-9 <= ti <= 1.69e-6 else 0.0
        ready = 1.2 if ti >= 1.7075e-6 else 0.0
        en = 1.2 if ti >= 205e-9 else 0.0
        lines.append(wrdata_line(ti, v + [pre, ready, en]))
    with open(os.path.join(folder, "wake_wave.txt"), "w") as fh:
        fh.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "run.log"), "w") as fh:
        fh.write("Note: synthetic wake run written by tests/cases/make_sheet_cases.py for tests/test_plot_datasheet.py: en at 202.5 ns, ready at 1705 ns\n"
                 "settle_us = 2.1\nvb_settle_us = 1.3\nready_us = 1.5025\nvb_release_mv = 0.3\n")
    with open(os.path.join(folder, "cells.spice"), "w") as fh:
        fh.write("* cint1, extracted by Magic (synthetic test header, tests/cases/make_sheet_cases.py)\n.subckt cint1 a b\n.ends cint1\n")


def garbled(folder: str) -> None:
    os.makedirs(folder, exist_ok=True)
    f = np.logspace(np.log10(2e5), 7, 41)

    def one_pole(x, gain):
        return gain / np.abs(1 + 1j * (x - 2e6) / 1e6)

    wanted = [wrdata_line(fi, [one_pole(fi, 1.0)] * 2) for fi in f]
    wanted[20] = wanted[20][:30]                      # one row cut short
    image = [wrdata_line(fi, [one_pole(-fi, 0.25)] * 2) for fi in f]
    with open(os.path.join(folder, "ac_wanted.txt"), "w") as fh:
        fh.write("\n".join(wanted) + "\n")
    with open(os.path.join(folder, "ac_image.txt"), "w") as fh:
        fh.write("\n".join(image) + "\n")
    with open(os.path.join(folder, "cells.spice"), "w") as fh:
        fh.write("* cint1, extracted by Magic (synthetic test header, tests/cases/make_sheet_cases.py)\n")


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    wake(os.path.join(out, "sheet_wake", "tt"))
    garbled(os.path.join(out, "sheet_garbled", "tt"))
