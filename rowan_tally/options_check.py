# ------------------------------------------------------------------------------
# options_check.py    one level pair under chosen and reference options
# ------------------------------------------------------------------------------
"""Converts the first level pair twice, with the configuration's simulator
options and with the reference options, and compares w, y and the codes.

A command bench of benches/checks.toml (make options-check). It exits
non-zero when a run stops, when w or y part by more than LIMIT_UV at a phase
end, or when a code differs.
"""

import os
import re
import sys
from pathlib import Path

from . import levels, waves

REFERENCE = "method=gear reltol=1e-4 xtrtol=7"
LIMIT_UV = 20.0
PROBES = [f"v(xmodulator.{node})" for node in ("wp", "wn", "yp", "yn")]


def reference_header(text):
    """The header with its one .option line set to the reference options.

    The seed and cshunt stay: cshunt is the wire load of every net, so it
    belongs to the circuit that both runs simulate.
    """
    lines = text.splitlines()
    found = [n for n, line in enumerate(lines) if line.lower().startswith(".option")]
    if len(found) != 1:
        raise ValueError(f"{len(found)} .option lines in the header, 1 expected")
    kept = re.findall(r"\b(?:seed|cshunt)=\S+", lines[found[0]])
    lines[found[0]] = " ".join([".option", *kept, REFERENCE])
    return "\n".join(lines) + "\n"


def phase_ends(folder, vddd):
    """Differential w and y at every CLK edge, the ends of phase 2 and phase 1."""
    columns = waves.read_wrdata(folder / "waves.txt", ["v(clk)", *PROBES])
    time, clock = columns["time"], columns["v(clk)"]
    edges = sorted(waves.rising_edges(time, clock, vddd / 2)
                   + waves.rising_edges(time, [-v for v in clock], -vddd / 2))
    pairs = [(PROBES[0], PROBES[1]), (PROBES[2], PROBES[3])]
    return [[waves.value_at(time, columns[p], t) - waves.value_at(time, columns[n], t) for t in edges]
            for p, n in pairs]


def largest_difference(first, second):
    """Largest difference of two records taken at the same phase ends."""
    if len(first) != len(second) or not first:
        raise ValueError(f"{len(first)} and {len(second)} phase ends do not pair up")
    return max(abs(a - b) for a, b in zip(first, second))


def main():
    environment = os.environ
    header, cells = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    vdd = float(environment["SIGNOFF_VDD"])
    vddd = float(environment.get("SIGNOFF_VDDD", vdd))
    base = Path(environment["SIGNOFF_DIR"])
    inputs = list(levels.pairs(levels.bench_levels())[0])

    folders = {}
    for name in ("chosen", "reference"):
        folder = base / name
        folder.mkdir(parents=True, exist_ok=True)
        levels.spiceinit(folder)
        used = header
        if name == "reference":
            used = str(folder / "header.spice")
            Path(used).write_text(reference_header(Path(header).read_text()))
        (folder / "run.sp").write_text(levels.deck(inputs, used, cells, vdd, vddd, probes=PROBES))
        folders[name] = folder

    timed = dict(zip(folders, levels.simulate_all(list(folders.values()))))
    failed = [f"{folders[name]}: {levels.stopped(folders[name]) or f'exit {status}'}"
              for name, (status, _) in timed.items() if status != 0 or levels.stopped(folders[name])]
    if failed:
        print("ngspice failed in " + "; ".join(failed), file=sys.stderr)
        return 1

    chosen, reference = (phase_ends(folders[name], vddd) for name in ("chosen", "reference"))
    w_uv = 1e6 * largest_difference(chosen[0], reference[0])
    y_uv = 1e6 * largest_difference(chosen[1], reference[1])
    frames = {name: levels.read_run(folders[name], vddd)[0] for name in folders}
    for name, results in frames.items():
        for number, (recorded, code, _) in enumerate(results, start=1):
            print(f"{name}_frame{number}_k = {recorded.k}")
            print(f"{name}_frame{number}_first = {recorded.first}")
            print(f"{name}_frame{number}_dout = {code}")
    same = all((a.counts, a.first, a.second, a.k, code_a) == (b.counts, b.first, b.second, b.k, code_b)
               for (a, code_a, _), (b, code_b, _) in zip(frames["chosen"], frames["reference"]))

    print(f"w_difference_uv = {w_uv:.2f}")
    print(f"y_difference_uv = {y_uv:.2f}")
    print(f"same_codes = {int(same)}")
    print(f"chosen_cpu_s = {timed['chosen'][1]:.1f}")
    print(f"reference_cpu_s = {timed['reference'][1]:.1f}")
    if w_uv > LIMIT_UV or y_uv > LIMIT_UV or not same:
        print(f"the chosen options part from the reference by more than {LIMIT_UV} uV or in a code",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
