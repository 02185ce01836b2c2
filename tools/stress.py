#!/usr/bin/env python3
"""Post step of the stress bench: the largest gate voltage over every mode, code and start state."""

import argparse
import itertools
import os
import sys
from pathlib import Path

import gatevolts
import rawfile
import spicenet

MODES = ("transmit_high", "transmit_low", "receive")
CODES = (0, 15)
STARTS = ("trk0", "trk1")
PAD_TOLERANCE = 1e-3
START_TOLERANCE = 0.02


class StressError(Exception):
    pass


def case_name(mode, code, start):
    return f"stress_{mode}_code{code}_{start}.raw"


def judge(folder, devices, pad_node, vpad_max):
    """Worst oxide and drain-source voltages; fails on a pad off vpad_max or start states that disagree."""
    results = {}
    for mode, code in itertools.product(MODES, CODES):
        states = []
        for start in STARTS:
            plots = rawfile.read(Path(folder) / case_name(mode, code, start))
            vectors = plots[-1]["vectors"]
            pad = float(rawfile.node(vectors, pad_node)[-1])
            if abs(pad - vpad_max) > PAD_TOLERANCE:
                raise StressError(f"{mode}, code {code}, {start}: the pad sits at {pad:.4f} V, not at vpad_max {vpad_max:.4f} V")
            states.append(vectors)
        nodes = sorted(key for key in states[0] if key.startswith("v(") and "#" not in key)
        for key in nodes:
            if key not in states[1]:
                raise StressError(f"{mode}, code {code}: {key} is missing from the {STARTS[1]} solution")
            apart = abs(float(states[0][key][-1]) - float(states[1][key][-1]))
            if apart > START_TOLERANCE:
                raise StressError(f"{mode}, code {code}: the two start states disagree at {key} by {apart:.3f} V")
        for start, vectors in zip(STARTS, states):
            results[(mode, code, start)] = (gatevolts.worst(gatevolts.oxide(devices, vectors)),
                                            gatevolts.worst(gatevolts.drain_source(devices, vectors)))
    gate_case = max(results, key=lambda case: results[case][0].volts)
    drain_case = max(results, key=lambda case: results[case][1].volts)
    return gate_case, results[gate_case][0], drain_case, results[drain_case][1]


def pad_nmos_drain_source(folder, devices, pad_node):
    """Largest |Vds| of the NMOS with a drain or source on the pad, beyond the 1.95 V that the models are fitted to."""
    facing = [device for device in devices if device.polarity == "n" and pad_node in (device.drain, device.source)]
    if not facing:
        raise StressError(f"no NMOS has a drain or source on {pad_node}")
    found = {}
    for mode, code, start in itertools.product(MODES, CODES, STARTS):
        vectors = rawfile.read(Path(folder) / case_name(mode, code, start))[-1]["vectors"]
        found[(mode, code, start)] = gatevolts.worst(gatevolts.drain_source(facing, vectors))
    case = max(found, key=lambda key: found[key].volts)
    return case, found[case]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", help="cells, top level and the deck, in that order")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="folder holding the raw files")
    parser.add_argument("--vpad-max", type=float, default=os.environ.get("SIGNOFF_VPAD_MAX"))
    parser.add_argument("--pad", default="pad", help="the die pad's node in the deck")
    args = parser.parse_args(argv)
    if args.dir is None or args.vpad_max is None:
        parser.error("needs --dir and --vpad-max (or SIGNOFF_DIR and SIGNOFF_VPAD_MAX)")
    try:
        devices = spicenet.flatten(*spicenet.read(args.netlists))
        gate_case, gate, drain_case, drain = judge(args.dir, devices, args.pad, float(args.vpad_max))
        facing_case, facing = pad_nmos_drain_source(args.dir, devices, args.pad)
    except (StressError, rawfile.RawError, spicenet.NetlistError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"worst oxide voltage: {gate.terminal} of {gate.device} in {gate_case[0]}, code {gate_case[1]}, from {gate_case[2]}")
    print(f"gate_voltage_max_v = {gate.volts:.4f}")
    print(f"worst drain-source voltage: {drain.device} in {drain_case[0]}, code {drain_case[1]}")
    print(f"vds_max_v = {drain.volts:.4f}")
    print(f"worst pad-facing NMOS drain-source voltage: {facing.device} in {facing_case[0]}, code {facing_case[1]}")
    print(f"pad_nmos_vds_max_v = {facing.volts:.4f}")
    print(f"stressed_devices = {len(devices)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
