=====================================================================
Tyresamplebank access sequencer
=====================================================================

The sequencer ``tsb_seq`` (``rtl/tsb_seq.sv``) sits in the microcontroller's 1.2 V core logic and
turns a one-cycle command into the macro's pin waveforms. The macro's logic pins are CMOS inputs on
VDD and must swing from VSS to VDD, so the sequencer drives them through level shifters. A write or
read command becomes one access, and a sleep or wake command raises or lowers the macro's PD pin.
It runs from the 50 MHz system clock, so every time below is counted in 20 ns cycles. One state
machine with a 5-bit down counter frames each access, a second counter holds reads back after PD
falls, and a two-flop synchroniser releases the reset. Every output is driven by a flip-flop, so
CLK, PD and the other pins carry no glitches.

1. Ports
========

The ports of ``tsb_seq`` are listed below.

===========  =====  =====  ===========================================================
Port         Dir    Width  Function
===========  =====  =====  ===========================================================
clk          in     1      50 MHz clock
rst_n        in     1      reset, active low, asserted asynchronously
cmd_write    in     1      write the four channels into row cmd_row
cmd_read     in     1      read the cell of row cmd_row, channel cmd_channel
cmd_sleep    in     1      raise PD once the running access has closed
cmd_wake     in     1      lower PD
cmd_row      in     2      row, driven onto D1 and D0
cmd_channel  in     2      channel of a read, driven onto C1 and C0
pin_clk      out    1      macro CLK
pin_wr       out    1      macro WR
pin_rd       out    1      macro RD
pin_d        out    2      macro D1, D0
pin_c        out    2      macro C1, C0 (low during a write)
pin_pd       out    1      macro PD
chan_hold    out    1      channel inputs must not move (write only)
adc_track    out    1      the ADC tracks VOUT (read only)
adc_strobe   out    1      one-cycle pulse as tracking ends, when the ADC samples
busy         out    1      an access, its CLK-low time, the reset low time or a sleep on its way
error        out    1      a command was refused
===========  =====  =====  ===========================================================

A command is one of the four command inputs held high for one cycle and sampled on a rising edge
of clk. cmd_row and cmd_channel are read with cmd_write and cmd_read only. Two or more command
inputs high in the same cycle are refused. Whether a single command is accepted depends on busy,
on PD and on the wake count, as section 4 lists.

2. Access timing
================

2.1 Write and read
------------------

An access starts with a setup cycle, in which WR or RD, D and C are set while CLK is still low.
The table below gives each step in cycles, counted from the rising clk edge that accepted the
command (edge 0). N is 11 for a write and 21 for a read.

===============================  ==============================  =========  ========
Step                             Edges                           Write      Read
===============================  ==============================  =========  ========
setup cycle, pins set            0                               0          0
CLK rises                        1                               1          1
CLK falls                        1 + N                           12         22
WR, RD, D, C and chan_hold low   3 + N, two cycles after the     14         24
                                 fall
adc_track high                   2 to N                          none       2 to 21
adc_strobe high                  N to N + 1                      none       21 to 22
busy low                         N + L - 1                       16         35
===============================  ==============================  =========  ========

L is the CLK-low time that must pass before the next CLK rise: 6 cycles after a write and 15 after
a read, which keeps the amplifier's reset switch ZR closed long enough. The ADC tracks from one
cycle after CLK rises to one cycle before it falls, and chan_hold covers a write from its setup
cycle to two cycles after CLK falls. While idle, WR and RD are low, and so are D and C.

2.2 Busy and back-to-back accesses
----------------------------------

Busy is high from the setup cycle on and falls two cycles before the CLK-low time ends. The next
command then takes one cycle and its setup cycle one more, so its CLK rises exactly L cycles after
the previous fall. Back to back, a write takes 17 cycles (340 ns) and a read 36 cycles (720 ns).

3. Power-down
=============

3.1 Sleep
---------

PD high turns the macro's bias, read amplifier and trim DAC off and holds every cell. The macro
takes PD only while its clock generator is idle, so the sequencer raises PD in the cycle in which
the next access's CLK could rise at the earliest, that is L cycles after the last CLK fall. A sleep
command given while idle raises PD one cycle after the edge that took it. A sleep command given
while busy is accepted and waits, and PD then rises L cycles after the running access's CLK fall,
or 17 cycles after the synchroniser's release during the reset low time. Busy stays high from the
accepted sleep until PD is up, so no access can slip in between. While PD is high, CLK, WR, RD, D,
C, chan_hold, adc_track, adc_strobe and busy are low.

3.2 Wake and the wake count
---------------------------

A wake command lowers PD at the edge that takes it. The bias then starts and the amplifier
settles in its reset, which takes the macro's wake time. A read started earlier would find the
amplifier not yet settled and could disturb the cell, so the sequencer refuses reads until
WAKE_CYCLES cycles have passed from the PD fall to the read's CLK rise. The first read can
therefore be taken WAKE_CYCLES - 1 cycles after the wake. Writes need no amplifier and are
accepted during the wake count. The first write after a wake can be taken in the next cycle, so
its CLK rises two cycles (40 ns) after PD fell.

WAKE_CYCLES is a localparam of ``rtl/tsb_seq.sv`` and is 250 (5 us). The wake bench found the
first good read 2.6 us after PD fell at fs and 1.8 to 2.6 us at the other corners (``wake``
row, schematic blocks with the extracted array and amplifier), so the count is about twice the
slowest corner. The testbench, the function_cosim deck and the sleep bench take the value from
the RTL, so it is set in one place only.

3.3 Timing
----------

The table below gives the power-down steps in cycles. Edge 0 is the edge that took the command.

========================================  ===============================================
Step                                      Cycles
========================================  ===============================================
PD rises, sleep taken while idle          1 after the command
PD rises, sleep taken while busy          L after the access's CLK fall (6 or 15)
PD falls                                  at the wake command's edge
first write CLK rise after a wake         2 after PD fell, at the earliest
first read CLK rise after a wake          WAKE_CYCLES after PD fell (250, 5 us)
shortest PD high time                     1, a wake in the cycle after PD rose
========================================  ===============================================

3.4 What the macro must provide
-------------------------------

The sequencer relies on the following behaviour of the macro.

* The closing sequence over and PD taken within L cycles (120 ns after a write) of a CLK fall,
  and no access started by a CLK edge while PD is high.
* A write that is correct with its CLK rising 40 ns after PD fell, while the bias and amplifier
  are still starting.
* A wake time, from PD falling to the CLK rise of the first read, at most WAKE_CYCLES cycles at
  every corner. A wake time measured to a later point of the read (its strobe) is on the safe side.
* A bias that starts after a PD pulse of any length from one cycle (20 ns) up.
* PD falling at any moment while the macro is asleep, because a reset lowers it at once.

4. Refusal and reset
====================

4.1 Refusal rules
-----------------

The following table gives, for each command presented alone, when it is accepted and when it is
refused.

=======  ==================================================  ==========================================
Command  Accepted when                                       Refused when
=======  ==================================================  ==========================================
write    busy low and PD low                                 busy high or PD high
read     busy low, PD low and the wake count over            busy high, PD high or during the wake count
sleep    PD low and no sleep on its way, also while busy     PD high or a sleep on its way
wake     PD high                                             PD low
=======  ==================================================  ==========================================

A refused command starts no access, leaves a running one as it is and does not move PD. It sets
error, which stays high until the next accepted command or a reset. Commands presented while
rst_n is low or during the two synchroniser cycles are ignored and do not set error.

4.2 Reset
---------

A low rst_n clears the synchroniser, and through it every flip-flop, at once, without waiting for
a clock edge. CLK therefore falls at once, also in the middle of a read, and WR, RD, D, C, PD,
chan_hold, adc_track, adc_strobe and error go low while busy goes high. The synchroniser
releases the sequencer on the second rising clk edge with rst_n high. Busy then stays high for 15
more cycles, the full read CLK-low time, because a read cut short by the reset would otherwise
leave the amplifier reset too short and spoil the next read by up to 90 mV. The first CLK rise of
a write therefore comes on the 19th rising clk edge after rst_n rises at the earliest.

After reset the macro is awake (PD low), as today's decks and the MCU expect. Reset also starts
the wake count, because a reset while asleep lowers PD at once and leaves the amplifier off. The
first read's CLK rises WAKE_CYCLES cycles after the synchroniser's release at the earliest, on the
252nd rising clk edge after rst_n rises. The same wait applies after power-up.

5. Cosimulation in ngspice
==========================

``rtl/tsb_seq_cosim.sv`` wraps the sequencer for the d_cosim code model of ngspice 45 with Icarus
Verilog (``simulation="ivlng"``). It has one input and one output vector, and the first node of
each vector in the A-device is its most significant bit. The bit order is given below.

============  ==============  ===========================================================
Vector        Bits            Signals, from bit 9 or bit 12 down
============  ==============  ===========================================================
digital_in    9 to 0          clk, rst_n, cmd_write, cmd_read, cmd_sleep, cmd_wake,
                              cmd_row[1:0], cmd_channel[1:0]
digital_out   12 to 0         pin_clk, pin_wr, pin_rd, pin_d[1:0], pin_c[1:0], pin_pd,
                              chan_hold, adc_track, adc_strobe, busy, error
============  ==============  ===========================================================

The Icarus program must be built before ngspice starts, with ``make build/cosim/tsb_seq.vvp``,
which runs ``iverilog -g2012 -o build/cosim/tsb_seq.vvp -s tsb_seq_cosim rtl/tsb_seq_cosim.sv
rtl/tsb_seq.sv``. ``make check`` builds it ahead of ``signoff run``. ngspice finds the shim
``ivlng.so``, the Icarus engine ``libvvp.so`` and the VPI module ``ivlng.vpi`` in
``/usr/local/lib/ngspice``, and ``sim_args`` names the program. The engine is that of Icarus 13,
the version on PATH that builds the program. A path in ``sim_args`` is taken from ngspice's
working folder. signoff runs each deck in a folder of its own, so a deck under signoff names the
program as ``$ROOT/build/cosim/tsb_seq.vvp``, which signoff replaces with the project's root.

Note that ngspice lowercases the deck, ``sim_args`` included. A program path with capitals is
therefore not found, and ngspice goes on with a sequencer that drives nothing. A deck under
signoff must be run from a project root whose path has no capitals.

A deck instantiates the sequencer as follows. The output bridges swing from 0 to VDD, and so stand
in for the level shifters of the introduction.

.. code-block:: spice

   AIN  [clk rst_n cmd_wr cmd_rd cmd_sl cmd_wk row1 row0 chan1 chan0]
   +    [d_clk d_rst_n d_cmd_wr d_cmd_rd d_cmd_sl d_cmd_wk d_row1 d_row0 d_chan1 d_chan0] to_logic
   .model to_logic adc_bridge(in_low=1.65 in_high=1.65)
   ASEQ [d_clk d_rst_n d_cmd_wr d_cmd_rd d_cmd_sl d_cmd_wk d_row1 d_row0 d_chan1 d_chan0]
   +    [d_pin_clk d_pin_wr d_pin_rd d_pin_d1 d_pin_d0 d_pin_c1 d_pin_c0 d_pin_pd
   +     d_chan_hold d_adc_track d_adc_strobe d_busy d_error] sequencer
   .model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tsb_seq.vvp"]
   AOUT [d_pin_clk d_pin_wr d_pin_rd d_pin_d1 d_pin_d0 d_pin_c1 d_pin_c0 d_pin_pd
   +     d_chan_hold d_adc_track d_adc_strobe d_busy d_error]
   +    [clk_pin wr_pin rd_pin d1_pin d0_pin c1_pin c0_pin pd_pin
   +     chan_hold adc_track adc_strobe busy error] to_volts
   .model to_volts dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

rst_n must be low at the start of a transient, so that no flip-flop is clocked out of an unknown
state. The bridges and the code model add about 2.7 ns from a clk edge to the pin's mid-level.

``tb/cosim_smoke.sp`` is a standalone deck run from the project's root by ``make cosim``. It
writes row 2, gives a sleep and a wake, and then asks for a read of row 2, channel 1 in every
cycle, so the read is refused until the wake count has run out. With WAKE_CYCLES at 250 it printed the
figures below, from the RTL.

================  ========  ===================================================================
Figure            Value     Note
================  ========  ===================================================================
first_rise_ns     393.2     write command sampled at 370.5 ns, setup cycle, bridge delays
write_high_ns     220       11 cycles
pd_rise_ns        733.2     sleep sampled at 710.5 ns, PD one cycle later
sleep_ns          180       wake sampled at 910.5 ns
first_error_ns    1013.2    first read refused at 1010.5 ns, during the wake count
wake_to_read_ns   5000      WAKE_CYCLES, from the PD fall to the read's CLK rise
read_high_ns      420       21 cycles
================  ========  ===================================================================

The bench ``function_cosim`` (``benches/function_cosim.sp``, written by ``benches/seqgen.py``)
drives the whole macro this way at tt. The MCU side gives only reset and one command pulse for
each access, and the sequencer's clock is a digital oscillator rising on every multiple of 20 ns.
Every macro pin, PD included, and the ADC's track switch come from the sequencer, and each read
is taken 1 ns before its track window closes. The deck writes the 16 pattern values, gives a
sleep while the last write is busy, so that PD rises as that write's CLK-low time ends, and wakes
the macro 10 cycles (200 ns) later. The 16 reads follow from the first edge that the wake count
lets through, which ``seqgen.py`` takes from ``rtl/tsb_seq.sv``, so no read is refused
(``refused_v`` is 0). The deck is 26.1 us long, of which the wake count and the sleep take 10.2
us. It also prints ``sleep_ns`` and ``wake_to_read_ns``.

The deck with the sleep has not been run on the macro yet, because it needs the macro's PD pin.
Its logic alone (the MCU sources, the clock, the sequencer and the pin bridges) is run in ngspice
by ``tests/test_seqgen.py``, which checks that no command is refused, that PD rises 6 cycles after
the last write's CLK fall and falls 200 ns later, and that the first read's CLK rises WAKE_CYCLES
cycles after PD fell. Each run with the logic in the loop costs about twice the CPU of the same
timing from PWL sources, so it is made at tt alone (design note 4.3).

6. Testbench
============

``tb/tsb_seq_tb.sv`` runs in Icarus (``iverilog -g2012``) and checks the sequencer in two
independent ways. A reference model lays each accepted command out on a cycle timeline and
predicts every output bit in every cycle, PD and the wake count included. A monitor measures the
waveforms alone against the pin timing: CLK-high and CLK-low counts, the setup cycle, the two-cycle
hold of the pins and of chan_hold, the ADC window and strobe, and that every CLK rise follows an
accepted command and that error follows each refusal. For power-down it checks that PD rises only
after an accepted sleep and at least L cycles after CLK fell, falls only with an accepted wake,
that CLK never rises with PD high, that every pin is idle while PD is high, and that a read's CLK
rises at least WAKE_CYCLES cycles after PD fell or the reset released.

The directed cases are the following.

* After reset, reads refused and a write accepted during the wake count, then a read in every
  cycle until one is taken.
* A single write, a single read, back-to-back accesses in every order with each command in the
  first idle cycle, commands while busy, and WR and RD together.
* A sleep while idle, with PD up one cycle later.
* A write, a read, a sleep, and a sleep and wake together, all refused while asleep.
* A wake, a read refused and a write accepted during the wake count, and the first read's CLK
  rise WAKE_CYCLES cycles after the PD fall, then a wake while awake, refused.
* A sleep during a read, with a second sleep and a write refused while it waits, and PD rising
  15 cycles after the read's CLK fall.
* A sleep in the last busy cycle of a write, with PD rising 6 cycles after its CLK fall.
* A wake in the cycle after PD rose, followed at once by a sleep while waking.
* A reset while asleep, with PD low at once, a sleep during the reset low time, and a write with
  a sleep and a read with a wake, both refused.
* A reset in the middle of a read, followed by a read command in every cycle.

A random run of 40000 cycles with a fixed seed follows, with commands, sleeps, wakes, double
commands and occasional resets at random phases.

Reset is asserted before the first clock edge and every output bit is checked for x or z one
nanosecond after each reset assertion and in every cycle after it. The RTL has no initial
values, so a flip-flop left out of the reset shows up there. The bench prints
``failures = N`` and ``unknown_outputs = N``, and ``tb/seq_bench.py`` compiles and runs it and
passes both figures on. It also prints how often the random run reached the power-down cases.
The results of ``signoff sim signoff/tyresamplebank.toml seq_bench --corner tt`` on commit
89f35f3 are given below, from the RTL in Icarus.

================================================  ==================================  ========
Run                                               Figure                              Value
================================================  ==================================  ========
``seq_bench``                                     failures                            0
``seq_bench``                                     unknown_outputs                     0
``seq_bench``                                     accesses                            1536
``seq_bench``                                     sleeps                              32
``seq_bench``                                     sleeps taken while busy             26
``seq_bench``                                     writes taken during a wake count    713
``seq_bench``                                     reads refused for the wake count    2570
``seq_bench``                                     commands refused while asleep       761
planted fault ``seq_short_read_low`` (read low    failures                            8774
count one cycle short), on a copy
================================================  ==================================  ========

``tests/test_seq.py`` also runs the bench on copies of the RTL with four power-down slips: a read
taken during the wake count, a write taken while asleep, busy dropped at the end of an access with
a sleep just taken, and PD left out of the reset. Each is caught, the last one as unknown outputs.

7. Implementation
=================

``flow/run.py`` runs the stock OpenROAD flow of ``$FLOW_HOME`` on platform ihp-sg13g2 through the
``finish`` target, with ``flow/config.mk`` and ``flow/constraint.sdc``. It works in
``$SIGNOFF_DIR``, or ``build/flow`` when run by hand, and puts there a copy of the platform (file
links) whose ``derate.tcl`` every flow step sources. The clock period is 20 ns with 0.2 ns of
uncertainty and 4 ns input and output budgets, on every command input. The flow repairs at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a derate of 0.95 early and 1.05
late. ``flow/sta.tcl`` then times ``6_final.odb`` with its extracted parasitics once for each
corner, with that corner's Liberty alone and the same derate. Violations are the routing DRC count
of the detailed router plus the max slew, capacitance and fanout violations of both corners. The
flow's own ``make lvs`` fails on this platform as installed, so it is not run.

The following figures come from ``signoff sim signoff/tyresamplebank.toml seq_flow --corner tt``
on commit 89f35f3, on 2 cores, from the routed layout with extracted parasitics. The run took
2.2 minutes of wall time and 193 CPU-s.

==========================  =================  ======================================
Figure                      Value              Limit or note
==========================  =================  ======================================
period_ns                   20                 at most 20
setup_slack_ns              13.670 (slow)      at least 0
hold_slack_ns               0.0997 (fast)      at least 0
violations                  0                  0
instances                   304                37 flip-flops, 86 repair buffers
standard-cell area          4661 um2           core 100 x 100 um, die 150 x 150 um
==========================  =================  ======================================
