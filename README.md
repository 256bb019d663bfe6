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

RESULTS_TABLE

## 3 Use

The project needs these tools on the PATH: `signoff` (the sign-off command of this machine), xschem,
ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, GNU make and Python 3.11, with the IHP SG13G2
kit under `PDK_ROOT` (default `/opt/pdk`). Only a `signoff run` whose last line is SIGNOFF PASS is
signed off. OPEN means that every failing item stands in `signoff/pending` with its reason.

Two commands do the work:

| command | what it does |
|---|---|
| `make levels` | netlists the schematics, builds the controller for d_cosim and converts the eight levels at the typical corner (about half an hour on four cores) |
| `make test` | builds everything, runs the unit tests and the controller's word test, prints `signoff/pending` and runs `signoff run signoff/rowan_tally.toml` |

CI runs `.ci/run`, which calls `make test` on a clean clone.

## 4 Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf cells, flat schematics of kit devices |
| `tools/` | the generators of the leaf schematics (`python3 tools/cells/NAME.py`) |
| `spice/` | the levels above the leaves, hand-written subcircuits |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice decks, one for each bench |
| `rowan_tally/` | the ideal loop, the word, and the command benches (`levels`, `overload`, `range`) |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `tests/` | unit tests, the word test in Icarus, and their inputs in `tests/cases/` |
| `doc/` | the design review and the record of design failures |
