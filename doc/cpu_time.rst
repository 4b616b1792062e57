=====================================================================
Tyresamplebank CPU time of the benches
=====================================================================

1. Measured runs
================

Each bench was run at one corner with ``signoff sim`` on this machine (8 cores, one ngspice thread
a run, other runs in parallel). The time is that of the bench's own processes, from
``/usr/bin/time``, from the offset bench's own count, or from the run folder's file times where
noted. Whole-circuit decks use ``method=gear reltol=1e-4 trtol=20 klu``. The array and the read
amplifier are extracted in ``signoff/tyresamplebank.toml``.

The following table lists one run of each bench.

=================  ======  ===================  ====================  ==============
Bench              Corner  CPU of one run, s    Runs in CI            CPU in CI, min
=================  ======  ===================  ====================  ==============
function           tt      815                  5                     68
function_cosim     tt      about 1000           1                     17
inl                tt      462                  5                     39
settle             tt      152                  5                     13
droop              ff      231                  1                     4
power              tt      118 (file times)     1                     2
noise              tt      2                    2                     0.1
loop               tt      2                    5                     0.2
startup            tt      8                    10 and 10 (fault)     2.7
offset, a sample   all     86 to 303            100                   224
model              all     205 to 643           5                     29
select_timing      fs      about 420            3                     21
trim_lsb           tt      4                    5 and 5 (fault)       0.7
gain               tt      1                    5 and 3               0.1
array_bus          tt      3                    3                     0.2
seq_bench          tt      2                    1 and 1 (fault)       0.1
seq_flow           tt      191                  1                     3.2
=================  ======  ===================  ====================  ==============

The function figure is the 52-access deck (two cells read 16 times each). The inl deck runs on
the read path of cell 0 (``benches/readpath0.spice``, written by ``benches/seqgen.py``), which
took 714 CPU-seconds on the whole macro. The offset figures are the 100 samples of the CI run of
commit c300d4f, 134 CPU-seconds a sample on average.

The model figures are the five corners of the CI run of commit 95da75c. The typical corner costs
most (643 CPU-seconds), because it adds the grid of nine temperature and supply points and 20 mismatch
seeds of DC runs for the Monte Carlo (``doc/model.rst``). function_cosim is the file time of its
one ``signoff sim`` run on a loaded machine (16.7 minutes of wall time), and it costs about twice
the function bench's time a simulated microsecond (design note 4.3).

The two sequencer benches run once whatever the corner. The seq_flow figure is the user and
system time of one ``signoff sim`` run of the stock flow on 2 cores, 2.2 minutes of wall time.

2. Budget
=========

The whole run is the sum of the last column, about 424 CPU-minutes, spread over the cores by
``signoff run``. The clean-clone CI run of commit 95da75c, with the model, function_cosim and
sequencer benches, took 78 minutes of wall time on 8 cores and 456 CPU-minutes of user and
system time. The run of commit c300d4f before them took 60 minutes and 417 CPU-minutes, 224 of
them in the 100 offset samples (86 to 303 CPU-seconds a sample, 205 transients retried in all).
That is above the 30 minutes that CI aims at and within
its 120-minute limit. The CI run of the previous offset bench (search by re-reads at reltol 1e-4,
about 300 CPU-seconds a sample) took 96 minutes. The budget of about 200 CPU-minutes is not met,
and a 2-core machine would not finish in 120 minutes.

The offset bench is more than half of the run. It cuts the select to cell 0's drivers, runs its
points at reltol 1e-3 and ends them after the strobe, and it is still about twice its planned one
CPU-minute a sample, mostly in device evaluation of about 470 transistors and in transients that
fail a time step and are run again. The two drawn blocks' DRC, LVS and extraction take under a
minute together. The planted faults sit on the start-up row (10 runs of 8 s), the array's LVS,
the trim LSB row (5 runs of 4 s) and the sequencer's testbench.

3. Attempts on the budget
=========================

The following table lists what has been done to the two largest benches, with the run that
measured it.

==  ===============================================  ===================================  ==========================
No  Change                                           CPU after                            Run
==  ===============================================  ===================================  ==========================
1   offset: select cut to cell 0's drivers           25.0 to 12.9 s a point (schematic)   ``doc/offset_runs.rst`` 2
2   offset: search by re-reads of one write          168 to 318 s a sample (extracted)    ``doc/offset_runs.rst`` 5, 6
3   offset: points at reltol 1e-3 ending after the   119 to 231 s a sample (extracted)    ``doc/offset_runs.rst`` 7
    strobe, search by write-read cycles
4   inl: read path of cell 0                         714 to 462 s at tt (extracted)       ``signoff sim ... inl``
==  ===============================================  ===================================  ==========================

The whole run stays about twice the budget, and the row ``ci:cpu_minutes`` of
``signoff/pending`` keeps it open.

