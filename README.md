# syltrimref

syltrimref is a 1.200 V bandgap voltage reference for a wearable biosignal chip, in IHP SG13G2.
It runs from a 2.7 to 3.6 V battery over -20 to 85 C and is trimmed once, at 25 C, without an
oven. A Brokaw core of npn13G2 devices (Q1 four units, Q2 32 units) sets VB, a two-stage error
amplifier drives VREF, and a divider feeds VB = 0.870 VREF back to the bases. A 16-position
switched rppd array in R2 sets the PTAT slope. Eight npn13G2 heaters beside the pair, stacked two
high and driven with about 0.9 mA, warm the pair and R1/R2 by about 15 K. In test mode the sequencer steps the codes
with the heater off and then on, and the code whose VREF does not move under heating has its
curvature peak near 32.5 C, the middle of the range.

Beside that test mode, which the specification's rows judge, a lock-in test mode serves silicon,
where the heaters warm the pair by tens of millikelvin rather than 15 K. A steered driver sends
about 34 mA either into 16 single npn13G2 heaters in a ring around the pair or into dump heaters
300 um away, as a 1 kHz square wave, so the die's power and the supply current do not move. The
tester reads VREF's component in phase with the steering at each code, and a line through those
readings gives the code.

```
 VDD ──┬──────────────┬──────────────┬──────────────┬──────────────┬──────────────┐
       │ load         │ amp          │ bias         │ startup      │ heater       │ steer
       │ RL1   RL2    │ two-stage,   │ divider to VB│ injects into │ 40 x VREF/R  │ 100 x VREF/R,
       │ D1    D2 ────┤ indirect     │ VREF-referred│ VREF until   │ from an hv   │ switched to HN
       │ MC1   MC2 hv │ Miller       │ currents (NB)│ the bias     │ PMOS into HC │ or to 16 dump
       │ cascodes     │      OUT ────┼── VREF ──────┼── flows      │      │       │ heaters  │
 ┌─────┴──────────────┴──────────────┴────┴─VB─────┴──────────────┴──────┴───────┴──────────┴─┐
 │ core: Q1, Q2, R1, tapped R2 with 15 lv NMOS tap switches, 4 x 2 heaters on HC,             │
 │ 16 near heaters on HN, VSSH                                                                │
 └────────────────────────────────────────────────────────────────────────────────────────────┘
 TCLK RSTN TEST LOCKIN TRIM[3:0] ──► trimseq (SystemVerilog, VDDD) ──► sg13g2_buf_1
                                     ──► TAP[15:1], HEAT, STEN, STEER
```

## Results

Every row comes from `bash .ci/run` in a clean clone of commit ffff191 on 2026-12-24, with an
empty HOME and the distribution's own python3 first on PATH (`signoff run` on every configuration,
the main one's table in `build/signoff/syltrimref/spec/table.md`), unless it names another run.
That run took 54 min 40 s. The core (pair, R1, R2, trim array, heaters) is simulated from the Magic
extraction of its drawn layout, which passes DRC, LVS and its own rows (`signoff/core.toml`,
SIGNOFF PASS). The load and the bias are drawn too and pass DRC, LVS and their own rows
(`signoff/load.toml`, `signoff/bias.toml`, both SIGNOFF PASS), but the main configuration does not
simulate their extractions yet. The other analog blocks are not drawn, and every block but the
core is simulated from its transistor netlist with estimated wire loads. The model's figures come
from the Verilog-A model fitted at the same corner.

The main configuration ended SIGNOFF FAIL in that run for one reason: the heater coupling row,
listed as unmet since the CI run of 346f826, was met at all three corners, so its pending row had
to go. It is removed now, and the CI run of da80e93 had read the same figures. The next clean-clone
CI run, of 7291f96, took 59 min 20 s, printed the same table and ended SIGNOFF OPEN (exit 0), with
every configuration passed. The clean-clone CI runs of d2471dd and 4532ea0, after the sequencer's HEAT,
STEN and STEER were gated with their clears, took 65 min 43 s and 66 min 46 s and ended the same
way, and so did those of e53c20e, after each clear took a redundant ~RSTN term, and 03458be, in
80 min 10 s and 73 min 46 s. Every figure of signoff's table in all four reads as in the table
below at its precision, but the flow's slack, which the table gives from the runs of e53c20e and
03458be. Every other row was
met, apart from the three unmet rows listed in `signoff/pending` (VREF noise, d(k) noise and the
lock-in noise, all set by the present amplifier). The earlier CI runs of da80e93 and 0264d9b had
failed on one or two of tempco's 30 mismatch seeds, whose settle run stopped on its first step at a
HEAT heater (samples 13 and 26). The settle run now tries its starts in turn, the last near the
live state with a ten times shorter first step (`benches/bench.py`), and both samples pass through
those starts. The datasheet is `doc/datasheet.rst`.

| figure | bench | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| tempco after the procedure's code | tempco | 6.16 ppm/C | 5.58 ppm/C | 8.51 ppm/C | 35 ppm/C |
| tempco, 30 mismatch seeds at tt, worst | tempco | 13.3 ppm/C | | | 60 ppm/C |
| code error in test mode | testmode | 0 | 0 | 0 | 1 code |
| code error with the heating map's rises | tempco | 0 | 0 | 0 | 1 code (project row) |
| tempco after the level trim's code | tempco | 6.16 ppm/C | 5.58 ppm/C | 8.51 ppm/C | 35 ppm/C (project row) |
| code error of the level trim; 30 seeds at tt: codes off by 0 / 1, worst tempco | tempco | 0; 19 / 11, 28.1 ppm/C | 0 | 0 | |
| code error of the heating procedure over 30 seeds at tt: codes off by 0 / 1 | tempco | 28 / 2 | | | |
| VREF at the procedure's code over 30 seeds at tt, mean and sigma | tempco | 1.19947 V, 4.06 mV | | | |
| VREF read in normal mode at the code found | testmode | 1.1981 V | 1.1978 V | 1.2011 V | 1.194 to 1.206 V at tt, 1.188 to 1.212 V |
| heater power | testmode | 1.494 mW | 1.375 mW | 1.646 mW | 1.5 mW within 15 % (stretch) |
| largest npn13G2 VCE, pair and each heater | testmode | 0.844 V | 0.843 V | 0.851 V | 1.3 V |
| transient reading against DC, worst of 25 C sequence and -20, 25, 85 C | testmode | 36.4 uV | 22.0 uV | 60.8 uV | 100 uV (project row) |
| settling within a test-mode reading | testmode | 1.7 uV | 2.8 uV | 2.1 uV | 30 uV (project row) |
| heater-on coupling without heating, largest over the codes | tempco | 9.8 uV | 8.3 uV | 12.7 uV | 30 uV (project row) |
| the same, median over the codes; code 7 from two starts | tempco | 9.0 uV; 27.2 uV | 7.5 uV; 30.7 uV | 11.7 uV; 30.9 uV | |
| the same in a transient, VREF after HEAT settles | heaterloop | 9 uV | 8 uV | 11 uV | |
| power that HEAT adds to the supply | tempco | 2.76 mW | 2.27 mW | 3.67 mW | |
| conduction estimate: pair's local rise; d(k) step there against 10 K/mW | tempco | 35.9 mK; 0.88 against 365 uV | 32.1 mK; 0.78 against 335 uV | 41.9 mK; 1.02 against 403 uV | |
| conduction estimate: die rise at 5 ms; package rise at 50 to 100 K/W | tempco | 7.1 mK; 0.14 to 0.28 K | 5.8 mK; 0.11 to 0.23 K | 9.4 mK; 0.18 to 0.37 K | |
| VREF noise 0.1 to 10 Hz at the procedure's code, estimate from .noise | noise | 48.0 uV | 43.1 uV | 54.8 uV | 9 uV (project row, unmet) |
| noise of d(k), 20 ms readings 325 ms apart, estimate from .noise | noise | 61.2 uV | 55.0 uV | 69.9 uV | 11 uV (project row, unmet) |
| VREF noise density at 10 Hz and 1 kHz, estimate from .noise | noise | 6.04 uV/rtHz, 555 nV/rtHz | 5.43 uV/rtHz, 511 nV/rtHz | 6.88 uV/rtHz, 616 nV/rtHz | |
| PSRR at 1 kHz, worst of codes 0 and 15 | psrr | 71.5 dB | 68.8 dB | 75.7 dB | 50 dB |
| phase margin, worst of codes 0 and 15 | loop | 79.2 deg | 82.3 deg | 74.6 deg | 55 deg |
| gain margin, worst of codes 0 and 15 | loop | 21.8 dB | 21.3 dB | 22.2 dB | 10 dB (project row) |
| heater driver's phase margin | heaterloop | 75.3 deg | 74.6 deg | 76.7 deg | 55 deg (project row) |
| heater power settled to 1 % after HEAT | heaterloop | 0.48 us | 0.66 us | 0.36 us | 5 us (project row) |
| start-up error 50 us after the supply ramp | startup | 0.0008 % | 0.0017 % | 0.0008 % | 1 % |
| worst of the other start-up cases (late VDDD, hot plug, supply steps, brown-out, start from 2.0 V) | startup | 0.024 % | 0.0052 % | 0.0071 % | 1 % (project rows) |
| start-up injector current in the live state | startup | 2e-29 uA | 1e-35 uA | 1e-23 uA | 0.1 uA (project row) |
| supply current, heater off, sampling load running | supply | 18.5 uA | | | 40 uA at tt |
| model against transistors, every code, -20 to 85 C | model | 0.070 mV | 0.057 mV | 0.136 mV | 0.3 mV |
| model's VREF at its procedure's code | model | 1.19815 V | 1.19783 V | 1.20109 V | 1.188 to 1.212 V (project row) |
| sequencer testbench failures, unknown outputs after reset | logic | 0, 0 | | | 0, 0 |
| routing violations, setup slack (slow), hold slack (fast), 5 % derate | flow | 0, 26.9 ns, 0.088 ns | | | 0, 0 ns, 0 ns |
| steered mode: pair's lock-in rise per mW at 1 kHz, imbalance, its spread | steer | 0.0199 K/mW, 0.0003 %, 0.035 % | | | 0.05 %, 0.1 % (project rows) |
| steered mode: near heaters' power, worst VCE, I(VDD) step | steer | 32.6 mW, 0.947 V, -0.006 % | 31.4 mW, 0.994 V, -0.015 % | 33.3 mW, 0.888 V, 0.003 % | 1.3 V, 1 % (project rows) |
| steered mode: pair's lock-in rise | steer | 0.646 K | 0.624 K | 0.661 K | 0.5 K (project row) |
| lock-in code and its error, fitted zero | lockin | 7, 0, 7.08 | 8, 0, 8.11 | 6, 0, 6.45 | 1 code (project row) |
| lock-in code from the thermal part alone over 30 seeds at tt: codes off by 0 / 1 | tempco | 24 / 6 | | | 1 code (project row) |
| lock-in electrical term, worst of codes 0, 7 and 15 | lockin | 0.130 uV | 0.035 uV | 0.051 uV | 1.4 uV (project row) |
| lock-in noise of the fitted zero, estimate from .noise | lockin | 0.038 code | 0.056 code | 0.031 code | 0.0333 code (project row, unmet) |

In the run of ffff191 `.ci/run` took 54 min 40 s on 8 cores, against the 30-minute aim, with
two single-thread scratch runs of ours on the same machine for some minutes of it. The benches took
(from their run folders' times), at tt, slow_cold and fast_hot: testmode 799, 772 and 802 s, tempco
266, 285 and 309 s, startup 775, 801 and 813 s, lockin 719, 748 and 694 s, loop 104, 98 and 532 s,
psrr 93, 101 and 740 s, noise 67, 67 and 328 s, heaterloop 53, 54 and 431 s, model 148, 119 and
230 s, steer 47, 90 and 63 s, supply 196 s, flow 104 s and logic 1 s, side by side with the 30
mismatch samples of tempco, and the three faults took 286 s after them. The drawn blocks' own
configurations took under a minute each. In the run of de21f4a, before the steered mode and the
lock-in bench, CI took 33 min 25 s. The tables of the datasheet's level trim and trim on silicon
are written from that de21f4a run's folders by `python3 doc/trim_tables.py LABEL build/signoff/syltrimref`, and the level trim's
target by `make level-target` from a tt run of tempco (`python/syltrimref/level_target.json` names
its run).

The crossing corners (fast and hot at low supply, passives against transistors, and others) are
run outside CI by `make crossings` and recorded in `doc/crossings.rst`.

## Commands

The main job at typical (test mode with the sequencer, the procedure's code, VREF, and the tempco
at that code) is

    make typical

and the tests (pytest, then `signoff run` on every configuration in `signoff/`) are

    make test

Both first make a virtual environment in `build/venv` with the distribution's `python3` and
install the Python packages of `requirements.txt` into it, because a Debian Python refuses pip
installs outside one. Every later Python step and command bench runs from it, since the Makefile
puts `build/venv/bin` first on PATH. They also build the sequencer for d_cosim and draw the core
(`make layout`, which writes `build/gds/core.gds`, `load.gds` and `bias.gds`). CI runs `.ci/run`, which installs `make` and
`python3-venv` and then calls `make test`. The bench `loop` can also be run
with its break moved, outside CI, by `make loop-crosscheck`. The sequencer's testbenches in Icarus
(the bench `logic`, described in `doc/logic.rst`) run alone with `make logic`.

`make model` compiles the Verilog-A model of VREF and writes the SystemVerilog include of its
typical parameters. `make model-params` and `make model-params-corners` fit it at tt and at the
other two corners into `model/params_*.json`, and `make model-record` writes the model record into
`doc/model.rst`. `make flow` runs the sequencer through the stock OpenROAD flow (`doc/flow.rst`).
The datasheet's curves are drawn from a signoff run's folders by `python3 doc/datasheet_plots.py
LABEL build/signoff/syltrimref` with `build/venv/bin/python3` (it needs matplotlib, which `requirements.txt` lists).

## Tools

The project needs ngspice 45 with d_cosim and OSDI, OpenVAF (for the model of VREF), Icarus Verilog,
the OpenROAD flow scripts under `FLOW_HOME` with OpenROAD and yosys, Python 3 with numpy, scipy,
matplotlib and pytest,
a Python with KLayout's `klayout.db` module (`PYTHON_EXE`), Magic and netgen (which `signoff`
runs for extraction and LVS), the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off
command installed on the machine. `signoff run` prints one verdict on its last line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block (core, load, amp, bias, startup, heater, steer, wires, tapbuf), the macro `bgr` and the whole IP `syltrimref` |
| `rtl/` | the test-mode sequencer `trimseq` |
| `model/` | the Verilog-A model of VREF, its fitted parameters and their writers |
| `benches/` | the ngspice deck and the Python command benches that signoff runs, and one block bench (`benches/blocks/`) |
| `python/syltrimref/` | the trim procedures (heating difference and level trim), the measurements, the heating map and conduction estimate, and the noise figures |
| `tests/` | pytest cases; inputs written here go in `tests/cases/` |
| `layout/` | the klayout.db scripts that draw the core, the load and the bias, and their shared drawing primitives |
| `signoff/` | the configurations (`syltrimref.toml` for the whole IP, `core.toml`, `load.toml` and `bias.toml` for the drawn blocks), the locked limits and the pending list |
| `flow/` | the sequencer's settings for the stock OpenROAD flow and its timing script |
| `doc/` | datasheet, design review, design notes, the drawn blocks' layout, the model, the logic and the flow, and the datasheet's plots |
