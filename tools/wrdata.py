"""Rows of numbers as ngspice's wrdata writes them."""

import math
from pathlib import Path


class WrdataError(Exception):
    pass


def read_rows(path, widths):
    """Rows of finite numbers, each as wide as one of `widths`; blank lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WrdataError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) not in widths:
            expected = " or ".join(map(str, widths))
            raise WrdataError(f"{path}:{number}: {len(values)} columns where {expected} are expected")
        if not all(map(math.isfinite, values)):
            raise WrdataError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    return rows
