*=====================================================================
* tsb_select.spice   access latches, decoders and switch drivers
*=====================================================================

*---------------------------------------------------------------------
* gates
*---------------------------------------------------------------------
.subckt tsb_select_inv A Y VDD VSS
XN     Y  A  VSS VSS sg13_hv_nmos w=1u   l=0.45u
XP     Y  A  VDD VDD sg13_hv_pmos w=2u   l=0.4u
.ends tsb_select_inv

.subckt tsb_select_buf A Y VDD VSS
XN     Y  A  VSS VSS sg13_hv_nmos w=2u   l=0.45u         ; four row gates
XP     Y  A  VDD VDD sg13_hv_pmos w=4u   l=0.4u
.ends tsb_select_buf

.subckt tsb_select_nand2 A B Y VDD VSS
XNA    Y  A  N   VSS sg13_hv_nmos w=2u   l=0.45u
XNB    N  B  VSS VSS sg13_hv_nmos w=2u   l=0.45u
XPA    Y  A  VDD VDD sg13_hv_pmos w=2u   l=0.4u
XPB    Y  B  VDD VDD sg13_hv_pmos w=2u   l=0.4u
.ends tsb_select_nand2

.subckt tsb_select_nand2x A B Y VDD VSS
XNA    Y  A  N   VSS sg13_hv_nmos w=4u   l=0.45u         ; up to eight NOR inputs
XNB    N  B  VSS VSS sg13_hv_nmos w=4u   l=0.45u
XPA    Y  A  VDD VDD sg13_hv_pmos w=4u   l=0.4u
XPB    Y  B  VDD VDD sg13_hv_pmos w=4u   l=0.4u
.ends tsb_select_nand2x

*---------------------------------------------------------------------
* latch, transparent while EN is high
*---------------------------------------------------------------------
.subckt tsb_select_latch D EN ENB Q QB VDD VSS
XTN    D  EN  X   VSS sg13_hv_nmos w=1u   l=0.45u
XTP    D  ENB X   VDD sg13_hv_pmos w=2u   l=0.4u
Xfwd   X  QB  VDD VSS tsb_select_inv
XFN1   X  QB  F1  VSS sg13_hv_nmos w=0.5u l=0.45u        ; keeper, weaker than the pin
XFN2   F1 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XFP1   X  QB  F2  VDD sg13_hv_pmos w=1u   l=0.4u
XFP2   F2 EN  VDD VDD sg13_hv_pmos w=1u   l=0.4u
Xout   QB Q   VDD VSS tsb_select_inv
.ends tsb_select_latch

*---------------------------------------------------------------------
* switch drivers
*---------------------------------------------------------------------
.subckt tsb_select_drive A Y VDD VSS
XN     Y  A  VSS VSS sg13_hv_nmos w=3u   l=0.45u         ; 4 cells and 100 fF in 1 ns
XP     Y  A  VDD VDD sg13_hv_pmos w=6u   l=0.4u
.ends tsb_select_drive

* The falls of ZR and RT are RC discharges of a MIM load through rppd,
* so their slope through the switch threshold moves only with the MIM and
* rppd corners and their channel charge returns through the amplifier. A
* VBN-starved fall varied 2.2 times over the corners, which left up to
* 0.1 mV on T per read. B of the NOR must be static during an access: it
* pulls down unstarved, to hold the unselected lines against the A edges.
.subckt tsb_select_slownand2 A B Y VDD VSS
XPA    Y  A  VDD VDD sg13_hv_pmos w=4u   l=0.4u          ; fast rise
XPB    Y  B  VDD VDD sg13_hv_pmos w=4u   l=0.4u
XNA    Y  A  N   VSS sg13_hv_nmos w=3u   l=0.45u
XNB    N  B  S   VSS sg13_hv_nmos w=3u   l=0.45u
XR     S  VSS VSS rppd w=0.5u l=41u                       ; 21 kOhm, tau 3 ns
XC     Y  VSS cap_cmim w=8.2u l=8.2u                      ; 100 fF, 0.7 V/ns at 2 V
.ends tsb_select_slownand2

.subckt tsb_select_nor2 A B Y VDD VSS
XNA    Y  A  VSS VSS sg13_hv_nmos w=1u   l=0.45u
XNB    Y  B  VSS VSS sg13_hv_nmos w=1u   l=0.45u
XPA    P  A  VDD VDD sg13_hv_pmos w=4u   l=0.4u
XPB    Y  B  P   VDD sg13_hv_pmos w=4u   l=0.4u
.ends tsb_select_nor2

* Weak inverters into MOS gate loads, about 2.5 ns each at tt and no
* less than 1.2 ns at fs.
.subckt tsb_select_slowinv A Y VDD VSS
XN     Y  A  VSS VSS sg13_hv_nmos w=0.45u l=0.45u       ; weak drive
XP     Y  A  VDD VDD sg13_hv_pmos w=0.9u  l=0.4u
XCN    VSS Y VSS VSS sg13_hv_nmos w=6u    l=6u          ; load, upper half of the swing
XCP    VDD Y VDD VDD sg13_hv_pmos w=6u    l=6u          ; load, lower half of the swing
.ends tsb_select_slowinv

* RB follows its own RT line. Once RT is below about 1.1 V, under VCM plus
* a threshold, B is let go at once. Later, the open loop's output runs to
* a rail and would drag B, and T with it, while RT still leaks below
* threshold.
.subckt tsb_select_rbdrive A B RT Y VDD VSS
XSN    RTL RT VSS VSS sg13_hv_nmos w=2u   l=0.45u        ; low threshold sense
XSP    RTL RT VDD VDD sg13_hv_pmos w=1u   l=1u
XNA    Y  A  VSS VSS sg13_hv_nmos w=2u   l=0.45u
XNB    Y  B  VSS VSS sg13_hv_nmos w=2u   l=0.45u
XNC    Y  RTL VSS VSS sg13_hv_nmos w=2u  l=0.45u
XPA    P1 A  VDD VDD sg13_hv_pmos w=12u  l=0.4u
XPB    P2 B  P1  VDD sg13_hv_pmos w=12u  l=0.4u
XPC    Y  RTL P2 VDD sg13_hv_pmos w=12u  l=0.4u
.ends tsb_select_rbdrive

.subckt tsb_select_slownor2 A B Y VDD VSS
XPB    P  B  VDD VDD sg13_hv_pmos w=8u   l=0.4u          ; fast rise
XPA    Y  A  P   VDD sg13_hv_pmos w=8u   l=0.4u
XNA    Y  A  S   VSS sg13_hv_nmos w=2u   l=0.45u
XR     S  VSS VSS rppd w=0.5u l=215u                      ; 112 kOhm, tau 19 ns
XNB    Y  B  VSS VSS sg13_hv_nmos w=2u   l=0.45u         ; holds the unselected
XC     Y  VSS cap_cmim w=10u  l=10u                       ; 150 fF, 0.1 V/ns at 2 V
.ends tsb_select_slownor2

*---------------------------------------------------------------------
* select
*---------------------------------------------------------------------
.subckt tsb_select D1 D0 C1 C0 WR RD PHE PHL PHR IDLE
+ WT0 WT1 WT2 WT3 WB0 WB1 WB2 WB3 WBN0 WBN1 WBN2 WBN3
+ RT0 RT1 RT2 RT3 RT4 RT5 RT6 RT7 RT8 RT9 RT10 RT11 RT12 RT13 RT14 RT15
+ RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RB9 RB10 RB11 RB12 RB13 RB14 RB15
+ RBN0 RBN1 RBN2 RBN3 RBN4 RBN5 RBN6 RBN7 RBN8 RBN9 RBN10 RBN11 RBN12 RBN13 RBN14 RBN15
+ ZR VDD VSS

* latches, held from the start of an access until ZR is closed again
Xidle  IDLE    idleb   VDD VSS tsb_select_inv
Xld1   D1  IDLE idleb d1q  d1qb VDD VSS tsb_select_latch
Xld0   D0  IDLE idleb d0q  d0qb VDD VSS tsb_select_latch
Xlc1   C1  IDLE idleb c1q  c1qb VDD VSS tsb_select_latch
Xlc0   C0  IDLE idleb c0q  c0qb VDD VSS tsb_select_latch
Xlwr   WR  IDLE idleb wrq  wrqb VDD VSS tsb_select_latch
Xlrd   RD  IDLE idleb rdq  rdqb VDD VSS tsb_select_latch

* mode, WR and RD together start nothing
Xwn    wrq  rdqb  wselb  VDD VSS tsb_select_nand2
Xwi    wselb wsel VDD VSS tsb_select_inv
Xrn    rdq  wrqb  rselb  VDD VSS tsb_select_nand2
Xri    rselb rsel VDD VSS tsb_select_inv

* row and channel decode
Xrown0 d1qb  d0qb  row0b VDD VSS tsb_select_nand2
Xrowi0 row0b row0 VDD VSS tsb_select_inv
Xrown1 d1qb  d0q   row1b VDD VSS tsb_select_nand2
Xrowi1 row1b row1 VDD VSS tsb_select_inv
Xrown2 d1q   d0qb  row2b VDD VSS tsb_select_nand2
Xrowi2 row2b row2 VDD VSS tsb_select_inv
Xrown3 d1q   d0q   row3b VDD VSS tsb_select_nand2
Xrowi3 row3b row3 VDD VSS tsb_select_inv
Xcoln0 c1qb c0qb col0b VDD VSS tsb_select_nand2x
Xcoln1 c1qb c0q col1b VDD VSS tsb_select_nand2x
Xcoln2 c1q c0qb col2b VDD VSS tsb_select_nand2x
Xcoln3 c1q c0q col3b VDD VSS tsb_select_nand2x

* phases gated by mode
Xpewn  PHE wsel pewb VDD VSS tsb_select_nand2
Xpewi  pewb pew VDD VSS tsb_select_buf
* A write's bottom plate opens a few ns after its top plate, not t_bp
* after as in a read. WT falls fast, and a channel that steps while WB
* is still closed drags the floating T below ground.
Xwd1   PHE  phed1 VDD VSS tsb_select_slowinv
Xwd2   phed1 phed VDD VSS tsb_select_slowinv
Xwnor  PHE  phed  phwb VDD VSS tsb_select_nor2
Xwinv  phwb phw  VDD VSS tsb_select_inv
Xplwn  phw wsel plwb VDD VSS tsb_select_nand2
Xplwi  plwb plw VDD VSS tsb_select_buf
Xpern  PHE rsel perb VDD VSS tsb_select_nand2
Xperi  perb per VDD VSS tsb_select_buf
Xplrn  PHL rsel plrb VDD VSS tsb_select_nand2
Xplri  plrb plr VDD VSS tsb_select_buf

* amplifier reset, opened by PHR in a read
Xzr    PHR rsel ZR VDD VSS tsb_select_slownand2

* rows, write
Xwtn0  pew row0 wtq0 VDD VSS tsb_select_nand2
Xwtd0  wtq0 WT0 VDD VSS tsb_select_drive
Xwbn0  plw row0 wbq0 VDD VSS tsb_select_nand2
Xwbd0  wbq0 WB0 VDD VSS tsb_select_drive
Xwbi0  wbq0 wbp0 VDD VSS tsb_select_inv
Xwbnd0 wbp0 WBN0 VDD VSS tsb_select_drive
Xwtn1  pew row1 wtq1 VDD VSS tsb_select_nand2
Xwtd1  wtq1 WT1 VDD VSS tsb_select_drive
Xwbn1  plw row1 wbq1 VDD VSS tsb_select_nand2
Xwbd1  wbq1 WB1 VDD VSS tsb_select_drive
Xwbi1  wbq1 wbp1 VDD VSS tsb_select_inv
Xwbnd1 wbp1 WBN1 VDD VSS tsb_select_drive
Xwtn2  pew row2 wtq2 VDD VSS tsb_select_nand2
Xwtd2  wtq2 WT2 VDD VSS tsb_select_drive
Xwbn2  plw row2 wbq2 VDD VSS tsb_select_nand2
Xwbd2  wbq2 WB2 VDD VSS tsb_select_drive
Xwbi2  wbq2 wbp2 VDD VSS tsb_select_inv
Xwbnd2 wbp2 WBN2 VDD VSS tsb_select_drive
Xwtn3  pew row3 wtq3 VDD VSS tsb_select_nand2
Xwtd3  wtq3 WT3 VDD VSS tsb_select_drive
Xwbn3  plw row3 wbq3 VDD VSS tsb_select_nand2
Xwbd3  wbq3 WB3 VDD VSS tsb_select_drive
Xwbi3  wbq3 wbp3 VDD VSS tsb_select_inv
Xwbnd3 wbp3 WBN3 VDD VSS tsb_select_drive

* cells, read
Xrtr0   per row0 rtrow0 VDD VSS tsb_select_nand2x
Xrbr0   plr row0 rbrow0 VDD VSS tsb_select_nand2x
Xrtr1   per row1 rtrow1 VDD VSS tsb_select_nand2x
Xrbr1   plr row1 rbrow1 VDD VSS tsb_select_nand2x
Xrtr2   per row2 rtrow2 VDD VSS tsb_select_nand2x
Xrbr2   plr row2 rbrow2 VDD VSS tsb_select_nand2x
Xrtr3   per row3 rtrow3 VDD VSS tsb_select_nand2x
Xrbr3   plr row3 rbrow3 VDD VSS tsb_select_nand2x
Xrt0     rtrow0 col0b RT0 VDD VSS tsb_select_slownor2
Xrb0     rbrow0 col0b RT0 RB0 VDD VSS tsb_select_rbdrive
Xrbn0    RB0 RBN0 VDD VSS tsb_select_drive
Xrt1     rtrow0 col1b RT1 VDD VSS tsb_select_slownor2
Xrb1     rbrow0 col1b RT1 RB1 VDD VSS tsb_select_rbdrive
Xrbn1    RB1 RBN1 VDD VSS tsb_select_drive
Xrt2     rtrow0 col2b RT2 VDD VSS tsb_select_slownor2
Xrb2     rbrow0 col2b RT2 RB2 VDD VSS tsb_select_rbdrive
Xrbn2    RB2 RBN2 VDD VSS tsb_select_drive
Xrt3     rtrow0 col3b RT3 VDD VSS tsb_select_slownor2
Xrb3     rbrow0 col3b RT3 RB3 VDD VSS tsb_select_rbdrive
Xrbn3    RB3 RBN3 VDD VSS tsb_select_drive
Xrt4     rtrow1 col0b RT4 VDD VSS tsb_select_slownor2
Xrb4     rbrow1 col0b RT4 RB4 VDD VSS tsb_select_rbdrive
Xrbn4    RB4 RBN4 VDD VSS tsb_select_drive
Xrt5     rtrow1 col1b RT5 VDD VSS tsb_select_slownor2
Xrb5     rbrow1 col1b RT5 RB5 VDD VSS tsb_select_rbdrive
Xrbn5    RB5 RBN5 VDD VSS tsb_select_drive
Xrt6     rtrow1 col2b RT6 VDD VSS tsb_select_slownor2
Xrb6     rbrow1 col2b RT6 RB6 VDD VSS tsb_select_rbdrive
Xrbn6    RB6 RBN6 VDD VSS tsb_select_drive
Xrt7     rtrow1 col3b RT7 VDD VSS tsb_select_slownor2
Xrb7     rbrow1 col3b RT7 RB7 VDD VSS tsb_select_rbdrive
Xrbn7    RB7 RBN7 VDD VSS tsb_select_drive
Xrt8     rtrow2 col0b RT8 VDD VSS tsb_select_slownor2
Xrb8     rbrow2 col0b RT8 RB8 VDD VSS tsb_select_rbdrive
Xrbn8    RB8 RBN8 VDD VSS tsb_select_drive
Xrt9     rtrow2 col1b RT9 VDD VSS tsb_select_slownor2
Xrb9     rbrow2 col1b RT9 RB9 VDD VSS tsb_select_rbdrive
Xrbn9    RB9 RBN9 VDD VSS tsb_select_drive
Xrt10    rtrow2 col2b RT10 VDD VSS tsb_select_slownor2
Xrb10    rbrow2 col2b RT10 RB10 VDD VSS tsb_select_rbdrive
Xrbn10   RB10 RBN10 VDD VSS tsb_select_drive
Xrt11    rtrow2 col3b RT11 VDD VSS tsb_select_slownor2
Xrb11    rbrow2 col3b RT11 RB11 VDD VSS tsb_select_rbdrive
Xrbn11   RB11 RBN11 VDD VSS tsb_select_drive
Xrt12    rtrow3 col0b RT12 VDD VSS tsb_select_slownor2
Xrb12    rbrow3 col0b RT12 RB12 VDD VSS tsb_select_rbdrive
Xrbn12   RB12 RBN12 VDD VSS tsb_select_drive
Xrt13    rtrow3 col1b RT13 VDD VSS tsb_select_slownor2
Xrb13    rbrow3 col1b RT13 RB13 VDD VSS tsb_select_rbdrive
Xrbn13   RB13 RBN13 VDD VSS tsb_select_drive
Xrt14    rtrow3 col2b RT14 VDD VSS tsb_select_slownor2
Xrb14    rbrow3 col2b RT14 RB14 VDD VSS tsb_select_rbdrive
Xrbn14   RB14 RBN14 VDD VSS tsb_select_drive
Xrt15    rtrow3 col3b RT15 VDD VSS tsb_select_slownor2
Xrb15    rbrow3 col3b RT15 RB15 VDD VSS tsb_select_rbdrive
Xrbn15   RB15 RBN15 VDD VSS tsb_select_drive
.ends tsb_select
