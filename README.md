# syltrimref

syltrimref is a 1.200 V bandgap voltage reference for a wearable biosignal chip, in IHP SG13G2.
It runs from a 2.7 to 3.6 V battery over -20 to 85 C and is trimmed once, at 25 C, without an
oven. A Brokaw core of npn13G2 devices (Q1 four units, Q2 32 units) sets VB, a two-stage error
amplifier drives VREF, and a divider feeds VB = 0.870 VREF back to the bases. A 16-position
switched rppd array in R2 sets the PTAT slope. Eight npn13G2 heaters beside the pair, stacked two
high and driven with about 0.9 mA, warm the pair and R1/R2 by about 15 K. In test mode the sequencer steps the codes
with the heater off and then on, and the code whose VREF does not move under heating has its
curvature peak near 32.5 C, the middle of the range.

```
 VDD ──┬──────────────┬──────────────┬──────────────┬──────────────┐
       │ load         │ amp          │ bias         │ startup      │ heater
       │ RL1   RL2    │ two-stage,   │ divider to VB│ injects into │ 40 x VREF/R from
       │ D1    D2 ────┤ indirect     │ VREF-referred│ VREF until   │ an hv PMOS into HC
       │ MC1   MC2 hv │ Miller       │ currents (NB)│ the bias     │      │
       │ cascodes     │      OUT ────┼── VREF ──────┼── flows      │      │
 ┌─────┴──────────────┴──────────────┴────┴─VB─────┴──────────────┴──────┴─────┐
 │ core: Q1, Q2, R1, tapped R2 with 15 lv NMOS tap switches, 4 x 2 heaters, VSSH│
 └──────────────────────────────────────────────────────────────────────────────┘
 TCLK RSTN TEST TRIM[3:0] ──► trimseq (SystemVerilog, VDDD) ──► sg13g2_buf_1 ──► TAP[15:1], HEAT
```

## Results

Every figure is from the transistor schematic, because no block is drawn yet. All of them come
from `bash .ci/run` in a clean clone of commit f2fe63e on 2026-12-23 (`signoff run
signoff/syltrimref.toml`, whose table is `build/signoff/syltrimref/spec/table.md`). An earlier
run of commit b874566 gave the same figures, and the commits after f2fe63e change comments and
documents only. A dash is a
run that gave no figure. Every row not met, and every part not built, is listed in
`signoff/pending`.

| figure | bench | tt | slow_cold | fast_hot | specification |
|---|---|---|---|---|---|
| tempco after the procedure's code | tempco | 6.06 ppm/C | - | 8.62 ppm/C | 35 ppm/C |
| tempco, 30 mismatch seeds at tt, worst | tempco | 17.6 ppm/C | | | 60 ppm/C |
| procedure's code and best code | tempco | 7 and 7 | - | 6 and 6 | |
| code error in test mode | testmode | 0 | - | 0 | 1 code |
| VREF read in normal mode at the code found | testmode | 1.1990 V | - | 1.2017 V | 1.194 to 1.206 V at tt, 1.188 to 1.212 V |
| heater power | testmode | 1.506 mW | - | 1.657 mW | 1.5 mW within 15 % (stretch) |
| largest npn13G2 VCE | testmode | 0.82 V | - | 0.82 V | 1.3 V |
| transient reading against DC | testmode | 920 uV | - | 583 uV | 100 uV (project row, unmet) |
| heater-on coupling without heating | tempco | 10 uV | - | 20 uV | 30 uV (project row) |
| PSRR at 1 kHz, worst of codes 0 and 15 | psrr | 71.0 dB | 68.3 dB | 75.2 dB | 50 dB |
| phase margin, worst of codes 0 and 15 | loop | 93.6 deg | 93.8 deg | 92.9 deg | 55 deg |
| gain margin, worst of codes 0 and 15 | loop | 28.9 dB | 27.2 dB | 9.5 dB | 10 dB (project row, unmet) |
| start-up error 50 us after the supply ramp | startup | 0.07 % | 0.12 % | 0.09 % | 1 % |
| start-up error 50 us after a late VDDD | startup | 0.07 % | 0.11 % | 0.08 % | 1 % (project row) |
| supply current, heater off, sampling load running | supply | 15.8 uA | | | 40 uA at tt |

At slow_cold the tempco and testmode benches stop, because their DC sweeps reach a second,
latched state of the loop and the benches refuse it (see `doc/design_notes.rst`).

In the run of f2fe63e the benches took, at tt, slow_cold and fast_hot: testmode 612, 609 and
635 s, tempco 61, 343 and 237 s, startup 222, 243 and 255 s, loop 39, 68 and 208 s, and psrr 21,
55 and 248 s. They ran side by side on 8 cores, with the 30 mismatch samples of tempco, and the
whole check took 949 s.

## Commands

The main job at typical (test mode with the sequencer, the procedure's code, VREF, and the tempco
at that code) is

    make typical

and the tests (pytest, then `signoff run` on every configuration in `signoff/`) are

    make test

Both install the Python packages they need (`requirements.txt`), build the sequencer for
d_cosim and draw the core (`make layout`, which writes `build/gds/core.gds`) first. CI runs
`.ci/run`, which installs `make` and then calls `make test`. The bench `loop` can also be run
with its break moved, outside CI, by `make loop-crosscheck`.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with numpy, scipy and pytest,
a Python with KLayout's `klayout.db` module (`PYTHON_EXE`), Magic and netgen (which `signoff`
runs for extraction and LVS), the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off
command installed on the machine. `signoff run` prints one verdict on its last line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block (core, load, amp, bias, startup, heater, wires, tapbuf), the macro `bgr` and the whole IP `syltrimref` |
| `rtl/` | the test-mode sequencer `trimseq` |
| `benches/` | the ngspice deck and the Python command benches that signoff runs, and one block bench (`benches/blocks/`) |
| `python/syltrimref/` | the trim procedure and the measurements |
| `tests/` | pytest cases; inputs written here go in `tests/cases/` |
| `layout/` | the klayout.db script that draws the core |
| `signoff/` | the configurations (`syltrimref.toml` for the whole IP, `core.toml` for the drawn core), the locked limits and the pending list |
| `doc/` | design review, design notes and the core's layout |
