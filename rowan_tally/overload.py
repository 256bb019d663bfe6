# ------------------------------------------------------------------------------
# overload.py    over-range frame between two mid-scale frames
# ------------------------------------------------------------------------------
"""Converts a mid-scale level, 1.05 FS, then the same mid-scale level again.

OVR must be set in the overload frame alone, and the third code must equal
the first: nothing of the overload is remembered.
"""

import os
import sys
from pathlib import Path

from . import levels, loop

OVERLOAD = 1.05 * loop.FULL_SCALE


def figures(results):
    """OVR of each frame and the change of the mid-scale code across the overload."""
    if len(results) != 3:
        raise ValueError(f"{len(results)} frames, 3 expected")
    (_, first_code, first_ovr), (_, over_code, over_ovr), (_, last_code, last_ovr) = results
    return {
        "overload_dout": over_code,
        "overload_ovr": int(over_ovr),
        "mid_ovr": int(first_ovr) + int(last_ovr),
        "recovery_lsb": abs(last_code - first_code),
    }


def main():
    environment = os.environ
    vdd = float(environment["SIGNOFF_VDD"])
    vddd = float(environment.get("SIGNOFF_VDDD", vdd))
    folder = Path(environment["SIGNOFF_DIR"]) / "run"
    folder.mkdir(parents=True, exist_ok=True)
    middle = levels.bench_levels()[4]
    inputs = [middle, OVERLOAD, middle]

    levels.spiceinit(folder)
    (folder / "run.sp").write_text(levels.deck(inputs, environment["SIGNOFF_HEADER"],
                                               environment["SIGNOFF_NETLIST"], vdd, vddd))
    status, seconds = levels.simulate(folder)
    if status != 0:
        print(f"ngspice failed in {folder}", file=sys.stderr)
        return 1

    results, _ = levels.read_run(folder, vddd, frames=len(inputs))
    for name, value in figures(results).items():
        print(f"{name} = {value}")
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
