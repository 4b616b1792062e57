=====================================================================
Tyresamplebank power-down
=====================================================================

1. Design
=========

PD is a logic pin like the others. The block tsb_power (``cells/tsb_power.spice``) latches it
while IDLE is high, as tsb_select latches the address and mode pins, and gates WR and RD ahead of
the select, so a CLK edge while the latched PD is high starts nothing. Its buffers give PDQ and
PDQN to the analog blocks, PDQN one stage ahead of PDQ, so on a wake the pull-ups are released
before the start-up kick and the park switches.

The following table lists what each block does with PD high.

=============  ==========================================================================
Block          With PD high
=============  ==========================================================================
tsb_bias       VBP pulled to VDD and VBN to VSS, the start-up pull-up switched off at its
               source and its kick node held low
tsb_readamp    local bias VBPL pulled to VDD, LN and TB to VSS, OUT and SUM parked at VCM
               through XPKO and XPKS
tsb_trimdac    reference loop and unit sources off
tsb_select     unchanged, its WR and RD held low by tsb_power
=============  ==========================================================================

ZR stays closed in a sleep, because tsb_select closes it while idle, so either park switch holds
both OUT and SUM at VCM. The held cells' read switches then see the voltages of an ordinary
hold.

2. Figures
==========

The figures below come from ``signoff sim signoff/tyresamplebank.toml BENCH --corner C`` on the
extracted array and read amplifier with the other blocks as schematics. The wake and start-up
runs were made on commit d85c591 with a 10 us wait before the hold read. The sleep run at tt was
made again with the sequencer's 5 us wake count on commit 933dbdc.

================================  ==========================  ========  ============
Row                               Figure                      Limit     Corner
================================  ==========================  ========  ============
sleep_current                     0.511 nA                    100 nA    tt
sleep_current_hot                 96.5 nA                     5 uA      ff, 125 C
wake_time                         1.8 us, and 2.6 us at fs    10 us     every corner
sleep_hold, net of one read       0.0315 mV                   2 mV      ff, 125 C
bias start-up after PD falls      2.36 us                     10 us     ss, -40 C
================================  ==========================  ========  ============

The wake bench reads a different cell at each delay after PD falls (1.0, 1.8, 2.6, 3.4, 5.0 and
10 us), because a read on an amplifier that is not yet settled shares the cell's charge with SUM
and spoils it. The figure is the delay of the first read within 0.5 mV of that cell's read
before the sleep, with every later read within it too, so it is resolved to 0.8 us.

3. Failures met while building it
=================================

3.1 Start-up kick above VDD
---------------------------

With PD on the gate of the start-up pull-up XSPU (80 um long), PD's rising edge coupled the kick
node to 3.7 V with VDD at 3.0 V at sf. The kick transistor then turned hard on against the VBP
pull-up, and the wake run stopped at VBN and the kick node. The pull-up's gate is back on VSS and
a small pMOS (XSPS) switches its source, so the kick node stays within 45 mV of VSS as PD rises.

3.2 Read path cut held the gated mode lines
-------------------------------------------

The read-path netlist of the offset and model benches holds every select port that is driven
through a transistor and is not a macro pin. Once WR and RD reached the select through
tsb_power, they were held at VSS, and no access ran. Only the switch lines (WT, WB, WBN, RT, RB
and RBN with an index) are held now (``tests/test_readpath.py``).

3.3 Time step too small as PD fell
----------------------------------

The sleep deck stopped with "timestep too small" at VCM as PD fell after the 100 us sleep at tt.
It happened only with RD left high through the sleep, so the gated RD switched with PD's edge.
The sequence now returns the pins to idle before PD rises, and moves the input lines 200 ns
before PD falls.

3.4 Park switches without a planted fault
-----------------------------------------

With both park switches removed, the hold through a 100 us sleep at ff and 125 C is the same
0.0315 mV. OUT and SUM fell to 0.958 V as the amplifier shut down and drifted back at about
0.2 mV/us in a 400 us run, and the held cells' RT gates stay well below both sides, so nothing
leaks. The switches matter only in much longer sleeps, which the 100 us rows do not reach. The
planted power-down fault is therefore the start-up pull-up's switch left out
(``tests/faults/sleep_pullup_on.patch``), which raises the sleep current at tt from 0.5 nA to
573 nA and fails ``sleep_current``.

3.5 First clean-clone run with the power-down
---------------------------------------------

The clean-clone CI run of 7be911c met every power-down row and caught all four planted faults,
but three benches that held before gave no value or a wrong one. The supply-step deck's operating
point failed at tt on the sparse solver. It now starts VDD and VSS at their sources with a
nodeset, and a ``signoff sim`` run then gave 0.143 mV (0.137 mV before). The model bench read its
0.875 V ramp point at ss 2.7 mV off, while its neighbours agree with the model within 0.06 mV, and
two offset samples (ff sample 2, sf sample 11) stopped with "timestep too small" at every solver
setting of the bench. The causes of the last two are not found yet, and both rows are listed in
``signoff/pending``.
