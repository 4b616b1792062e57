=====================================================================
Tyresamplebank supply step
=====================================================================

1. Design
=========

The supply-step bench (``benches/supply_step.sp``, written by ``benches/seqgen.py``) reads
cell 0 through the read path of ``benches/readpath0.spice`` with the drawn array and amplifier.
VSS, then VDD, steps by 10 mV through 1 Ohm from two cycles after ZR opens until five cycles
after the read ends, so the step is still present when RT opens. Each read is compared with the
same read of a run without the steps, and so is the cell's next read.

From ZR opening until RT opens, SUM and the read cell's top plate T form one floating node.
Any charge that a step pushes into that node through a capacitance is taken up by the read
cell, because the amplifier holds SUM at VCM. The read then moves by that charge over 2 pF, and
the cell keeps it when RT opens, so the next read shows it too. One fF from a stepped node to SUM
or T moves the read by 5 uV. The read also carries the amplifier's direct response to the step,
which has gone by the next read.

The cell keeps what the VSS step leaves in it through the two VDD reads, so the bench takes
the VDD rows net of the change of the VSS next read. The bench misses its limit of 0.1 mV on the
VSS read, and this note records where the charge comes from.

2. Bench figures
================

The following table lists ``signoff sim signoff/tyresamplebank.toml supply_step --corner tt`` at
commit 17ae286, on the extracted array and amplifier with the bias, trim and clock generator
from their schematics. Its VDD rows were then the rows of the whole step, and the net rows of
the present bench are given beside them.

==========  ===========  =========  ===========
Row         Limit, mV    tt, mV     Net, mV
==========  ===========  =========  ===========
vss_read    0.1          -0.137     -0.137
vss_next    0.1          -0.101     -0.101
vdd_read    0.1          -0.134     -0.033
vdd_next    0.1          -0.120     -0.019
==========  ===========  =========  ===========

3. Shares of the step
=====================

The bench writes cell 0 once and reads it five times. The charge left by the VSS step therefore
stays in the cell through both VDD reads, and each VDD row is the VSS step's leftover plus the
VDD step's own part. The own part of a VDD row is the row less the VSS next read.

The shares come from copies of the bench's run deck, check decks outside the benches, in which
the stepped supply reaches only one part of the read path and the rest stays on a steady supply
through its own 1 Ohm. All use the extracted array and amplifier at tt. The whole path stepped
at reltol 1e-5 instead of 1e-4 gives -140, -102, -133 and -118 uV, so the bench's figures are
not set by the solver's tolerance.

The following table lists the shares, in uV at the ADC.

=========================================  ========  ========  ========  ========
Part stepped                               vss_read  vss_next  vdd_read  vdd_next
=========================================  ========  ========  ========  ========
Whole read path (bench)                    -137      -101      -134      -120
Amplifier, bias and trim                   -34       -30       -56       -52
Amplifier alone                            -47       -43
Bias and trim alone                        +12       +12
Array body (its VDD and VSS ports)         -77       -42       -42       -39
Select and clock generator                 -28       -20       -40       -24
=========================================  ========  ========  ========  ========

The VDD step of the amplifier alone or of the bias alone moves VBP against the amplifier's own
VDD, so those two rows are left empty. The ADC switch's well on VDD adds nothing, since the array
body row reads -79, -44, -45 and -43 uV with that well on the steady supply.

The following table lists the VDD step's own part, in uV at the ADC.

=========================================  ========  ========
Part stepped                               vdd_read  vdd_next
=========================================  ========  ========
Whole read path (bench)                    -33       -19
Amplifier, bias and trim                   -26       -22
Array body                                 0         +3
Select and clock generator                 -20       -4
=========================================  ========  ========

The VSS step thus carries most of every row. It leaves about 0.1 mV in the cell, and the VDD
step adds 19 to 33 uV on top.

4. Array terms
==============

The following table lists the charge that a step of each group of array ports pushes into SUM,
as a capacitance. It comes from the extracted array alone in a check deck, with every port on an
ideal source at its level in a read of cell 0, SUM held at 1.2 V and the charge of the SUM
source integrated for 500 ns after a 10 mV step.

=========================  =============  ==========
Ports                      Level in read  C, fF
=========================  =============  ==========
VSS                        substrate      15.41
RT1 to RT15                VSS            4.54
WT0 to WT3                 VSS            0.39
RT0                        VDD            2.63
VDD                        well           0.31
RBN1 to RBN15              VDD            0.12
RB1 to RB15                VSS            0.10
=========================  =============  ==========

The VSS port row is the 15.7 fF of ``doc/array_cfb.rst``, the SUM wiring over the substrate at
the RT stacks, the read cell's T wiring and the junctions of the RT sources and the read cell's
switches. It gives 77 uV, which is the array body share of the VSS read. About half of it lies
on the read cell's own T node and goes back when the step ends with RT open, so the next read
keeps 42 uV. The gate lines of the 15 unselected RT switches sit at VSS and add 4.5 fF through
their overlap with SUM, most of the select share of the VSS rows.

On the VDD side the selected RT line gives 2.63 fF, or 13 uV, of the select share of 20 uV in
the read. The array's VDD port gives 0.31 fF, in line with the array body's own part of nil.

5. Amplifier terms
==================

In the amplifier the mirror node TA follows VSS, and SUM couples to it through 2.97 fF of wiring
and the drain overlap of XINM. SUM also sees 1.01 fF of wiring to VSS. The two wiring terms make
about 20 uV of the amplifier's 43 uV in the next read after a VSS step, and the rest was not
split further. The bias and trim take 12 uV of it back.

In the VDD step VBP follows VDD to within 60 uV, so the tail current rises and TAIL moves up by
66 uV, which moves the charge of the pair's SUM gate. How the own part of 22 uV splits between
the gate charge and other paths was not measured.

A check deck with the extracted SUM to TA wiring moved to VCM, as a VCM shield between them
would do, reads -123, -86, -120 and -106 uV. The shield alone thus leaves 0.123 mV.

6. Open work
============

The rows meet the limit once the VSS step leaves about 40 uV less in the read and 2 uV less in
the cell. The SUM to TA shield gives 14 uV of it. The unselected
RT gates must stay at VSS to hold their switches off, so their 4.5 fF can only shrink with RT's
overlap on SUM. The remaining 15.4 fF is the array's junction and wiring capacitance to the
substrate at SUM and the read cell's T node.
