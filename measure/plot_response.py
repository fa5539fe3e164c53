# ==================================================================================================
# plot_response.py: plot of the wanted and image responses
# ==================================================================================================
"""Plot of the wanted and image responses from an AC run of benches/ac.sp (doc/response.png).

Usage: python3 -m measure.plot_response RUN_FOLDER OUT.png
The run folder holds ac_wanted.txt and ac_image.txt as the deck writes them.
"""

from __future__ import annotations

import os
import sys

import numpy as np

from measure.ac import db, figures
from measure.wrdata import MeasureError, read


def main(folder: str, out: str) -> int:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f, (wi, wq) = read(os.path.join(folder, "ac_wanted.txt"), 2)
    _, (ii, iq) = read(os.path.join(folder, "ac_image.txt"), 2)
    fig_i = figures(f, wi, ii)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.semilogx(f / 1e6, db(wi), label="wanted (+f), outI")
    ax.semilogx(f / 1e6, db(wq), "--", label="wanted (+f), outQ")
    ax.semilogx(f / 1e6, db(ii), label="image (-f), outI")
    ax.semilogx(f / 1e6, db(iq), "--", label="image (-f), outQ")
    ax.axvline(2.0, color="grey", lw=0.5)
    ax.axvline(7.0, color="grey", lw=0.5)
    ax.set_xlim(0.2, 10)
    ax.set_ylim(-80, 5)
    ax.set_xlabel("frequency (MHz); image curves are the response at -f")
    ax.set_ylabel("gain (dB)")
    ax.set_title(f"godualiffilter, tt, section 1 extracted: centre {fig_i['centre_mhz']:.3f} MHz, "
                 f"IR {fig_i['image_rejection_db']:.1f} dB", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except MeasureError as e:
        print(f"measure.plot_response: {e}", file=sys.stderr)
        sys.exit(1)
