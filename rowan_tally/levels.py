# ------------------------------------------------------------------------------
# levels.py    eight-level bench of the whole converter
# ------------------------------------------------------------------------------
"""Runs five two-frame simulations side by side and prints the bench figures.

Four runs convert the eight levels in pairs. The fifth converts 1.05 FS and
then the level that the fourth run converts from reset, for the overload
figures. A run that ngspice stops is a failed bench: nothing is retried.

Started by signoff as a command bench, from the project's root, with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_VDDD set.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import frame, loop, waves, word

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1e-9 * 1000 / 24          # 24 MHz
CLOCK_HIGH = 19e-9
RESET_CYCLES = 3                   # rst_n low while the supplies come up
FRAMES = 2
SPICE_LEVELS = ["integrator1", "integrator2", "flash_slice", "flash", "modulator"]
THERMO = [f"t{k}" for k in range(1, 8)]
DOUT = [f"dout{k}" for k in range(14)]
SUPPLIES = ["vdd", "vddd", "vrefp", "vrefn", "vcm"]
CONTROLS = ["rst", "pre", "ffo", "hold", "res", "shift", "up"]


# ==============================================================================
# Levels
# ==============================================================================

def bench_levels():
    """Ideal bin centres nearest eight evenly spaced points over +-0.9 FS.

    The points at +-0.643 FS are replaced by bin centres between 0.85 and
    0.9 FS whose residue lies past 0.8 DELTA (c = 0 or 7), so that the
    second residue decision is exercised in both directions.
    """
    points = [loop.FULL_SCALE * (-0.9 + 1.8 * n / 7) for n in range(8)]
    centres = [loop.bin_centre(u) for u in points]
    centres[1] = outer_residue_bin(-1)
    centres[6] = outer_residue_bin(+1)
    return sorted(centres)


def decision_margin(u):
    """Smallest distance of y from a coarse threshold over the 20 decisions, volts."""
    conversion = loop.convert(u)
    thresholds = [j * loop.DELTA for j in loop.SLICES]
    return min(abs(y - t) for y in conversion.y_trace[:loop.CYCLES] for t in thresholds)


def outer_residue_bin(sign, steps=4000):
    """The bin past 0.8 DELTA of residue whose decisions lie farthest from a threshold.

    A decision that falls within a fraction of a millivolt of a threshold
    may go either way on transistors; the loop then reaches the same K by
    another path whose residue is one DELTA away, and the second decision
    goes unused.
    """
    starts = {}
    for n in range(steps + 1):
        u = sign * loop.FULL_SCALE * (0.85 + 0.05 * n / steps)
        starts.setdefault(loop.convert(u).k, u)
    centres = [loop.bin_centre(u) for u in starts.values()]
    outer = [u for u in centres if sign * loop.convert(u).residue > 0.8 * loop.DELTA]
    if not outer:
        raise ValueError("no bin between 0.85 and 0.9 FS has a residue past 0.8 DELTA")
    return max(outer, key=lambda u: (round(decision_margin(u), 9), -abs(u)))


def pairs(levels):
    """Four runs, each converting two levels about 0.9 FS apart."""
    half = len(levels) // 2
    return [(levels[n], levels[n + half]) for n in range(half)]


OVERLOAD = 1.05 * loop.FULL_SCALE


def runs(levels):
    """The level pairs, then 1.05 FS followed by the first level of the last pair.

    That level is the one nearest mid-scale that a pair converts from reset,
    so its two words must agree.
    """
    level_runs = pairs(levels)
    return level_runs + [(OVERLOAD, level_runs[-1][0])]


# ==============================================================================
# Deck
# ==============================================================================

def edges_for(frames):
    return RESET_CYCLES + frames * frame.FRAME + 1


def deck(inputs, header, netlist, vdd, vddd, cycles=None, probes=()):
    """One simulation converting the inputs (volts) in successive frames.

    cycles ends the run after that many clock periods, and probes are more
    vectors to save and write, such as v(xmodulator.wp).
    """
    stop = (cycles if cycles is not None else edges_for(len(inputs)) + 0.6) * PERIOD
    extra = " ".join(probes)
    includes = "\n".join(f".include {ROOT / 'spice' / name}.spice" for name in SPICE_LEVELS)
    controller = ROOT / "build" / "rtl" / "controller_cosim.vvp"

    def source(sign):
        points = [(0.0, inputs[0])]
        for number, u in enumerate(inputs[1:], start=1):
            step = (RESET_CYCLES + (number - 1) * frame.FRAME + 23.5) * PERIOD
            points += [(step, inputs[number - 1]), (step + 1e-9, u)]
        return " ".join(f"{t:.6g} {0.6 + sign * u / 2:.7f}" for t, u in points)

    title = ", ".join(f"{u:+.6f} V" for u in inputs)
    return f"""* levels: {len(inputs)} frames, {title}
.include {header}
.include {netlist}
{includes}

* ==== supplies, references, bias ====
* Sources ramp from zero in the first 5 ns: the run starts from uic, not from an
* operating point, which ngspice does not find with the latches and the cosim.
Vvdd   vdd_s   0 pwl(0 0 5n {vdd})
Rvdd   vdd_s   vdd 1
Vvddd  vddd_s  0 pwl(0 0 5n {vddd})
Rvddd  vddd_s  vddd 1
Vvrefp vrefp_s 0 pwl(0 0 5n 1.0)
Rvrefp vrefp_s vrefp 10
Vvrefn vrefn_s 0 pwl(0 0 5n 0.2)
Rvrefn vrefn_s vrefn 10
Vvcm   vcm_s   0 pwl(0 0 5n 0.6)
Rvcm   vcm_s   vcm 10
Iibias vdd ibias 10u
Ribias vdd ibias 10meg

* ==== input through 1 kohm, stepped in cycle 23 ====
Vinp inp_s 0 pwl({source(1)})
Rinp inp_s inp 1k
Vinn inn_s 0 pwl({source(-1)})
Rinn inn_s inn 1k

* ==== clock from 50 ohm ====
Vclk clk_s 0 pulse(0 {vddd} {PERIOD / 2} 0.2n 0.2n {CLOCK_HIGH - 0.2e-9} {PERIOD})
Rclk clk_s clk 50
Vrstn rstn 0 pwl(0 0 {(RESET_CYCLES + 0.25) * PERIOD} 0 {(RESET_CYCLES + 0.25) * PERIOD + 0.2e-9} {vddd})

* ==== converter ====
Xmodulator inp inn vrefp vrefn vcm ibias clk rst pre ffo hold res shift up
+ {' '.join(THERMO)} vdd vddd 0 modulator

* ==== reset state ====
* Integrator and CMFB capacitors start near their settled tt values, the rest
* of the circuit at zero; three reset cycles finish the job at every corner.
.ic {_initial_state()}

* ==== controller, co-simulated ====
Aclkin [clk rstn {' '.join(THERMO)}] [clk_d rstn_d {' '.join(t + '_d' for t in THERMO)}] to_digital
.model to_digital adc_bridge(in_low={vddd / 2} in_high={vddd / 2} rise_delay=1p fall_delay=1p)
Acontroller [clk_d rstn_d {' '.join(t + '_d' for t in THERMO)}]
+ [rst_d pre_d ffo_d hold_d res_d shift_d up_d {' '.join(d + '_d' for d in reversed(DOUT))} valid_d ovr_d]
+ controller
.model controller d_cosim(simulation="ivlng" delay=0.3n sim_args=["{controller}"])
Acontrols [rst_d pre_d ffo_d hold_d res_d shift_d up_d {' '.join(d + '_d' for d in reversed(DOUT))} valid_d ovr_d]
+ [rst_a pre_a ffo_a hold_a res_a shift_a up_a {' '.join(reversed(DOUT))} valid ovr] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=0.15n t_fall=0.15n)
{chr(10).join(f"R{name} {name}_a {name} 1k" for name in CONTROLS)}

.save v(clk) {' '.join(f'v({t})' for t in THERMO)} v(rst) {' '.join(f'v({d})' for d in DOUT)}
+ v(valid) v(ovr) {' '.join(f'i(V{s})' for s in SUPPLIES)} i(Iibias) {extra}
.tran 1n {stop} 0 1n uic
.control
run
rusage totiter accept rejected
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) {' '.join(f'v({t})' for t in THERMO)} v(rst) {' '.join(f'v({d})' for d in DOUT)} v(valid) v(ovr) {extra}
{_power_measures(vdd, vddd, len(inputs)) if cycles is None else ""}
.endc
.end
"""


INITIAL = {
    "wp": 0.6, "wn": 0.6, "yp": 0.6, "yn": 0.6, "vcmi": 0.32,
    "bias_p": 0.49, "bias_ota1": 0.735, "bias_ota2": 0.735,
    **{f"{stage}.{node}": 0.32 for stage in ("xint1", "xint2") for node in ("sump", "sumn")},
    **{f"{stage}.xota.{node}": 0.317 for stage in ("xint1", "xint2")
       for node in ("vcmfb", "botp", "botn", "vbnr")},
    **{f"{stage}.xota.{node}": 0.6 for stage in ("xint1", "xint2") for node in ("refp", "refn")},
}


def _initial_state():
    return " ".join(f"v(xmodulator.{node})={volts}" for node, volts in INITIAL.items())


def _power_measures(vdd, vddd, frames):
    start = RESET_CYCLES * PERIOD
    stop = (RESET_CYCLES + frames * frame.FRAME) * PERIOD
    levels = {"vdd": vdd, "vddd": vddd, "vrefp": 1.0, "vrefn": 0.2, "vcm": 0.6}
    lines = []
    for name, volts in levels.items():
        lines.append(f"meas tran current_{name} avg i(V{name}) from={start} to={stop}")
    lines.append(f"let power = -({' + '.join(f'{v} * current_{n}' for n, v in levels.items())})"
                 f" + {vdd} * 10e-6")
    lines.append('echo "power_w = $&power"')
    return "\n".join(lines)


# ==============================================================================
# Reading a run
# ==============================================================================

def read_run(folder, vddd, frames=FRAMES):
    """Frames, codes and power of one finished run."""
    columns = waves.read_wrdata(folder / "waves.txt",
                                ["v(clk)", "v(rst)", "v(valid)", "v(ovr)"]
                                + [f"v({t})" for t in THERMO] + [f"v({d})" for d in DOUT])
    time_axis = columns["time"]
    half = vddd / 2
    edges = waves.rising_edges(time_axis, columns["v(clk)"], half)
    if len(edges) < edges_for(frames):
        raise ValueError(f"{folder}: {len(edges)} clock edges, {edges_for(frames)} expected")

    def bit(name, at):
        return waves.value_at(time_axis, columns[f"v({name})"], at) > half

    counts = [sum(bit(t, edge - 0.3e-9) for t in THERMO) for edge in edges]
    # cycle 0 is the last cycle with rst high: the controller also holds rst in reset
    reset = [bit("rst", edge + 0.5 * PERIOD) for edge in edges if edge + 0.5 * PERIOD <= time_axis[-1]]
    starts = [n for n in range(len(reset) - 1) if reset[n] and not reset[n + 1]]
    if len(starts) < frames:
        raise ValueError(f"{folder}: {len(starts)} frame starts seen, {frames} expected")

    results = []
    for start in starts[:frames]:
        recorded = frame.frame_from_edges(counts, start)
        at = edges[start + frame.FRAME] + 0.5 * PERIOD
        if not bit("valid", at):
            raise ValueError(f"{folder}: VALID low at {at:.4g} s")
        code = sum(bit(d, at) << k for k, d in enumerate(DOUT))
        code -= (1 << 14) if code & (1 << 13) else 0
        if code != recorded.dout:
            raise ValueError(f"{folder}: controller DOUT {code} but the decisions give {recorded.dout}")
        results.append((recorded, code, bit("ovr", at)))
    return results, _power(folder / "ngspice.log")


def _power(log):
    values = [line.split("=")[1] for line in log.read_text().splitlines()
              if line.startswith("power_w =")]
    if len(values) != 1:
        raise ValueError(f"{log}: no power figure")
    return float(values[0])


# ==============================================================================
# Bench
# ==============================================================================

def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {path}" for path in sorted(kit.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder):
    """Runs ngspice in folder; returns its exit status and CPU seconds."""
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def simulate_all(folders):
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        return list(pool.map(simulate, folders))


def stopped(folder):
    """The reason ngspice gave for ending a run early, or None."""
    for line in (folder / "ngspice.log").read_text(errors="replace").splitlines():
        if "Timestep too small" in line or "simulation(s) aborted" in line:
            return line.strip()
    return None


def cycles_of(inputs):
    return edges_for(len(inputs)) + 0.6


def figures(levels, results):
    """Bench figures from the frames of every run, in the order of runs().

    results holds one (Frame, DOUT, OVR) per frame: the eight levels in pair
    order, then the overload frame and the level after it.
    """
    level_runs = pairs(levels)
    if len(results) != 2 * len(level_runs) + 2:
        raise ValueError(f"{len(results)} frames, {2 * len(level_runs) + 2} expected")
    level_frames = results[:-2]
    applied = [u for pair in level_runs for u in pair]
    codes = [code for _, code, _ in level_frames]
    coarse = [(recorded.coarse_k - word.K_OFFSET) / word.K_SPAN * 8192
              for recorded, _, _ in level_frames]
    (_, _, overload_ovr), (_, after_code, after_ovr) = results[-2:]
    _, reference_code, _ = level_frames[-2]
    return {
        "inl_lsb": abs(word.worst(word.endpoint_errors(applied, codes))),
        "error_lsb": abs(word.worst(word.code_errors(applied, codes))),
        "coarse_error_lsb": abs(word.worst(word.code_errors(applied, coarse))),
        "second_decisions": sum(recorded.first in (0, 7) for recorded, _, _ in level_frames),
        "overload_ovr": int(overload_ovr),
        "mid_ovr": sum(int(ovr) for _, _, ovr in level_frames) + int(after_ovr),
        "recovery_lsb": abs(after_code - reference_code),
    }


def main():
    environment = os.environ
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    vdd, vddd = float(environment["SIGNOFF_VDD"]), float(environment.get("SIGNOFF_VDDD",
                                                                          environment["SIGNOFF_VDD"]))
    base = Path(environment["SIGNOFF_DIR"])
    levels = bench_levels()

    folders = []
    for number, inputs in enumerate(runs(levels)):
        folder = base / f"run{number}"
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder)
        (folder / "run.sp").write_text(deck(list(inputs), header, netlist, vdd, vddd))
        folders.append((folder, inputs))

    timed = simulate_all([folder for folder, _ in folders])
    failed = [f"{folder}: {stopped(folder) or f'exit {status}'}"
              for (folder, _), (status, _) in zip(folders, timed) if status != 0 or stopped(folder)]
    if failed:
        print("ngspice failed in " + "; ".join(failed), file=sys.stderr)
        return 1

    results, powers = [], []
    for number, ((folder, inputs), (_, seconds)) in enumerate(zip(folders, timed)):
        frames, power = read_run(folder, vddd)
        powers.append(power)
        print(f"run{number}_cpu_s = {seconds:.1f}")
        for u, (recorded, code, ovr) in zip(inputs, frames):
            results.append((recorded, code, ovr))
            tag = f"frame{len(results)}"
            print(f"{tag}_u_v = {u:.6f}")
            print(f"{tag}_k = {recorded.k}")
            print(f"{tag}_ideal_k = {loop.convert(u).k}")
            print(f"{tag}_dout = {code}")
            print(f"{tag}_first = {recorded.first}")
            print(f"{tag}_second = {recorded.second}")
            print(f"{tag}_ovr = {int(ovr)}")

    for name, value in figures(levels, results).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    level_powers = powers[:len(pairs(levels))]
    print(f"power_mw = {1e3 * sum(level_powers) / len(level_powers):.4f}")
    print(f"cpu_s = {max(seconds for _, seconds in timed):.1f}")
    cycles = sum(cycles_of(inputs) for _, inputs in folders)
    print(f"cpu_per_cycle_s = {sum(seconds for _, seconds in timed) / cycles:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
