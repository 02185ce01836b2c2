#!/usr/bin/env python3
"""Markdown table of every row's figure at each corner, read from the run folders of a signoff run.

signoff judges the rows; this only lays out, for the README, the figures that the benches printed in that
run. Each row's figure BENCH.NAME is read from the bench's run folders, spec/BENCH/CORNER[_SUFFIX]/, as the
last whole line "NAME = NUMBER" of the deck's run.log, the command bench's command.log or the post step's
post.log. Where a row has several runs at a corner (its supply ends, or the nominal run and its mismatch
samples), the worst one against the row's limit is shown, with the count of runs read. A row listed in the pending list as CONFIG:spec:ROW whose bench
did not run is shown as not run; any other row without its figure is an error.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
LOGS = ("run.log", "command.log", "post.log")


class TableError(Exception):
    pass


def rows(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    config = Path(config)
    if not config.is_file():
        raise TableError(f"no configuration at {config}")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{config}: {error}") from None
    found = []
    include = data.get("include")
    if include:
        found += rows(config.resolve().parent.parent / include)
    found += data.get("spec", [])
    return found


def corners(config):
    config = Path(config)
    if not config.is_file():
        raise TableError(f"no configuration at {config}")
    data = tomllib.loads(config.read_text())
    names = [corner["name"] for corner in data.get("corner", [])]
    include = data.get("include")
    if include:
        names = corners(config.resolve().parent.parent / include) + names
    return names


def figures(folder):
    """Every NAME = NUMBER line of a run folder's logs; a later line wins."""
    values = {}
    for log in LOGS:
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = LINE.match(line)
                if match:
                    values[match.group(1)] = float(match.group(2))
    return values


def worst(values, row):
    """The value furthest on the failing side of the row's limit: the highest for a max, the lowest for a min."""
    if not values:
        raise TableError(f"row {row['name']}: no value")
    if "max" in row:
        return max(values)
    if "min" in row:
        return min(values)
    raise TableError(f"row {row['name']}: neither max nor min")


def belongs(suffix, row):
    """Whether a run folder with this suffix after the corner's name is one of the row's runs: the corner's own
    run, its mismatch samples for a row with samples, or only its supply or parameter variants for a row with at."""
    if row.get("at"):
        return any(suffix.startswith(f"_{key}_") for key in row["at"])
    if suffix == "":
        return True
    return bool(row.get("samples")) and re.fullmatch(r"_sample_\d+", suffix) is not None


def cell(run, row, corner):
    bench, _, name = row["figure"].partition(".")
    if not name:
        raise TableError(f"row {row['name']}: figure {row['figure']!r} is not BENCH.NAME")
    if row.get("corners") and corner not in row["corners"]:
        return "", 0
    base = Path(run) / "spec" / bench
    folders = [f for f in sorted(base.glob(f"{corner}*")) if f.is_dir() and belongs(f.name[len(corner):], row)]
    values = []
    for folder in folders:
        found = figures(folder)
        if name in found:
            values.append(found[name])
    if not folders:
        raise TableError(f"row {row['name']}: no run folder for {corner} under {base}")
    if not values:
        raise TableError(f"row {row['name']}: {name} is not printed in any run folder for {corner} under {base}")
    return worst(values, row), len(values)


def limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) + (f" {unit}" if unit else "")
    return text + (" (stretch)" if row.get("stretch") else "")


def pending_rows(path):
    """ROW of every CONFIG:spec:ROW key in a pending list."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no pending list at {path}")
    found = set()
    for line in path.read_text().splitlines():
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            found.add(parts[2])
    return found


def table(run, configs, pending=()):
    names = []
    for config in configs:
        names += [name for name in corners(config) if name not in names]
    lines = ["| row | limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for config in configs:
        for row in rows(config):
            bench = row["figure"].partition(".")[0]
            if row["name"] in pending and not (Path(run) / "spec" / bench).is_dir():
                lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(["not run, pending"] * len(names)) + " |")
                continue
            cells = []
            for corner in names:
                value, count = cell(run, row, corner)
                cells.append("" if count == 0 else f"{value:.4g}" + (f" ({count} runs)" if count > 1 else ""))
            lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="a signoff run folder, such as build/signoff/badvoltpad")
    parser.add_argument("config", nargs="+", help="the configuration that the run read")
    parser.add_argument("--pending", help="the pending list, whose rows may lack a run")
    args = parser.parse_args(argv)
    try:
        pending = pending_rows(args.pending) if args.pending else set()
        sys.stdout.write(table(args.run, args.config, pending))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
