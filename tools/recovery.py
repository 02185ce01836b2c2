#!/usr/bin/env python3
"""Post step of the recovery bench: the largest gate voltage through the first edges after a received high."""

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
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if args.dir is None:
        parser.error("needs --dir (or SIGNOFF_DIR)")
    try:
        devices = spicenet.flatten(*spicenet.read(args.netlists))
        vectors = rawfile.read(Path(args.dir) / "recovery.raw")[-1]["vectors"]
        worst = gatevolts.worst(gatevolts.oxide(devices, vectors))
        if worst is None:
            raise rawfile.RawError("recovery.raw holds no point")
        time = vectors.get("time")
        if time is None:
            raise rawfile.RawError("recovery.raw has no time vector")
    except (rawfile.RawError, spicenet.NetlistError) as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1
    print(f"worst oxide voltage: {worst.terminal} of {worst.device} at {time[worst.index] * 1e9:.2f} ns")
    print(f"recovery_gate_voltage_max_v = {worst.volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
