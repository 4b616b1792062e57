*=====================================================================
* tsb_array.spice   4 x 4 cells in a dummy ring
*=====================================================================
* Cell n = 4 d + c holds channel c, row d. Rows share WT, WB and WBN,
* every cell has its own RT, RB and RBN.
.subckt tsb_array
+ VCM SUM OUT L0 L1 L2 L3 WT0 WT1 WT2 WT3 WB0
+ WB1 WB2 WB3 WBN0 WBN1 WBN2 WBN3 RT0 RT1 RT2 RT3 RT4
+ RT5 RT6 RT7 RT8 RT9 RT10 RT11 RT12 RT13 RT14 RT15 RB0
+ RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RB9 RB10 RB11 RB12
+ RB13 RB14 RB15 RBN0 RBN1 RBN2 RBN3 RBN4 RBN5 RBN6 RBN7 RBN8
+ RBN9 RBN10 RBN11 RBN12 RBN13 RBN14 RBN15 VDD VSS

* cells
Xcell0   VCM SUM L0 OUT WT0 WB0 WBN0 RT0  RB0  RBN0  VDD VSS tsb_cell
Xcell1   VCM SUM L1 OUT WT0 WB0 WBN0 RT1  RB1  RBN1  VDD VSS tsb_cell
Xcell2   VCM SUM L2 OUT WT0 WB0 WBN0 RT2  RB2  RBN2  VDD VSS tsb_cell
Xcell3   VCM SUM L3 OUT WT0 WB0 WBN0 RT3  RB3  RBN3  VDD VSS tsb_cell
Xcell4   VCM SUM L0 OUT WT1 WB1 WBN1 RT4  RB4  RBN4  VDD VSS tsb_cell
Xcell5   VCM SUM L1 OUT WT1 WB1 WBN1 RT5  RB5  RBN5  VDD VSS tsb_cell
Xcell6   VCM SUM L2 OUT WT1 WB1 WBN1 RT6  RB6  RBN6  VDD VSS tsb_cell
Xcell7   VCM SUM L3 OUT WT1 WB1 WBN1 RT7  RB7  RBN7  VDD VSS tsb_cell
Xcell8   VCM SUM L0 OUT WT2 WB2 WBN2 RT8  RB8  RBN8  VDD VSS tsb_cell
Xcell9   VCM SUM L1 OUT WT2 WB2 WBN2 RT9  RB9  RBN9  VDD VSS tsb_cell
Xcell10  VCM SUM L2 OUT WT2 WB2 WBN2 RT10 RB10 RBN10 VDD VSS tsb_cell
Xcell11  VCM SUM L3 OUT WT2 WB2 WBN2 RT11 RB11 RBN11 VDD VSS tsb_cell
Xcell12  VCM SUM L0 OUT WT3 WB3 WBN3 RT12 RB12 RBN12 VDD VSS tsb_cell
Xcell13  VCM SUM L1 OUT WT3 WB3 WBN3 RT13 RB13 RBN13 VDD VSS tsb_cell
Xcell14  VCM SUM L2 OUT WT3 WB3 WBN3 RT14 RB14 RBN14 VDD VSS tsb_cell
Xcell15  VCM SUM L3 OUT WT3 WB3 WBN3 RT15 RB15 RBN15 VDD VSS tsb_cell

* dummy ring, plates grounded
Xdummy0  VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy1  VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy2  VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy3  VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy4  VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy5  VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy6  VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy7  VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy8  VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy9  VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy10 VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy11 VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy12 VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy13 VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy14 VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy15 VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy16 VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy17 VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy18 VSS VSS cap_cmim w=36.5u l=36.5u
Xdummy19 VSS VSS cap_cmim w=36.5u l=36.5u

.ends tsb_array
