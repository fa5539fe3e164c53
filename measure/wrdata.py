# ==================================================================================================
# wrdata.py: reader for ngspice wrdata files
# ==================================================================================================
"""Reader for ngspice `wrdata` files: columns of (x, y) pairs, one pair per vector written."""

from __future__ import annotations

import os

import numpy as np


class MeasureError(RuntimeError):
    """A file is missing, empty or garbled, or a figure cannot be found: the bench must fail."""


def read(path: str, nvec: int) -> tuple:
    """Return (x, [y1, ..., y_nvec]) from a wrdata file with nvec vectors written side by side.

    wrdata writes each vector as its own (x, y) column pair; every x column must be the same.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            s = line.strip()
            if not s:
                continue
            try:
                vals = [float(t) for t in s.split()]
            except ValueError:
                raise MeasureError(f"{path}:{n}: not numbers: {s[:60]!r}") from None
            if len(vals) != 2 * nvec:
                raise MeasureError(f"{path}:{n}: {len(vals)} columns, expected {2 * nvec}")
            rows.append(vals)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, too few")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{path}: holds nan or inf")
    x = a[:, 0]
    for k in range(1, nvec):
        if not np.allclose(a[:, 2 * k], x, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: x column of vector {k + 1} differs from the first")
    return x, [a[:, 2 * k + 1] for k in range(nvec)]


def run_dir() -> str:
    """The run folder signoff gives a post script, or the current folder outside signoff."""
    return os.environ.get("SIGNOFF_DIR", ".")


def emit(name: str, value: float) -> None:
    """Print one figure the way signoff reads it; a figure that is not finite is an error."""
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def cli(main, name: str) -> None:
    """Run a bench's post script: main(run folder) from argv[1] or $SIGNOFF_DIR; a MeasureError exits 1."""
    import sys
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else run_dir()))
    except MeasureError as e:
        print(f"{name}: {e}", file=sys.stderr)
        sys.exit(1)
