=====================================================================
Tyresamplebank datasheet
=====================================================================

1. Description
==============

Tyresamplebank is a hard analog sample memory for the microcontroller of a tyre-pressure sensor
node, on IHP SG13G2 sg13_hv devices. It samples four single-ended channels at one instant, holds
four samples of each in a 4 x 4 array of 2 pF cap_cmim cells, and reads any cell into the MCU's
ADC through one trimmed read amplifier.

A write samples the channels by bottom-plate sampling. The top-plate switch to VCM opens before
the input switch, so the charge it injects does not depend on the signal. A read places the cell
around the read amplifier (flip-around), so the stored input appears at VOUT whatever the cell's
capacitance, and the cell keeps its charge for the next read. Note that on the extracted array
and amplifier a cell still moves by 35 to 63 ppm of its distance from VCM at each read, plus a
shift of -161 to +124 uV a read that depends on the corner. A cell read 16 times can therefore
move by up to 3.1 mV, so the pattern rows of section 6 are pending.

The macro has the following features:

* four channels sampled at one instant, four samples deep
* bottom-plate sampling and a flip-around read into the 4 pF input of the ADC
* 5-bit sign-magnitude offset trim, found once at 27 C and 3.3 V and held on static pins
* inputs from 0.5 to 2.5 V with a 1.2 V common mode
* 3.0 to 3.6 V supply, -40 to 125 C
* every access framed by one clock pin and counted in 20 ns cycles of the MCU's sequencer
* power-down pin that holds the cells between bursts at under 1 nA at 27 C

2. Block diagram
================

The blocks of the macro and their signals are shown below. One tsb_cell is drawn for the 16 of
the array, with its top plate T, bottom plate B and switches WT, WB, RT and RB.

::

                        tsb_array: 4 x 4 tsb_cell, dummy ring
                    +---------------------------------------------------+
   VIN0..VIN3 ----> | L0..L3 --WB--+                    +--WT-- VCM     |
                    |              B ========||======== T               |
                    | OUT bus --RB-+         2 pF       +--RT-- SUM bus |
                    +----+----------------------------------------+-----+
                         |                                        |
   VOUT (ADC) <----------+-- OUT   tsb_readamp   (-) <------------+
                               ZR: OUT to SUM    (+) <-- VCM
                               TA, TB <-- tsb_trimdac <-- TRIM4..TRIM0

   tsb_bias (beta multiplier) --> VBP, VBN
   CLK --> tsb_clkgen --> PHE, PHL, PHR, IDLE
   PD, WR, RD --> tsb_power (PD latched on IDLE) --> gated WR, RD; PDQ, PDQN to bias, trim, amplifier
   WR, RD, D1, D0, C1, C0 --> tsb_select (latched on IDLE) --> WT, WB, RT, RB, ZR

3. Pins
=======

The pins of tsb_top are listed below. The logic pins are CMOS inputs on VDD and must swing from VSS
to VDD, so a sequencer in the 1.2 V core logic drives them through level shifters.

================  =========  ====================================================================
Pin               Direction  Function
================  =========  ====================================================================
VDD, VSS          supply     3.0 to 3.6 V
VCM               input      1.2 V common mode
VIN0..VIN3        input      channel inputs, 0.5 to 2.5 V
VOUT              output     read output into the ADC, 4 pF
CLK               input      access clock, high during an access
WR, RD            input      write or read, latched while idle, both high start nothing
D1, D0            input      row (sample depth), latched while idle
C1, C0            input      channel of a read, latched while idle
TRIM4..TRIM0      input      offset trim code, sign in TRIM4, magnitude in TRIM3..TRIM0
PD                input      power-down of bias, amplifier and trim, latched while idle
================  =========  ====================================================================

4. Absolute limits
==================

The macro must be kept within the limits below. The last column gives what happens beyond each
limit, from the design review (``doc/design_review.rst``).

==========================  ===================  ==================================================
Parameter                   Limit                Beyond the limit
==========================  ===================  ==================================================
Supply VDD, operating       3.0 to 3.6 V         not simulated
Temperature, operating      -40 to 125 C         not simulated
Channel input VIN0..VIN3    at most VCM + 1.6 V  the read of that cell pulls SUM below ground (R8)
VCM source impedance        at most 200 Ohm      the VCM bus goes below ground at a write (R8)
Channel hold after a write  40 ns from CLK fall  a channel that steps earlier drags the cell's top
                                                 plate below ground, and the cell reads low (R15)
==========================  ===================  ==================================================

5. Timing
=========

An access is framed by CLK and counted in 20 ns cycles of the MCU's sequencer. The minimum times
are listed below.

================================================  =======  ======
Step                                              Minimum  Cycles
================================================  =======  ======
CLK high, write                                   220 ns   11
CLK high, read                                    420 ns   21
CLK low after a write                             120 ns   6
CLK low after a read (amplifier reset)            300 ns   15
pins stable before CLK rises                      10 ns    1
pins held after CLK falls                         40 ns    2
channel inputs held after a write's CLK falls     40 ns    2
ADC tracking starts after CLK rises               20 ns    1
ADC holds before CLK falls                        20 ns    1
================================================  =======  ======

A write followed by a read is drawn below at these times. The ADC starts tracking one cycle after
CLK rises, once the reset switch ZR is open, because a kick from its 4 pF while ZR is still closed
would be trapped on SUM. Settling is still counted from CLK rise. WR and RD high together start no
access, and pins that change during an access act only at the next one.

.. figure:: plot_timing.png

   One write and one read at the minimum timing, drawn by ``make plots`` from the timing table of
   ``README.md``. The busy trace is low where the sequencer accepts a new command.

5.1 Sequencer
-------------

The project's SystemVerilog sequencer tsb_seq runs at 50 MHz and produces this timing. It sits in
the 1.2 V core logic and drives the pins through level shifters (section 3). It has a busy output,
and an error flag that is set when a command arrives while busy and is refused. A reset holds CLK
low for the full 15-cycle low time of a read before a command is accepted, since a read cut short
leaves charge on SUM (design review S2). Its ports are listed in ``doc/sequencer.rst``. The
function_cosim row of section 6 is the whole macro driven by this sequencer through ngspice's
d_cosim, with the ADC window taken from its adc_track output.

5.2 Power-down
--------------

PD high turns the bias, the read amplifier and the trim DAC off. It is latched like the other
pins, only while the clock generator is idle, so an access that has started runs to its end on a
live amplifier. While PD is latched high, WR and RD reach the select low, so a CLK edge starts
nothing and every cell switch stays open. OUT and SUM are parked at VCM through two switches in
the amplifier, and ZR stays closed, so a held cell's read switches see the voltages of an
ordinary hold and the cells keep their charge through a sleep.

When PD falls, the bias start-up kicks the beta multiplier, the amplifier settles in its reset,
and a read may start after the wake-up time. A write needs no amplifier and may start at once.
A PD edge while CLK is high takes effect only after that access has closed, and the wake-up time
then runs from there, so PD needs the same setup before CLK rises as the other pins. The steps
are listed below.

================================================  ========  ======
Step                                              Minimum   Cycles
================================================  ========  ======
PD stable before CLK rises                        10 ns     1
PD falling to the CLK rise of a write             20 ns     1
PD falling to the CLK rise of a read (wake-up)    5 us      250
================================================  ========  ======

The wake-up time of 5 us is about twice the slowest corner's measured wake time, 2.6 us at fs
(section 6.1). The sequencer counts it (WAKE_CYCLES in ``rtl/tsb_seq.sv``) and refuses a read
before it with its error flag, as it refuses a command while busy. Its first write after a wake
comes two cycles after PD fell. A sleep command given while busy raises PD once the access has
closed.

6. Electrical characteristics
=============================

The tables below come from the clean-clone CI run of commit 76bdd23, in which ``signoff run`` ran
every configuration in ``signoff/``, and are written by ``make datasheet``.
``make datasheet-status`` writes the status column again from ``signoff/pending`` as it stands, so
a row that a later run missed reads pending while its figure stays that of the 76bdd23 run. The
source column says whether a figure comes from the error model, the sequencer's RTL or routed
layout, or the transistors, and names the blocks that were simulated from their extracted layout.
Every other block was simulated from its schematic. A pending row is listed in ``signoff/pending``
with its reason.

.. include:: datasheet_table.rst

6.1 Power-down
--------------

The figures below come from the clean-clone CI run of commit 7be911c on the extracted array and
read amplifier, with every other block as its schematic, except the hold at tt, which comes from
``signoff sim signoff/tyresamplebank.toml sleep --corner tt`` on commit 933dbdc with the same
circuit and deck.

==========================================  =====================  ========  ===============
Parameter                                   Figure                 Limit     Corner
==========================================  =====================  ========  ===============
Sleep current, VDD plus VCM                 0.51 nA                100 nA    tt, 27 C
Sleep current, VDD plus VCM                 96.5 nA                5 uA      ff, 125 C
Wake time, PD falling to a good read        1.8 us (2.6 us at fs)  10 us     every corner
Hold through a 100 us sleep, net of a read  0.010 mV (0.0307 ff)   2 mV      tt and ff
Energy of one burst                         10.8 nJ                none      tt, 3.3 V
==========================================  =====================  ========  ===============

The sleep current is averaged over the last 10 us of a 100 us sleep in a transient. It is still
falling there, from 1.9 nA at 20 to 30 us into the sleep at tt, because floating nodes take
hundreds of microseconds to settle. A burst starts as PD falls: the four channels are written at
once, four cells are read from 5 us on, and PD rises again after the last read. Its energy counts
VDD and VCM until the supply current is back near the sleep current, 11.6 us after PD fell. The
macro draws about 415 uA while awake, so each microsecond of the wake-up wait costs about 1.4 nJ.
A burst every second therefore costs about 11 nW on average, against 1.7 nW for the sleep current
at 27 C.

7. Trim procedure
=================

The read amplifier's offset is trimmed once, at 27 C and 3.3 V, by a binary search over the trim
code. TRIM4 holds the sign (high for a negative code) and TRIM3..TRIM0 the magnitude, so the code
runs from -15 to +15 trim LSBs. A positive code raises VOUT. The search takes at most six
write-read cycles. Each cycle writes 1.5 V to a row and reads one of its cells back, and its
offset is the reading less 1.5 V. Note that the input and the ADC must be known to better than
one trim LSB, because the search trims out their error as well.

The MCU follows these steps:

1. Hold the part at 27 C and 3.3 V, and apply 1.5 V to the channel used.
2. Set code 0 and run one write-read cycle. If its offset is zero, the code is 0. Otherwise the
   code takes the sign opposite to this first offset.
3. Start from magnitude 0. For each magnitude bit from the top (8, 4, 2, 1), run one cycle at the
   magnitude with that bit added, and keep the bit when the offset is zero or has the sign of the
   first offset.
4. If the magnitude is below 15, compare it with the next magnitude up, reading that one in a
   sixth cycle if step 3 has not, and take the code with the smaller offset. A tie goes to the
   smaller magnitude.
5. Hold the code found on TRIM4..TRIM0.

The trim pins are static. During the search the code is changed while CLK is low, five cycles
after a read's CLK fall as in the offset bench (``doc/offset_runs.rst`` 1.1), which leaves the
amplifier 200 ns of reset at the new code before the next access.

7.1 Error model
---------------

An error model of the macro (kT/C, amplifier noise, offset, trim, pedestal and droop, with
parameters from block runs at each corner) runs the same procedure over 200 Monte Carlo parts. At
the typical corner every part is within 1.5 mV at every temperature and supply after the trim,
with a worst of 0.565 mV, against 1.99 mV before it (CI run of commit 76bdd23, model parameters
from the extracted array and amplifier; ``doc/model.rst`` sections 7 and 9). The same
procedure on the transistors at typical, 20 seeds by ``make trim``, left at most 0.235 mV at
27 C and 3.3 V and 0.595 mV over temperature and supply (``doc/trim_runs.rst``), a run made
before the read loop was redrawn and not repeated since.

8. Typical curves
=================

The curves below are drawn by ``make plots`` from the same CI run of commit 76bdd23 as section 6.

.. figure:: plot_inl.png

   Write-read INL at every corner, from the CI run of commit 76bdd23 on the extracted array and
   read amplifier.

.. figure:: plot_settle.png

   A read settling into 4 pF at tt and at ss, the slowest corner, from the CI run of commit
   76bdd23 on the extracted array and read amplifier.

.. figure:: plot_noise.png

   Noise terms at ss and ff at 125 C, estimated from .noise in the CI run of commit 76bdd23 on the
   extracted array and read amplifier.

.. figure:: plot_burst.png

   Supply current through one burst at tt and 3.3 V: a write as PD falls, four reads after the
   5 us wake-up time, and PD high again, from the sleep bench at tt on the extracted array and
   read amplifier.

.. figure:: plot_offset.png

   Offset after trim of the 20 mismatch samples at tt over temperature and supply, from the CI
   run of commit 76bdd23 on the extracted array with the read amplifier's schematic.

9. Layout
=========

The array and the read amplifier are drawn by ``make layout`` and pass DRC and LVS in
``signoff/tsb_array.toml`` and ``signoff/tsb_readamp.toml`` in the CI run of commit 76bdd23.
Every other block is a schematic. The array measures 288 by 398 um and the read amplifier 271 by
140 um with its park switches. In the array, SUM runs in a tube of VCM metal, and the read amplifier's reset is a
T-switch whose middle node is held at VCM in a read, so the read loop sees 0.024 fF and
0.001 fF of stray feedback capacitance.

.. figure:: layout_array.png

   The array, 16 cells in a ring of dummy cells.

.. figure:: layout_readamp.png

   The read amplifier.
