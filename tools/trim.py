#!/usr/bin/env python3
"""Trim bench: the code search at 1.8 V and 25 C, and the output resistance at the chosen codes there and at the corner."""

import sys

import spicerun
import trimsearch


def report(table, corner):
    """Figures of the codes picked at 1.8 V and 25 C, and the same codes at the corner's own supply and temperature."""
    lines = []
    for side, short in (("pullup", "pu"), ("pulldown", "pd")):
        resistances = table[side]
        code = trimsearch.pick(resistances)
        step = resistances[code - 1] - resistances[code] if code > 0 else resistances[code] - resistances[code + 1]
        lines += [f"{short}_code = {code}",
                  f"rout_{side}_ohm = {resistances[code]:.3f}",
                  f"{short}_residual_pct = {100 * (resistances[code] - trimsearch.TARGET_OHM) / trimsearch.TARGET_OHM:.2f}",
                  f"{short}_half_lsb_pct = {100 * step / 2 / trimsearch.TARGET_OHM:.2f}",
                  f"{short}_spare_low = {code}",
                  f"{short}_spare_high = {15 - code}",
                  f"rout_{side}_code0_ohm = {resistances[0]:.3f}",
                  f"rout_{side}_code15_ohm = {resistances[15]:.3f}",
                  f"rout_{side}_at_corner_ohm = {corner[side][code]:.3f}"]
    return lines


def main():
    try:
        folder, header, netlist = spicerun.environment()
        table = trimsearch.search(folder, header, netlist)
        lines = report(table, trimsearch.at_corner(folder, header, netlist))
    except (spicerun.SimulationError, trimsearch.TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
