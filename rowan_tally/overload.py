# ------------------------------------------------------------------------------
# overload.py    over-range frame and the mid-scale frame after it
# ------------------------------------------------------------------------------
"""Converts a mid-scale level from reset, and 1.05 FS followed by the same level.

Two runs side by side: the mid-scale level alone, and the overload frame
followed by the mid-scale frame. OVR must be set in the overload frame alone,
and the mid-scale code after the overload must equal the one from reset:
nothing of the overload is remembered.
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
    base = Path(environment["SIGNOFF_DIR"])
    middle = levels.bench_levels()[4]
    runs = {"reference": [middle], "overload": [OVERLOAD, middle]}

    folders = {}
    for name, inputs in runs.items():
        folder = base / name
        folder.mkdir(parents=True, exist_ok=True)
        levels.spiceinit(folder)
        (folder / "run.sp").write_text(levels.deck(inputs, environment["SIGNOFF_HEADER"],
                                                   environment["SIGNOFF_NETLIST"], vdd, vddd))
        folders[name] = folder

    timed = dict(zip(folders, levels.simulate_all(list(folders.values()))))
    failed = [str(folders[name]) for name, (status, _) in timed.items() if status != 0]
    if failed:
        print(f"ngspice failed in {', '.join(failed)}", file=sys.stderr)
        return 1

    results = []
    for name, inputs in runs.items():
        frames, _ = levels.read_run(folders[name], vddd, frames=len(inputs))
        results += frames
    for name, value in figures(results).items():
        print(f"{name} = {value}")
    print(f"cpu_s = {max(seconds for _, seconds in timed.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
