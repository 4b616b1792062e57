*=====================================================================
* tsb_clkgen.spice   non-overlapping access phases from CLK
*=====================================================================

*---------------------------------------------------------------------
* gates
*---------------------------------------------------------------------
.subckt tsb_clkgen_inv A Y VDD VSS
XN     Y  A  VSS VSS sg13_hv_nmos w=1u   l=0.45u
XP     Y  A  VDD VDD sg13_hv_pmos w=2u   l=0.4u
.ends tsb_clkgen_inv

.subckt tsb_clkgen_buf A Y VDD VSS
XN     Y  A  VSS VSS sg13_hv_nmos w=3u   l=0.45u         ; select loads, under 0.3 ns
XP     Y  A  VDD VDD sg13_hv_pmos w=6u   l=0.4u
.ends tsb_clkgen_buf

.subckt tsb_clkgen_nor2 A B Y VDD VSS
XNA    Y  A  VSS VSS sg13_hv_nmos w=1u   l=0.45u
XNB    Y  B  VSS VSS sg13_hv_nmos w=1u   l=0.45u
XPA    P  A  VDD VDD sg13_hv_pmos w=4u   l=0.4u
XPB    Y  B  P   VDD sg13_hv_pmos w=4u   l=0.4u
.ends tsb_clkgen_nor2

.subckt tsb_clkgen_nor3 A B C Y VDD VSS
XNA    Y  A  VSS VSS sg13_hv_nmos w=1u   l=0.45u
XNB    Y  B  VSS VSS sg13_hv_nmos w=1u   l=0.45u
XNC    Y  C  VSS VSS sg13_hv_nmos w=1u   l=0.45u
XPA    P1 A  VDD VDD sg13_hv_pmos w=6u   l=0.4u
XPB    P2 B  P1  VDD sg13_hv_pmos w=6u   l=0.4u
XPC    Y  C  P2  VDD sg13_hv_pmos w=6u   l=0.4u
.ends tsb_clkgen_nor3

* Delay stages use short channels into gate loads. Their delay varies
* about 1.5 times over the corners, long channels almost 3 times.
.subckt tsb_clkgen_stage A Y VDD VSS size=4u
XN     Y  A  VSS VSS sg13_hv_nmos w=0.45u  l=0.45u       ; weak drive
XP     Y  A  VDD VDD sg13_hv_pmos w=0.9u   l=0.4u
XCN    VSS Y VSS VSS sg13_hv_nmos w={size} l={size}      ; load, upper half of the swing
XCP    VDD Y VDD VDD sg13_hv_pmos w={size} l={size}      ; load, lower half of the swing
.ends tsb_clkgen_stage

* Delay stages that are set at once by S (or SB) and released slowly
* through A, so a PHE pulse shorter than the delay still holds PHL.
.subckt tsb_clkgen_holdn A S Y VDD VSS size=4u
XNS    Y  S  VSS VSS sg13_hv_nmos w=1u     l=0.45u       ; fast set
XNA    Y  A  VSS VSS sg13_hv_nmos w=0.45u  l=0.45u
XPS    P  S  VDD VDD sg13_hv_pmos w=2u     l=0.4u
XPA    Y  A  P   VDD sg13_hv_pmos w=0.9u   l=0.4u        ; weak release
XCN    VSS Y VSS VSS sg13_hv_nmos w={size} l={size}      ; load
XCP    VDD Y VDD VDD sg13_hv_pmos w={size} l={size}
.ends tsb_clkgen_holdn

.subckt tsb_clkgen_holdp A SB Y VDD VSS size=4u
XPS    Y  SB VDD VDD sg13_hv_pmos w=2u     l=0.4u        ; fast set
XPA    Y  A  VDD VDD sg13_hv_pmos w=0.9u   l=0.4u
XNS    N  SB VSS VSS sg13_hv_nmos w=1u     l=0.45u
XNA    Y  A  N   VSS sg13_hv_nmos w=0.45u  l=0.45u       ; weak release
XCN    VSS Y VSS VSS sg13_hv_nmos w={size} l={size}      ; load
XCP    VDD Y VDD VDD sg13_hv_pmos w={size} l={size}
.ends tsb_clkgen_holdp

*---------------------------------------------------------------------
* delays, non-inverting
*---------------------------------------------------------------------
.subckt tsb_clkgen_delay2 A Y VDD VSS size=4u
X1     A  m1 VDD VSS tsb_clkgen_stage size={size}
X2     m1 Y  VDD VSS tsb_clkgen_stage size={size}
.ends tsb_clkgen_delay2

.subckt tsb_clkgen_delay4 A Y VDD VSS size=4u
X1     A  m1 VDD VSS tsb_clkgen_stage size={size}
X2     m1 m2 VDD VSS tsb_clkgen_stage size={size}
X3     m2 m3 VDD VSS tsb_clkgen_stage size={size}
X4     m3 Y  VDD VSS tsb_clkgen_stage size={size}
.ends tsb_clkgen_delay4

*---------------------------------------------------------------------
* phases
*---------------------------------------------------------------------
.subckt tsb_clkgen CLK PHE PHL PHR IDLE VDD VSS

* input buffer
Xin1   CLK     clkb    VDD VSS tsb_clkgen_inv
Xin2   clkb    clki    VDD VSS tsb_clkgen_inv

* reset phase, up with CLK, down after PHL
Xrnor  clki    phllate phrb    VDD VSS tsb_clkgen_nor2
Xrbuf  phrb    PHR     VDD VSS tsb_clkgen_buf
Xrdel  PHR     phrlate VDD VSS tsb_clkgen_delay4 size=5.7u  ; ZR fall and t_no, 11.4 ns at tt
Xrinv  phrlate phrlb   VDD VSS tsb_clkgen_inv

* PHE waits for PHR and for PHR delayed, so a delayed PHR left over from
* the last access cannot start it early.
Xenor  clkb    phrb    phrlb   phe0 VDD VSS tsb_clkgen_nor3
Xeinv  phe0    pheb    VDD VSS tsb_clkgen_inv
Xebuf  pheb    PHE     VDD VSS tsb_clkgen_buf

* bottom-plate phase, down t_bp after PHE
Xhold1 PHE     PHE     hold1   VDD VSS tsb_clkgen_holdn size=11.5u ; RT fall and t_bp, 54 ns at tt
Xhold2 hold1   pheb    hold2   VDD VSS tsb_clkgen_holdp size=11.5u
Xhold3 hold2   PHE     hold3   VDD VSS tsb_clkgen_holdn size=11.5u
Xhold4 hold3   pheb    phelate VDD VSS tsb_clkgen_holdp size=11.5u
Xlnor  PHE     phelate phlb    VDD VSS tsb_clkgen_nor2
Xlbuf  phlb    PHL     VDD VSS tsb_clkgen_buf
Xldel  PHL     phllate VDD VSS tsb_clkgen_delay2 size=5u    ; RB fall and t_no, 4.5 ns at tt

* idle once PHR has been low long enough for ZR to close
Xidel  PHR     phridle VDD VSS tsb_clkgen_delay2 size=4u    ; ZR rise, 3.2 ns at tt
Xinor  clki    PHR     phridle idle0 VDD VSS tsb_clkgen_nor3
Xiinv  idle0   idleb   VDD VSS tsb_clkgen_inv
Xibuf  idleb   IDLE    VDD VSS tsb_clkgen_inv
.ends tsb_clkgen
