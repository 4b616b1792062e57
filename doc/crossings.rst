=====================================================================
Tyresamplebank corner crossings
=====================================================================

1. Runs
=======

The five corners of the specification pair slow transistors with a low supply and the cold end,
and fast transistors with a high supply and the hot end. The shortest bench of each block was
run once more, outside CI, at the four crossings that the specification's ranges allow and the
five corners miss. The corners are defined in ``benches/crossings.toml``.

The crossings are listed below.

==========  =======  ======  ====  ===========  ========================================
Name        Process  Supply  Temp  Passives     Crossing
==========  =======  ======  ====  ===========  ========================================
ss_high     ss       3.6 V   -40   wcs          slow transistors, cold, high supply
ff_low      ff       3.0 V   125   bcs          fast transistors, hot, low supply
ff_wcs      ff       3.6 V   125   wcs          fast transistors, slow passives
ss_bcs      ss       3.0 V   -40   bcs          slow transistors, fast passives
==========  =======  ======  ====  ===========  ========================================

Every figure below comes from ``make crossings`` (``signoff sim benches/crossings.toml``) at the
commit that adds this file, on the schematics, except the two noise rows. The crossing
configuration now simulates the array and the read amplifier from their extracted layouts, as
the sign-off does. The noise bench was run again on them at ff_low and ss_high
(``doc/noise_low_supply.rst``). The other benches have not been run again on the extracted
blocks.

2. Results
==========

The following table gives the worst figure of each bench over the four crossings.

=============  ====================  ====================  ===================================
Bench          Row and limit         Worst figure          Where
=============  ====================  ====================  ===================================
loop           phase margin, 60 deg  64.7 deg              ss_bcs, reset loop
gain           amp_gain, 86 dB       89.1 dB               ff_low
startup        start-up, 10 us       2.95 us               ss_high, 100 us ramp
noise          noise, 150 uV         139.7 uV              ff_low, extracted, reset term 72.1 uV
noise          noise, 150 uV         88.4 uV               ss_high, extracted
trim_lsb       LSB 400 to 500 uV     453 to 481 uV         ff_wcs, ss_bcs
trim_lsb       LSB drift, 5%         10.7% (missed)        ff_wcs, -40 C against 27 C
trim_lsb       range, 6 mV           6.78 mV               ff_wcs
select_timing  unaddressed, 0.3 V    0.237 V               ff_wcs
select_timing  t_no and t_bp, 2 ns   7.76 ns and 5.81 ns   ss_high, ff_wcs
select_timing  closing, 30 ns        73.9 ns (missed)      ff_low, as at the five corners
=============  ====================  ====================  ===================================

3. Misses
=========

Two cases missed at the crossings on the schematics. The noise at ff_low is met on the
extracted blocks, and the trim LSB drift at ff_wcs is listed in ``signoff/pending``. The noise
bench at ss_high was mended as described below.

* At ff_low the summing-node noise frozen by the reset was 476.5 uV on the schematics, twice its
  value at the five corners, and the total was 162.7 uV. The schematic gives the same 474.8 uV
  at ff and 3.6 V, so the supply is not the cause. The schematic's SUM has no wiring, and its
  noise above 1 GHz is not filtered as in the layout. On the extracted blocks the term is
  234.0 uV and the total 139.7 uV (``doc/noise_low_supply.rst``).
* At ss_high the noise bench's operating point was NaN on every node, because the open cells'
  plates have no DC path and at -40 C no leakage either. The deck now sets ``rshunt=1e13``, and
  the bench gave 90.5 uV there on the schematics and now gives 88.4 uV on the extracted blocks
  (``signoff sim benches/crossings.toml noise --corner ss_high``).
  With the shunt the five-corner rows read 114.0 uV at ss and 127.5 uV at ff.
* At ff_wcs the trim LSB at -40 C is 0.89 times its 27 C value. The fast input pair's gm no longer
  tracks the slow rppd trim resistor at the cold end.
