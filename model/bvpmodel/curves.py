"""Tabulated curves against pad voltage or time, read from ngspice's wrdata files."""

from pathlib import Path

import numpy as np

from . import ModelError


class Curve:
    """y(x) from a table, linear between points; outside the table it is an error, never an extrapolation."""

    def __init__(self, scale, values, name="curve"):
        self.scale = np.asarray(scale, dtype=float)
        self.values = np.asarray(values, dtype=float)
        self.name = name
        if self.scale.ndim != 1 or self.scale.shape != self.values.shape or len(self.scale) < 2:
            raise ModelError(f"{name}: needs two or more (x, value) points in matching columns")
        if not (np.all(np.isfinite(self.scale)) and np.all(np.isfinite(self.values))):
            raise ModelError(f"{name}: holds a value that is not a finite number")
        if np.any(np.diff(self.scale) <= 0):
            raise ModelError(f"{name}: the scale does not rise from point to point")

    def __call__(self, x):
        low, high = self.scale[0], self.scale[-1]
        if np.any(np.asarray(x) < low - 1e-9) or np.any(np.asarray(x) > high + 1e-9):
            raise ModelError(f"{self.name}: {x} is outside the table's {low:g} to {high:g}")
        return np.interp(x, self.scale, self.values)

    def __add__(self, other):
        return Curve(self.scale, self.values + other(self.scale), f"{self.name} + {other.name}")

    def __sub__(self, other):
        return Curve(self.scale, self.values - other(self.scale), f"{self.name} - {other.name}")

    def __rmul__(self, factor):
        return Curve(self.scale, factor * self.values, f"{factor:g} {self.name}")


def read_wrdata(path, name=None):
    """The first vector of a wrdata file (scale column, then value column) as a Curve."""
    path = Path(path)
    name = name or path.stem
    if not path.is_file():
        raise ModelError(f"{name}: no simulation output at {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except (IndexError, ValueError):
            raise ModelError(f"{path}:{number}: not a pair of numbers: {line.strip()!r}") from None
    if not rows:
        raise ModelError(f"{path}: empty")
    scale, values = zip(*rows)
    return Curve(scale, values, name)
