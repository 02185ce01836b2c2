"""Read the plots of an ngspice ASCII raw file."""

from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """A list of plots, each {"name": plotname, "vectors": {lower-case name: array}}."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file at {path}")
    lines = path.read_text(errors="replace").splitlines()
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        header = {}
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip().lower()] = value.strip()
            index += 1
        try:
            count, points = int(header["no. variables"]), int(header["no. points"])
        except (KeyError, ValueError):
            raise RawError(f"{path}: a plot without its variable and point counts") from None
        if "real" not in header.get("flags", ""):
            raise RawError(f"{path}: only real ASCII raw files are read")
        names = []
        for line in lines[index + 1:index + 1 + count]:
            words = line.split()
            if len(words) < 3:
                raise RawError(f"{path}: bad variable line {line!r}")
            names.append(words[1].lower())
        index += 1 + count
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise RawError(f"{path}: no Values section")
        index += 1
        values = []
        while len(values) < count * points and index < len(lines):
            line = lines[index]
            index += 1
            if not line.strip():
                continue
            if line.startswith(("Title:", "Plotname:")):
                break
            words = line.split()
            try:
                values.append(float(words[-1]))
            except ValueError:
                raise RawError(f"{path}: bad value line {line!r}") from None
        if len(values) != count * points:
            raise RawError(f"{path}: {len(values)} values where {count * points} were announced")
        table = np.array(values).reshape(points, count)
        plots.append({"name": header.get("plotname", ""), "vectors": {name: table[:, n] for n, name in enumerate(names)}})
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def node(vectors, name):
    """A node's voltage; ground is zero."""
    if name == "0":
        return np.zeros(len(next(iter(vectors.values()))))
    for key in (f"v({name})", name):
        if key in vectors:
            return vectors[key]
    raise RawError(f"node {name} is not in the raw file")
