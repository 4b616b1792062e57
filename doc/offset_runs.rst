=====================================================================
Tyresamplebank recorded offset runs
=====================================================================

1. Bench
========

``benches/command/offset.py`` is the command bench ``offset`` of ``signoff/tyresamplebank.toml``.
It runs once for each corner and mismatch sample and simulates one sample in one ngspice session,
so the mismatch draw holds across all of its transients. It prints ``trimmed_mv``,
``untrimmed_mv`` and ``residual_mv`` for the rows offset_trimmed, offset_untrimmed and
trim_residual. Its testbench and the ``Part`` class that runs the sample are in
``benches/tsb/readbench.py``, which the model bench shares.

1.1 Read path of cell 0
-----------------------

The bench simulates the read path of cell 0 (row 0, channel 0) as the product's transistors. The
netlist is written into the run folder by ``benches/tsb/readpath.py`` from ``tsb_top`` and
``tsb_select`` as they stand, so an edit of either block reaches the bench. The inl deck uses the
same cut, committed as ``benches/readpath0.spice`` by ``benches/seqgen.py``, whose unit test fails
when the file no longer matches the blocks. The following table
lists what it keeps.

==============  ===============================================================================
Block           In the bench
==============  ===============================================================================
tsb_bias        whole
tsb_trimdac     whole
tsb_clkgen      whole
tsb_readamp     whole
tsb_array       whole, so SUM, OUT, VCM and L0 to L3 carry every cell's switches and wire loads
tsb_select      the 38 of its instances that drive WT0, WB0, WBN0, RT0, RB0, RBN0 and ZR, back to
                the pins (latches, decode, phase gating, drivers)
other lines     the 54 other switch lines of the array held open (WBN and RBN at VDD, the rest
                at VSS)
==============  ===============================================================================

The VIN, VCM and logic sources, the ADC's track switch and 4 pF, and the timing are those of the
whole-circuit benches, and the pin waveforms come from ``seqgen.Sequence``. The trim pins move
five cycles after a read's CLK fall (``seqgen.TRIM_AFTER``), once the closing sequence is over,
which leaves the amplifier 200 ns of reset at the new code.

1.2 Sequence of one sample
--------------------------

1. The production search (``model/trim.py``) runs at 27 C and 3.3 V. Each code it asks
   for is one transient from the operating point, a write of 1.5 V to the row and a read of
   cell 0, which is the procedure's write-read cycle.
2. Each of the other eight points of -40, 125 and 27 C by 3.0, 3.6 and 3.3 V is one transient from
   its own operating point, a write and a read at the code found. The point at 27 C and 3.3 V is
   the search's own read at that code.
3. The last simulation is the operating point at code 0, 27 C and 3.3 V again, with the
   amplifier in reset. OUT against VCM there must equal the same value in the search's first
   operating point within 20 uV, else the run fails, which shows that the draw held through every
   change of temperature and supply (section 9).

A point's transient ends 2 ns after its last strobe, since the closing sequence after it does not
touch the figure. A run also fails when the ADC cap is more than 5 mV from VOUT at the strobe, or
when the simulated temperature or supply differs from the point's. A read whose VOUT moves by more
than 0.5 mV in the 50 ns before the strobe counts as a failed transient and is run again with the
next setting (section 8). The bench prints the
amplifier's own offset at each point (OUT against VCM in unity-gain reset, 1 ns before the read's
CLK rise), and the pedestal is the offset minus that term.

The operating point fails at 27 C and 3.6 V without ``rshunt`` (tsb_top as well), because the
plates of the unused cells float. Every transient starts at reltol 1e-3 with the last rshunt that
converged there (1e13 Ohm first). One that fails its operating point or a time step is run again
with the next of (1e12 Ohm, 1e-3), (1e13 Ohm, 1e-4), (1e12 Ohm, 1e-4) and (3e13 Ohm, 1e-4), and
the run prints each such retry. A read that has not settled is retried in the same way. Among 1e14, 1e13 and 1e12 Ohm the same point differs by at most
1.4 uV.

The search can also re-read one write at each code, with the transient held after each strobe
while the next code is chosen (``--check-reads``). It runs at reltol 1e-4, because at 1e-3 the
time step collapses after the trim pins move, and it costs about 65 CPU-seconds against 35 to 50
for five or six write-read cycles at 1e-3.

1.3 Supply split
----------------

``python3 benches/command/offset.py --split TEMP --code N`` (with ``--folder``, ``--header`` and
``--netlist``) splits the supply term at one temperature and a fixed code. For each of 3.0, 3.3
and 3.6 V it runs the normal point, and a write at 3.3 V whose supply then ramps to the point's
value over 200 ns and settles for 2 us before the read. The difference between the two gives the
write part, and the held run minus its own amplifier term gives the read part.

2. CPU time
===========

One write and one read from the operating point were simulated first at nominal mismatch, tt,
27 C and 3.3 V, with ``ngspice -b``. The CPU went to device evaluation (87% in matrix load), in
about 200 time points at each access edge. The following table lists where it went.

===========================================  ===========  ===========
Netlist                                      CPU, s       Offset, mV
===========================================  ===========  ===========
whole tsb_top                                25.0         -1.272
select cut to cell 0's drivers               12.9         -1.274
also only cells 0 to 3 of the array          12.0         -1.274
===========================================  ===========  ===========

Cutting the select halves the time and moves the offset by 2 uV. The other 12 cells save a further
7%, but they are the bus loads of SUM and OUT, so the bench keeps them. With the extracted array a
sample took 233 to 318 CPU-seconds (section 6), so 100 samples cost about 500 CPU-minutes.

On the extracted array, 1.5 to 2 time points of 3 were accepted, 3.7 Newton iterations went into
each, and 30% of the points were rejected. One point (a write and a read from the operating point,
code 0) was then run at several values of reltol, by a script outside the repository that calls
``Part.point`` of ``benches/offset.py`` on the header and extracted cells of signoff's tt sample 1,
rshunt 1e13 Ohm, whole transient to 1120 ns. The following table lists the offsets against those
at reltol 1e-5, in uV, and the CPU of the three points.

======  ===========  ============  ============  ============  ======
reltol  27 C, 3.3 V  -40 C, 3.0 V  125 C, 3.6 V  Time points   CPU, s
======  ===========  ============  ============  ============  ======
1e-5    1152.8 uV    1267.2 uV     844.7 uV      4067 to 4537  123
1e-4    +6.7         +6.1          +9.2          1919 to 2123  80
2e-4    +10.7        -4.0          +13.8         1474 to 1617  61
3e-4    +28.0        +3.8          +26.7         1197 to 1364  65
1e-3    +19.8        +4.4          +26.4         545 to 661    34
======  ===========  ============  ============  ============  ======

At 1e-3 the offset moves by at most 26 uV, under 2% of the 1.5 mV limit, for about a third of the
CPU time of 1e-4, so the points run there. Ending each point 2 ns after its strobe cuts a further
29% of the Newton iterations (7727 to 5485 at 1e-4). About one transient in three at 1e-3 fails a
time step near the read's CLK rise ("trouble with node vcm") and is run again (section 1.2). A
1 pF capacitor on VCM did not change that and moved the offsets by 40 to 90 uV, so the bench has
none. A sample now takes 119 to 231 CPU-seconds (section 7), which puts 100 samples at about
250 CPU-minutes, still 2.5 times the one CPU-minute a sample that was planned.

3. Runs
=======

3.1 Write switch of 0.6 um
--------------------------

Each run below is ``signoff sim signoff/tyresamplebank.toml offset --corner C --samples 2 -j 2``
on the cells of commit 6a52253, which the bench's commits left unchanged (seeds 1 and 2, which
signoff sets). Offsets are in mV, and the
untrimmed offset is signed.

======  ====  =========  ====  ========  ===============  =================  ======
Corner  Seed  Untrimmed  Code  Residual  Worst trimmed    Where              CPU, s
======  ====  =========  ====  ========  ===============  =================  ======
tt      1     +0.107     0     0.107     0.399            -40 C, 3.0 V       175
tt      2     -2.565     +6    0.147     0.421            -40 C, 3.0 V       180
ff      1     -0.104     0     0.104     0.655            125 C, 3.6 V       201
ff      2     -2.783     +6    0.157     0.468            125 C, 3.6 V       191
sf      1     +0.133     0     0.133     0.417            -40 C, 3.0 V       195
sf      2     -2.509     +6    0.146     0.470            -40 C, 3.0 V       192
======  ====  =========  ====  ========  ===============  =================  ======

Every run met offset_trimmed (1.5 mV) and trim_residual (0.5 mV). signoff judged the tt and sf
runs. It voided both ff samples, which each needed two rshunt retries, because the retry lines
then quoted ngspice's message; the figures above are from the same runs' logs, and the bench now
prints a retry without that message. ss and fs were not run.

The following table lists the tt runs at every point, trimmed offset and in parentheses the
amplifier's own term, in mV.

=====  =================================  =================================
Point  tt, seed 1 (code 0)                tt, seed 2 (code +6)
=====  =================================  =================================
-40 C  +0.399 / +0.193 / -0.039 (+1.24)   +0.421 / +0.185 / -0.078 (+1.21)
27 C   +0.308 / +0.100 / -0.109 (+1.13)   +0.366 / +0.145 / -0.100 (+1.14)
125 C  +0.017 / -0.173 / -0.383 (+0.84)   +0.219 / +0.010 / -0.215 (+1.00)
=====  =================================  =================================

Each cell holds 3.0 / 3.3 / 3.6 V, and the amplifier term is the one at 3.3 V.

3.2 Earlier run of the whole macro
----------------------------------

The first bench simulated the whole of ``tsb_top`` (``make offset``, 536 CPU-seconds a sample).
Its one sample (seed 1, tt, RC-shaped RT and ZR edges, CLK low 4 cycles after a write and 14
after a read) read -1.945 mV after trim at 125 C and 3.6 V, and returned VCM at 125 C and 3.0 V,
where IDLE never rose between the write and the read.

4. Supply term at 125 C
=======================

At a fixed code the amplifier's own offset hardly follows the supply, so the amplifier is
cleared. The supply term is the switch charge. The following table lists the slopes from 3.0 to
3.6 V at 125 C from the runs of section 3.1, in mV/V.

======  ====  ====  ======  =========  ========
Corner  Seed  Code  Offset  Amplifier  Pedestal
======  ====  ====  ======  =========  ========
tt      1     0     -0.666  -0.022     -0.644
tt      2     +6    -0.723  -0.079     -0.643
ff      1     0     -0.764  -0.024     -0.740
ff      2     +6    -0.805  -0.079     -0.726
sf      1     0     -0.644  -0.022     -0.622
sf      2     +6    -0.700  -0.079     -0.620
======  ====  ====  ======  =========  ========

The pedestal slope is -0.69 to -0.82 mV/V at -40 C and -0.65 to -0.78 mV/V at 27 C in the same
runs, so 125 C adds no term of its own with the 0.6 um write switch. The -4.2 mV/V of section 3.2
came with a failed read at 125 C and the earlier clock timing, and is not seen here. The
amplifier's slope grows by about 0.01 mV/V per code, from the trim DAC.

The split of section 1.3 divides the pedestal slope into its write part (WT) and read part (RT
and ZR). It was run at 125 C as ``python3 benches/offset.py --split 125 --code N`` with the
header and cells of sample 1 of the runs above. The following table lists its slopes, in mV/V.

======  ====  ====  ======  =========  ==========  =========  ======
Corner  Seed  Code  Offset  Amplifier  Write (WT)  Read (RT,  CPU, s
                                                   ZR)
======  ====  ====  ======  =========  ==========  =========  ======
tt      1     0     -0.666  -0.022     +0.362      -1.006     91
ff      1     +1    -0.775  -0.036     +0.403      -1.143     99
======  ====  ====  ======  =========  ==========  =========  ======

The read switches take -1.0 to -1.14 mV/V and the write switch returns +0.36 to +0.40 mV/V,
close to the design review's estimate of -1.3 and +0.36 mV/V. Over 3.0 to 3.6 V the pedestal moves
0.37 to 0.44 mV, above its 0.25 mV share of the offset budget, although the trimmed row holds.

5. Wider write switch
=====================

The write switch WT of ``cells/tsb_cell.spice`` (line 12) was widened from 0.6 to 1.7 um, so
that its channel charge, which rises with VDD, returns what RT and ZR take. The split of section
1.3 then reads +0.910 mV/V for the write part and -1.005 mV/V for the read part (tt, seed 1,
125 C, code 0), and the pedestal slope falls from -0.644 to -0.094 mV/V. The constant pedestal
at 27 C and 3.3 V moves from about -1.0 mV to about +0.05 mV, so the untrimmed offsets now
center on zero. The following table lists the runs with the wider switch, each
``signoff sim signoff/tyresamplebank.toml offset --corner C --samples 2`` (seeds 1 and 2), offsets
in mV.

======  ====  =========  ====  ========  ===============  =================  ======
Corner  Seed  Untrimmed  Code  Residual  Worst trimmed    Where              CPU, s
======  ====  =========  ====  ========  ===============  =================  ======
tt      1     +1.171     -2    0.151     0.289            -40 C, 3.0 V       219
tt      2     -1.509     +3    0.154     0.346            125 C, 3.6 V       213
ff      1     +1.154     -2    0.034     0.288            -40 C, 3.0 V       225
ff      2     -1.527     +4    0.221     0.418            -40 C, 3.0 V       212
ss      1     +1.225     -3    0.227     0.576            125 C, 3.6 V       188
ss      2     -1.483     +3    0.071     0.294            125 C, 3.6 V       168
fs      1     +1.167     -2    0.203     0.297            -40 C, 3.0 V       183
fs      2     -1.550     +3    0.126     0.392            125 C, 3.6 V       191
======  ====  =========  ====  ========  ===============  =================  ======

At tt the worst trimmed offsets fell from 0.399 and 0.421 mV to 0.289 and 0.346 mV, and at ff
from 0.655 and 0.468 mV to 0.288 and 0.418 mV. The following table lists the pedestal slope from
3.0 to 3.6 V, in mV/V.

======  ====  ======  ======  ======
Corner  Seed  -40 C   27 C    125 C
======  ====  ======  ======  ======
tt      1     -0.192  -0.140  -0.094
tt      2     -0.187  -0.165  -0.121
ff      1     -0.169  -0.166  -0.112
ff      2     -0.230  -0.168  -0.148
ss      1     -0.177  -0.172  -0.138
ss      2     -0.127  -0.175  -0.097
fs      1     -0.212  -0.154  -0.131
fs      2     -0.206  -0.138  -0.114
======  ====  ======  ======  ======

After the change the trimmed offset is limited by the amplifier's drift with temperature (about
-0.25 mV from 27 to 125 C in ss seed 1) and the residual, no longer by the supply. Four of the
eight samples (tt 1 and 2, ss 1, fs 2) needed one rshunt retry in the search's first operating
point, and each ff sample two at sweep points. Across those retries the untrimmed offset of the
first and the last simulation differed by at most 2.7 uV. The residual of ff seed 2 is 0.221 mV,
because code +4 read +0.221 mV and code +3 -0.292 mV.

With the wider switch, ``signoff sim signoff/tyresamplebank.toml droop --corner ff`` reads 0.0457
mV (0.048 mV recorded before), so its leakage into T does not set the droop, and ``signoff sim
signoff/tyresamplebank.toml function --corner tt`` reads 0 errors, the worst read 0.26 mV from its
value and the repeated cell moving 0.39 mV over 16 reads (0.55 mV before). INL, noise and settling
have not been rerun. The write pedestal is no longer small, so the cell budget of R3 needs a new
split before the change is kept.

6. Extracted array and RB interlock
===================================

The offset bench was then given the drawn array as its listed cell, so the read path runs on the
extracted array with the RB interlock of design note 3.9. Ten samples were run with
``signoff sim signoff/tyresamplebank.toml offset --corner tt --samples 2`` and with
``--corner ss,ff,sf,fs --samples 2``, at 233 to 273 CPU-seconds a sample. Every sample passed its
own checks, and no rshunt retry was printed.

The following table holds the figures of that run, in mV.

======  ==========  ===========  ===========
Corner  Trimmed     Untrimmed    Residual
======  ==========  ===========  ===========
all     0.245 to    1.146 to     0.116 to
        0.450       1.600        0.216
======  ==========  ===========  ===========

The worst trimmed offset is 0.450 mV at fs (sample 2). At tt the two samples read 0.259 and
0.397 mV, each worst at the supply and temperature ends. The clean-clone CI run of commit 13af19b
ran the bench before this change, on the array's schematic with the extracted net names, and its
samples gave no value.

7. Search by write-read cycles at reltol 1e-3
=============================================

The bench of section 1.2 (search by write-read cycles, points at reltol 1e-3 ending after their
strobe, retries through rshunt and reltol) was run with
``signoff sim signoff/tyresamplebank.toml offset --corner C --samples 2`` at each of the five
corners on the extracted array. Every sample passed its own checks. The following table lists
the figures, in mV, with the CPU time and the count of retried transients. Each column gives
the two samples' values in ascending order.

======  ============  ============  ============  ============  =========
Corner  Trimmed       Untrimmed     Residual      CPU, s        Retries
======  ============  ============  ============  ============  =========
tt      0.257, 0.377  1.173, 1.516  0.155, 0.166  140, 145      2, 3
ss      0.270, 0.391  1.246, 1.463  0.106, 0.242  119, 121      0, 1
ff      0.251, 0.359  1.134, 1.595  0.128, 0.223  161, 231      3, 3
sf      0.289, 0.355  1.143, 1.518  0.140, 0.160  138, 198      2, 6
fs      0.298, 0.395  1.185, 1.552  0.180, 0.240  137, 159      2, 4
======  ============  ============  ============  ============  =========

The tt and ff runs were made before the last code-0 read took the search's own rshunt and reltol,
and there the two reads differed by up to 9.7 uV. In the ff runs the points also stayed at
reltol 1e-4 after two failures at 1e-3, which is why they cost more. The worst trimmed offset is
0.395 mV (fs), against 0.450 mV in section 6.

8. Wrong read at reltol 1e-3
============================

The clean-clone CI run of commit 4d8bb07 ran all 100 samples of the bench of section 7 (mean 130
CPU-seconds a sample, 59 minutes of wall time for the whole run on 8 cores). 99 samples passed,
and sf sample 16 read -224.593 mV after trim at 125 C and 3.6 V, with every other point of that
sample within 0.31 mV. The same point run alone reads -224.593 mV at (1e12 Ohm, 1e-3), fails a
time step at (1e13 Ohm, 1e-3), and reads +0.102 and +0.103 mV at (1e13 Ohm, 1e-4) and (1e12 Ohm,
1e-4). In the wrong run RT0 never closed: cell 0's top plate stayed at 1.149 V while SUM sat at
1.196 V, and VOUT ramped by about 1.7 mV every 10 ns up to the strobe, so the ADC tracked a
moving output and the bench's own checks passed.

A read must have settled at its strobe (the settling row holds it to 0.5 mV within 400 ns, and
the strobe is 399 ns after CLK rise). The bench now fails a read whose VOUT moved more than
0.5 mV over the last 50 ns before the strobe, and runs it again with the next setting. Run alone,
the wrong point moved 9.5 mV in that window and was rejected.
``signoff sim signoff/tyresamplebank.toml offset --corner sf --samples 16`` then ran samples 1 to
16 at sf with the check. Sample 16 rejected the same read at (1e12 Ohm, 1e-3) and read +0.102 mV
at (1e13 Ohm, 1e-4), and the 16 samples read 0.132 to 0.432 mV after trim. In the CI run of
4d8bb07 the other 99 samples read 0.089 to 0.595 mV after trim (worst tt sample 8), 0.022 to
1.595 mV before, and at most 0.242 mV of residual, at 92 to 267 CPU-seconds a sample.

The clean-clone CI run of commit c300d4f, with the check, passed all 100 samples: 0.089 to
0.595 mV after trim (worst tt sample 8), 0.022 to 1.595 mV before, and at most 0.235 mV of
residual at tt. Its one rejected read was that of sf sample 16.


9. CPU time of one sample
=========================

A sample took 111 to 168 CPU-seconds on a loaded machine (tt, ss and ff, two samples each, 14 to
17 transients). Alone, one point (tt sample 1, 27 C, 3.3 V, code 0, 1e13 Ohm, reltol 1e-3) takes
5.2 to 5.6 CPU-seconds and 2528 Newton iterations. 425 of them are the operating point, where
direct Newton fails after 101 iterations and dynamic gmin stepping follows, and the transient
accepts 341 time points and rejects 116. The points below were run through ``Part.point`` on the
header and extracted cells of that sample.

9.1 Changes kept
----------------

The deck sets ``noopiter``, so the operating point starts with gmin stepping. Each point then
takes 101 Newton iterations fewer (2528 to 2427), and the three points tried (27 C and 3.3 V at
code 0, -40 C and 3.0 V and 125 C and 3.6 V at code -2, both rshunt values) read the same offset
and amplifier term to 0.1 uV.

The last simulation of a sample is no longer a write and a read at code 0. It is the operating
point of a two-step transient at code 0, 27 C and 3.3 V, and the bench compares OUT against VCM
there (the amplifier in reset) with the same quantity in the operating point of the search's first
point. The two must agree within 20 uV. A plain ``op`` is not used, because without the cells'
``.ic`` lines it fails ("timestep too small" in its transient fallback). Two tt seeds put this
term 2.7 mV apart, so a changed draw is seen.

9.2 Changes tried and not kept
------------------------------

The following table lists what was measured and why it was left out.

=====================================  =======================================================
Change                                 Result
=====================================  =======================================================
Points of one temperature in one       A cycle after a 1 us supply ramp and settling cost
held transient, supply moved between   6.0 CPU-seconds against 5.7 from its own operating
write-read cycles                      point. The amplifier term moved 15 to 33 uV from the
                                       per-point value, and the offset up to 75 uV (125 C,
                                       3.6 V), because the select latches and the ADC cap
                                       keep the previous read's state.
Search cycles in one held transient,   No cheaper than one point each, and a failed time step
trim edges of 100 ns                   loses the cycles before it. Offsets matched the
                                       per-point ones within 2 uV at equal settings.
``cshunt=1e-16`` in the deck           Same Newton iterations (2487 against 2528), offsets
                                       moved by 9 to 43 uV, and two of six points still
                                       failed a time step. Set with ``option`` in a running
                                       session it has no effect.
=====================================  =======================================================

The same point at reltol 1e-3 reads +0.2568 mV with 1e13 Ohm and +0.3210 mV with 1e12 Ohm
(-40 C, 3.0 V, code -2, tt sample 1), with the same amplifier term, so at 1e-3 the bench
resolves about 65 uV on a single point, not the 26 uV of section 2.

9.3 Runs before and after
-------------------------

Each run is ``signoff sim signoff/tyresamplebank.toml offset --corner C --samples 2 -j 2``
(seeds 1 and 2). The before runs are of commit 5f6492c. The following table lists each sample's
trimmed, untrimmed and residual offset in mV with its code, and its own CPU count in seconds
before and after. The before runs were made on a more loaded machine, so the CPU times differ by more than
the changes save (about 10%, from the counts of section 9.1).

======  ====  ===========================  ===========================  ==========  ==========
Corner  Seed  Before                       After                        CPU before  CPU after
======  ====  ===========================  ===========================  ==========  ==========
tt      1     0.2568, 1.1726, 0.1553, -2   0.2568, 1.1726, 0.1553, -2   168         96
tt      2     0.3773, 1.5162, 0.1662, +3   0.3773, 1.5162, 0.1662, +3   158         93
ss      1     0.2701, 1.2460, 0.2422, -2   0.2701, 1.2460, 0.2422, -2   135         78
ss      2     0.3906, 1.4625, 0.1061, +3   0.3906, 1.4625, 0.1061, +3   132         79
ff      1     0.2512, 1.1335, 0.1280, -2   0.2512, 1.1335, 0.1280, -2   111         103
ff      2     0.3587, 1.5954, 0.2225, +4   0.3587, 1.5954, 0.2225, +4   124         105
======  ====  ===========================  ===========================  ==========  ==========

The samples retried the same transients before and after. The last simulation took 1.2 and
1.7 CPU-seconds against 7 to 8 for the write and read it replaces, and the amplifier term at
code 0 repeated to 0.01 uV in every sample (+1.1345 and -1.5552 mV at tt).

10. A select latch that flips in the solver
===========================================

The model bench runs its ramp points with this bench's ``Part``. In the clean-clone run of
b5af02c, at sf, 125 C and 3.0 V, the points at 0.5 V and 0.875 V read 1.498 V, the level that
every empty cell starts from. A copy of the point at 0.5 V, with every node saved, showed why.
The D0 and D1 latches of tsb_select closed correctly on 0 when IDLE fell at 61.5 ns. Then, in
one time step from 74.82 to 75.48 ns, with the latch closed and no pin moving, the latch's inner
node went from 0.000 to 2.29 V. The write went to row 3, and the read then read row 0, which was
never written. At reltol 1e-4, or at reltol 1e-3 with ngspice's default trtol of 7 instead of 20,
the same point reads 0.4995 V and the latch stays at 0. The flip therefore comes from the step
size at reltol 1e-3 and trtol 20 on a bistable node. It is not in the circuit.

The bench now saves WT0 and RT0 and checks every read:

- WT of the read's row must be above half the supply in the middle of each write of that row
  before the read;
- the read cell's RT must be above half the supply at the strobe.

A point that fails either check is run again at the next rshunt and reltol setting, as for a
failed time step. If it fails at every setting, the bench fails.
``tests/test_offset_bench.py::test_point_whose_cell_is_not_selected_fails`` ties WT0 and then
RT0 low in the stand-in top, and expects the bench to fail with the reason. A passing point's
figures do not change. The offset bench's own points write 1.5 V, the level at which an empty
cell starts, so a flipped write there reads almost the right value, and the figures of earlier
runs cannot show whether one happened. In the clean-clone run of 76bdd23 the check caught one
flip in the offset bench, in sample 11 at sf, during the trim search at 27 C and 3.3 V. That
point was run again at rshunt 1e12 Ohm, and the sample gave 0.111 mV trimmed.
