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
  PD, WR, RD --> tsb_power (PD latched on IDLE) --> gated WR, RD; PDQ, PDQN to bias, trim, amplifier
  WR, RD, D[1:0], C[1:0] --> tsb_select (latches on IDLE, decode) --> WT, WB, RT, RB, ZR
```

PD high turns the bias, the read amplifier and the trim DAC off and parks OUT and SUM at VCM,
while every cell switch stays open, so the cells hold between bursts at under 1 nA at 27 C. PD is
latched only while the macro is idle. A write may start one cycle after PD falls, and a read
after the 5 us wake-up time (`doc/power_down.rst`).

## 2. Results

The figures below come from the clean-clone CI run (`.ci/run`, which calls `signoff run` on
every configuration) of commit 76bdd23, with an empty HOME. The array and the read amplifier are
simulated from their extracted layouts, and every other block from its schematic. The model rows
compare the error model (`model/`, parameters from block runs at each corner) with those
transistors, and the sequencer rows come from its RTL in Icarus and its routed layout. The rows
not met are listed in `signoff/pending`.

The clean-clone CI run of commit 7be911c, the first with the power-down, ran every configuration
in 471 CPU-minutes and 74.7 minutes of wall time, and ended SIGNOFF FAIL. The model bench read one
ramp point at ss 2.7 mV off, two of the 100 offset samples stopped with "timestep too small", and
the supply-step deck's operating point failed. The last is mended in the deck (0.143 mV in a
later `signoff sim` run), and all three are listed in `signoff/pending`. The rows marked with that
run come from it, and the others keep the figures of 76bdd23. Apart from the three above, the
rows it measured agree with those within about 6% (model agreement 0.134 mV at tt against 0.142).

The following table holds the rows of the specification and of the project's own checks.

| Row | Limit | Figure, worst corner | Source | Corners run |
|---|---|---|---|---|
| Pattern errors, 16 cells, a 0.5 V and a 2.5 V cell read 16 times each | 0 | 2 errors at sf and fs, 1 at tt, ss and ff (missed): the repeated cells move up to 3.09 mV over 16 reads (design note 3.12) | extracted array and amplifier | all |
| Read loss e and read shift s0, solved from the two repeated cells (printed) | none | e 35 to 63 ppm a read, s0 -161 uV at sf to +124 uV at fs | extracted array and amplifier | all |
| Pattern errors with tsb_seq driving every pin through d_cosim, a sleep between the writes and the 16 reads | 0 | 0 (worst read 0.376 mV, CI run of 7be911c) | extracted array and amplifier, sequencer RTL | tt |
| Input-referred noise of one write and read (estimate from .noise) | 150 uV | 137.9 uV at ff | extracted array and amplifier | ss, ff at 125 C |
| Offset after the 27 C trim, over temperature and supply | 1.5 mV | 0.552 mV at ss (sample 1 of 100) (run of 76bdd23; in that of 7be911c two samples gave no value) | extracted array, schematic amplifier | all, 20 samples each |
| Offset before trim (printed) | none | 0.007 to 1.482 mV (100 samples) | extracted array, schematic amplifier | all, 20 samples each |
| Trim residual at 27 C, 3.3 V (stretch) | 0.5 mV | 0.192 mV (20 samples) | extracted array, schematic amplifier | tt, 20 samples |
| Endpoint INL, 17 points | 1.0 mV | 0.032 mV at ss (read path of cell 0) | extracted array and amplifier | all |
| Read settling to 0.5 mV into 4 pF | 400 ns | 257 ns at ss | extracted array and amplifier | all |
| Droop, 100 us hold, net of one read's change | 2 mV | 0.033 mV; the planted leak on cell 2 is caught | extracted array and amplifier | ff, 125 C |
| Read change from a 10 mV VSS, then VDD, step during a read, and the next read | 0.1 mV | 0.137 mV (missed, `doc/supply_step.rst`) | extracted array and amplifier | tt |
| Phase margin, worst loop | 60 deg | 67.3 deg at fs | extracted amplifier | all |
| Bias start-up after the supply reaches 90%, or after PD falls | 10 us | 2.85 us at ff and fs, -40 C (CI run of 7be911c, the same figure) | schematic bias, extracted amplifier | all, -40 and 125 C |
| Sleep current, VDD plus VCM, 100 us sleep in a transient (own row) | 100 nA at tt, 5 uA at ff | 0.511 nA at tt, 96.5 nA at ff (CI run of 7be911c) | extracted array and amplifier | tt, ff |
| PD falling to a read within 0.5 mV of the read before the sleep (own row) | 10 us | 2.6 us at fs, 1.8 us elsewhere (CI run of 7be911c) | extracted array and amplifier | all |
| Cell held through 100 us of sleep and the wake, net of one read (own row) | 2 mV | 0.0307 mV (CI run of 7be911c) | extracted array and amplifier | ff, 125 C |
| Energy of one burst: four channels written as PD falls, four reads, sleep (printed) | none | 10.76 nJ (CI run of 7be911c) | extracted array and amplifier | tt, 3.3 V |
| Read-mode power | 2.4 mW | 1.49 mW | extracted array and amplifier | tt, 3.3 V |
| Error model against transistors, 17 ramp points | 0.3 mV | 2.98 mV at ss (missed: one ramp point, CI run of 7be911c), 0.039 to 0.134 mV at the other corners | model against extracted array and amplifier | all |
| Error model SNR of stored full-scale sine bursts (stretch) | 72 dB | 74.5 dB at ff | model | all |
| Trimmed offset on the model, 200 Monte Carlo parts over temperature and supply (printed) | none | 0.565 mV worst, every part within 1.5 mV (0.49 mV untrimmed sigma) | model | tt |
| Amplifier gain, OUT = 0.5 to 2.5 V (`signoff/tsb_readamp.toml`) | 86 dB | 89.2 dB at ff | extracted amplifier | tt, ss, ff |
| Read-loop feedback capacitance of the amplifier, OUT to SUM at 100 kHz (`signoff/tsb_readamp.toml`) | 0.01 fF | 0.00105 fF at ff | extracted amplifier | tt, ss, ff |
| Array bus loads (`signoff/tsb_array.toml`) | OUT 1.5 pF, SUM 0.35 pF | 334 fF, 281 fF | extracted array | tt, ss, ff |
| Array feedback capacitance outside the read cell, cell 0 selected (`signoff/tsb_array.toml`) | 0.04 fF | 0.0237 fF at tt | extracted array | tt, ss, ff |
| Trim LSB at 27 C (`signoff/tsb_blocks.toml`) | 0.4 to 0.5 mV | 0.464 to 0.472 mV | schematic | all |
| Trim LSB change at -40 and 125 C | 5% | 2.1% at ff | schematic | all |
| Trim range | 6 mV each way | 6.94 mV at fs | schematic | all |
| Unaddressed switch gate, pins toggled at CLK fall | 0.3 V | 0.130 V at sf | schematic | tt, sf, fs |
| Non-overlap and bottom-plate delay at the switch thresholds | 2 ns | 6.9 ns and 5.2 ns at fs | schematic | tt, sf, fs |
| CLK fall to ZR closed again | 30 ns | 80 ns at sf (missed) | schematic | tt, sf, fs |
| Sequencer testbench failures, and unknown outputs after reset (`doc/sequencer.rst`) | 0 and 0 | 0 and 0 | RTL in Icarus | once (no corner bears on it) |
| Sequencer routed at 20 ns: setup slack, hold slack, violations | 0, 0, 0 | 13.61 ns at slow, 0.092 ns at fast, 0 (CI run of 7be911c, with sleep and wake) | stock flow, ihp-sg13g2 standard cells | slow and fast Liberty |

The offset bench simulates the read path of cell 0 and runs its points at reltol 1e-3, with a
read that has not settled at its strobe, or whose write or read line did not switch, run again
at the next shunt and tolerance setting, down to 1e-4 (`doc/offset_runs.rst` sections 7, 8 and
10). The drawn blocks pass DRC and LVS in
`signoff/tsb_array.toml` and `signoff/tsb_readamp.toml`, whose pictures are
`doc/layout_array.png` and `doc/layout_readamp.png`. The noise row at ff, 3.0 V and 125 C, a
corner crossing run outside CI by `make crossings`, gives 139.7 uV on the extracted blocks
(`doc/noise_low_supply.rst`). The whole CI run took 461 CPU-minutes and 82 minutes of wall time on
8 cores, against its budget of 250 and 45 (`doc/cpu_time.rst`).

The production trim on transistors at typical (`make trim`, 20 seeds) is recorded in
`doc/trim_runs.rst`, from a run made before the read loop was redrawn, and the model's block
runs and Monte Carlo in `doc/model.rst`. The datasheet is `doc/datasheet.rst`. Its
characteristics table and curves come from the CI run of commit 76bdd23.

## 3. Pins

The pins of `tsb_top` are listed below. The logic pins are CMOS inputs on VDD and must swing from VSS to VDD, so a sequencer in the 1.2 V core logic drives them through level shifters.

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
| PD | input | power-down of the bias, amplifier and trim DAC with the cells held and OUT and SUM parked at VCM, latched while idle |

## 4. Timing

An access is framed by CLK and counted in 20 ns cycles of the MCU's sequencer. The minimum
times are listed below.

| Step | Minimum | Cycles |
|---|---|---|
| CLK high, write | 220 ns | 11 |
| CLK high, read | 420 ns | 21 |
| CLK low after a write | 120 ns | 6 |
| CLK low after a read (amplifier reset) | 300 ns | 15 |
| pins stable before CLK rises | 10 ns | 1 |
| pins held after CLK falls | 40 ns | 2 |
| channel inputs held after a write's CLK falls | 40 ns | 2 |
| ADC tracking starts after CLK rises | 20 ns | 1 |
| ADC holds before CLK falls | 20 ns | 1 |
| PD falling to the CLK rise of a write | 20 ns | 1 |
| PD falling to the CLK rise of a read (wake-up) | 5 us | 250 |

The ADC starts tracking one cycle after CLK rises, once the reset switch ZR is open, because a
kick from its 4 pF while ZR is still closed would be trapped on SUM. Settling is still counted
from CLK rise. WR and RD high together start no access, and pins that change during an access
act only at the next one.

## 5. Building and checking

The project needs the `signoff` command, which is its sign-off tool: only a run whose last line
is SIGNOFF PASS is signed off. It also needs ngspice, Python 3 with venv, a Python with the `klayout`
module (`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT`, and for the sequencer Icarus Verilog 13
and OpenROAD-flow-scripts under `$FLOW_HOME`.

| Command | What it does |
|---|---|
| `make` | whole-circuit function bench at the typical corner, about 20 CPU-minutes |
| `make check` | unit tests, `signoff run` on every configuration in `signoff/`, then the open items |
| `make bench BENCH=loop CORNER=ss` | one bench at one corner |
| `make layout` | draws the array and the read amplifier into `build/gds/` with KLayout and the kit's PCells |
| `make plots RUN=build/signoff` | rewrites the layout pictures, and the datasheet curves from a signoff run, in `doc/` |
| `make datasheet RUN=build/signoff` | rewrites the datasheet's characteristics table from a signoff run |
| `make datasheet-status` | rewrites only the status column of that table from `signoff/pending`, its figures kept |
| `make offset CORNER=tt SAMPLES=2` | the offset bench at one corner with a few samples |
| `make trim` | the production trim on transistors at typical, 20 seeds (`doc/trim_runs.rst`) |
| `make crossings` | block benches at the four corner crossings, outside CI (`doc/crossings.rst`) |
| `make decks` | rewrites every generated deck (the whole-circuit decks and select timing) from `benches/seqgen.py` |
| `.venv/bin/python -m model PARAMS.json` | Monte Carlo trim and SNR of the error model from a parameter file (`doc/model.rst`) |
| `make seq` | the sequencer's testbench in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow, timed at the slow and fast corners |
| `make cosim` | builds the sequencer for ngspice's d_cosim and runs its smoke deck |

Every target that simulates first builds what the benches need (the Python packages, the drawn
blocks and the sequencer for d_cosim), so each works on a fresh clone. The CPU time of each bench,
beside a yardstick run on the same machine, is in `doc/cpu_time.rst`.

The test command is `make check`. Open items, with their best figures, are in `signoff/pending`.

## 6. Layout of the repository

The repository holds the folders below.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `tb/` | the sequencer's testbench, its command bench and the cosimulation smoke deck |
| `flow/` | the sequencer's flow settings, constraints, run script and timing script |
| `layout/` | KLayout scripts of the drawn blocks and the picture script |
| `benches/` | ngspice decks, hand-written and generated, their generator `seqgen.py`, and the corner-crossing configuration |
| `benches/post/` | post scripts that read what a deck wrote |
| `benches/command/` | command benches: offset, error model, feedback capacitance |
| `benches/tsb/` | measurement package shared by the scripts |
| `model/` | error model, production trim search, Monte Carlo trim and SNR on the model |
| `signoff/` | sign-off configurations (whole circuit, block checks, the two drawn blocks), copy of the locked limits, open items |
| `doc/` | design review, design notes, error model, trim runs, offset runs, corner crossings, CPU time of each bench, where each kind of bench file lives (`benches.rst`), layout pictures |
| `doc/datasheet.rst` | datasheet, with its generated table (`doc/datasheet_table.rst`) and curves (`doc/plot_*.png`), and their generators `doc/datasheet_table.py` and `doc/plots.py` |
| `tests/` | unit tests, `cases/` (own inputs), `faults/` (planted patches) |
