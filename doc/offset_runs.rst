=====================================================================
Tyresamplebank recorded offset sweeps
=====================================================================

1. Procedure
============

``make offset SAMPLES=2`` runs ``benches/offset.py`` on the whole macro from the schematics, with
the kit's mismatch models at tt and fixed seeds 1 and 2. For each sample the production trim
search runs at 27 C and 3.3 V with a 1.5 V input, and the code found is then measured at -40, 27
and 125 C and 3.0, 3.3 and 3.6 V. Every offset is VOUT held on the ADC's 4 pF minus the input, in
mV, pedestal included.

2. Run of the current design
============================

The run below used the cells of the commit that moved the sweep to a make target (RC-shaped RT
and ZR edges, CLK low 4 cycles after a write and 14 after a read). Sample 1 took 536 CPU-seconds.
Sample 2 failed in a sweep transient with "Transient op failed, timestep too small", so it gives
no figures.

The following table lists sample 1 (seed 1).

==========================  ==========
Step                        Offset, mV
==========================  ==========
search, code 0              -1.674
search, code +8             +2.255
search, code +4             +0.284
search, code +2             -0.677
search, code +3             -0.194
-40 C, 3.0 / 3.3 / 3.6 V    +0.102 / -0.147 / -0.416
27 C, 3.0 / 3.3 / 3.6 V     +0.038 / -0.192 / -0.458
125 C, 3.0 / 3.3 / 3.6 V    -299.3 / -0.684 / -1.945
==========================  ==========

The code found is +3, the residual 0.194 mV, and the untrimmed offset 1.674 mV in both of two
separate simulations of the sample, so one mismatch draw holds across them. At 125 C and 3.0 V
the read returns VCM, so no read took place. The same failure appeared in the function bench at
sf (3.0 V, 125 C), where IDLE never rose within 4 cycles of CLK low after a write, so the latches
kept the previous mode and address. CLK low after a write is now 6 cycles. The trimmed figure of
the sample is therefore 299 mV, the binding row stays open, and the sweep has not been rerun
with the new timing.
