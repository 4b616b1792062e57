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

=================  ======  ===================  ================  ==============
Bench              Corner  CPU of one run, s    Runs in CI        CPU in CI, min
=================  ======  ===================  ================  ==============
function           tt      815                  5                 68
inl                tt      about 700 (times)    5                 58
settle             tt      142 (file times)     5                 12
droop              ff      231                  1                 4
power              tt      118 (file times)     1                 2
noise              tt      2                    2                 0.1
loop               tt      2                    5                 0.2
startup            tt      8                    10 and 10 (fault) 2.7
offset, a sample   all     233 to 273           100               425
select_timing      fs      about 420            3                 21
trim_lsb           tt      4                    5                 0.3
gain               tt      1                    5 and 3           0.1
array_bus          tt      3                    3                 0.2
=================  ======  ===================  ================  ==============

The function figure is the 52-access deck (two cells read 16 times each). The offset figures are
the ten samples run with two at each corner (``doc/offset_runs.rst``), at 10 to 12 transients a
sample. The inl and settle figures predate the current select and are somewhat low.

2. Budget
=========

The whole run is the sum of the last column, about 595 CPU-minutes, spread over the cores by
``signoff run``. On 8 cores that is about 75 minutes of wall time, above the 30 minutes that CI
aims at but within its 120-minute limit. A 2-core machine would not finish in time. The offset
bench is 70% of the run. It already cuts the select to cell 0's drivers (half the CPU of the whole
macro) and re-reads one write in its search, and it is still about four times its planned one
CPU-minute a sample. The two drawn blocks' DRC, LVS and extraction take under a minute together.
The planted faults sit on the start-up row (10 runs of 8 s) and on the array's LVS.
