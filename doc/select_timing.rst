=====================================================================
Tyresamplebank select timing bench
=====================================================================

1. Deck
=======

The select timing bench (``benches/select_timing.sp``, written by
``benches/seqgen.py``) simulates the clock generator, the select decoder and the
array schematic as load, with the amplifier side held at 1.2 V. Four sequences of five accesses
(writes of rows 0 and 1, reads of cells 0, 1 and 14) are run, the first with the pins set 10 ns
before CLK rises and the others with every pin changed 1 ns before, at and 1 ns after the CLK fall
of the access before. It gives the rows ``select_unaddressed_n``, ``select_unaddressed_p``,
``select_t_no``, ``select_t_bp`` and ``select_closing`` of ``signoff/tsb_blocks.toml`` at tt, sf
and fs. Every load of the array is kept, so each driver sees the same gates and wires as before.

The transient runs at the settings below.

=========  ==============  ==============  =========================================
Setting    Before          Now             Reason
=========  ==============  ==============  =========================================
reltol     1e-4            3e-4            fewer time points and rejected steps
cshunt     none            1e-16           0.1 fF on every node, steadies the looser steps
tmax       1 ns (tstep)    5 ns            quiet stretches between the edges
=========  ==============  ==============  =========================================

abstol (1e-10), vntol (1e-5), itl4 (50), rshunt (1e12) and ``method=gear`` are unchanged.

2. Where the time went
======================

At reltol 1e-4 the circuit has 5172 equations (about 670 PSP transistors), and device
evaluation took 380 of the 500 seconds of the transient. The run accepted 20804 time points and
rejected 8920, with 4.7 Newton iterations a point. Most points lie within 20 ns of a CLK edge and
around the closing sequence, at steps of 10 to 100 ps, and only 853 steps were at the 1 ns cap.
A maximum step of 10 ns at reltol 1e-4 therefore saved 3% (523 against 531 CPU-seconds in the
same hour), and the figures moved by at most 7 ps and 0.1 mV.

At reltol 1e-3 with cshunt the run at tt accepted 9291 points and rejected 3300 (47334
iterations against 97624) and took 235 CPU-seconds, and 1173 steps were at the 1 ns cap. It
agreed with the reltol 1e-4 run within 0.05 ns and 5.2 mV, and it passed at sf, but it stopped
with "timestep too small" at fs, with a 5 ns or a 1 ns maximum step. reltol 3e-4 with cshunt
runs at all three corners. The measurements interpolate linearly between time points, and a
crossing lies on an edge where the step is well under 1 ns, so the larger step between edges
does not move them.

The 63 array transistors whose gates never switch (read switches of cells 2 to 13 and 15, write
switches of rows 2 and 3) are about 9% of the devices. They are kept, because their gates are the
loads on which the unaddressed glitches are measured.

3. Figures
==========

The following table compares the figures at tt before and after the change
(``signoff sim signoff/tsb_blocks.toml select_timing --corner tt``, user and system time).

=========================  ==========  ==========  ==========
Figure                     Before      After       Change
=========================  ==========  ==========  ==========
worst_unaddressed_v        0.1258 V    0.1262 V    +0.4 mV
worst_unaddressed_pgate_v  0.95 mV     0.90 mV     -0.05 mV
zr_write_drop_v            38.3 mV     37.4 mV     -0.9 mV
t_no_ns                    8.914       8.919       +0.005 ns
t_bp_ns                    5.846       5.849       +0.003 ns
closing_ns                 62.247      62.250      +0.003 ns
rt_fall_ns                 46.677      46.743      +0.066 ns
zr_fall_ns                 7.261       7.278       +0.017 ns
idle_after_zr_ns           2.208       2.207       -0.001 ns
CPU-seconds                428         247
=========================  ==========  ==========  ==========

After the change the bench took 264 CPU-seconds at sf and 280 at fs. At sf it gave 0.1299 V,
12.657 ns, 7.289 ns and 80.09 ns for the unaddressed gate, t_no, t_bp and closing, and at fs
0.1281 V, 6.935 ns, 5.154 ns and 53.42 ns, as in the CI run of commit 95da75c.

The bench resolves its times to 0.1 ns and its gate voltages to 5 mV. The times are taken where
a gate crosses a switch threshold on edges of 1 to 45 ns, and the glitches are judged against
0.3 V. ``select_closing`` is measured as before, from CLK fall to ZR at half the supply, and
stays missed.
