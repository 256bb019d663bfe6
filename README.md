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

The table below gives the figures of the whole circuit and its blocks on transistors (schematic,
no layout yet). Each figure names the run that made it: `signoff sim signoff/rowan_tally.toml BENCH
--corner CORNER`, or the CI run of `signoff run`.

### 2.1 Whole converter

From `signoff sim signoff/rowan_tally.toml BENCH --corner CORNER`, one bench at one corner, on
2026-12-20 (levels: the level set of this release, outer levels at ±0.8923 FS; overload: the
reference frame and the overload pair in two runs side by side).

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| linearity_typical, linearity | `levels.inl_lsb` | ≤ 4 (tt), ≤ 10 LSB14 | 0.377 | **104.9** | 1.632 |
| conversion | `levels.error_lsb` | ≤ 164 LSB14 | 0.378 | 114.2 | 2.894 |
| power | `levels.power_mw` | ≤ 6 mW (tt) | 1.577 | 1.255 | 1.925 |
| second_decisions | `levels.second_decisions` | ≥ 2 | **0** | **0** | **0** |
| — | `levels.coarse_error_lsb` (coarse counts alone) | — | 6.97 | 118.4 | 6.97 |
| — | `levels.cpu_s`, CPU of the slowest two-frame run | — | 1945 s | 1987 s | 1806 s |
| overload_flag | `overload.overload_ovr` | ≥ 1 | 1 | 1 | 1 |
| overload_clear | `overload.mid_ovr` | ≤ 0 | 0 | 0 | 0 |
| overload_recovery | `overload.recovery_lsb` | ≤ 1 LSB14 | **2** | **633** | 0 |
| flash_codes | `flash_codes.wrong_codes` of 56 | ≤ 0 | 0 (2026-12-19) | **29** | 0 |

All eight levels give exactly their ideal K at tt. At ss_cold the frame that follows a frame near
full scale converts wrong (doc/failures.rst 1.8), and at every corner the outer levels reach their K
without the second residue decision (1.6). The CPU times are of runs that shared the eight cores
with seven to ten other simulations. A profile of the first ten cycles of a two-frame run on one
core gave 290 s, so a two-frame run takes about 1500 s against the 12 minutes of the plan. The
sign-off step of the clean-clone CI run of 2026-12-19 took 7676 s, and the CI run after it stopped at
CI's limit of 7200 s (doc/failures.rst 5.4). With the overload bench and the block decks made
shorter, the clean-clone `.ci/run` of commit 1f22386 (2026-12-20, empty HOME) took 7150 s of wall
time and 47,980 s of CPU, and ended SIGNOFF OPEN. The order of the project's rows has changed since
to start the overload runs earlier; `.ci/run` prints its own wall time at the end.

### 2.2 Blocks

tt from `signoff sim ... --corner tt` on 2026-12-20, at −40, 27 and 125 °C; the worst value over
tt, ss_cold and ff_hot (nine values) from the CI run of 2026-12-19, whose circuits are unchanged
here, but for dac_timing, whose nine values come from the CI run of 1f22386.

| row | figure | limit | tt (−40 / 27 / 125 °C) | worst of nine |
|---|---|---|---|---|
| ota1_gain | `ota1_loop.gain_db` | ≥ 66 dB | 72.5 / 71.0 / 67.6 | **63.5** (ss_cold, 125 °C) |
| ota1_phase_margin | `ota1_loop.pm_deg`, lower of both phases | ≥ 60° | 80.5 / 91.4 / 88.3 | **55.1** (ss_cold, −40 °C) |
| int1_settling | `int1_step.settle_ns` | ≤ 18 ns | 9.11 / 14.17 / 16.40 | **18.18** (ss_cold, 125 °C) |
| ota2_phase_margin | `ota2_loop.pm_deg`, lower of both phases | ≥ 60° | 88.2 / 98.1 / 94.1 | met at all nine |
| int1_startup | `startup.int1_cm_mv` | ≤ 20 mV | 0.69 / 2.36 / 7.90 | met at all nine |
| int2_startup | `startup.int2_cm_mv` | ≤ 20 mV | 1.34 / 1.53 / 7.00 | **38.6** (ss_cold, −40 °C) |
| slice_offset | `slice_offset.offset_mv`, sigma of 30 seeds | ≤ 5 mV | 2.27 (deck that also searched the coarse threshold; its residue search is unchanged) | tt only (the row sets 30 samples at tt) |
| dac_timing | `dac_timing.w_error_uv` | ±50 µV | −0.11 to 0.31 (0.5 mV past the trip point) | met at all nine, −0.11 to 0.59 (CI run of 1f22386) |
| strobe_margin | `clocks.strobe_phi2d_ns` | ≥ 3 ns | 3.50 to 4.08 (2026-12-19) | ss_cold 3.94; ff_hot 3.50 |

The ideal loop (`ideal_range`, no corner) converts to within 92.4 LSB14 over ±1.0 FS against a
row of 2 LSB14: it overflows from 0.98 FS (doc/design_review.rst, C4).

Bold figures miss; each stands in `signoff/pending` with its reason.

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
