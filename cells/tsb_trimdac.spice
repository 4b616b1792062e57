*=====================================================================
* tsb_trimdac.spice   5-bit sign-magnitude offset trim
*=====================================================================
.subckt tsb_trimdac VCM TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP VBN TA TB PD PDN VDD VSS

* VCM across the trim resistor
XOTN   OREF  VCM  OTAIL VSS  sg13_hv_nmos w=4u  l=2u          ; 3 mV of offset is 0.25% of the step
XOTF   OGATE FB   OTAIL VSS  sg13_hv_nmos w=4u  l=2u
XOLA   OREF  OREF VDD   VDD  sg13_hv_pmos w=4u  l=2u          ; mirror load
XOLB   OGATE OREF VDD   VDD  sg13_hv_pmos w=4u  l=2u
XOTL   OTAIL VBN  VSS   VSS  sg13_hv_nmos w=2u  l=2u          ; 5.4 uA, the VBN reference
XPASS  PREF  OGATE FB   VSS  sg13_hv_nmos w=4u  l=1u          ; follower, keeps the loop single-pole
XCOMP  OGATE VSS  cap_cmim w=26u l=26u                       ; 1 pF, crossover near 3 MHz

* trim resistor, 24 units matched to the bias resistor
XRT1   FB    R1   VSS   rppd w=1u l=26u                       ; 6.8 kOhm unit, as in the bias
XRT2   R1    R2   VSS   rppd w=1u l=26u
XRT3   R2    R3   VSS   rppd w=1u l=26u
XRT4   R3    R4   VSS   rppd w=1u l=26u
XRT5   R4    R5   VSS   rppd w=1u l=26u
XRT6   R5    R6   VSS   rppd w=1u l=26u
XRT7   R6    R7   VSS   rppd w=1u l=26u
XRT8   R7    R8   VSS   rppd w=1u l=26u
XRT9   R8    R9   VSS   rppd w=1u l=26u
XRT10  R9    R10  VSS   rppd w=1u l=26u
XRT11  R10   R11  VSS   rppd w=1u l=26u
XRT12  R11   R12  VSS   rppd w=1u l=26u
XRT13  R12   R13  VSS   rppd w=1u l=26u
XRT14  R13   R14  VSS   rppd w=1u l=26u
XRT15  R14   R15  VSS   rppd w=1u l=26u
XRT16  R15   R16  VSS   rppd w=1u l=26u
XRT17  R16   R17  VSS   rppd w=1u l=26u
XRT18  R17   R18  VSS   rppd w=1u l=26u
XRT19  R18   R19  VSS   rppd w=1u l=26u
XRT20  R19   R20  VSS   rppd w=1u l=26u
XRT21  R20   R21  VSS   rppd w=1u l=26u
XRT22  R21   R22  VSS   rppd w=1u l=26u
XRT23  R22   R23  VSS   rppd w=1u l=26u
XRT24  R23   VSS  VSS   rppd w=1u l=26u

* reference mirror, 48 unit fingers
XPREF  PREF  PREF VDD   VDD  sg13_hv_pmos w=48u l=8u ng=48    ; 7.4 uA in, 155 nA per unit out

* unit sources, 1 + 2 + 4 + 8
XU0    D0    PREF VDD   VDD  sg13_hv_pmos w=1u  l=8u          ; one finger of XPREF, 0.47 mV at the input
XU1A   D1    PREF VDD   VDD  sg13_hv_pmos w=1u  l=8u
XU1B   D1    PREF VDD   VDD  sg13_hv_pmos w=1u  l=8u
XU2A   D2    PREF VDD   VDD  sg13_hv_pmos w=1u  l=8u
XU2B   D2    PREF VDD   VDD  sg13_hv_pmos w=1u  l=8u
XU2C   D2    PREF VDD   VDD  sg13_hv_pmos w=1u  l=8u
XU2D   D2    PREF VDD   VDD  sg13_hv_pmos w=1u  l=8u
XU3A   D3    PREF VDD   VDD  sg13_hv_pmos w=1u  l=8u
XU3B   D3    PREF VDD   VDD  sg13_hv_pmos w=1u  l=8u
XU3C   D3    PREF VDD   VDD  sg13_hv_pmos w=1u  l=8u
XU3D   D3    PREF VDD   VDD  sg13_hv_pmos w=1u  l=8u
XU3E   D3    PREF VDD   VDD  sg13_hv_pmos w=1u  l=8u
XU3F   D3    PREF VDD   VDD  sg13_hv_pmos w=1u  l=8u
XU3G   D3    PREF VDD   VDD  sg13_hv_pmos w=1u  l=8u
XU3H   D3    PREF VDD   VDD  sg13_hv_pmos w=1u  l=8u

* steering, TA raises the output
XSA0   TA    GA0  D0    VDD  sg13_hv_pmos w=1u  l=0.4u        ; minimum, only steers
XSB0   TB    GB0  D0    VDD  sg13_hv_pmos w=1u  l=0.4u
XSA1   TA    GA1  D1    VDD  sg13_hv_pmos w=1u  l=0.4u
XSB1   TB    GB1  D1    VDD  sg13_hv_pmos w=1u  l=0.4u
XSA2   TA    GA2  D2    VDD  sg13_hv_pmos w=1u  l=0.4u
XSB2   TB    GB2  D2    VDD  sg13_hv_pmos w=1u  l=0.4u
XSA3   TA    GA3  D3    VDD  sg13_hv_pmos w=1u  l=0.4u
XSB3   TB    GB3  D3    VDD  sg13_hv_pmos w=1u  l=0.4u

* sign decode
XIVP   SIGNB TRIM4 VDD  VDD  sg13_hv_pmos w=1u  l=0.4u        ; static logic, minimum
XIVN   SIGNB TRIM4 VSS  VSS  sg13_hv_nmos w=1u  l=0.45u
XGA0   GA0   TRIM0 SIGNB VDD VSS tsb_trimdac_nand
XGB0   GB0   TRIM0 TRIM4 VDD VSS tsb_trimdac_nand
XGA1   GA1   TRIM1 SIGNB VDD VSS tsb_trimdac_nand
XGB1   GB1   TRIM1 TRIM4 VDD VSS tsb_trimdac_nand
XGA2   GA2   TRIM2 SIGNB VDD VSS tsb_trimdac_nand
XGB2   GB2   TRIM2 TRIM4 VDD VSS tsb_trimdac_nand
XGA3   GA3   TRIM3 SIGNB VDD VSS tsb_trimdac_nand
XGB3   GB3   TRIM3 TRIM4 VDD VSS tsb_trimdac_nand

* power-down
* The follower alone would still pass 7 uA through the trim resistor, so its
* gate is pulled down, and the unit sources are shut at their gates.
XPDO   OGATE PD   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u
XPDR   PREF  PDN  VDD   VDD  sg13_hv_pmos w=1u  l=0.4u
.ends tsb_trimdac

* two-input nand
.subckt tsb_trimdac_nand Y A B VDD VSS
XPA    Y     A    VDD   VDD  sg13_hv_pmos w=1u  l=0.4u
XPB    Y     B    VDD   VDD  sg13_hv_pmos w=1u  l=0.4u
XNA    Y     A    MID   VSS  sg13_hv_nmos w=1u  l=0.45u
XNB    MID   B    VSS   VSS  sg13_hv_nmos w=1u  l=0.45u
.ends tsb_trimdac_nand
