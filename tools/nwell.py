#!/usr/bin/env python3
"""Post step of the nwell bench: well tie, forward bias, pad current, gate voltage and the contention band over the pad sweeps."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import gatevolts
import rawfile
import spicenet

MODES = ("receive", "transmit_high", "transmit_low")
PROBE_A = 10e-9
PROBE_NAME = "10n"
BAND_START_V = 0.2
OXIDE_LIMIT_V = 2.05
PAD_TOLERANCE_V = 0.1


class NwellError(Exception):
    pass


def case_name(mode, probe):
    return f"nwell_{mode}_{probe}.raw"


def sweeps(vectors, source):
    """Index ranges of the ramp up to the peak and back down to where it started."""
    if source not in vectors:
        raise NwellError(f"{source} is not in the sweep")
    level = vectors[source]
    if len(level) < 3:
        raise NwellError("a sweep of fewer than three points")
    falling = np.nonzero(np.diff(level) < -1e-6)[0]
    peak = int(falling[0]) if len(falling) else 0
    back = np.nonzero(level[peak:] <= level[0] + 1e-3)[0]
    if peak == 0 or not len(back):
        raise NwellError(f"{source} does not ramp up and back down")
    return {"up": np.arange(0, peak + 1), "down": np.arange(peak, peak + int(back[0]) + 1)}


def band_top(cases, pad="pad"):
    """The contention band's upper edge: the highest transmit pad level with any oxide voltage over the limit."""
    top = OXIDE_LIMIT_V
    for mode, (base, oxide) in cases.items():
        if mode == "receive":
            continue
        pad_v = rawfile.node(base, pad)
        over = np.zeros(len(pad_v), bool)
        for entry in oxide.values():
            for volts in entry.values():
                over |= volts > OXIDE_LIMIT_V
        over &= pad_v > OXIDE_LIMIT_V
        if over.any():
            top = max(top, float(np.max(pad_v[over])))
    return top


def judge(folder, devices, vdd, pad="pad", well="xdut.xoutput.nw", sense="i(vsense)", source="v(pad_src)"):
    """Figures over every mode and direction.

    In transmit the tie and forward bias count up to VDD + 0.2 V, and the gate voltage up to a pad of 2.05 V
    and again above the contention band's upper edge.
    """
    figures = {name: (-np.inf, "") for name in ("nw_tie_mohm", "forward_bias_max_v", "pad_current_max_na", "gate_voltage_max_v",
                                                 "band_nw_tie_mohm", "band_gate_voltage_v", "band_forward_bias_v")}

    def keep(name, value, where):
        if value > figures[name][0]:
            figures[name] = (value, where)

    cases = {}
    for mode in MODES:
        base = rawfile.read(Path(folder) / case_name(mode, "0"))[-1]["vectors"]
        cases[mode] = (base, gatevolts.oxide(devices, base))
    top = band_top(cases, pad)
    figures["contention_band_top_v"] = (top, "highest transmit level with an oxide voltage over 2.05 V")
    figures["contention_band_top_over_vdd_v"] = (top - vdd, "band top less VDD")

    for mode in MODES:
        base, oxide = cases[mode]
        probe = rawfile.read(Path(folder) / case_name(mode, PROBE_NAME))[-1]["vectors"]
        for direction, points in sweeps(base, source).items():
            if points[-1] >= len(rawfile.node(probe, pad)):
                raise NwellError(f"{mode} {direction}: the probed sweep is shorter than the plain one")
            pad_v, well_v = rawfile.node(base, pad)[points], rawfile.node(base, well)[points]
            for name, vectors in (("0", base), (PROBE_NAME, probe)):
                off = np.abs(rawfile.node(vectors, pad)[points] - vectors[source][points])
                if np.max(off) > PAD_TOLERANCE_V:
                    index = int(np.argmax(off))
                    raise NwellError(f"{case_name(mode, name)}: the pad sits at {rawfile.node(vectors, pad)[points][index]:.3f} V "
                                     f"with the source at {vectors[source][points][index]:.3f} V")
            if np.max(np.abs(rawfile.node(probe, pad)[points] - pad_v)) > PAD_TOLERANCE_V:
                raise NwellError(f"{mode} {direction}: the probed sweep is not at the same pad levels")
            transmit = mode != "receive"
            band = np.full(len(points), transmit) & (pad_v > vdd + BAND_START_V)
            contention = np.full(len(points), transmit) & (pad_v > OXIDE_LIMIT_V) & (pad_v <= top)
            tie = np.abs(rawfile.node(probe, well)[points] - well_v) / PROBE_A
            for name, mask in (("nw_tie_mohm", ~band), ("band_nw_tie_mohm", band)):
                if mask.any():
                    index = int(np.argmax(np.where(mask, tie, -np.inf)))
                    keep(name, tie[index] / 1e6, f"{mode} {direction}, pad {pad_v[index]:.2f} V")
            forward = pad_v - well_v
            for name, mask in (("forward_bias_max_v", ~band), ("band_forward_bias_v", band)):
                if mask.any():
                    index = int(np.argmax(np.where(mask, forward, -np.inf)))
                    keep(name, forward[index], f"{mode} {direction}, pad {pad_v[index]:.2f} V")
            swept = {device: {terminal: volts[points] for terminal, volts in entry.items()} for device, entry in oxide.items()}
            for name, mask in (("gate_voltage_max_v", ~contention), ("band_gate_voltage_v", contention)):
                if mask.any():
                    worst = gatevolts.worst(swept, mask)
                    keep(name, worst.volts, f"{worst.terminal} of {worst.device}, {mode} {direction}, pad {pad_v[worst.index]:.2f} V")
            if mode == "receive":
                if sense not in base:
                    raise NwellError(f"{sense} is not in the receive sweep")
                current = np.abs(base[sense][points]) * 1e9
                index = int(np.argmax(current))
                keep("pad_current_max_na", current[index], f"receive {direction}, pad {pad_v[index]:.2f} V")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", help="cells, top level and the deck, in that order")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--well", default="xdut.xoutput.nw")
    args = parser.parse_args(argv)
    if args.dir is None or args.vdd is None:
        parser.error("needs --dir and --vdd (or SIGNOFF_DIR and SIGNOFF_VDD)")
    try:
        devices = spicenet.flatten(*spicenet.read(args.netlists))
        figures = judge(args.dir, devices, float(args.vdd), well=args.well)
    except (NwellError, rawfile.RawError, spicenet.NetlistError) as error:
        print(f"nwell: {error}", file=sys.stderr)
        return 1
    for name, (value, where) in figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.4f}")
            print(f"  at {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
