=====================================================================
Tyresamplebank error model
=====================================================================

1. Model
========

The error model (``model/``) gives the VOUT of one read of a cell from the input it stored, with
terms taken from block runs at one corner. A read is

.. code-block:: text

   VOUT = VCM + (VIN - VCM)(1 - e(VOUT)) + Vos + Vped + code LSB - I_leak t / C + n read_shift

   e(VOUT) = (1 + C_SUM / C) / A(VOUT)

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
gain.vout          V       VOUT of each gain point, increasing
gain.db            dB      open-loop DC gain at each point
vos_mv             mV      amplifier offset
pedestal_mv        mV      write-read pedestal
lsb_mv             mV      trim LSB
leak_a             A       leakage out of the stored value
read_shift_mv      mV      change of VOUT for each earlier read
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
model's total at the corner. The error of a read is VOUT less the stored input, with its mean
removed because a static offset is not noise, and it includes the gain error and the distortion
from e(VOUT).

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

6. Status
=========

The model has been run only on the hand-written parameter files in ``tests/cases/``, by the unit
tests. No parameter file from block runs exists yet, so no figure of the model is recorded.

The read shift is one figure a read. On the extracted array a read moves the cell by about
1.1e-3 of its distance from VCM (design note 3.10), which a single figure cannot represent.
