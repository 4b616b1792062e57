# Tyresamplebank

Tyresamplebank is a hard analog sample memory for the microcontroller of a tyre-pressure sensor
node, on IHP SG13G2 sg13_hv devices (3.0 to 3.6 V, -40 to 125 C). It samples four single-ended
channels at one instant, holds four samples of each, and reads any of its 16 cells without
disturbing it into the MCU's single ADC.

Each cell is a 2 pF cap_cmim written by bottom-plate sampling: the top-plate switch to VCM opens
before the input switch, so the charge it injects does not depend on the signal. A read puts the
cell around one trimmed two-stage Miller amplifier (flip-around), and the stored input appears at
VOUT whatever the cell's capacitance.

## 1. Block diagram

The macro contains the following blocks.

```
  VIN0..3 -- L0..L3 ---+
                       |   tsb_array: 4 x 4 tsb_cell, dummy ring
  VCM -----------+---- | - WT: T to VCM      WB: B to L (TG)
                 |     |   RT: T to SUM      RB: B to OUT (TG)
                 |   SUM bus -------------------- OUT bus ---+--- VOUT (ADC)
                 |      |                                    |
                 +-- (+) tsb_readamp (-) <-- SUM   OUT ------+
                       ZR: OUT to SUM reset, TA/TB trim inputs
                       tsb_trimdac <-- TRIM[4:0], VCM
                       tsb_bias (beta multiplier) --> VBP, VBN
  CLK --> tsb_clkgen --> PHE, PHL, PHR, IDLE
  WR, RD, D[1:0], C[1:0] --> tsb_select (latches on IDLE, decode) --> WT, WB, RT, RB, ZR
```

## 2. Pins

The pins of `tsb_top` are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| VCM | input | 1.2 V common mode, source at most 200 Ohm |
| VIN0..VIN3 | input | channel inputs, 0.5 to 2.5 V, at most VCM + 1.6 V |
| VOUT | output | read output into the ADC, 4 pF |
| CLK | input | access clock, high during an access |
| WR, RD | input | write or read, latched while idle; both high start nothing |
| D1, D0 | input | row (sample depth), latched while idle |
| C1, C0 | input | channel of a read, latched while idle |
| TRIM4..TRIM0 | input | offset trim, sign in TRIM4, magnitude in TRIM3..TRIM0 |

## 3. Results

RESULTS_TABLE

## 4. Building and checking

The project needs the `signoff` command, which is its sign-off tool: only a run whose last line
is SIGNOFF PASS is signed off. It also needs ngspice, Python 3 with venv, and the IHP SG13G2 kit
under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make` | whole-circuit function bench at the typical corner |
| `make check` | unit tests, `signoff run` on every configuration in `signoff/`, then the open items |
| `make bench BENCH=loop CORNER=ss` | one bench at one corner |
| `make decks` | rewrites the generated whole-circuit decks from `benches/seqgen.py` |

The test command is `make check`. Open items, with their best figures, are in `signoff/pending`.

## 5. Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file |
| `benches/` | ngspice decks, post scripts, the offset command bench, `tsb/` measurement package |
| `signoff/` | sign-off configuration, copy of the locked limits, open items |
| `doc/` | design review, design notes, CPU time of each bench |
| `tests/` | unit tests, `cases/` (own inputs), `faults/` (planted patches) |
