#!/usr/bin/env python3
"""Operating point of the whole macro with the kit's own model checks on, at each process corner.

signoff runs ngspice with its model parameter checks off, so a device size that lands in a model bin with
parameters out of range (ngspice's "Fatal: ... is not positive") is simulated there without a word.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = [ROOT / "ip" / name for name in ("bvp_predriver.sp", "bvp_output_stage.sp", "bvp_receiver.sp", "badvoltpad.sp")]
CORNERS = ("tt", "ss", "ff")
FAULT = re.compile(r"^\s*(fatal\b.*|.*could not find a valid modelname.*|.*incomplete or empty netlist.*)$", re.I | re.M)
DONE = "model check done"


class ModelCheckError(Exception):
    pass


def deck(corner, netlists, body):
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise ModelCheckError(f"no sky130A models at {library}")
    lines = [f"* model check at {corner}", f".lib {library} {corner}"]
    lines += [f'.include "{path}"' for path in netlists]
    lines += [body.strip(), ".control", "set num_threads=1", "op", f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def faults(log):
    """The lines of an ngspice log that tell of a model that could not be built; the log must be complete."""
    if DONE not in log:
        raise ModelCheckError("the run did not reach its end")
    return [line.strip() for line in FAULT.findall(log)]


def run(corner, netlists, body):
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\n")
        (Path(folder) / "check.sp").write_text(deck(corner, netlists, body))
        done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    return faults(done.stdout + done.stderr)


MACRO = """
vdd vdd 0 1.8
vpad pad 0 0
xdut pad 0 0 0 0 0 0 0 0 0 0 din vdd 0 badvoltpad
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    failed = False
    for corner in args.corners:
        try:
            found = run(corner, NETLISTS, MACRO)
        except (ModelCheckError, OSError, subprocess.SubprocessError) as error:
            print(f"modelcheck {corner}: {error}", file=sys.stderr)
            return 1
        for line in found:
            print(f"modelcheck {corner}: {line}")
        print(f"modelcheck {corner}: {len(found)} model faults")
        failed |= bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
