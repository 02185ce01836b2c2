#!/usr/bin/env python3
"""Post step of a transient bench: the largest gate voltage of any device over a saved run."""

import argparse
import os
import sys
from pathlib import Path

import gatevolts
import rawfile
import spicenet


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", help="cells, top level and the deck, in that order")
    parser.add_argument("--raw", required=True, help="raw file that the deck wrote, in the run folder")
    parser.add_argument("--figure", required=True, help="name to print the largest gate voltage under")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if args.dir is None:
        parser.error("needs --dir (or SIGNOFF_DIR)")
    try:
        devices = spicenet.flatten(*spicenet.read(args.netlists))
        vectors = rawfile.read(Path(args.dir) / args.raw)[-1]["vectors"]
        time = vectors.get("time")
        if time is None:
            raise rawfile.RawError(f"{args.raw} has no time vector")
        worst = gatevolts.worst(gatevolts.oxide(devices, vectors))
        if worst is None:
            raise rawfile.RawError(f"{args.raw} holds no point")
    except (rawfile.RawError, spicenet.NetlistError) as error:
        print(f"gatepeak: {error}", file=sys.stderr)
        return 1
    print(f"worst oxide voltage: {worst.terminal} of {worst.device} at {time[worst.index] * 1e9:.2f} ns")
    print(f"{args.figure} = {worst.volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
