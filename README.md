# syltrimref

syltrimref is a 1.200 V bandgap voltage reference for a wearable biosignal chip, in IHP SG13G2.
It runs from a 2.7 to 3.6 V battery over -20 to 85 C and is trimmed once, at 25 C, without an
oven. A Brokaw core of npn13G2 devices (Q1 four units, Q2 32 units) sets VB, a two-stage error
amplifier drives VREF, and a divider feeds VB = 0.870 VREF back to the bases. A 16-position
switched rppd array in R2 sets the PTAT slope. Eight npn13G2 heaters beside the pair, driven with
about 1.8 mA, warm the pair and R1/R2 by about 15 K. In test mode the sequencer steps the codes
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
 │ core: Q1, Q2, R1, tapped R2 with 15 lv NMOS tap switches, 8 heaters on VSSH  │
 └──────────────────────────────────────────────────────────────────────────────┘
 TCLK RSTN TEST TRIM[3:0] ──► trimseq (SystemVerilog, VDDD) ──► sg13g2_buf_1 ──► TAP[15:1], HEAT
```

## Results

Every figure below is from the transistor schematic (no block is drawn yet), made by
`signoff sim signoff/syltrimref.toml BENCH --corner tt` in the session that wrote this table.
The corners and the mismatch run are made by `signoff run` in CI, whose printed table is the
record. Rows not met or not built are listed in `signoff/pending`.

| figure | bench | tt | specification |
|---|---|---|---|
| tempco after the procedure's code | tempco | 6.07 ppm/C (code 7, best code 7) | 35 ppm/C |
| VREF at 25 C, heater off, code 7 | tempco | 1.2064 V | 1.194 to 1.206 V |
| heater power | tempco | 1.482 mW | 1.5 mW within 15 % (stretch) |
| heater-on coupling without heating | tempco | 80 uV | 30 uV (budget) |
| PSRR at 1 kHz, worst of codes 0 and 15 | psrr | 70.7 dB | 50 dB |
| phase margin, worst of codes 0 and 15 | loop | 93.5 deg (gain margin 28 dB) | 55 deg |
| start-up error 50 us after the supply ramp | startup | 0.06 % | 1 % |
| supply current, heater off, sampling load running | supply | 16.0 uA | 40 uA |

## Commands

The main job at typical (test mode with the sequencer, the procedure's code, VREF, and the tempco
at that code) is

    make typical

and the tests (pytest, then `signoff run` on every configuration in `signoff/`) are

    make test

Both install the Python packages they need (`requirements.txt`) and build the sequencer for
d_cosim first. CI runs `.ci/run`, which installs `make` and then calls `make test`.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with numpy, scipy and pytest,
the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command installed on the
machine. `signoff run` prints one verdict on its last line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block (core, load, amp, bias, startup, heater, wires, tapbuf), the macro `bgr` and the whole IP `syltrimref` |
| `rtl/` | the test-mode sequencer `trimseq` |
| `benches/` | ngspice decks and the Python command benches that signoff runs |
| `python/syltrimref/` | the trim procedure and the measurements |
| `tests/` | pytest cases; inputs written here go in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
