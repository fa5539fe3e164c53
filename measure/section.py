# ==================================================================================================
# section.py: centre frequency of section 1 alone
# ==================================================================================================
"""Centre frequency of section 1 alone (benches/section.sp), at its I and its Q node.

Section 1 with its loss and couplers and no leapfrog feedback is a complex one-pole band-pass,
    |v1 / vin| = 2 / |1 + j (f - f_IF) / f_o|,
whose -3 dB (half-power) edges lie at f_IF - f_o and f_IF + f_o and whose centre, their mean, is f_IF.
The deck writes section_ac.txt: |v(n1I)| and |v(n1Q)| against frequency (wrdata, linear magnitude), for the
wanted drive (Q lagging I). Per node:
  centre_mhz        (f_lo + f_hi) / 2, printed once for the I node and then once for the Q node, each judged
                    by the row section_centre_frequency
  peak_gain_db_<n>, f_lo_mhz_<n>, f_hi_mhz_<n>   information (n = i, q)
A response whose band does not close inside the sweep (an image-shaped response, centred at -f_IF, rises to
the sweep's low end) fails.
"""

from __future__ import annotations

import os

from measure.ac import band_edges, db
from measure.wrdata import MeasureError, cli, emit, read

FILE = "section_ac.txt"


def figures(f, mag) -> dict:
    """Centre, edges and peak of one node's wanted response from its linear magnitude."""
    lo, hi, peak = band_edges(f, db(mag))
    if not lo < hi:
        raise MeasureError(f"edges out of order: {lo:g} Hz against {hi:g} Hz")
    return {
        "centre_mhz": (lo + hi) / 2 / 1e6,
        "peak_gain_db": peak,
        "f_lo_mhz": lo / 1e6,
        "f_hi_mhz": hi / 1e6,
    }


def main(folder: str) -> int:
    f, (mi, mq) = read(os.path.join(folder, FILE), 2)
    per = {"i": figures(f, mi), "q": figures(f, mq)}
    for tag in ("i", "q"):
        emit("centre_mhz", per[tag]["centre_mhz"])
    for tag in ("i", "q"):
        for k in ("peak_gain_db", "f_lo_mhz", "f_hi_mhz"):
            emit(f"{k}_{tag}", per[tag][k])
    return 0


if __name__ == "__main__":
    cli(main, "measure.section")
