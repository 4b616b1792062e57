=====================================================================
Tyresamplebank array feedback capacitance
=====================================================================

1. Design
=========

A read charges every capacitance from OUT to SUM, and from OUT to the read cell's top plate T,
to VOUT - VCM. That charge stays behind when RT opens, so each read moves the cell by C_FB / C
of its distance from VCM. The drawn array (``layout/tsb_array.py``) keeps C_FB small by
enclosing SUM in VCM metal and by keeping the B wiring away from SUM and the T wiring away from
OUT.

SUM runs in a tube along each row of cells. A 0.2 um Metal4 line lies between Metal4 walls
0.8 um away, over a Metal3 floor and under a Metal5 roof. The walls are stitched to floor and
roof by single vias every 2 um, and floor and roof reach 1.8 um below and 1.25 um above the
walls. The four row tubes join a trunk of the same section in the channel of the last column,
which ends at the SUM pin below the array. Every shield returns to VCM, through the VCM line of
each channel and through WT's VCM side in each cell, so a move of VSS against VCM does not
reach the read through the shields.

The cell strip is laid out around the tube as follows.

- RT is raised so that its source rises in one stack into the tube. The floor opens 0.3 um
  round that stack only.
- A VCM Metal1 guard stands between SUM's stack and the bottom-plate side of WB.
- RT's drain joins WT's at RT's foot, away from SUM's stack, and T rises under the tube to
  TopMetal1.
- OUT and L run on Metal3 at the foot of the strip, on the far side of the devices from the
  tube.
- A VCM Metal3 lid covers the OUT and VCM lines of each channel between the track bands.
  Without it every top plate couples about 0.026 fF to the OUT line on each side of it.

The cells stay identical, with the same pitch, guard rings and dummy ring as before.

2. Figures
==========

The following table gives the rows of ``signoff/tsb_array.toml`` from the extracted layout,
before (commit e092bd3) and after (commit 8f25675) the redraw
(``signoff sim signoff/tsb_array.toml feedback_cap --corner C`` and ``array_bus``).

===================  ======  ==========  =========  =========
Row                  Corner  Limit       Before     After
===================  ======  ==========  =========  =========
array_feedback_cap   tt      0.04 fF     2.143 fF   0.0137 fF
array_feedback_cap   ss      0.04 fF     2.138 fF   0.0119 fF
array_feedback_cap   ff      0.04 fF     2.141 fF   0.0131 fF
array_sum_cap        tt      350 fF      261.2 fF   281.0 fF
array_sum_cap        ss      350 fF      261.5 fF   281.3 fF
array_sum_cap        ff      350 fF      261.0 fF   280.8 fF
array_out_cap        tt      1500 fF     318.4 fF   331.8 fF
array_out_cap        ss      1500 fF     320.3 fF   333.6 fF
array_out_cap        ff      1500 fF     316.8 fF   330.2 fF
===================  ======  ==========  =========  =========

The feedback_cap deck with VSS driven instead of OUT, at tt, gives the capacitance through which
VSS reaches SUM with cell 0 selected. It fell from 244 fF to 15.7 fF, which is 0.0078 of a VSS
step against VCM at the output instead of 0.12. Of the remainder, 2.8 fF is SUM's own wiring over
the substrate at the RT stacks and 5.7 fF the read cell's T wiring. The rest is the junctions of
the 16 RT sources and of the read cell's switches, whose body is the substrate.

3. Terms of the extracted netlist
=================================

The following table lists the capacitors of ``build/extracted/tsb_array.spice`` (written by
``signoff extract signoff/tsb_array.toml tsb_array``) that make up C_FB, before and after.
Cell 0 is the read cell, and the other 15 cells float, so each couples SUM to OUT through its
plate pair in series with about 29 fF from that pair to the rest of the array.

==================================  ==============  =============
Term                                Before (fF)     After (fF)
==================================  ==============  =============
SUM to OUT                          1.472           0.0059
cell 0, B to SUM                    0.328           0.0023
cell 0, T to OUT                    0.057           0
other cells, T to SUM               0.44 to 0.49    0.089
other cells, B to SUM               0.33 to 0.37    0.0023
other cells, B to OUT               0.73 to 0.74    0.400
other cells, T to OUT               0.057 to 0.077  0
SUM to VSS                          222.5           2.8
==================================  ==============  =============

Most of what remains belongs to the switches themselves. The kit's PCells extracted alone give
0.061 fF from source to drain for RT, 0.102 fF for RB and 0.222 fF for RBN, so the wiring adds
0.028 fF to T to SUM and 0.076 fF to B to OUT of each cell. The 15 floating cells add about
0.0055 fF together, the part of C_FB at tt that the direct terms leave.

4. Earlier layout
=================

In the first drawn array, SUM ran on Metal2 in each channel beside the OUT, VCM and VSS lines
and on a Metal4 run across the strip, and its shields were VSS lines at its side and a Metal3
strip under the run. Nothing covered SUM from above or shielded it along the channel, so
1.47 fF coupled straight to OUT. The SUM run also crossed the bottom-plate fingers of every cell,
the OUT run crossed the B fingers of the pMOS pair, and the top plates saw the OUT lines across
the channels. The redraw of section 1 removes each of these paths.

5. Remaining terms
==================

The 0.0059 fF from SUM to OUT falls evenly on the rows of each column in the extractor's
figures, about 0.0004 fF for each cell, and was not traced to one shape. B to SUM of every cell
is 0.002 fF, from the B stack that rises above the tube toward the bottom plate.
