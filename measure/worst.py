# ==================================================================================================
# worst.py: the worse of several outputs' figures
# ==================================================================================================
"""Picking the worse of several outputs' figures, by the kind of limit the figure has."""

from __future__ import annotations


def worst_low(values) -> float:
    """For a figure with a lower limit (image rejection, attenuation, margin): the smallest."""
    v = list(values)
    if not v:
        raise ValueError("no values")
    return min(v)


def worst_high(values) -> float:
    """For a figure with an upper limit (THD, noise, settling time): the largest."""
    v = list(values)
    if not v:
        raise ValueError("no values")
    return max(v)


def worst_window(values, lo: float, hi: float) -> float:
    """For a figure held inside lo..hi (centre, bandwidth, gain): the one nearest an edge, i.e. the one
    farthest from the window's middle in units of its half-width."""
    v = list(values)
    if not v:
        raise ValueError("no values")
    if not hi > lo:
        raise ValueError("window must have hi > lo")
    mid, half = (lo + hi) / 2, (hi - lo) / 2
    return max(v, key=lambda x: abs(x - mid) / half)
