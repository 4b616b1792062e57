=====================================================================
Tyresamplebank CPU time of the benches
=====================================================================

1. Measured runs
================

Each bench was run once at one corner with ``signoff sim`` on this machine (8 cores, one ngspice
thread a run), from the schematics. The time is that of the one ngspice process of the run,
measured with ``/usr/bin/time`` or from the run folder's file times where noted. Whole-circuit
decks use ``method=gear reltol=1e-4 trtol=20 klu``.

The following table lists one run of each bench.

=================  ======  ===================  ================  ==============
Bench              Corner  CPU of one run, s    Runs in CI        CPU in CI, min
=================  ======  ===================  ================  ==============
function           tt      535                  5                 45
function           ff      575                  (in the above)
inl                tt      517                  5                 43
settle             tt      142 (file times)     5                 12
droop              ff      231                  1                 4
power              tt      118 (file times)     1                 2
noise              tt      2                    2                 0.1
loop               tt      2                    5                 0.2
startup            tt      8                    10                1.3
select_timing      tt      313                  3                 16
select_timing      fs      423                  (in the above)
trim_lsb           tt      4                    5                 0.3
offset, a sample   tt      175 to 220           100               330
=================  ======  ===================  ================  ==============

The settle, power, inl and select_timing figures were measured before the RT and ZR drivers were
slowed and the CLK low times and the select bench's period were lengthened, so they are
somewhat low for the current decks.

2. Budget
=========

The whole run is the sum of the last column, about 455 CPU-minutes, spread over the cores by
``signoff run``. The longest single run (function at one corner) sets a floor of about ten
minutes of wall time. The offset bench simulates the read path of one cell, a search of up to
six reads of one write and nine write-read points a sample, at 168 to 225 CPU-seconds a sample
(``doc/offset_runs.rst``). Its 100 runs are 330 of those CPU-minutes, three times the planned
share. Planted faults
are to go on the short rows (loop, startup, trim_lsb), because each fault reruns its row at every
corner.

The clean-clone CI run of the commit that set CLK low to 6 and 15 cycles took 23 minutes of wall
time and 115 CPU-minutes on 8 cores, unit tests included.
