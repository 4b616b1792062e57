*=====================================================================
* tsb_power.spice   power-down latch, access gating and buffers
*=====================================================================

*---------------------------------------------------------------------
* gates
*---------------------------------------------------------------------
.subckt tsb_power_inv A Y VDD VSS
XN     Y  A  VSS VSS sg13_hv_nmos w=1u   l=0.45u
XP     Y  A  VDD VDD sg13_hv_pmos w=2u   l=0.4u
.ends tsb_power_inv

.subckt tsb_power_nand2 A B Y VDD VSS
XNA    Y  A  N   VSS sg13_hv_nmos w=2u   l=0.45u
XNB    N  B  VSS VSS sg13_hv_nmos w=2u   l=0.45u
XPA    Y  A  VDD VDD sg13_hv_pmos w=2u   l=0.4u
XPB    Y  B  VDD VDD sg13_hv_pmos w=2u   l=0.4u
.ends tsb_power_nand2

.subckt tsb_power_buf A Y VDD VSS
XN     Y  A  VSS VSS sg13_hv_nmos w=2u   l=0.45u         ; 0.3 pF of switch gates in 2 ns
XP     Y  A  VDD VDD sg13_hv_pmos w=4u   l=0.4u
.ends tsb_power_buf

* latch, transparent while EN is high
.subckt tsb_power_latch D EN ENB Q QB VDD VSS
XTN    D  EN  X   VSS sg13_hv_nmos w=1u   l=0.45u
XTP    D  ENB X   VDD sg13_hv_pmos w=2u   l=0.4u
Xfwd   X  QB  VDD VSS tsb_power_inv
XFN1   X  QB  F1  VSS sg13_hv_nmos w=0.5u l=0.45u        ; keeper, weaker than the pin
XFN2   F1 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XFP1   X  QB  F2  VDD sg13_hv_pmos w=1u   l=0.4u
XFP2   F2 EN  VDD VDD sg13_hv_pmos w=1u   l=0.4u
Xout   QB Q   VDD VSS tsb_power_inv
.ends tsb_power_latch

*---------------------------------------------------------------------
* power
*---------------------------------------------------------------------
* PD is taken while IDLE is high, as the select takes its pins, so an
* access always runs to its end on a live amplifier. While PDQ is high WR
* and RD reach the select low, and a CLK edge starts nothing.
* A PD edge while CLK is high is taken only once the access has closed, and
* the wake-up time runs from then. PD needs the other pins' setup before CLK
* rises, because this latch and the select's close on the same IDLE edge.
.subckt tsb_power PD WR RD IDLE WRG RDG PDQ PDQN VDD VSS

* latch
Xidle  IDLE  idleb VDD VSS tsb_power_inv
Xlpd   PD    IDLE  idleb pdl pdlb VDD VSS tsb_power_latch

* access gating
Xwn    WR    pdlb  wrgb  VDD VSS tsb_power_nand2
Xwi    wrgb  WRG   VDD VSS tsb_power_inv
Xrn    RD    pdlb  rdgb  VDD VSS tsb_power_nand2
Xri    rdgb  RDG   VDD VSS tsb_power_inv

* analog enables
* PDQN moves one stage ahead of PDQ. On a wake the pull-ups are released
* before the start-up kick and the park switches are.
Xbn    pdl   PDQN  VDD VSS tsb_power_buf
Xbp    PDQN  PDQ   VDD VSS tsb_power_buf
.ends tsb_power
