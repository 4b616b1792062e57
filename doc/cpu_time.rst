=====================================================================
Tyresamplebank CPU time of the benches
=====================================================================

1. Yardstick
============

Machines of the kind that runs CI differ about twofold in speed, so every CPU figure below is
given beside a yardstick run made on the same machine on the same day: ``signoff sim
signoff/tyresamplebank.toml settle --corner tt`` on an idle machine, user and system time of the
whole command from ``/usr/bin/time``. A figure from another machine is read by the ratio of the
two yardsticks.

The following table lists the yardstick runs on record.

=======  ==========================  ==================  ===================================
Machine  Yardstick, settle at tt     Ratio to machine A  Where the machine's figures are
=======  ==========================  ==================  ===================================
A        152 CPU-s                   1.0                 CI runs of c300d4f and 95da75c
B        317 CPU-s                   2.1                 design review R27 (clean clone of 5f6492c)
C        182 CPU-s                   1.2                 section 2, and the CI run of this table
D        136 CPU-s                   0.89                section 2.1
E        175 CPU-s                   1.15                section 2.2
F        151 to 156 CPU-s, loaded    1.0                 section 2.3
=======  ==========================  ==================  ===================================

CPU time also rises when the machine is loaded. The function bench at tt took 1338 CPU-s on
machine C beside six other simulations, which is 1.64 times its 815 CPU-s on machine A, against
1.2 for the idle yardstick. Figures measured beside other runs are marked as loaded.

2. Bench runs
=============

Each bench was run at one corner with ``signoff sim`` (one ngspice thread a run). The time is
that of the bench's own processes. The array and the read amplifier are extracted in
``signoff/tyresamplebank.toml``. "Before" is commit 5f6492c, "after" is the commit of this table.

The following table lists one run of each bench before and after, with the runs in one CI run and
the CPU they take there. Figures from machine A are scaled by 1.2 where a machine C figure is
missing, and marked so.

=================  ======  ===================  ==================  ============  ==============
Bench              Corner  Before, CPU-s        After, CPU-s        Runs in CI    CPU in CI, min
=================  ======  ===================  ==================  ============  ==============
function           tt      1338 (C, loaded)     1199 (C, loaded)    5             100
function_cosim     tt      about 1200 (A x1.2)  1260 (C, loaded)    1             21
inl                ss      554 (A x1.2, tt)     464 (C, loaded)     5             39
settle             tt      182 (C)              unchanged           5             15
droop              ff      277 (A x1.2)         181 (C, loaded)     1             3
power              tt      142 (A x1.2)         not run after       1             2.4
offset, a sample   tt      158 to 168 (C)       93 to 96 (C)        100           165
offset, a sample   ss      132 to 135 (C)       78 to 79 (C)
offset, a sample   ff      111 to 124 (C)       103 to 105 (C)
model              tt      600 (C)              355 (C)             5             about 25
select_timing      tt      428 (C)              247 (C)             3             13
select_timing      sf      about 500            264 (C)
select_timing      fs      about 500            280 (C, ngspice)
startup            tt      10 (A x1.2)          unchanged           10 and 10     3.3
trim_lsb, gain,    tt      under 5 each         unchanged           about 30      1
loop, noise,
array_bus
seq_bench          tt      2                    unchanged           2             0.1
seq_flow           tt      230 (A x1.2)         unchanged           1             3.8
=================  ======  ===================  ==================  ============  ==============

The function figures are the 52-access deck before and after its largest step was set to 20 ns.
Both runs were made side by side on machine C, and every read agrees within 10 uV. After the
change the deck ran at ss, ff, sf and fs in 1293, 1179, 1164 and 1402 CPU-s (loaded), each with
the 2 errors of ``signoff/pending`` and the 2.5 V cell falling 21.7 to 22.1 mV over 16 reads, as
before. inl at ss gave 0.0353 mV and droop at ff 1.442 mV (1.45 mV in the CI run of 95da75c).
function_cosim keeps its 2 ns largest step, because a longer step lands across a sequencer edge,
which sets no breakpoint, and stopped the run with "timestep too small" at 3.02 us. The offset
figures are two samples a corner before and after the changes of ``doc/offset_runs.rst`` section
9, with every printed figure unchanged. The model and select_timing figures come from
``doc/model.rst`` section 8 and ``doc/select_timing.rst``, with every figure within the bench's
resolution.

2.1 Benches of the redrawn core
-------------------------------

The droop deck now reads two cells twice back to back and two across the hold, and three
benches were added with the redrawn array and amplifier. Each was run alone with ``signoff sim``
on machine D beside up to three other simulations, with the yardstick run in the same hour.

The following table lists their runs.

=====================  ======  =============  ============  ==============
Bench                  Corner  CPU-s          Runs in CI    CPU in CI, min
=====================  ======  =============  ============  ==============
droop                  ff      185 (D)        1             3.1
supply_step            tt      145 (D)        1             2.4
feedback_cap, array    tt      3 (D)          3             0.2
feedback_cap, readamp  tt      3 (D)          3             0.2
droop under the fault  ff      164, wall (D)  1             2.7
cell_top_leak
=====================  ======  =============  ============  ==============

The supply-step deck runs on the sparse solver, because KLU's operating point failed with VSS
on a node of its own. Read on machine C, these benches add about 10 CPU-minutes to a whole run.

2.2 Whole run
-------------

``.ci/run`` on a clean clone of b5af02c, with an empty HOME and ``CI=true``, ran alone on
machine E. ``/usr/bin/time`` of the whole command gave 25513 s user and 130 s system time, which
is 427 CPU-minutes, and 72.8 minutes of wall time on 8 cores. The run ended SIGNOFF FAIL only
because the model bench gave no value at ff (design review S4). That bench takes about 4 CPU-
minutes a corner, so a run with a value there costs about the same. Within the run, the model
bench at tt took 442 CPU-s, against the 355 of section 2, so it runs longer on this machine.
After the model bench's changes of design review S4 to S6, a run at tt beside another model
run took 536 CPU-s, still within 600. sf took 318 CPU-s alone.

The clean-clone run of 76bdd23, with those changes, ran alone on the same machine E and ended
with ``.ci/run`` passing: 27516 s user and 139 s system time, 461 CPU-minutes, and 82.0 minutes
of wall time. The model bench took 233 to 548 CPU-s a corner (525 at tt, 548 at fs), each within
600. Two points were run again because their cell was not selected: one in the model bench at
sf, and one in offset sample 11 at sf, in its trim search at 27 C and 3.3 V.

The clean-clone run of 7be911c, the first with the power-down benches, ran alone on machine F
(yardstick 151 to 156 CPU-s, measured beside other runs): 28126 s user and 138 s system time,
471 CPU-minutes, and 74.7 minutes of wall time. It ended SIGNOFF FAIL on three benches that gave
no value or a wrong one (``doc/power_down.rst`` section 3.5).

2.3 Power-down benches
----------------------

The sleep and wake benches were added with the power-down, and the start-up deck gained a case
from PD falling. Each was run alone with ``signoff sim`` on machine F beside up to three other
simulations, whose yardstick (settle at tt, beside other runs) took 151 to 156 CPU-s in the same
hours.

The following table lists their runs.

=====================  ======  ===================  ============  ==============
Bench                  Corner  CPU-s                Runs in CI    CPU in CI, min
=====================  ======  ===================  ============  ==============
sleep                  tt      309, 327 (F)         2             10
sleep                  ff      265 (F)
wake                   tt, ss  249 to 282 (F)       5             23
                       sf, ff
                       fs
startup, one           tt      about 40 (F)         10 and 10     13
temperature run
sleep under the fault  tt      309 (F)              1             5.2
sleep_pullup_on
function_cosim with    tt      1098 (F)             1             18
its sleep
=====================  ======  ===================  ============  ==============

function_cosim now sleeps for 10 cycles between its writes and its reads and waits the
sequencer's wake count. With a count of 500 cycles the deck grew from 15.9 to 26.1 us and took
1098 CPU-s, against 1260 before on machine C beside six other runs, so the two do not compare
directly. The count is now 250 cycles, which shortens the deck by 5 us. Together these benches add about 40 CPU-minutes to a whole run.

3. Changes and their effect
===========================

The following table lists what was done to cut the CPU time, with the run that measured it.

==  ===============================================  ===================================  ==========================
No  Change                                           Effect                               Run
==  ===============================================  ===================================  ==========================
1   offset: select cut to cell 0's drivers           25.0 to 12.9 s a point (schematic)   ``doc/offset_runs.rst`` 2
2   offset: search by re-reads of one write          168 to 318 s a sample (extracted)    ``doc/offset_runs.rst`` 5, 6
3   offset: points at reltol 1e-3 ending after the   119 to 231 s a sample (extracted)    ``doc/offset_runs.rst`` 7
    strobe, search by write-read cycles
4   inl: read path of cell 0                         714 to 462 s at tt (extracted)       ``signoff sim ... inl``
5   access decks: largest step 20 ns, not the        function 1338 to 1199 s at tt        section 2
    2 ns that ngspice takes from tstep
6   offset: no direct Newton before gmin stepping,   about 10% a sample                   ``doc/offset_runs.rst`` 9
    draw check from an operating point
7   model: grid and mismatch offsets from DC         600 to 355 s at tt                   ``doc/model.rst`` 8
    sweeps over the supply
8   select_timing: reltol 3e-4, 0.1 fF node shunt,   428 to 247 s at tt                   ``doc/select_timing.rst``
    5 ns largest step
==  ===============================================  ===================================  ==========================

The following changes were tried and not kept, each because a figure moved or a run failed.

- The access decks at reltol 3e-4 and 5e-4 with a 0.1 fF shunt on every node (``cshunt``) took
  half the CPU on the first 7.7 us of the function deck at tt, with reads within 25 uV. At 5e-4 the
  function deck then stopped with "timestep too small" on VCM at ss and ff, function_cosim at tt,
  and inl at tt (on CLK). At reltol 3e-4 and 1e-3 without the shunt, the first read's end stopped
  the same way at tt. On the short ff deck at 5e-4 a larger gmin (1e-10) ran through, which was
  not followed up.
- The offset bench's points at one temperature in one transient, and its search in one
  transient, saved little and moved figures by up to 75 uV (``doc/offset_runs.rst`` 9.2).
- The model bench's ramp in one transient passed a PWL longer than ngspice's command line
  (``doc/model.rst`` 8).

4. Budget
=========

Every bench run must stay within 10 CPU-minutes on the machine that measures it, or set its own
``minutes`` in its configuration at three times its slowest measured run, with the reason. The
whole of ``.ci/run`` must stay within 250 CPU-minutes and 45 minutes of wall time on 8 cores.

The function bench takes 1160 to 1400 CPU-s a corner on machine C, above the 600 s a run, so its
configuration sets ``minutes = 70``, three times its slowest run. function_cosim took 1260 CPU-s
and 1098 CPU-s with its sleep, and sets ``minutes = 63``. The other benches are within 600 s a run on machine C.

The sum of the last column of section 2 is about 390 CPU-minutes on machine C. The whole run of
section 2.2 took 427 and 461 CPU-minutes, and 72.8 and 82.0 minutes, on machine E, against 250
and 45, so
``ci:cpu_minutes`` stays in ``signoff/pending``. The offset bench (165) and the function bench
(100) are two thirds of it, and both are bound by the transient points at the access edges (about
800 accepted points an access at reltol 1e-4 on the whole circuit, and 170 at 1e-3 on the read
path). The next cut must come from a looser reltol that runs through at every corner, which
needs the cause of the time-step failures on VCM found first.
