*=====================================================================
* tsb_bias.spice   constant-gm bias with start-up
*=====================================================================
* Mirror references at tt, 3.3 V, 27 C: one sg13_hv_pmos w=20u l=2u at
* VBP (source at VDD) carries 13.5 uA, and one sg13_hv_nmos w=2u l=2u at
* VBN (source at VSS) carries 5.4 uA. Both rise about 30% at 125 C,
* because the loop holds gm, not current. The block draws 27 uA.
.subckt tsb_bias VBP VBN PD PDN VDD VSS

* beta multiplier, K = 4
XP1    VBP   VBP  VDD   VDD  sg13_hv_pmos w=20u l=2u ng=2     ; gm reference, the input pair is 4 of these
XP2    VBN   VBP  RS    RS   sg13_hv_pmos w=80u l=2u ng=8     ; 4 x P1, own well
XN1    VBN   VBN  VSS   VSS  sg13_hv_nmos w=5.2u l=2u         ; 2.6 x the w=2u reference, long for matching
XN2    VBP   VBN  VSS   VSS  sg13_hv_nmos w=5.2u l=2u

* gm resistor, two units of the trim resistor
XR1    VDD   R1   VSS   rppd w=1u l=26u                       ; 6.8 kOhm unit
XR2    R1    RS   VSS   rppd w=1u l=26u

* start-up
XSPU   KICK  VSS  PULL  VDD  sg13_hv_pmos w=0.5u l=80u        ; weak pull-up, 0.6 uA once running
XSDN   KICK  VBN  VSS   VSS  sg13_hv_nmos w=1u  l=4u          ; weak, so a stalled low-current state still kicks
XSK    VBP   KICK VSS   VSS  sg13_hv_nmos w=1u  l=0.45u       ; pulls VBP down from the zero state

* power-down
* Both rails are pulled to the zero-current state and the kick is held off,
* so no pull-up fights it when PD falls and the start-up runs as from a ramp.
* The pull-up is switched at its source. PD on XSPU's own 80 um gate threw
* KICK above VDD as PD rose, and the transient stopped there at sf.
XSPS   PULL  PD   VDD   VDD  sg13_hv_pmos w=1u  l=0.4u        ; small gate, little charge into PULL
XPDP   VBP   PDN  VDD   VDD  sg13_hv_pmos w=2u  l=0.4u        ; 18 pF of VBP bypass to VDD in 0.2 us
XPDN   VBN   PD   VSS   VSS  sg13_hv_nmos w=1u  l=0.45u
XPDK   KICK  PD   VSS   VSS  sg13_hv_nmos w=1u  l=0.45u       ; XSK off, no path from VBP's pull-up
.ends tsb_bias
