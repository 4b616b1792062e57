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

=================  ======  =================  ==========  ====================
Bench              Corner  CPU of one run, s  Runs in CI  CPU in CI, min
=================  ======  =================  ==========  ====================
function           tt        596 (file times)     5               50
inl                tt        517                  5               43
settle             tt        142 (file times)     5               12
droop              ff        231                  1                4
power              tt        118 (file times)     1                2
noise              tt          2                  2                0.1
loop               tt          2                  5                0.2
startup            tt          8                 10                1.3
offset             tt        OFFSET_CPU         100          OFFSET_CI
select_timing      fs        376                  3               19
trim_lsb           tt          4                  5                0.3
=================  ======  =================  ==========  ====================

2. Budget
=========

The whole run is the sum of the last column, spread over the cores by ``signoff run``. The longest
single run (function at one corner) sets a floor of about ten minutes of wall time. Planted faults
are to go on the short rows (loop, startup, trim_lsb), because each fault reruns its row at every
corner.
