# Rowan-Tally

Rowan-Tally is a 14-bit, 1 MS/s incremental ADC for IHP SG13G2. It converts one held differential
sample in a frame of 24 cycles of a 24 MHz clock, with nothing remembered between frames, so a
telemetry multiplexer may change channel at every frame. Full scale is ±0.8 V differential around
0.6 V, the supply is 1.08 to 1.32 V and the temperature range is −40 to 125 °C.

The loop is a second-order CIFF incremental modulator with residue extension. Both feed-forward paths
enter the second integrator through capacitors that are opened in the last integration cycle, so the
second integrator's output is then the residue of the conversion. The same 3-bit flash converts that
residue against thresholds divided by four by capacitor ratios, and once more against thresholds
shifted by a full coarse step when the first residue count lands at an end of its range. There is no
inter-stage amplifier and no second ADC.

## 1 Block diagram

```
        INP/INN ──1 kΩ──┬─────────────────────────────────┐ b1 (CFF1, to VCM in cycle 21)
                        │                                 │
                 ┌──────▼──────┐  w   ┌────────────┐     ▼   y   ┌──────────────┐ T1..T7
 VREFP/VREFN ───►│ integrator1 ├──┬──►│ integrator2├─────────┬──►│ flash        ├──┬──► controller ─► DOUT[13:0]
                 │ 7 dac_unit  │  │   │ a2 = 1/2   │         │   │ 7 slices,    │  │    (SV)         VALID, OVR
                 │ a1 = 1/2    │  └──►│ b2 (CFF2)  │         │   │ ref_lines    │  │      │
                 └──────▲──────┘      └────────────┘         │   └──────────────┘  │      │ rst pre ffo hold res shift up
                        └───────────── unit selects T1..T7 ◄──────────────────────┘      ▼
                                                       clock_gen, switch_driver ◄──── CLK 24 MHz
             IBIAS 10 µA ──► bias (cascode mirror, VCMI) ──► OTAs, comparators
```

The word is K = 4·Σ(21 − i)·m_i + r over the twenty coarse counts m_i and the residue count r, and
DOUT = round(8192·(K − 2943.5)/2940) in two's complement.

## 2 Results

The figures below are of the whole circuit and its blocks on transistors (schematic, no layout yet).
Unless a line says otherwise they come from the clean-clone `.ci/run` of commit 25a74dd on
2026-12-21, with an empty HOME, whose `signoff run signoff/rowan_tally.toml` ended SIGNOFF OPEN.
Bold figures miss, and each stands in `signoff/pending` with its reason.

### 2.1 Whole converter

The `levels` bench converts the eight levels in four two-frame runs, and 1.05 FS followed by the
level nearest mid-scale (−0.1027 V) in a fifth run. The fourth run converts that level from reset, so
the two words must agree.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| linearity_typical, linearity | `levels.inl_lsb` | ≤ 4 (tt), ≤ 10 LSB14 | 0.377 | **97.08** on the bench's frames, **218** after power-up or a distant level | 1.632 |
| conversion | `levels.error_lsb` | ≤ 164 LSB14 | 0.378 | 114.2 on the bench's frames, **178** on the first frame after power-up | 2.894 |
| power | `levels.power_mw` | ≤ 6 mW (tt) | 1.584 | 1.260 | 1.934 |
| second_decisions | `levels.second_decisions` | ≥ 2 | 2 | **0** | **0** |
| — | `levels.coarse_error_lsb` (coarse counts alone) | — | 9.75 | 118.4 | 4.18 |
| overload_flag | `levels.overload_ovr` | ≥ 1 | 1 | 1 | 1 |
| overload_clear | `levels.mid_ovr` | ≤ 0 | 0 | 0 | 0 |
| overload_recovery | `levels.recovery_lsb` | ≤ 1 LSB14 | **3** | **643** | 0 |
| flash_codes | `flash_codes.wrong_codes` of 56 | ≤ 0 | 0 | **29** | 0 |

At tt the eight levels give exactly their ideal K (297, 3322, 320, 4078, 1810, 5567, 2566 and 5590),
as they did before this change. The word after the overload frame is one count of K higher than the
same level's word from reset at tt. At ss_cold the frame that follows a frame near full scale
converts wrong, and the overload frame leaves the integrators far from reset (doc/failures.rst 1.8).
Under the options of this change (section 2.3) the outer levels use the second residue decision
at tt, but not at ss_cold and ff_hot (1.6).

At ss_cold the bench's figures hold for its own frames alone. Each `levels` run starts from
initialised integrator and CMFB nodes and converts only its own pair, so the bench converts no first
frame after power-up and no frame after a distant level. A power-up run of the whole converter at
ss_cold outside CI, on the circuit of commit 8044722, converts such frames wrong. The first frame
after power-up at −0.7199 V reads K 362 against the ideal 298, an error of 178 LSB14 before any fit.
The level +0.5280 V (ideal K 4884) reads 4842 after power-up and 4893 after −0.3079 V, and −0.3079 V
(ideal 1812) reads 1822 after power-up and 1871 after +0.5280 V. Over these frames the endpoint error
after the fit is 218 LSB14. The causes are the first integrator's settling at ss_cold (section 2.2)
and integrators that are not back at their reset state when a frame starts (doc/failures.rst 1.10).
The run is not a bench of the project, so CI does not repeat it, and the case stands in
`signoff/pending` as `conversion_ss_cold`.

In that run the supplies and references ramp from zero in 50 ns (the references through 10 Ω into the
on-chip decoupling, the supplies through 1 Ω), the 24 MHz clock comes from 50 Ω with 0.3 ns edges,
rst_n is held low for four cycles, and the input comes through 1 kΩ per side and changes at the
rising edge that starts cycle 0 of its frame.

### 2.2 Blocks

The table gives every block row at −40, 27 and 125 °C of each corner.

| row | figure | limit | tt (−40 / 27 / 125 °C) | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ota1_gain | `ota1_loop.gain_db` | ≥ 66 dB | 72.63 / 71.19 / 67.62 | 68.00 / 67.63 / **63.53** | 74.56 / 72.84 / 67.57 |
| ota1_phase_margin | `ota1_loop.pm_deg`, lower of both phases | ≥ 60° | 81.1 / 91.5 / 88.3 | **55.8** / 69.6 / 92.4 | 85.4 / 84.0 / 80.4 |
| int1_settling | `int1_step.settle_ns`, ideal phase sources | ≤ 18 ns | 9.34 / 14.17 / 16.43 | **18.13** / **17.42** / **18.20** | 10.32 / 12.22 / 14.54 |
| ota2_phase_margin | `ota2_loop.pm_deg`, lower of both phases | ≥ 60° | 88.8 / 97.9 / 93.9 | 65.4 / 77.9 / 100.6 | 91.3 / 89.8 / 87.1 |
| int1_startup | `startup.int1_cm_mv` | ≤ 20 mV | 1.16 / 1.89 / 7.47 | 7.72 / 3.01 / 3.13 | 8.61 / 10.58 / 16.84 |
| int2_startup | `startup.int2_cm_mv` | ≤ 20 mV | 1.70 / 1.15 / 6.63 | **38.82** / 8.86 / 2.98 | 7.34 / 9.59 / 16.10 |
| dac_timing | `dac_timing.w_error_uv` | ±50 µV | 0.24 / −0.05 / −0.16 | −0.27 / −1.45 / −0.56 | −0.02 / −0.01 / −0.08 |
| strobe_margin | `clocks.strobe_phi2d_ns` | ≥ 3 ns | 3.67 / 3.79 / 3.94 | 4.12 / 3.97 / 3.95 | 3.51 / 3.64 / 3.79 |

The `int1_step` bench drives the first integrator's switches from ideal pulse sources and starts its
CMFB lines at their ideal values, so its settling times are not those of the integrator in the
converter, above all at −40 °C. In a run outside CI on the circuit of commit 8044722 the modulator's
own clock_gen and switch_driver drove the integrator, with integrator 2 and the flash as its load and
the DAC selects and controls through kit buffers. w stepped by 0.217 V differential (input −0.548 V
with three units high, the loop's largest step inside ±0.9 FS) in the second integrating cycle after
reset. The settling time runs from the rise of dac_phi2d to the last time w lies outside 0.1 % of
its settled value, which was read with phase 2 of that one cycle made 40 ns longer. The table gives
the figures of that run.

| corner | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt | 15.9 ns | 14.4 ns | 9.6 ns |
| ss_cold | **38.5 ns** | **27.2 ns** | 17.4 ns |
| ff_hot | 10.8 ns | 9.2 ns | 13.2 ns |

The row therefore fails at ss_cold at −40 and 27 °C, by up to twice its limit. At −40 °C w is still
11 % short of its step when the 24 MHz phase ends, 16.3 ns after dac_phi2d. At 125 °C the bench's
18.20 ns misses, while the driven integrator settles in 17.4 ns. At tt and −40 °C the row holds with
2 ns of margin. The ss_cold figures of the bench are bold at all three temperatures for these
reasons.

`slice_offset` (σ of 30 seeds at tt, ≤ 5 mV) is 2.36 mV. The ideal loop (`ideal_range`, no corner)
converts to within **92.4** LSB14 over ±1.0 FS against a row of 2 LSB14: it overflows from 0.98 FS
(doc/design_review.rst, C4).

### 2.3 Simulation options and cost

Every bench runs with `method=gear reltol=1e-4 xtrtol=7 klu cshunt=1e-15`, set once in `[spice]`.
`cshunt` puts 1 fF from every net to ground, the estimated wire load of the smallest nets. Without
it the transistor model returned NaN on devices at nets with only junction capacitance, and ngspice
restarted every smaller step from that NaN, so the run stopped with "timestep too small"
(doc/failures.rst 1.9). `xtrtol` keeps the usual truncation factor in decks with XSPICE
devices. No run is retried: a run that stops fails its bench. All fifteen `levels` runs of the CI run
completed.

`make options-check` converts the first level pair under these options and under the reference
options (gear, reltol 1e-4, `xtrtol=7`, the sparse solver and the same wire load) and compares w and
y at every phase end. On 2026-12-21, on the circuit and options of commit 25a74dd, it passed.

| corner | largest w difference | largest y difference | codes | CPU-s, chosen / reference |
|---|---|---|---|---|
| tt | 0.59 µV | 3.59 µV | the same | 938 / 1061 |
| ss_cold | 1.94 µV | 14.57 µV | the same | 992 / 1097 |

Tolerances that would meet the plan's 12 CPU-s a simulated cycle move y by 0.15 to 2 mV against the
reference over a frame (doc/failures.rst 5.5), which is a tenth of a residue step, so they are not
used. The budget is therefore missed and stands in `signoff/pending` as `run_time`.

The table gives the CPU of each bench at each corner. The `levels` figures are the five runs of the
CI run, which shared the eight cores with up to fifteen other simulations. The others are the
user CPU of `signoff sim signoff/rowan_tally.toml BENCH --corner CORNER` on the same circuit and
options on 2026-12-21, with up to twenty simulations sharing the cores.

| bench | runs a corner | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| levels | 5 two-frame runs | 4551 s | 4837 s | 4527 s |
| flash_codes | 4 modes | 788 s | 822 s | 789 s |
| dac_timing | 3 temperatures | 819 s | 786 s | 826 s |
| startup | 3 temperatures | 571 s | 567 s | 620 s |
| ota1_loop | 3 temperatures | 113 s | 105 s | 121 s |
| int1_step | 3 temperatures | 91 s | 93 s | 94 s |
| clocks | 3 temperatures | 55 s | 59 s | 59 s |
| ota2_loop | 3 temperatures | 31 s | 38 s | 36 s |
| slice_offset | 30 seeds, tt only | 1005 s | — | — |

The whole circuit has 1047 PSP devices and 223 MIM capacitors; the flash holds 532 of the devices.
`levels.cpu_per_cycle_s` is 17.30, 18.39 and 17.21 CPU-s a simulated cycle at tt, ss_cold and ff_hot
(the plan allows 12), and a two-frame run takes 900 to 980 CPU-s. The clean-clone `.ci/run` took
2871 s of wall time and 22,365 s of CPU on eight cores, against the aim of 30 minutes and 3 CPU-hours;
before this change it took 7150 s and 47,980 s.

## 3 Use

The project needs these tools on the PATH: `signoff` (the sign-off command of this machine), xschem,
ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, GNU make and Python 3.11, with the IHP SG13G2
kit under `PDK_ROOT` (default `/opt/pdk`). Only a `signoff run` whose last line is SIGNOFF PASS is
signed off. OPEN means that every failing item stands in `signoff/pending` with its reason.

The commands below do the work.

| command | what it does |
|---|---|
| `make levels` | netlists the schematics, builds the controller for d_cosim and converts the eight levels and the overload pair at the typical corner (five two-frame runs side by side) |
| `make test` | builds everything, runs the unit tests and the controller's word test, prints `signoff/pending` and runs `signoff run signoff/rowan_tally.toml` |
| `make options-check` | converts the first level pair at tt and at ss_cold under the options of `[spice]` and under the reference options, and compares w, y and the codes |

CI runs `.ci/run`, which calls `make test` on a clean clone and prints its wall time and CPU.

## 4 Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf cells, flat schematics of kit devices |
| `tools/` | the generators of the leaf schematics (`python3 tools/cells/NAME.py`) |
| `spice/` | the levels above the leaves, hand-written subcircuits |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice decks, one for each bench, and `checks.toml`, which adds the benches that run outside sign-off |
| `rowan_tally/` | the ideal loop, the word, and the command benches (`levels`, `flash_codes`, `range`, `options_check`) |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `tests/` | unit tests, the word test in Icarus, and their inputs in `tests/cases/` |
| `doc/` | the design review and the record of design failures |
