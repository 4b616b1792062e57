=====================================================================
Tyresamplebank access sequencer
=====================================================================

The sequencer ``tsb_seq`` (``rtl/tsb_seq.sv``) sits in the microcontroller's core logic and turns
a one-cycle write or read command into the macro's pin waveforms. It runs from the 50 MHz system
clock, so every time below is counted in 20 ns cycles. One state machine with a 5-bit down
counter frames each access, and a two-flop synchroniser releases its reset. Every output is
driven by a flip-flop, so CLK and the other pins carry no glitches.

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
cmd_row      in     2      row, driven onto D1 and D0
cmd_channel  in     2      channel of a read, driven onto C1 and C0
pin_clk      out    1      macro CLK
pin_wr       out    1      macro WR
pin_rd       out    1      macro RD
pin_d        out    2      macro D1, D0
pin_c        out    2      macro C1, C0 (low during a write)
chan_hold    out    1      channel inputs must not move (write only)
adc_track    out    1      the ADC tracks VOUT (read only)
adc_strobe   out    1      one-cycle pulse as tracking ends, when the ADC samples
busy         out    1      an access, its CLK-low time or the reset low time is running
error        out    1      a command was refused
===========  =====  =====  ===========================================================

A command is a request held for one cycle and sampled on a rising edge of clk. It is accepted
when busy was low in the cycle that presented it and exactly one of cmd_write and cmd_read is
high.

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

3. Refusal and reset
====================

A command is refused when busy was high in the cycle that presented it, or when cmd_write and
cmd_read are high together. A refused command starts no access and leaves a running one as it is.
It sets error, which stays high until the next accepted command or a reset.

A low rst_n clears the synchroniser, and through it every flip-flop, at once, without waiting for
a clock edge. CLK therefore falls at once, also in the middle of a read, and WR, RD, D, C,
chan_hold, adc_track, adc_strobe and error go low while busy goes high. The synchroniser
releases the sequencer on the second rising clk edge with rst_n high. Busy then stays high for 15
more cycles, the full read CLK-low time, because a read cut short by the reset would otherwise
leave the amplifier reset too short and spoil the next read by up to 90 mV. The first CLK rise
therefore comes on the 19th rising clk edge after rst_n rises at the earliest. Commands presented while rst_n is low or
during the two synchroniser cycles are ignored and do not set error.

4. Cosimulation in ngspice
==========================

``rtl/tsb_seq_cosim.sv`` wraps the sequencer for the d_cosim code model of ngspice 45 with Icarus
Verilog (``simulation="ivlng"``). It has one input and one output vector, and the first node of
each vector in the A-device is its most significant bit. The bit order is given below.

============  ==============  ===========================================================
Vector        Bits            Signals, from bit 7 or bit 11 down
============  ==============  ===========================================================
digital_in    7 to 0          clk, rst_n, cmd_write, cmd_read, cmd_row[1:0], cmd_channel[1:0]
digital_out   11 to 0         pin_clk, pin_wr, pin_rd, pin_d[1:0], pin_c[1:0], chan_hold,
                              adc_track, adc_strobe, busy, error
============  ==============  ===========================================================

The Icarus program must be built before ngspice starts, with ``make build/cosim/tsb_seq.vvp``,
which runs ``iverilog -g2012 -o build/cosim/tsb_seq.vvp -s tsb_seq_cosim rtl/tsb_seq_cosim.sv
rtl/tsb_seq.sv``. ``make check`` builds it ahead of ``signoff run``. ngspice finds the shim
``ivlng.so``, the Icarus engine ``libvvp.so`` and the VPI module ``ivlng.vpi`` in
``/usr/local/lib/ngspice``, and ``sim_args`` names the program. The engine is that of Icarus 13,
the version on PATH that builds the program. A path in
``sim_args`` is taken from ngspice's working folder. signoff runs each deck in a folder of its own,
so a deck under signoff names the program as ``$ROOT/build/cosim/tsb_seq.vvp``, which signoff
replaces with the project's root. A deck instantiates the sequencer as follows, with the bridges
at the macro's 3.3 V.

.. code-block:: spice

   AIN  [clk rst_n cmd_wr cmd_rd row1 row0 chan1 chan0]
   +    [d_clk d_rst_n d_cmd_wr d_cmd_rd d_row1 d_row0 d_chan1 d_chan0] to_logic
   .model to_logic adc_bridge(in_low=1.65 in_high=1.65)
   ASEQ [d_clk d_rst_n d_cmd_wr d_cmd_rd d_row1 d_row0 d_chan1 d_chan0]
   +    [d_pin_clk d_pin_wr d_pin_rd d_pin_d1 d_pin_d0 d_pin_c1 d_pin_c0
   +     d_chan_hold d_adc_track d_adc_strobe d_busy d_error] sequencer
   .model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tsb_seq.vvp"]
   AOUT [d_pin_clk d_pin_wr d_pin_rd d_pin_d1 d_pin_d0 d_pin_c1 d_pin_c0
   +     d_chan_hold d_adc_track d_adc_strobe d_busy d_error]
   +    [clk_pin wr_pin rd_pin d1_pin d0_pin c1_pin c0_pin
   +     chan_hold adc_track adc_strobe busy error] to_volts
   .model to_volts dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

rst_n must be low at the start of a transient, so that no flip-flop is clocked out of an unknown
state. The bridges and the code model add about 2.7 ns from a clk edge to the pin's mid-level.

``tb/cosim_smoke.sp`` is a standalone deck of one write and one read, run from the project's
root by ``make cosim``. It printed the figures below.

==============  ========  ===================================================================
Figure          Value     Note
==============  ========  ===================================================================
first_rise_ns   393.2     write command sampled at 370.5 ns, setup cycle, bridge delays
write_high_ns   220       11 cycles
read_high_ns    420       21 cycles
==============  ========  ===================================================================

The bench ``function_cosim`` (``benches/function_cosim.sp``, written by ``benches/seqgen.py``)
drives the whole macro this way at tt. The MCU side gives only reset and one command pulse for each
access, and the sequencer's clock is a digital oscillator rising on every multiple of 20 ns. Every
macro pin and the ADC's track switch come from the sequencer, and each read is taken 1 ns before
its track window closes. Its 16 pattern reads are within 1.6 mV with no refused command (``signoff
sim signoff/tyresamplebank.toml function_cosim --corner tt``). The run costs about twice the CPU of
the same timing from PWL sources, so it is made at tt alone (design note 4.3).

5. Testbench
============

``tb/tsb_seq_tb.sv`` runs in Icarus (``iverilog -g2012``) and checks the sequencer in two
independent ways. A reference model lays each accepted command out on a cycle timeline and
predicts every output bit in every cycle. A monitor measures the waveforms alone against the pin
timing: CLK-high and CLK-low counts, the setup cycle, the two-cycle hold of the pins and of
chan_hold, the ADC window and strobe, and that every CLK rise follows an accepted command and
that error follows each refusal. The directed cases are a single write, a single read,
back-to-back accesses in every order with each command in the first idle cycle, commands while
busy, WR and RD together, and a reset in the middle of a read followed by a command in every
cycle. A random run of 6000 cycles with a fixed seed follows, with commands, double commands and
occasional resets at random phases.

Reset is asserted before the first clock edge and every output bit is checked for x or z one
nanosecond after each reset assertion and in every cycle after it. The RTL has no initial
values, so a flip-flop left out of the reset shows up there. The bench prints
``failures = N`` and ``unknown_outputs = N``, and ``tb/seq_bench.py`` compiles and runs it and
passes both figures on. The results are given below.

================================================  ========  ====================================
Run                                               Figure    Value
================================================  ========  ====================================
``make seq``                                      failures  0 (228 accesses)
``make seq``                                      unknown   0
planted fault ``seq_short_read_low`` (read low    failures  1498, among them CLK low 14 cycles
count one cycle short)                                      after a read (at least 15)
================================================  ========  ====================================

6. Implementation
=================

``flow/run.py`` runs the stock OpenROAD flow of ``$FLOW_HOME`` on platform ihp-sg13g2 through the
``finish`` target, with ``flow/config.mk`` and ``flow/constraint.sdc``. It works in
``$SIGNOFF_DIR``, or ``build/flow`` when run by hand, and puts there a copy of the platform (file
links) whose ``derate.tcl`` every flow step sources. The clock period is 20 ns with 0.2 ns of
uncertainty and 4 ns input and output budgets. The flow repairs at the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners with a derate of 0.95 early and 1.05 late. ``flow/sta.tcl``
then times ``6_final.odb`` with its extracted parasitics once for each corner, with that corner's
Liberty alone and the same derate. Violations are the routing DRC count of the detailed router
plus the max slew, capacitance and fanout violations of both corners. The flow's own
``make lvs`` fails on this platform as installed, so it is not run.

The following figures come from ``make flow`` (``signoff sim signoff/tyresamplebank.toml seq_flow
--corner tt``) on 2 cores, which took 2.2 minutes of wall time.

==========================  =================  ======================================
Figure                      Value              Limit
==========================  =================  ======================================
period_ns                   20                 at most 20
setup_slack_ns              14.101 (slow)      at least 0
hold_slack_ns               0.090 (fast)       at least 0
violations                  0                  0
instances                   204                25 flip-flops, 65 repair buffers
standard-cell area          3150 um2           core 100 x 100 um, die 150 x 150 um
==========================  =================  ======================================
