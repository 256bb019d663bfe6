# ------------------------------------------------------------------------------
# flash_codes.py    thermometer codes of the flash in every mode
# ------------------------------------------------------------------------------
"""Steps y across every threshold of every mode and counts wrong codes.

Each mode is one deck: the clock generator and switch driver make the
phases and mode lines from static controls, y steps 2 mV below and above
each slice threshold in turn, and the code is read before each CLK rise.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import levels, waves
from .loop import DELTA

STEP = DELTA / 4                   # one threshold unit at y
MARGIN = 2e-3
MODES = {                          # res shift up, and the units of slice j
    "coarse":  ((0, 0, 0), lambda j: 4 * j),
    "residue": ((1, 0, 0), lambda j: j),
    "up":      ((1, 1, 1), lambda j: j + 4),
    "down":    ((1, 1, 0), lambda j: j - 4),
}
SLICES = range(-3, 4)


def thresholds(mode):
    return [MODES[mode][1](j) * STEP for j in SLICES]


def stimulus(mode):
    """y of each cycle: 2 mV below, then above, each threshold."""
    return [t + sign * MARGIN for t in thresholds(mode) for sign in (-1, 1)]


def expected(mode, y):
    return sum(1 for t in thresholds(mode) if y > t)


def deck(mode, header, netlist, vddd):
    period = levels.PERIOD
    values = stimulus(mode)
    controls = dict(zip(("res", "shift", "up"), MODES[mode][0]))

    def source(sign):
        points = [(0.0, values[0])]
        for cycle, y in enumerate(values[1:], start=1):
            change = cycle * period
            points += [(change, values[cycle - 1]), (change + 1e-9, y)]
        return " ".join(f"{t:.6g} {0.6 + sign * y / 2:.7f}" for t, y in points)

    stop = (len(values) + 1.9) * period
    lines = "\n".join(f"V{name} {name}_s 0 {vddd * level}\nR{name} {name}_s {name} 1k"
                      for name, level in [("rst", 0), ("pre", 0), ("ffo", 0), ("hold", 0),
                                          *controls.items()])
    return f"""* flash_codes: {mode} thresholds
.include {header}
.include {netlist}
.include {levels.ROOT / 'spice' / 'flash_slice.spice'}
.include {levels.ROOT / 'spice' / 'flash.spice'}

Vvdd   vdd_s   0 {os.environ.get('SIGNOFF_VDD', vddd)}
Rvdd   vdd_s   vdd 1
Vvddd  vddd_s  0 {vddd}
Rvddd  vddd_s  vddd 1
Vvrefp vrefp_s 0 1.0
Rvrefp vrefp_s vrefp 10
Vvrefn vrefn_s 0 0.2
Rvrefn vrefn_s vrefn 10
Vvcm   vcm_s   0 0.6
Rvcm   vcm_s   vcm 10
Iibias vdd ibias 10u
Ribias vdd ibias 10meg
xbias ibias vcmi bias_ota1 bias_ota2 bias_p vdd 0 bias
xdecap_refp vrefp 0 cap_cmim w=70u l=70u m=3
xdecap_refn vrefn 0 cap_cmim w=70u l=70u m=3
xdecap_cm   vcm   0 cap_cmim w=70u l=70u m=3

* y through the second integrator's output resistance, about 1 kohm
Vyp yp_s 0 pwl({source(1)})
Ryp yp_s yp 1k
Vyn yn_s 0 pwl({source(-1)})
Ryn yn_s yn 1k

Vclk clk_s 0 pulse(0 {vddd} {period / 2} 0.2n 0.2n {levels.CLOCK_HIGH - 0.2e-9} {period})
Rclk clk_s clk 50
{lines}
xclock clk phi1 phi1e phi2 phi2d strobe vddd 0 clock_gen
xdriver phi1 phi1e phi2 phi2d rst pre ffo hold res shift up
+ i1_top i1_topb i1_int i1_intb i1_rx i1_rxb i1_ro i1_rob
+ i2_smp i2_smpb i2_top i2_topb i2_vcm i2_vcmb i2_int i2_intb
+ ff1_in ff1_inb ff1_vcm ff1_vcmb ff2_w ff2_wb ff2_vcm ff2_vcmb i2_rx i2_rxb i2_ro i2_rob
+ cf1 cf1b cf2 cf2b dac_phi1 dac_phi1b dac_phi2d mode_c mode_r mode_u mode_d vddd 0 switch_driver
xflash yp yn vrefp vrefn vcm vcmi phi1 phi2 phi2d strobe mode_c mode_r mode_u mode_d bias_p
+ t1 t2 t3 t4 t5 t6 t7 vdd vddd 0 flash

.save v(clk) {' '.join(f'v(t{k})' for k in range(1, 8))}
.tran 1n {stop} 0 1n
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) {' '.join(f'v(t{k})' for k in range(1, 8))}
.endc
.end
"""


def read_codes(folder, mode, vddd):
    """Codes of each stimulus cycle, read just before the CLK rise that ends it."""
    columns = waves.read_wrdata(folder / "waves.txt", [f"v(t{k})" for k in range(1, 8)])
    time_axis = columns["time"]
    edges = waves.rising_edges(time_axis, columns["v(clk)"], vddd / 2)
    values = stimulus(mode)
    if len(edges) < len(values) + 1:
        raise ValueError(f"{folder}: {len(edges)} clock edges, {len(values) + 1} expected")

    # the decision on the y of cycle n is made at the end of phase 1 of cycle n + 1
    codes = []
    for cycle in range(len(values)):
        at = edges[cycle + 1] - 0.3e-9
        bits = [waves.value_at(time_axis, columns[f"v(t{k})"], at) > vddd / 2 for k in range(1, 8)]
        codes.append(bits)
    return codes


def check(mode, codes):
    """Wrong codes: not a thermometer code, or not the expected count."""
    wrong = 0
    for y, bits in zip(stimulus(mode), codes):
        count = sum(bits)
        thermometer = bits == [True] * count + [False] * (7 - count)
        wrong += not (thermometer and count == expected(mode, y))
    return wrong


def main():
    environment = os.environ
    vddd = float(environment.get("SIGNOFF_VDDD", environment["SIGNOFF_VDD"]))
    base = Path(environment["SIGNOFF_DIR"])
    folders = {}
    for mode in MODES:
        folder = base / mode
        folder.mkdir(parents=True, exist_ok=True)
        levels.spiceinit(folder)
        (folder / "run.sp").write_text(deck(mode, environment["SIGNOFF_HEADER"],
                                            environment["SIGNOFF_NETLIST"], vddd))
        folders[mode] = folder

    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        results = dict(zip(folders, pool.map(levels.simulate, folders.values())))
    failed = [str(folders[mode]) for mode, (status, _) in results.items() if status != 0]
    if failed:
        print(f"ngspice failed in {', '.join(failed)}", file=sys.stderr)
        return 1

    wrong, checked = 0, 0
    for mode, folder in folders.items():
        codes = read_codes(folder, mode, vddd)
        errors = check(mode, codes)
        print(f"wrong_{mode} = {errors}")
        wrong += errors
        checked += len(codes)
    print(f"wrong_codes = {wrong}")
    print(f"codes_checked = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
