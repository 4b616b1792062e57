=====================================================================
Tyresamplebank production trim on transistors
=====================================================================

1. Procedure
============

The production trim is one Python procedure, ``model/trim.py``, used by the offset bench, by the
error model's Monte Carlo and by ``make trim``. It searches the 5-bit sign-magnitude code at 27 C
and 3.3 V with a 1.5 V input in at most six write-read cycles. The first cycle at code 0 gives the
sign, four cycles set the magnitude bits from the top, and a sixth picks the better of the last
two codes. On transistors each cycle is a write of row 0 and a read of cell 0 on the read path of
cell 0 (``benches/command/offset.py``), extracted array and schematic amplifier.

2. Run
======

``make trim`` ran ``signoff sim signoff/tyresamplebank.toml offset --corner tt --samples 20 -j 4
--out build/trim`` on this machine at commit 591cc81. Each sample is one fixed seed of the kit's
mismatch. After the search the bench reads the part at -40, 27 and 125 C and 3.0, 3.3 and 3.6 V
with the code found.

The following table lists every sample. The residual is the offset left at 27 C and 3.3 V, and the
trimmed offset is the largest over the nine points.

======  =================  ======  ==============  ================  ==========
Sample  Untrimmed, mV      Code    Residual, mV    Trimmed, mV       CPU, s
======  =================  ======  ==============  ================  ==========
1       +1.1726            -2      0.1553          0.2568            113.7
2       -1.5162            +3      0.1662          0.3773            110.6
3       -0.7731            +2      0.1672          0.2276            111.7
4       -0.0853            0       0.0853          0.3001            114.6
5       -0.4744            +1      0.0040          0.2030            109.6
6       -0.4776            +1      0.0046          0.4197            115.3
7       -0.9107            +2      0.0143          0.2588            95.9
8       -0.7204            +1      0.2350          0.5947            86.8
9       +0.7451            -2      0.1663          0.3814            85.5
10      +0.0894            0       0.0894          0.0894            84.5
11      +0.4268            -1      0.0294          0.2228            120.0
12      -0.4411            +1      0.0423          0.2715            91.6
13      -0.7716            +2      0.1805          0.2193            104.5
14      +0.4239            -1      0.0518          0.1953            107.2
15      -0.0878            0       0.0878          0.3387            99.7
16      +0.2436            -1      0.1993          0.3839            125.9
17      -0.3598            +1      0.1222          0.3602            106.8
18      -1.0821            +2      0.1444          0.3148            120.3
19      -1.0778            +2      0.1014          0.3394            156.0
20      -0.0425            0       0.0425          0.2512            138.0
======  =================  ======  ==============  ================  ==========

Every residual is within the 0.5 mV of the stretch row (worst 0.235 mV, sample 8), and every
trimmed offset within the 1.5 mV of the specification (worst 0.595 mV, sample 8 at 125 C). The
codes run from -2 to +3 of the 15 available. The 20 samples took 36 CPU-minutes. These are the same
seeds, codes and figures as the typical corner of the CI run of commit 75ce8bf.

3. Model
========

The same search on the error model over 200 Monte Carlo parts is recorded in ``doc/model.rst``
section 7.
