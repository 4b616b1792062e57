=====================================================================
Tyresamplebank design notes
=====================================================================

Each note records a design failure met while the first circuit was built, with its cause and
fix. Figures come from schematic simulations at the typical corner unless a note names another.

1. Read amplifier
=================

1.1 Offset drift with temperature
---------------------------------

The untrimmed offset moved 2.1 mV from 27 to 125 C. The two first-stage drains sat 0.7 V apart,
so the pair's output conductance and the loads' mismatch did not cancel. The second-stage driver
now runs at the loads' gate voltage over temperature, which equalises both drains, and the drift
is about 0.05 mV.

1.2 Phase margin in unity-gain reset
------------------------------------

The reset loop had 59 degrees because the mirror pole of the first stage sat near the crossover.
Rz was raised and the loads and second-stage driver were reshaped, giving 70 degrees at tt.

1.3 Read noise
--------------

The first cut read 141 uV at 27 C. A large Rz adds kT Rz gm6 / CL at OUT, and bias noise
reached OUT through the mirrors. Rz is now about 1.2 / gm6, Cc is 6.9 pF, the second-stage
source has a filtered local bias, and VBP and the local bias carry MOS bypass capacitors.

1.4 Slow recovery after the output swings
-----------------------------------------

Reads first settled in 465 ns. OUT swings kicked VBP through the second-stage source's
gate-drain capacitance, and the beta multiplier recovered slowly. The source now hangs on its
own local diode and VBP has an 18 pF bypass, so reads settle in 191 ns.

1.5 RC filter on VBP
--------------------

An RC filter on VBP made settling worse, because the kick then decayed with the filter's time
constant. The filter was moved out of the fast path into the local bias.

2. Bias and trim
================

2.1 Start-up at -40 C
---------------------

The bias did not start at tt, -40 C. A strong sense device held the start-up node low from a
stalled low-current state. It is now a weak w=1u l=4u device.

2.2 Start-up figure of the slow ramp
------------------------------------

The 100 us ramp figure was inflated because the probe current moved with the supply through
channel-length modulation. The probes now run at a fixed 1 V drain.

2.3 Trim bench operating point at sf
------------------------------------

The trim bench's operating point failed at sf. The tolerances were relaxed for that bench, a
nodeset gives the starting point, and a failed point now prints 999 instead of a number.

3. Clock generator and select
=============================

3.1 Net names merged with ports
-------------------------------

Inner nets named like ports (d1, wr, wb0) merged with them, because SPICE names ignore case. The
inner nets were renamed (d1q, wbp0).

3.2 Unselected RT lines bumped
------------------------------

Unselected RT lines in the accessed row rose to 0.12 V. The internal pMOS node of the NOR driver
coupled into lines that only the current-starved device held low. The column input now pulls down
directly and the pMOS stack is reordered, which leaves a 0.04 V bump.

3.3 PHL pulsed twice at sf
--------------------------

PHL was PHE or a delayed PHE, which leaves a gap when the PHE pulse is shorter than the delay.
The delay now uses stages that PHE sets at once and that release slowly.

3.4 Short non-overlap at tt
---------------------------

t_no was 2.2 ns at tt because the PHL-to-PHR delay was too short. Larger stage loads give 3.5 ns
at tt and 3.1 ns at fs.

3.5 Timestep too small on VBN
-----------------------------

The select bench stopped at ss and ff with reltol 1e-3 and 5e-4, where many nodes switch at once.
It runs with reltol 1e-4 and itl4=50.

3.6 Destructive reads
---------------------

Every read of a 2.5 V cell lowered it by 0.47 mV, 6.3 mV over 16 reads. The "slow" RT and ZR
drivers were current-starved from VBN but drove only a few fF, so RT fell in 3 ns and ZR in
1.5 ns. The read loop (5.6 MHz) could not follow, RT's channel charge split between T and SUM,
and ZR's charge on SUM was shared onto T at the next read. The drivers now discharge each RT line
through 112 kOhm into 150 fF and ZR through 21 kOhm into 100 fF, which spread less over the
corners than a starved current. Slower is not better throughout: a slower RT moves the residue
positive and a slower ZR negative, and a ZR slower than about 20 ns is still on when the ADC
starts tracking. At tt the shift is now -28 uV a read for a 2.5 V cell and +9 uV for 0.5 V.

3.7 Closing sequence and CLK low time
-------------------------------------

The slower RT needs a longer bottom-plate delay, so the closing sequence grew from 17 ns to
53 ns at fs, 62 ns at tt and 80 ns at sf. The first read after a write then started before IDLE
and did nothing, and at ss an incomplete reset left charge on SUM that moved onto T (+92 uV a
read). With 4 cycles of CLK low after a write, IDLE never rose between accesses at sf (3.0 V,
125 C), so the address latches kept row 0, every write went there, and the function bench counted
17 errors. CLK low is now 6 cycles after a write and 15 after a read, which keeps ZR closed at
least 220 ns at sf.

3.8 Channel step after a write
------------------------------

A channel that stepped to the opposite full scale 40 ns after a write's CLK fall dragged B, and the
floating T with it, because WB opened about 55 ns after WT. T went below ground, RT and the
junctions on T conducted, and the cell read 6.2 mV low. The write's bottom-plate phase is now PHE
held by two weak inverters instead of PHL, so WB opens 5.8 to 7.3 ns after WT and within 9 ns of
CLK fall at every corner (scratch bench at tt, ss, sf and ff). The datasheet's channel hold of
40 ns covers it, and the function bench steps every channel at that time.

3.9 B dragged after a read
--------------------------

A waveform run at sf (six reads of a 2.5 V and a 0.5 V cell, schematic array) showed that once
RT is off the read loop is open, and RT's last gate charge on SUM sends OUT toward a rail. RB
opened t_bp later, so B followed OUT by up to 0.5 V and T went to 1.69 V. RB now follows its own
RT line through a low-threshold sense inverter (about 1.1 V), so B is let go as soon as RT is
off. The select timing rows hold with it (t_bp 5.2 ns at fs).

3.10 Destructive reads on the extracted array
---------------------------------------------

With the drawn array the function bench fails at tt and sf. Over 16 reads the 0.5 V cell rises by
12.7 mV and the 2.5 V cell falls by 20.6 mV, about 1.1e-3 of the cell's distance from VCM a read.
The same bench on the schematic array without wire loads moves the 0.5 V cell by 2.1 mV and the
2.5 V cell by 0.2 mV at tt. The RB interlock of note 3.9 changes neither figure (runs with and
without it at tt). The extracted cell's T couples 0.44 fF to SUM and 0.46 fF to VCM directly, and
its B 0.33 fF to SUM. Which path loses charge was not found. This is the third recorded attempt
at the function row after the first cut's slow RT and ZR edges and the second-stage gain
(design review R4, R13).

3.11 Charge lost to the SUM-to-OUT capacitance
----------------------------------------------

The model bench found the path of note 3.10. The extracted netlists hold 1.53 fF from SUM and the
read cell's top plate to OUT in the array and 0.42 fF in the amplifier. That capacitance sits
beside the cell in the read loop. It is discharged in the reset and charged to VOUT - VCM in the
read, and it keeps that charge when RT opens, so each read takes C_FB / C = 0.97e-3 of the cell's
distance from VCM. The same term is the 1.08e-3 gain error of the write-read ramp (signoff sim
``model --corner tt``, transistors 1.081e-3, model 0.985e-3). Over 15 reads it moves a 2.5 V cell
by 19 mV and a 0.5 V cell by 10 mV, against the 20.6 and 12.7 mV of the function bench. The cell
written at VCM still moves by +82 uV a read, which is the charge that RT and ZR leave and is above
the 50 uV of the cell budget.

Moving the charge back is not possible with the present switches, because OUT can only return to
SUM through ZR once RT has opened. The fix is in the layout: the SUM-to-OUT capacitance must fall
below 0.1 fF for 16 reads of a 2.5 V cell to stay within 1 mV, which needs SUM shielded from OUT
in both drawn blocks, and the read shift at VCM must also be halved. Neither is done, so the
function rows stay open. The model carries C_FB as a term of its own (``doc/model.rst``).

3.12 Read loss after the redraw
-------------------------------

The array's SUM now runs in a tube of VCM metal, and the amplifier's reset switch is a T-switch
whose middle node is clamped to VCM in a read (``doc/array_cfb.rst``, ``doc/readamp_cfb.rst``).
The function bench prints the read loss e and the shift s0 of a cell at VCM, solved from its two
repeated cells as s0 - e(V - VCM) a read.

The following table lists the attempts at the function rows with their figures at tt, from
``signoff sim signoff/tyresamplebank.toml function --corner tt`` on the extracted array and
amplifier, and the blocks' effective C_FB from ``feedback_cap`` at 100 kHz.

=======  ==========================================  ============  =========  =========  ======
Attempt  Design                                      C_FB, fF      e, ppm     s0, uV     Errors
=======  ==========================================  ============  =========  =========  ======
1        first drawn blocks (design note 3.11)       2.152, 0.414  1117       +78        2
2        SUM tube in the array, T-switch ZR          0.024, 0.001  44         -28.8      1
3        attempt 2, XSRC 320u/4u, XZRS 0.52 um       0.024, 0.000  52.3       +1.6       0
=======  ==========================================  ============  =========  =========  ======

C_FB is given for the array and then the amplifier. In attempt 1, e and s0 are solved from the
record of note 3.10 (the 0.5 V cell +12.9 mV and the 2.5 V cell -20.6 mV over 15 steps). In
attempt 2 the 0.5 V cell moves +0.03 mV over 16 reads and the 2.5 V cell -1.29 mV, against the
1 mV of the row. The redraw took e down by a factor of 25, but the two blocks' 0.025 fF account
for only 12.5 ppm of the 44 ppm left, so most of the loss now comes from a term that is not a
capacitance to OUT.

A check deck outside the benches writes cell 0 of the read path (extracted array and amplifier)
at 2.5 V and at 0.5 V and reads it four times after each write. At tt it gives e = 35 ppm and
s0 = -30.5 uV for attempt 2. During a read SUM sits 1.0 to 1.3 mV below its reset level and
moves by -151 uV for every volt of output, a closed-loop gain of about 6600 against the 93.8 dB
of the gain row at DC. SUM's capacitance keeps that charge when RT opens, and a fit of e against
this slope leaves at most 12 ppm for C_FB. s0 is the balance of XZRS's charge on SUM against
RT's charge on T, and it moves by about 1.5 uV for every nanometre of XZRS width.

Attempt 3 doubled the output resistance of the second stage's source XSRC at the same current
(320u/4u, 32 fingers) and widened XZRS to 0.52 um. The check deck gave e = 23.2 ppm and
s0 = -6.2 uV at tt, but -92 uV at ss, because XZRS's charge and RT's follow the corners
differently. The function bench at tt then counted no errors, with the 0.5 V cell +0.57 mV and
the 2.5 V cell -0.99 mV over 16 reads, against 1 mV. Its e rose to 52.3 ppm where the check deck
predicted a fall. The function bench alternates reads of the two cells and the check deck does
not, so a term that depends on the previous read's output level is left, possibly the slow
recovery of note 1.4 with XSRC's larger drain. XDRV at 4 um as well gave e = 5.4 ppm in the check
deck but a phase margin of 58.6 to 59.9 degrees at fs, ss and ff. Attempt 3 was not kept in the
circuit, because it meets the 2.5 V cell's limit by 10 uV at tt only and misses s0 at ss, and
because offset, settle and noise were not run on it. With XSRC changed alone, the phase margins were 66.4 to
68.8 degrees (``loop`` at every corner).

The clean-clone run of b5af02c ran the function bench on attempt 2 at every corner. The
following table lists the two repeated cells' moves over 16 reads, and e and s0 solved from them.

======  ======  ================  ================  ======  =======
Corner  Errors  0.5 V cell, mV    2.5 V cell, mV    e, ppm  s0, uV
======  ======  ================  ================  ======  =======
tt      1       0.03              1.29              44.1    -28.8
ss      1       0.393             2.30              63.4    -70.7
ff      1       1.482             0.23              41.9    +69.5
sf      2       2.048             3.09              34.8    -161.0
fs      2       2.274             1.10              39.1    +123.9
======  ======  ================  ================  ======  =======

e stays within 35 to 63 ppm. s0 changes sign between the corners, from -161 uV at sf to +124 uV
at fs. That fits the charges of XZRS and RT following the nMOS and pMOS corners differently,
which was not run apart.

The next attempt needs a ZR and RT gate-high level that does not follow VDD, so that the two
charges track over the corners, and more second-stage gain with the compensation redone.

4. Whole circuit
================

4.1 Operating point with empty cells
------------------------------------

The whole-circuit operating point diverged (NaN on every node, "trouble with node vcm"). With
every switch open, each cell's T and B have no DC path, and gmin and source stepping both fail.
A shunt of 1e11 Ohm on every node converged but would add 0.6 mV of droop. The benches now start
every cell empty (T at 1.2 V, B at 1.5 V) with ``.ic``, which converges in seconds.

4.2 Transient step
------------------

The first function run had not finished after 11 CPU-minutes. ngspice limits the step to the
print step when no maximum is given, and a 0.2 ns print step forced 130,000 points. The decks now
use 1 to 5 ns print steps and rely on the sources' breakpoints at every edge.

4.3 Sequencer clock in the analog run
-------------------------------------

The function bench driven by tsb_seq through d_cosim had not finished after 30 minutes at tt
(signoff's time-out), against 815 CPU-seconds with the same timing from PWL sources. Over the
first 3.4 us, the idle start and one write, the run with the sequencer took 4423 time points and
83 s against 2585 points and 43 s with PWL pins. Each event of the 50 MHz clock, from an analog
PULSE, from a digital d_osc or from a clock inside Icarus alike, puts a time point in the analog
run and cuts the next step, so a run with the logic in the loop costs about twice as much. The
function bench keeps its PWL pins at every corner, and ``function_cosim`` runs the 16 pattern
writes and reads with every pin and the ADC window from tsb_seq at tt.

5. Bench tooling
================

5.1 Measures with raw output
----------------------------

ngspice in batch refuses ``.meas`` together with ``-r``. The tooling runs the measures in a
second ngspice on the raw file.

5.2 Temperature in a running session
------------------------------------

A ``.temp`` line in a deck overrides ``.option temp``. The offset bench sets temperature with
the ``option temp=`` command in its running session.

5.3 Idle BLAS threads
---------------------

numpy's idle OpenBLAS threads doubled the CPU time of a sample. The scripts set
``OPENBLAS_NUM_THREADS=1``.

5.4 Start-up file of a command bench
------------------------------------

signoff sets ``SPICE_USERINIT_DIR``, which hides a local ``.spiceinit``. The offset bench writes
its own start-up file into its run folder and points that variable there.

5.5 Trim pins through dependent sources
---------------------------------------

The offset bench drove the trim pins through a behavioural source and 100 Ohm, which made every
time step of the macro take about 32 Newton iterations instead of 2 to 4. The trim pins now come
from plain PWL sources.

5.6 Threads after a resumed run
-------------------------------

A resumed libngspice transient left eight OpenMP threads spinning, 98 CPU-seconds for a check
that takes 0.9. ``OMP_NUM_THREADS=1`` is set before libngspice loads.
