=====================================================================
Tyresamplebank noise at the low supply
=====================================================================

1. Design failure
=================

The noise bench ``benches/noise.sp`` missed its limit of 150 uV at the ff_low crossing (ff,
3.0 V, 125 C, bcs passives) of ``benches/crossings.toml``. The summing-node noise frozen when
ZR opens read 476.5 uV there, about twice the 232.5 uV of the ff corner in the sign-off.

The crossing configuration included ``signoff/tsb_blocks.toml`` and so simulated the array and
the read amplifier from their schematics, while the sign-off simulates both from their extracted
layouts. The schematic gives 474.8 uV at ff and 3.6 V as well, so the low supply is not the
cause. On the schematic the noise on SUM keeps rising above 1 GHz, from 247 uV integrated to
1 GHz to 475 uV at 100 GHz. The tail and input pair reach SUM there through the pair's gate
capacitance. The extracted netlists add the wiring capacitance and resistance of SUM in the
array and the amplifier, which filter that band, and the same integral stops at 178 uV at 1 GHz
and 234 uV at 100 GHz. The
schematic thus measured a SUM that the product never has.

2. Fix
======

The crossing configuration now declares ``tsb_array`` and ``tsb_readamp`` with their layouts,
as ``signoff/tyresamplebank.toml`` does. The run names the blocks left as schematics, which are
``tsb_bias`` and ``tsb_trimdac``. No circuit was changed.

3. Operating point of the bench
===============================

The bench measures C_SUM with every switch open. SUM was then held only through a noiseless
1 TOhm resistor to OUT. Gmin and source stepping failed in every phase at ff_low, as the
sign-off had noted at ss and ff.
ngspice's transient fallback then left the amplifier railed, with SUM at 1.88 to 1.93 V and OUT
at 0.03 V at ff_low, a state that had not settled. Given a nodeset instead, the 1 TOhm point is
a true one but still railed, with OUT at 3.0 V, since the hot leakage outweighs the resistor.
C_SUM followed the pair's steering and read 0.28 to 0.53 pF from corner to corner. These points
come from a copy of the deck that prints the operating point of each phase, a check deck
outside the benches.

In the product SUM is left at the reset point when ZR opens and is read from there, so the
pair is balanced. The resistor is now 1 GOhm, which holds SUM at that point, and a nodeset at
VCM on SUM and OUT starts the loop there. The operating point now converges directly at every
phase, with no stepping and no transient fallback, at tt, ss, ff, ss_high and ff_low. At
100 kHz the resistor is 0.4% of the SUM admittance, and it puts the read loop's DC pole at
80 Hz, below the spectra, which start at 1 kHz. C_SUM now reads 0.54 to 0.56 pF at every
corner, the balanced value, and the reset term rises with it at ff.

4. Results
==========

The following table lists ``signoff sim CONFIG noise --corner C`` before and after, with the
array and the read amplifier extracted and the bias and trim DAC from their schematics. The
ff_low figure before is on the schematics.

=======================================  ==========  ======  ============  ==============
Run                                      C_SUM, pF   Reset   Reset on      Total, uV
                                                     uV      SUM, uV       (max 150)
=======================================  ==========  ======  ============  ==============
crossings ff_low before, schematics      0.408       107.8   476.5         162.7
crossings ff_low, extracted, old deck    0.485       62.7    234.0         135.2
crossings ff_low now                     0.557       72.1    234.0         139.7
crossings ss_high now                    0.544       41.5    168.5         88.4
tyresamplebank ff before                 0.298       38.3    232.5         123.9
tyresamplebank ff now                    0.557       71.6    232.5         137.9
tyresamplebank tt now                    0.551       62.8    229.2         129.8
tyresamplebank ss now                    0.544       55.8    226.7         124.3
=======================================  ==========  ======  ============  ==============

The tyresamplebank runs are at 125 C, as its noise row sets. The read term stayed within 0.2 uV
of its value with the old deck at ff_low. Only the noise bench was run. The loop, startup,
gain, trim_lsb and select_timing benches of the crossings have not been run on the extracted
blocks.
