=====================================================================
Tyresamplebank error model
=====================================================================

1. Model
========

The error model (``model/``) gives the VOUT of one read of a cell from the input it stored, with
terms taken from block runs at one corner. A read is

.. code-block:: text

   VOUT = VCM + (VIN - VCM)(1 - e(VOUT)) + Vos + Vped + code LSB - I_leak t / C + n read shift

   e(VOUT) = C_FB / C + (1 + (C_SUM + C_FB) / C) / A(VOUT)

   read shift = read_shift - (C_FB / C)(VOUT - VCM)

C_FB is the capacitance from SUM and the read cell's top plate to OUT outside the cell. It is
discharged in the reset and charged to VOUT - VCM in the read, so it acts as a second feedback
capacitor that holds no sample, and it keeps its charge when RT opens. On the extracted blocks it
is 1.9 fF, and its 1e-3 is twenty times the finite-gain term (design note 3.11).

The gain error is referenced to VCM, so a cell that holds VCM reads without it (design review R6).
A(VOUT) is the amplifier's open-loop DC gain, interpolated linearly in dB between the table points
and held at the table ends. Because e depends on VOUT, the equation is solved by four fixed-point
passes. A positive trim code raises VOUT. The hold time t is counted from the end of the write,
and n is the number of earlier reads of the same cell, so a first read has no read shift.

The noise of one write and read is the root sum square of three terms. The sampling term is kT/C
of the cell at the temperature of the read, and the reset and read terms are those of the noise
bench at the corner.

Away from the corner's own temperature and supply, the offset, pedestal and trim LSB are taken
from the grid of nominal runs, at exactly one of its nine points. The gain table, leakage, read
shift and the reset and read noise are the corner's at every point.

2. Parameter file
=================

The parameters come in one JSON file for each corner. The keys are listed below, and every key
without a note is required.

=================  ======  ==========================================================
Key                Unit    Contents
=================  ======  ==========================================================
corner             text    corner name
source             text    where the block runs came from
temp, vdd, vcm     C, V    corner of the block runs
cell_f             F       C, cell capacitance
sum_f              F       C_SUM, summing-node capacitance
feedback_f         F       C_FB, SUM and the cell's top plate to OUT, outside the cell
gain.vout          V       VOUT of each gain point, increasing
gain.db            dB      open-loop DC gain at each point
vos_mv             mV      amplifier offset
pedestal_mv        mV      write-read pedestal
lsb_mv             mV      trim LSB
leak_a             A       leakage out of the stored value
read_shift_mv      mV      change of VOUT for each earlier read of a cell at VCM
noise_uv.ktc       uV      sampling term of the noise bench, printed only
noise_uv.reset     uV      reset term, C_SUM / C times the noise frozen on SUM
noise_uv.read      uV      read term at OUT
grid               list    typical corner only: temp, vdd, vos_mv, pedestal_mv, lsb_mv
mismatch           list    typical corner only: one list a seeded sample of temp, vdd,
                           vos_mv, lsb_mv
=================  ======  ==========================================================

The grid must hold exactly the nine points of -40, 27 and 125 C by 3.0, 3.3 and 3.6 V, and every
mismatch sample the same nine. At least two mismatch samples are needed, and mismatch without grid
is refused. A missing file, unreadable JSON, a missing or unknown key, a wrong type, a number that
is not finite, gain tables of unequal length and a VOUT that does not increase each stop the load
with a ``ModelError`` that names the key.

3. Monte Carlo trim
===================

Each mismatch sample gives an offset change in mV and an LSB ratio against the grid at each of
the nine points. Their mean and covariance are fitted, and the parts are drawn from that normal
distribution with a seeded generator (eigh method, because a few samples leave the covariance of
low rank). The pedestal of every part is the grid's.

Each part is trimmed by the production search (``model/trim.py``) at 27 C and 3.3 V with a 1.5 V
input. Every read of the search carries Gaussian noise of the model's total at 27 C from the same
generator. The part is then evaluated without noise at the nine points with the code found, and
the offset is VOUT - VIN of a first read right after the write.

4. SNR
======

The SNR is taken on stored full-scale sine bursts (0.5 to 2.5 V). Each burst stores four channels
at one instant, four samples deep, and 1024 bursts give 16384 stored samples. The phase steps by
6397/16384 of a period from one stored sample to the next, so the run holds every one of 16384
equally spaced phases once. Each sample is read once through the model with Gaussian noise of the
model's total at the corner. The error of a read is VOUT less the stored input, less the straight
line that fits it best. A static offset and a flat gain error are not noise, and the ADC's gain
calibration takes them out, so the distortion of a varying e(VOUT) stays with the noise.

.. code-block:: text

   SNR = 10 log10((A^2 / 2) / mean(error^2)),   A = 1 V

5. Command line
===============

``.venv/bin/python -m model PARAMS.json`` prints the Monte Carlo (200 parts, seed 1, when the file
holds a grid and mismatch) and the SNR. Every line is either a figure (``name = number``) or a
comment starting with ``#``, and each figure follows a comment that says it comes from the model.
The figures are listed below.

==================  ==========================================================
Figure              Meaning
==================  ==========================================================
untrimmed_worst_mv  largest absolute offset at code 0 over the nine points, worst part
trimmed_worst_mv    largest absolute offset after the trim over the nine points, worst part
within_1p5mv_share  share of parts within 1.5 mV at every point after the trim
snr_db              SNR of the stored sine bursts
==================  ==========================================================

A bad parameter file, or a grid without mismatch, ends the command with a message and a non-zero
exit code.

6. Block runs
=============

The model bench (``benches/command/model_bench.py``, bench ``model`` of ``signoff/tyresamplebank.toml``)
takes every parameter from block runs at its own corner, on the extracted array and read
amplifier and the schematic of every other block. The runs are listed below.

=====================  ==================================================================
Block run              Parameters
=====================  ==================================================================
amplifier DC sweep     A(VOUT) from a 1 GOhm servo over OUT = 0.3 to 2.7 V, and Vos at OUT = SUM
trim DAC sweep         LSB from the offsets at codes -15 and +15, in the same deck
noise deck             reset and read terms, C_SUM, and C + C_FB of the read loop at 10 Hz
netlist capacitors     C_FB, the C lines from SUM and the read cell's top plate to OUT
cell write             Vped from cell 0 written at VCM and read, less Vos; three reads give
                       the read shift, and a 20 us hold before a fourth read the leakage
grid (typical only)    Vos, LSB and Vped at the nine points of temperature and supply
mismatch (typical)     Vos and LSB at the nine points for 20 seeds of the kit's mismatch
=====================  ==================================================================

The pedestal comes from a write at VCM, which is not one of the ramp's points, so no point of the
agreement is fitted. The same bench then runs the 17-point ramp (0.5 to 2.5 V) on the read path of
cell 0, each point a write and a first read from its own operating point at reltol 1e-3, and
compares it with the model. The sampling term of the noise bench reads zero at some corners, so
the model takes kT/C from C and the temperature.

7. Results
==========

The figures below come from the bench ``model`` in the clean-clone CI run of commit 95da75c,
extracted array and amplifier. The agreement compares the model with the transistors at the 17
points, and the SNR is the model's.

======  ===============  ===============  ==================  ==========  =========
Corner  Gain error,      Gain error,      Largest model -     SNR, dB     CPU, s
        transistors      model            transistors, mV
======  ===============  ===============  ==================  ==========  =========
tt      1.081e-3         0.985e-3         0.140               77.3        643
ss      0.966e-3         0.898e-3         0.103               78.4        243
ff      1.207e-3         1.101e-3         0.134               74.9        260
sf      1.107e-3         1.059e-3         0.107               75.5        205
fs      1.089e-3         0.983e-3         0.135               78.1        359
======  ===============  ===============  ==================  ==========  =========

The model's gain error is 7 to 9% below the transistors', and that sets most of the difference.
The device capacitances from SUM to OUT (ZR's overlaps) are not in the netlist's C lines.

At the typical corner the Monte Carlo of the production trim over 200 parts (seed 1, 20 mismatch
seeds of the amplifier and trim DAC, 0.70 mV offset sigma) gives the distribution below, over
-40, 27 and 125 C and 3.0, 3.3 and 3.6 V.

=======================================  =======  =======  =======  =======
Offset of a part, mV                     p50      p90      p99      worst
=======================================  =======  =======  =======  =======
untrimmed, 27 C and 3.3 V                0.662    1.496    1.886    2.504
untrimmed, worst of the nine points      0.815    1.670    2.048    2.737
trimmed, worst of the nine points        0.249    0.392    0.458    0.532
=======================================  =======  =======  =======  =======

Every part is within 1.5 mV at every point after the trim, with codes from -3 to +6. The pedestal
of each part is the grid's, because the mismatch runs are DC runs of the amplifier and DAC alone.

With the planted fault ``tests/faults/trim_unit_missing.patch`` applied to a copy, the same bench
(``signoff sim ... model --corner tt``) gave a trim LSB of 0.4365 mV against 0.4677 mV, and the model's trimmed worst offset rose
from 0.532 to 0.593 mV. Part of that rise is the mismatch draw, which moves with the deleted
device (offset sigma 0.77 against 0.70 mV).

8. Bench cost
=============

The bench prints a ``# cpu`` line for each of its steps and for each transient of the read path.
The following table gives the steps of one run at the typical corner on the shared 8-core machine,
from the run folder's file times before the change and from those lines after it.

=====================================  ===============  ===============
Step                                   Before, CPU s    After, CPU s
=====================================  ===============  ===============
amplifier DC sweep and trim codes      3                2
noise deck                             28               25
cell write, three reads and hold       60               49
grid, DC                               13               4
grid, 8 pedestal transients            87               61
mismatch, 20 seeds of DC runs          263              84
ramp, 17 transients, and the model     139              125
whole bench                            593              350
=====================================  ===============  ===============

Every op of the grid and mismatch decks needs dynamic gmin stepping (about 0.4 s), so these decks
take each temperature and code as one DC sweep over the three supplies, and a point after the
first starts from the point before. The offsets agree with separate ops within 0.1 uV. A sweep
over the codes as well stopped in a transient op at one mismatch seed, so only the supply is
swept. The other corners run neither deck, and their cost is unchanged (205 to 359 CPU-seconds
in the CI run of commit 95da75c).

The 17 ramp points were also tried as write-read cycles in one transient. The channel sources'
PWL for 17 writes is longer than ngspice's command line, and ``alter`` failed with "missing }",
so every point still runs from its own operating point.

9. Three faults of the bench found by the clean-clone run of b5af02c
====================================================================

In that run the model bench gave no value at ff, 998.8 mV at sf, and an SNR of 68.9 to 71.8 dB
at every corner, against 74.9 to 78.4 dB in the run of 95da75c. The drawn blocks had changed
since the model was last run at every corner. The changes below affect the bench alone.

- **Servo operating point at ff.** The amplifier deck's first op (trim code -15, 125 C, 3.6 V)
  failed gmin stepping, source stepping and the transient op, with every node NaN. The op at
  the other two codes converged. Both servo decks now start SUM and OUT at VCM with a
  ``.nodeset``, and the op converges. A nodeset sets only the first guess. At tt, copies of the
  run's amplifier, grid and seed-1 mismatch decks with the nodeset give the same offsets within
  20 nV, and the same gain table within 50 pV.
- **Ramp points that read an empty cell at sf.** At 125 C and 3.0 V, the points at 0.5 and
  0.875 V read 1.498 V. The solver had flipped a select latch at reltol 1e-3, so the write went
  to another row. The offset bench's points now check the write and read lines and run such a
  point again (``doc/offset_runs.rst`` section 10).
- **Capacitances read at 10 Hz.** Since design review R24, the noise deck holds SUM through
  1 GOhm. At 10 Hz that resistor dominated the test current, and the deck read 16.0 pF as the
  cell and 15.9 pF as C_SUM. The model's C and C_SUM were then wrong, and so were its noise
  terms: reset 229 uV and a total of 251 uV at sf. The bench's copy of the deck now measures at
  10 kHz. There the cell's reactance is 1/125 of the resistor's, and the read loop's gain should
  add about 0.1% to C, a figure scaled from the 1% at 100 kHz and not measured. ``tests/test_model_bench.py`` holds the frequency against the resistor.

The following table gives ``signoff sim signoff/tyresamplebank.toml model`` on the extracted
array and amplifier before and after the changes.

======  =======================  ======================================  ==============
Corner  Before (CI of b5af02c)   After                                   Commit
======  =======================  ======================================  ==============
ff      no value                 0.0829 mV, 68.91 dB (10 Hz deck still)  nodeset only
sf      998.8 mV, 68.96 dB       0.1306 mV, 74.85 dB                     04b2e4f
tt      0.1478 mV, 70.48 dB      0.1416 mV, 77.07 dB                     04b2e4f
======  =======================  ======================================  ==============

At sf the deck now reads the cell as 2008.3 fF and C_SUM as 486.3 fF, and the model's noise
terms are kT/C 52.3 uV, reset 55.9 uV and read 101.5 uV (127.2 uV in all). The point at 0.5 V
was caught by the new check at rshunt 1e13 Ohm and reltol 1e-3. Run again at 1e12 Ohm, it
read 0.4089 mV below its input, within 7 uV of the model's -0.4156 mV.
