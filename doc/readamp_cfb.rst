=====================================================================
Tyresamplebank read amplifier feedback capacitance
=====================================================================

1. Reset switch
===============

The reset switch ZR of ``cells/tsb_readamp.spice`` is a T-switch. Two series halves, XZRS on
the SUM side and XZRO on the OUT side, meet at node ZM, and XZM holds ZM at VCM while ZR is low.
In a read, the only path from OUT to SUM through the switch therefore runs through a node that
is held at the read's reference. ZRN, the complement of ZR, is made by a local inverter on VDD and
VSS. The port list is unchanged.

The devices are listed below.

======  ===============  ===========  ==============================================
Device  Nodes (D G S)    W / L, um    Purpose
======  ===============  ===========  ==============================================
XZRS    ZM ZR SUM        0.5 / 0.45   SUM half, leaves the charge of the old switch
XZRO    OUT ZR ZM        2 / 0.45     OUT half, keeps the reset loop's resistance low
XZM     ZM ZRN VCM       1 / 0.45     clamp of ZM to VCM in a read
XZIN    ZRN ZR VSS       1 / 0.45     inverter nMOS
XZIP    ZRN ZR VDD       1 / 0.45     inverter pMOS, weak so that the trip point is low
======  ===============  ===========  ==============================================

Each half passes about half its channel charge to ZM, which shares it back through both halves
in proportion to their widths. SUM thus takes about the channel charge of one whole XZRS,
whatever the width of XZRO. With equal 1 um halves SUM took twice the charge of the former
single 1 um switch, so XZRS is 0.5 um wide. The write switch WT is sized to cancel the supply
slope of this charge (``doc/offset_runs.rst``, section 5), and that slope is kept.

The following table lists the slope from 3.0 to 3.6 V of the step of OUT when ZR opens. It comes
from a transient of the amplifier alone, with 2 pF from SUM to OUT, 4.5 pF on OUT and ZR
falling through 21 kOhm into 100 fF as in ``tsb_select_slownand2``, a check deck outside the
benches.

======  =========  ==================  ==================  ==================
Corner  Netlist    Single 1 um, mV/V   Equal halves, mV/V  Now, mV/V
======  =========  ==================  ==================  ==================
tt      extracted  0.507                                   0.520
tt      schematic  0.563               1.14                0.570
ss      schematic  0.540                                   0.547
ff      schematic  0.588                                   0.590
======  =========  ==================  ==================  ==================

At 3.3 V and tt the step is 0.74 mV against 0.90 mV before, on the extracted layout. The
constant part is removed by the trim.

When ZR falls, ZRN reaches 2.0 V 1.3 ns after ZR has passed 2.0 V, with ZR then at 1.14 V, at tt,
ss and ff. Both halves are open before the clamp closes, and ZM dips to 1.04 to 1.08 V until it
does. When ZR rises, the halves and the clamp overlap for the inverter's delay, which only ties
SUM and OUT towards VCM at the start of a reset.

2. Layout
=========

The T-switch is placed right of the input pair, on the track of the pair's SUM gate bus. SUM
enters it from the left and OUT leaves to the right, and the two ZM strips face each other
between them. The OUT trunk no longer runs along the pair. The drain bus of XSRC is joined past
the pair's end and drops onto the switch's far side, and OUT comes down at x = 96.9 um to XDRV
and runs on Metal4 to XCC from there.

SUM is shielded by nets that return to the VCM port. The pair's VCM gate bus runs beside the SUM
bus over its whole length, a VCM line on Metal2 lies between the SUM wire to the switch and the
drain bus of XSRC, and ZM separates SUM from OUT inside the switch. No shield is tied to VSS.

The inverter's pMOS sits in a well of its own, tied to the VDD bus of the source row. The
switch and inverter nMOS devices have a substrate tie of their own on the VSS bus of the second
stage (LU.b). The common-centroid pair, the interdigitated loads and their rings are unchanged.

3. Results
==========

The following table lists the couplings near SUM and OUT, from ``signoff extract
signoff/tsb_readamp.toml tsb_readamp`` on the extracted layout.

============  ==========  ==========
Nodes         Before, fF  Now, fF
============  ==========  ==========
OUT, SUM      0.415       0.0011
OUT, TAIL     1.787       0.228
SUM, TAIL     24.19       24.13
OUT, ZR       0.024       0.041
SUM, ZR       0.047       0.014
SUM, VCM      6.16        6.65
SUM, VSS      1.08        1.01
OUT, ZM                   0.214
SUM, ZM                   0.186
SUM, total    34.95       35.03
OUT, total    101.0       96.3
============  ==========  ==========

The following table lists the rows of ``signoff run signoff/tsb_readamp.toml`` on the extracted
layout, and the phase margins of ``signoff sim signoff/tyresamplebank.toml loop --corner C``.

=========================  ========  ========  ========  ========
Figure                     Limit     tt        ss        ff
=========================  ========  ========  ========  ========
C_FB before, fF            max 0.01  0.408     0.408     0.408
C_FB now, fF               max 0.01  0.00091   0.00091   0.00091
Gain, dB (unchanged)       min 86    93.81     95.91     89.25
Reset margin before, deg   min 60    71.9      69.9      72.6
Reset margin now, deg      min 60    69.2      67.6      69.2
Read margin, deg           min 60    74.2      72.5      75.0
=========================  ========  ========  ========  ========

The reset margin falls by 2.3 to 3.4 degrees because the series halves have 2.5 times the
resistance of the former switch. The read margins did not move.

4. Noise bench
==============

The noise bench measures C_SUM with every switch open, where SUM is held only through 1 TOhm, so
at 125 C its DC point is set by leakage and the amplifier rails. C_SUM then depends on which way
the input pair is steered. With the single switch OUT sat at 0.03 V and the bench read 0.28 pF.
With the T-switch SUM sees ZM at VCM instead of OUT, OUT rails high, and the bench reads
0.53 pF, which is also the value with a balanced pair (a copy of the noise deck with a 100 MOhm
DC path reads 0.531 pF for the T-switch and 0.490 pF for the single switch at 3.4 mV
imbalance). The reset term scales with C_SUM, so the estimate rises.

The following table lists ``signoff sim signoff/tyresamplebank.toml noise --corner C`` at
125 C, on the extracted layout.

======  ==================  ==================  ==================
Corner  C_SUM, pF           Reset on SUM, uV    Total, uV (max 150)
======  ==================  ==================  ==================
tt      0.280 to 0.527      199.5 to 206.9      117.1 to 126.4
ss      0.279 to 0.468      199.0 to 205.1      114.0 to 119.6
ff      0.434 to 0.494      200.9 to 209.4      127.5 to 131.1
======  ==================  ==================  ==================

The noise frozen on SUM in reset rises by 3 to 4% with the series resistance.

These figures come from the bench as it was then. The bench now holds SUM through 1 GOhm with a
nodeset, so the pair is balanced at every corner, and C_SUM reads 0.544 to 0.557 pF
(``doc/noise_low_supply.rst``).

5. Design failure
=================

The amplifier left 0.408 fF from OUT to SUM at every corner, against at most 0.01 fF. An
extraction of the layout with the OUT trunk removed showed 0.18 fF between SUM and the OUT side
of the single switch, whose bus stubs were 0.5 um apart. The rest came from the Metal4 OUT trunk,
which ran 3.3 um from the pair's SUM bus along its whole length to the switch at the pair's left
end. The fix is the T-switch and the routing of sections 1 and 2.

The first layout of the T-switch still gave 0.025 fF. The end of XSRC's drain bus lay 5.3 um
above the SUM wire to the switch, past the end of the VCM bus that shields the rest of SUM, and
coupled 27 aF to it. The VCM line on Metal2 between them removed it.
